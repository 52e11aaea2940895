* HAKRA supply current at idle
.include ../spice/hakra.spice

* supply and bench current; ibias is drawn from the same vdd node
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source at the common mode
.param vcm={0.614*vdd}
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
save vdd#branch
tran 1n 2u 0 10n
meas tran i_avg avg i(vdd) from=1u to=2u
let idd_ma = -1000*i_avg
print idd_ma
.endc
