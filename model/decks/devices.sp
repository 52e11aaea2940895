* HAKRA model: terminal voltages of the input device and the loads of one folding branch, in the closed stage

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source at the common mode, 500 ohm per side
.param vcm={0.614*vdd}
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
op

* side n: input device XM1, PMOS sources XM3 and XM3C on foldn, NMOS sink XM9
let vd_xm1 = v(xdut.xcore.d1n)
let vg_xm1 = v(xdut.sump)
let vs_xm1 = v(xdut.xcore.tail)
let vd_xm3 = v(xdut.xcore.foldn)
let vg_xm3 = v(xdut.vbp)
let vd_xm3c = v(xdut.xcore.foldn)
let vg_xm3c = v(xdut.xcore.vcmfb)
let vd_xm9 = v(xdut.xcore.srcn)
let vg_xm9 = v(xdut.vbn0)
let vdd_level = v(vdd)
print vd_xm1 vg_xm1 vs_xm1 vd_xm3 vg_xm3 vd_xm3c vg_xm3c vd_xm9 vg_xm9 vdd_level
.endc
.end
