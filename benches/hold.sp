* HAKRA held level: settling of the step back to zero after the 37.5 mV step has been held
.include ../spice/hakra.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source: 0.614 VDD common mode, +37.5 mV differential at 20 ns, held thold, back to zero; 1 ns edges, 500 ohm
.param thold=10u
.param vcm={0.614*vdd}
.param tback={20n+thold}
vsp sp 0 pwl(0 {vcm} 20n {vcm} 21n {vcm+0.01875} {tback} {vcm+0.01875} {tback+1n} {vcm})
vsn sn 0 pwl(0 {vcm} 20n {vcm} 21n {vcm-0.01875} {tback} {vcm-0.01875} {tback+1n} {vcm})
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* time grid: a breakpoint every 0.1 ns from 20 ns before the return edge to 222 ns after it, as the step
* bench's 0.1 ns maximum step, and at most 2 ns elsewhere, so that a 10 us hold stays short
vgrid grid 0 pulse(0 1 {tback-20n} 0.1n 0.1n 0.1n 0.4n 605)
rgrid grid 0 1meg

* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15

* the return edge, for the control section
.csparam tback={tback}

.control
save outp outn
let tsim = tback+222n
tran 0.05n $&tsim 0 2n
let vd = v(outp)-v(outn)

* held level: 200 ns after the first edge and just before the return edge
meas tran vd_held0 find vd at=220n
let tpre0 = tback-10n
let tpre1 = tback-0.5n
meas tran vd_before avg vd from=$&tpre0 to=$&tpre1
let held_droop_mv = 1000*(vd_held0-vd_before)
print held_droop_mv

* return step: gain 60 ns after the edge, against its value 200 ns after it
let t60 = tback+60n
let t200 = tback+200n
meas tran vd_60 find vd at=$&t60
meas tran vd_200 find vd at=$&t200
let gain = (vd_before-vd_60)/0.0375
let v_step_mv = 1000*(vd_before-vd_200)
print gain v_step_mv

* last exit from the 0.1% band around the value at 200 ns, after the return edge
let band = 0.001*abs(vd_200-vd_before)
let outside = abs(vd-vd_200)-band
meas tran t_in when outside=0 fall=last from=$&tback to=$&tsim
let settle_ns = (t_in-tback)*1e9
print settle_ns

* output movement from 60 to 200 ns after the edge
meas tran vd_late_max max vd from=$&t60 to=$&t200
meas tran vd_late_min min vd from=$&t60 to=$&t200
let late_move_mv = 1000*(vd_late_max-vd_late_min)
print late_move_mv
.endc
