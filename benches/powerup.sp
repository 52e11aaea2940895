* HAKRA power-up: settling of the 37.5 mV step tdelay after a ramp of VDD and the bench current
.include ../spice/hakra.spice

* supply and bench current ramp together in tramp; the step comes tdelay after the ramp's end
.param tramp=1u
.param tdelay=10u
.param tstep={tramp+tdelay}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ib pwl(0 0 {tramp} 20u)
xdut vdd 0 vinp vinn outp outn ib hakra

* source: already at its common mode while VDD is off; 37.5 mV differential step, 1 ns edges, 500 ohm
.param vcm={0.614*vdd}
vsp sp 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+0.01875})
vsn sn 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm-0.01875})
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* time grid: a breakpoint every tramp/500 through the ramp, and every 0.1 ns from 20 ns before the edge to
* 222 ns after it, as the step bench's 0.1 ns maximum step; at most 20 ns between them
.param tgrid={tramp/500}
vgrid0 grid0 0 pulse(0 1 0 {tgrid} {tgrid} {tgrid} {4*tgrid} 125)
vgrid grid 0 pulse(0 1 {tstep-20n} 0.1n 0.1n 0.1n 0.4n 605)
rgrid0 grid0 0 1meg
rgrid grid 0 1meg

* the ramp and step times, for the control section
.csparam tramp={tramp}
.csparam tstep={tstep}

.control
save outp outn
let tsim = tstep+222n
tran 0.05n $&tsim 0 20n
let vd = v(outp)-v(outn)

* gain 60 ns after the edge, against the output just before it
let tpre0 = tstep-10n
let tpre1 = tstep-0.5n
let t60 = tstep+60n
let t200 = tstep+200n
meas tran vd_before avg vd from=$&tpre0 to=$&tpre1
meas tran vd_60 find vd at=$&t60
meas tran vd_200 find vd at=$&t200
let gain = (vd_60-vd_before)/0.0375
let v_step_mv = 1000*(vd_200-vd_before)
print gain v_step_mv

* last exit from the 0.1% band around the value at 200 ns, after the edge
let band = 0.001*abs(vd_200-vd_before)
let outside = abs(vd-vd_200)-band
meas tran t_in when outside=0 fall=last from=$&tstep to=$&tsim
let settle_ns = (t_in-tstep)*1e9
print settle_ns

* output movement from 60 to 200 ns after the edge
meas tran vd_late_max max vd from=$&t60 to=$&t200
meas tran vd_late_min min vd from=$&t60 to=$&t200
let late_move_mv = 1000*(vd_late_max-vd_late_min)
print late_move_mv
.endc
