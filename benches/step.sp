* HAKRA step: gain and 0.1% settling of a 37.5 mV differential input step
.include ../spice/hakra.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source: 0.614 VDD common mode, 37.5 mV differential step at 20 ns with 1 ns edges, 500 ohm per side
.param vcm={0.614*vdd}
vsp sp 0 pwl(0 {vcm} 20n {vcm} 21n {vcm+0.01875})
vsn sn 0 pwl(0 {vcm} 20n {vcm} 21n {vcm-0.01875})
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
save outp outn
tran 0.05n 222n 0 0.1n
let vd = v(outp)-v(outn)
let vc = (v(outp)+v(outn))/2

* output before the step, 60 ns after it and 200 ns after it
meas tran v_before avg vd from=10n to=19.5n
meas tran v_60 find vd at=80n
meas tran v_200 find vd at=220n
let gain = (v_60-v_before)/0.0375
print gain

* last exit from the 0.1% band around the value at 200 ns
let band = 0.001*abs(v_200-v_before)
let outside = abs(vd-v_200)-band
meas tran t_in when outside=0 fall=last
let settle_ns = (t_in-20n)*1e9
let v_step_mv = 1000*(v_200-v_before)
print settle_ns v_step_mv

* output common-mode excursion from 60 ns after the step on, against its value at 200 ns
meas tran vc_200 find vc at=220n
let vc_off = abs(vc-vc_200)
meas tran vc_dev max vc_off from=80n to=220n
let cm_dev_mv = 1000*vc_dev
print cm_dev_mv

* waveform for the datasheet plot
wrdata step_wave.txt vd
.endc
