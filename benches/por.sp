* HAKRA power-on pulse alone: ramps, a dip and a slow fall of VDD
.include ../spice/hakra_por.spice

* supply: from start x VDD up to VDD in tramp, flat, down to vlow in tfall from tdown, flat, back up in trise
* from tup. The ramps start from 0 and never come down; the dip and the slow fall start at VDD
.param start=0 tramp=1u tdown=1 tfall=1u vlow=0.5 tup=2 trise=1u
vdd vdd 0 dc {vdd} pwl(0 {start*vdd} {tramp} {vdd} {tdown} {vdd} {tdown+tfall} {vlow} {tup} {vlow} {tup+trise} {vdd})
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

* dip: from the released state at VDD, down to 0.5 V in 1 us at 2 us, 10 us there, back up in 1 us. Re-armed:
* released before the dip, rst above 0.8 VDD 1 us after VDD has reached 0.5 V and from there until one clean
* fall, the fall at least 1 us after VDD is back above 90 %, and rst low from then on. The detector answers a
* few hundred ns after VDD passes its re-arm level, so rst may still be low when VDD first reaches 0.5 V
alterparam start=1
alterparam tramp=1n
alterparam tdown=2u
alterparam tfall=1u
alterparam vlow=0.5
alterparam tup=13u
alterparam trise=1u
reset
tran 1n 30u 0 10n
let d = v(rst)-0.5*v(vdd)
let h = v(rst)-0.8*v(vdd)
meas tran rst_pre_d find d at=1.9u
meas tran t_bot_d when v(vdd)=0.501 fall=1
meas tran t_up_d when h=0 rise=1 from=2u
meas tran h_held_d find h at='t_bot_d+1u'
meas tran t90_d when v(vdd)=$v90 rise=1
meas tran t_rel_d when d=0 fall=1 from=t_bot_d
meas tran t_h_d when h=0 fall=1 from='t_bot_d+1u'
meas tran d_after_d max d from='t_rel_d+0.1u' to=30u
let rearm_delay_us = (t_up_d-t_bot_d)*1e6
let rearm_release_us = (t_rel_d-t90_d)*1e6
let rearmed_0v5 = (rst_pre_d lt 0) and (h_held_d gt 0) and (t_rel_d-t_h_d lt 50e-9) and (rearm_release_us ge 1) and (d_after_d lt 0)
print rearm_delay_us rearm_release_us rearmed_0v5

* slow fall: from VDD to 0.3 V in 100 us; the re-arm level is VDD when rst rises through VDD/2, and the
* detector's own is VDD when holdb falls through VDD/2. The re-arm is a slow regenerative crossing: with steps of
* up to 100 ns ngspice stopped there with 'timestep too small' on the tap in about one run of 200
alterparam tfall=100u
alterparam vlow=0.3
alterparam tup=1
reset
tran 10n 110u 0 20n
let d = v(rst)-0.5*v(vdd)
let dtrip = v(xpor.holdb)-0.5*v(vdd)
meas tran rst_pre_f find d at=1.9u
meas tran t_rearm_f when d=0 rise=1 from=2u
meas tran vdd_rearm_f find v(vdd) at=t_rearm_f
meas tran t_det_f when dtrip=0 fall=1 from=2u
meas tran vdd_det_f find v(vdd) at=t_det_f
let rearm_v = vdd_rearm_f
let rearm_det_v = vdd_det_f
print rst_pre_f rearm_v rearm_det_v
.endc
