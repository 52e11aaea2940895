* HAKRA step gain with the output common mode shifted
* The four blocks as in the top, with cmshift in series with vcmref: the output common mode, and with it the top
* of full scale, moves by cmshift, as a mismatch sample may move it within the output_cm row's +-30 mV.

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u

* blocks
.param cmshift=0
xcore vdd 0 sump sumn outp outn outp outn vcmshifted vbp vbpc vbn0 vbnc ib vfref icmfb hakra_core
xbias vdd 0 ib vbp vbpc vbn0 vbnc vfref icmfb ipr hakra_bias
xcmref vdd 0 vcmref hakra_cmref
xfbnet vinp vinn sump sumn outp outn vdd 0 ipr rstb hakra_fbnet
xpor vdd 0 rst rstb hakra_por
vshift vcmshifted vcmref {cmshift}

* source: the step bench's, 37.5 mV differential at 20 ns, 1 ns edges, 500 ohm per side
.param vcm={0.614*vdd}
vsp sp 0 pwl(0 {vcm} 20n {vcm} 21n {vcm+0.01875})
vsn sn 0 pwl(0 {vcm} 20n {vcm} 21n {vcm-0.01875})
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* starting values near the stage's own output CM (the CM reference's tap, 0.601 to 0.611 VDD), plus the shift
* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(sump)={0.6*vdd+cmshift} v(sumn)={0.6*vdd+cmshift} v(outp)={0.6*vdd+cmshift} v(outn)={0.6*vdd+cmshift} v(xfbnet.clampb)={vdd-0.06}
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
save outp outn vdd
tran 0.05n 222n 0 0.1n
let vd = v(outp)-v(outn)
let vc = (v(outp)+v(outn))/2

* common mode reached, then the gain 60 ns after the step
meas tran vc_before avg vc from=10n to=19.5n
let vocm_shift_mv = 1000*(vc_before-0.614*v(vdd)[0])
print vocm_shift_mv
meas tran v_before avg vd from=10n to=19.5n
meas tran v_60 find vd at=80n
let gain = (v_60-v_before)/0.0375
print gain
.endc
