* HAKRA full scale: -300 mV to +300 mV differential output step
.include ../spice/hakra.spice

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u
xdut vdd 0 vinp vinn outp outn ib hakra

* source: -37.5 mV from 50 ns, +37.5 mV from 300 ns, 1 ns edges, 500 ohm per side
.param vcm={0.614*vdd}
vsp sp 0 pwl(0 {vcm} 50n {vcm} 51n {vcm-0.01875} 300n {vcm-0.01875} 301n {vcm+0.01875})
vsn sn 0 pwl(0 {vcm} 50n {vcm} 51n {vcm+0.01875} 300n {vcm+0.01875} 301n {vcm-0.01875})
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
tran 0.1n 502n 0 0.2n
let vd = v(outp)-v(outn)

* level reached before the second step, which must be near -300 mV
meas tran v_start avg vd from=295n to=299.5n
let v_start_mv = 1000*v_start
print v_start_mv

* gain of the 75 mV step, read 200 ns after it
meas tran v_end find vd at=500n
let gain = (v_end-v_start)/0.075
print gain
.endc
