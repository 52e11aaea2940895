* HAKRA summing-node shift under a sustained full-scale signal
.include ../spice/hakra.spice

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

* copies of the network on the stage's own node voltages
* A full-scale square wave puts each pseudo-resistor at +150 mV and -150 mV for half the time. Its average
* current must still equal the summing node's leakage, so the node settles at the shift where the mean of the
* two copies' currents equals the idle current. Copies h and l hold the outputs 150 mV above and below the
* idle point and both summing nodes at the idle point plus the swept shift; copy 0 is idle.
* Each copy's common-mode clamp takes the stage's own clamp line: in the stage the swing is differential, one
* output lies below the summing nodes and the clamp stays off, while a copy's outputs move together.
vshift shift 0 0
.subckt sigcopy ip in sp sn op on vdd shift rstb ib clampb dout=0 gain=1
evip ip2 0 ip 0 1
evin in2 0 in 0 1
esp sp2 0 value={v(sp)+gain*v(shift)}
esn sn2 0 value={v(sn)+gain*v(shift)}
eop op2 0 value={v(op)+dout}
eon on2 0 value={v(on)+dout}
erstb rstb2 0 rstb 0 1
eib ib2 0 ib 0 1
eclb xc.clampb 0 clampb 0 1
vamp sp2 sp3 0
vamn sn2 sn3 0
* the copy's own 1 uA sink, a copy of XNIP in the bias block (tests/test_bench_replicas.py holds them equal)
xsink ipr ib2 0 0 sg13_lv_nmos w=1.28u l=1u ng=1
xc ip2 in2 sp3 sn3 op2 on2 vdd 0 ipr rstb2 hakra_fbnet
.ends sigcopy
xc0 vinp vinn xdut.sump xdut.sumn outp outn vdd shift xdut.rstb ib xdut.xfbnet.clampb sigcopy dout=0 gain=0
xch vinp vinn xdut.sump xdut.sumn outp outn vdd shift xdut.rstb ib xdut.xfbnet.clampb sigcopy dout=0.15
xcl vinp vinn xdut.sump xdut.sumn outp outn vdd shift xdut.rstb ib xdut.xfbnet.clampb sigcopy dout=-0.15

* gigaohm nodes: a gmin of 1e-12 would carry as much as the leakage
.option gmin=1e-15
* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(xdut.sump)={vcm} v(xdut.sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.xfbnet.clampb)={vdd-0.06}

.control
* two sweeps from the idle point, up to +300 mV and down to -150 mV, so that each DC solve starts where the stage
* rests; further down the copies' pairs see more than 0.45 V. The up sweep's crossing is taken where it has one
dc vshift 0 0.3 2m
* mean current of the two signal copies against the idle current, per side
let excess_p = (i(v.xch.vamp)+i(v.xcl.vamp))/2-i(v.xc0.vamp)
let excess_n = (i(v.xch.vamn)+i(v.xcl.vamn))/2-i(v.xc0.vamn)

* the shift where each side's mean current equals its idle current again, taken from the sweep whose ends lie on
* either side of it (the up sweep first), so that no measure runs without a crossing; with none in either sweep the
* start value of 1 V stays, which voids every figure below
let shift_p = 1
let shift_n = 1
let last = length(excess_p)-1
if excess_p[0]*excess_p[last] <= 0
  meas dc shift_p when excess_p=0 cross=1
end
if excess_n[0]*excess_n[last] <= 0
  meas dc shift_n when excess_n=0 cross=1
end
set up_p = "$&shift_p"
set up_n = "$&shift_n"
dc vshift 0 -0.15 -2m
let excess_p = (i(v.xch.vamp)+i(v.xcl.vamp))/2-i(v.xc0.vamp)
let excess_n = (i(v.xch.vamn)+i(v.xcl.vamn))/2-i(v.xc0.vamn)
let shift_p = $up_p
let shift_n = $up_n
let last = length(excess_p)-1
if abs(shift_p) > 0.5
  if excess_p[0]*excess_p[last] <= 0
    meas dc shift_p when excess_p=0 cross=1
  end
end
if abs(shift_n) > 0.5
  if excess_n[0]*excess_n[last] <= 0
    meas dc shift_n when excess_n=0 cross=1
  end
end
if abs(shift_p) > 0.5 | abs(shift_n) > 0.5
  echo "sustained: no balance within -150 to +300 mV"
else
  let shift_mv = 1000*max(abs(shift_p), abs(shift_n))
  let shift_p_mv = 1000*shift_p
  let shift_n_mv = 1000*shift_n
* the two sides' difference, which the output keeps as a differential offset after the signal
  let shift_diff_mv = abs(shift_p_mv-shift_n_mv)
  print shift_mv shift_p_mv shift_n_mv shift_diff_mv
end
.endc
