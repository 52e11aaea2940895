* HAKRA open-loop gain of the OTA in the closed stage
.include ../spice/hakra.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source at the output common mode, small differential AC
.param vcm={0.614*vdd}
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* replicas of side n's NMOS cascode and sink
ed7 d7 0 outn 0 1
eg7 g7 0 xdut.vbnc 0 1
es7 s7 0 xdut.xcore.srcn 0 1
xr7 d7 g7 s7 0 sg13_lv_nmos w=80u l=2u ng=8
eg9 g9 0 xdut.vbn0 0 1
xr9 s7 g9 0 0 sg13_lv_nmos w=80u l=2u ng=8

* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
save outp outn xdut.sump xdut.sumn
op
let vocm_mv = 1000*(v(outp)+v(outn))/2
print vocm_mv

* output resistance down, from replicas of side n's NMOS cascode and sink on their own node voltages
* (NMOS cascode gain times the sink's ro); the boosted PMOS side is far higher and is not printed
let r_dn_kohm = @n.xr7.nsg13_lv_nmos[gm]/@n.xr7.nsg13_lv_nmos[gds]/@n.xr9.nsg13_lv_nmos[gds]/1000
print r_dn_kohm
ac lin 3 1k 10k
let a = (v(outp)-v(outn))/(v(xdut.sump)-v(xdut.sumn))
meas ac a0_db find vdb(a) at=5k
meas ac a10k_db find vdb(a) at=10k
.endc
