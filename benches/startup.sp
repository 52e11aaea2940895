* HAKRA start-up from a ramp of VDD and the bench current (1 us, or tramp)
.include ../spice/hakra.spice

* supply and bench current ramp together in tramp; 90% is reached at 0.9 tramp. The step comes 9 us after the
* ramp's end (at 10 us for the 1 us ramp of the start-up row)
.param tramp=1u
.param tstep={tramp+9u}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ib pwl(0 0 {tramp} 20u)
xdut vdd 0 vinp vinn outp outn ib hakra

* the source is already at its common mode while VDD is off: the summing nodes start at 0 V
* and only the pseudo-resistors can charge them. A 37.5 mV step at 10 us shows the pair is alive.
.param vcm={0.614*vdd}
vsp sp 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+0.01875})
vsn sn 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm-0.01875})
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* the ramp and step times, for the control section
.csparam tramp={tramp}
.csparam tstep={tstep}

.control
save outp outn vdd
let tend = tstep+0.2u
let tsim = tstep+0.21u
let tmax = tramp/500
if tmax > 20n
  let tmax = 20n
end
tran 2n $&tsim 0 $&tmax
let vocm = (v(outp)+v(outn))/2
let vd = v(outp)-v(outn)

* ready: CM within 30 mV of 0.614 VDD and differential within 3 mV, until the step
let cm_off = abs(vocm-0.614*v(vdd))-0.03
let dm_off = abs(vd)-0.003
let outside = (cm_off+dm_off+abs(cm_off-dm_off))/2
let tpre = tstep-10n
meas tran out_end find outside at=$&tpre
meas tran t_in when outside=0 fall=last from=0 to=$&tpre
if out_end < 0
  let t_ready_us = (t_in-0.9*tramp)*1e6
  print t_ready_us
else
  echo "startup: outputs not settled 9 us after the ramp"
end

* gain of the step, read 200 ns after it
meas tran vd_before find vd at=$&tpre
meas tran vd_after find vd at=$&tend
let gain_after_startup = (vd_after-vd_before)/0.0375
print gain_after_startup
.endc
