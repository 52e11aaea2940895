* HAKRA headroom at full scale
.include ../spice/hakra.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* +37.5 mV differential step at 20 ns: outp ends at the top of full scale, outn at the bottom
.param vcm={0.614*vdd}
vsp sp 0 pwl(0 {vcm} 20n {vcm} 21n {vcm+0.01875})
vsn sn 0 pwl(0 {vcm} 20n {vcm} 21n {vcm-0.01875})
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* replicas of the tail, the pair's side p, the top cascode of side p and a sense device, driven by copies of
* their terminal voltages, so the saturation voltages read the same after extraction
ed0 d0 0 xdut.xcore.tail 0 1
eg0 g0 0 ib 0 1
xr0 d0 g0 0 0 sg13_lv_nmos w=1280u l=1u ng=128
ed2 d2 0 xdut.xcore.d1p 0 1
eg2 g2 0 xdut.sumn 0 1
es2 s2 0 xdut.xcore.tail 0 1
xr2 d2 g2 s2 0 sg13_lv_nmos w=100u l=0.13u ng=10
ed6 d6 0 outp 0 1
eg6 g6 0 xdut.xcore.gbp 0 1
es6 s6 0 xdut.xcore.foldp 0 1
xr6 d6 g6 s6 vdd sg13_lv_pmos w=150u l=0.3u ng=15
eds da 0 xdut.xcore.sa 0 1
xrs da outn 0 0 sg13_lv_nmos w=1.5u l=5.7u ng=1

* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
* node voltages 200 ns after the step
save outp outn xdut.xcore.tail xdut.xcore.d1p xdut.xcore.foldp
tran 0.1n 220n 0 0.2n
meas tran v_tail find v(xdut.xcore.tail) at=220n
meas tran v_drain find v(xdut.xcore.d1p) at=220n
meas tran v_fold find v(xdut.xcore.foldp) at=220n
meas tran v_high find v(outp) at=220n
meas tran v_low find v(outn) at=220n

* saturation voltages at the idle point; the settled branch currents equal the idle ones
op
let vdsat_tail = @n.xr0.nsg13_lv_nmos[vdss]
let vdsat_pair = @n.xr2.nsg13_lv_nmos[vdss]
let vdsat_top = abs(@n.xr6.nsg13_lv_pmos[vdss])
let vth_sense = @n.xrs.nsg13_lv_nmos[vth]

* margins in mV; the pair's side p sees the larger drain swing
let tail_mv = 1000*(tran1.v_tail-vdsat_tail)
let pair_mv = 1000*(tran1.v_drain-tran1.v_tail-vdsat_pair)
let top_cascode_mv = 1000*(tran1.v_fold-tran1.v_high-vdsat_top)
let sense_drive_mv = 1000*(tran1.v_low-vth_sense)
print tail_mv pair_mv top_cascode_mv sense_drive_mv
.endc
