* HAKRA power-on pulse alone, from a 1 us and a 100 us ramp of VDD
.include ../spice/hakra_por.spice

* the ramp time is a parameter: the second transient alters it to 100 us
.param tramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xpor vdd 0 rst rstb hakra_por

* load: the two power-on switches of the feedback network (PMOS, gate on rstb, between a summing node and its
* output, well on VDD), and a few fF of wiring on each output
xs1 g1 rstb o1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xs2 g2 rstb o2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
bo1 o1 0 v={0.614*v(vdd)}
bo2 o2 0 v={0.614*v(vdd)}
cg1 g1 0 20f
cg2 g2 0 20f
cw1 rst 0 5f
cw2 rstb 0 5f

.option gmin=1e-15

.control
save vdd rst rstb vdd#branch xpor.holdb

* DC operating point at the final VDD: it must be the released state
op
let rst_op_v = v(rst)
let rstb_op_v = v(rstb)
print rst_op_v rstb_op_v
let i_static_ua = -i(vdd)*1e6
print i_static_ua

* release: rst falls through VDD/2; held: rst above 0.8 VDD from VDD = 0.5 V until it starts to fall.
* A failed meas (rst never released) leaves the figures undefined and the prints fail.
tran 1n 20u 0 10n
let d = v(rst)-0.5*v(vdd)
let h = v(rst)-0.8*v(vdd)
meas tran vfin find v(vdd) at=19.9u
let v90 = 0.9*vfin
set v90 = "$&v90"
meas tran t90 when v(vdd)=$v90 rise=1
meas tran t05 when v(vdd)=0.5 rise=1
meas tran t_rel when d=0 fall=1 from=t05
meas tran t_h when h=0 fall=1 from=t05
meas tran h05 find h at=t05
meas tran vdd_rel find v(vdd) at=t_rel
meas tran rst_after max v(rst) from='t_rel+0.1u' to=20u
let release_us_1us = (t_rel-t90)*1e6
let vdd_release_v_1us = vdd_rel
let pulse_ok_1us = (h05 gt 0) and (t_rel-t_h lt 50e-9)
let rst_after_v_1us = rst_after
print release_us_1us vdd_release_v_1us pulse_ok_1us rst_after_v_1us

alterparam tramp=100u
reset
* the slow ramp's measures have names of their own, so that one that fails cannot leave the fast ramp's value
tran 10n 200u 0 100n
let d = v(rst)-0.5*v(vdd)
let h = v(rst)-0.8*v(vdd)
meas tran t90_s when v(vdd)=$v90 rise=1
meas tran t05_s when v(vdd)=0.5 rise=1
meas tran t_rel_s when d=0 fall=1 from=t05_s
meas tran t_h_s when h=0 fall=1 from=t05_s
meas tran h05_s find h at=t05_s
meas tran vdd_rel_s find v(vdd) at=t_rel_s
* trip: the detector's output holdb rises through VDD/2 and lets the timer go; the release must not wait on a
* VDD above the supply's 1.14 V low end
let dtrip = v(xpor.holdb)-0.5*v(vdd)
meas tran t_trip_s when dtrip=0 rise=1 from=t05_s
meas tran vdd_trip_s find v(vdd) at=t_trip_s
meas tran rst_after_s max v(rst) from='t_rel_s+1u' to=200u
let release_us_100us = (t_rel_s-t90_s)*1e6
let vdd_release_v_100us = vdd_rel_s
let pulse_ok_100us = (h05_s gt 0) and (t_rel_s-t_h_s lt 50e-9)
let rst_after_v_100us = rst_after_s
let vdd_trip_v_100us = vdd_trip_s
print release_us_100us vdd_release_v_100us pulse_ok_100us rst_after_v_100us vdd_trip_v_100us
.endc
