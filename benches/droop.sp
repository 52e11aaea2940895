* HAKRA supply droop: no reset, and the gain after it
.include ../spice/hakra.spice

* supply from the operating point at {vdd}, down to 1.0 V in 100 ns at 0.5 us, droop_us there, back in 100 ns;
* the step comes 2 us after VDD is back
.param droop_us=1
.param tdown=0.5u
.param tback={tdown+100n+droop_us*1u}
.param tstep={tback+100n+2u}
vdd vdd 0 pwl(0 {vdd} {tdown} {vdd} {tdown+100n} 1.0 {tback} 1.0 {tback+100n} {vdd})
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source: 0.614 VDD common mode, 37.5 mV differential step with 1 ns edges, 500 ohm per side
.param vcm={0.614*vdd}
vsp sp 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+0.01875})
vsn sn 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm-0.01875})
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15

* the step time, for the control section
.csparam tstep={tstep}

* CPU: 26 s (droop_us = 1) and 68 s (droop_us = 10) a run on one core, tt, extracted core (signoff sim)
.control
save outp outn vdd xdut.rstb
let tsim = tstep+80n
tran 0.1n $&tsim 0 2n
let vd = v(outp)-v(outn)

* released: rstb within 0.1 V of VDD from the operating point to the end
let rstb_off = v(vdd)-v(xdut.rstb)
meas tran rstb_drop max rstb_off from=0 to=$&tsim
let rstb_drop_v = rstb_drop
let no_reset = rstb_drop lt 0.1
print rstb_drop_v no_reset

* gain: output before the step and 60 ns after it. Each measure has its own name, and a missing one stops the
* prints, so that none can pass on an old value
let tpre0 = tstep-10n
let tpre1 = tstep-0.5n
let t60 = tstep+60n
meas tran vd_before avg vd from=$&tpre0 to=$&tpre1
meas tran vd_60 find vd at=$&t60
let gain = (vd_60-vd_before)/0.0375
let vd_before_mv = 1000*vd_before
print gain vd_before_mv
.endc
