* HAKRA model: the transistors' full-scale step, -300 mV to +300 mV at the output, for the slew rate

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source: -37.5 mV at 20 ns, +37.5 mV at 120 ns, 1 ns edges, 500 ohm per side
.param vcm={0.614*vdd}
vsp sp 0 pwl(0 {vcm} 20n {vcm} 21n {vcm-0.01875} 120n {vcm-0.01875} 121n {vcm+0.01875})
vsn sn 0 pwl(0 {vcm} 20n {vcm} 21n {vcm+0.01875} 120n {vcm+0.01875} 121n {vcm-0.01875})
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.05n 200n 0 0.1n
let vd = v(outp)-v(outn)
wrdata slew_wave.txt vd
.endc
.end
