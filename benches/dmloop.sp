* HAKRA differential loop gain
* The four blocks as in the top, the loop broken between the summing nodes and the core inputs

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ib 20u

* blocks; sump/sumn reach the core's inp/inn only through the probe
xcore vdd 0 inp inn outp outn outp outn vcmref vbp vbpc vbn0 vbnc ib vfref icmfb hakra_core
xbias vdd 0 ib vbp vbpc vbn0 vbnc vfref icmfb ipr hakra_bias
xcmref vdd 0 vcmref hakra_cmref
xfbnet vinp vinn sump sumn outp outn vdd 0 ipr rstb hakra_fbnet
xpor vdd 0 rst rstb hakra_por

* sources at the input common mode, 500 ohm per side
.param vcm={0.614*vdd}
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp vinp 500
rsn sn vinn 500

* loads
cl1 outp 0 2p
cl2 outn 0 2p

* Newton misses the operating point from its default start at slow and cold; it starts here instead
* the common-mode clamp starts off: at the operating point its line sits 48 to 69 mV under VDD
.nodeset v(sump)={vcm} v(sumn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xfbnet.clampb)={vdd-0.06}

* operating point
* picoampere summing nodes: a gmin of 1e-12 would carry as much as their leakage
.option gmin=1e-15
.control
set num_threads=1
op
let out_cm = (v(outp)+v(outn))/2
let out_target = 0.614*v(vdd)
let out_dm = v(outp)-v(outn)
let sum_p = v(sump)
let sum_n = v(sumn)
echo "op check: output CM $&out_cm V (target $&out_target V), output DM $&out_dm V, sump $&sum_p V, sumn $&sum_n V"
if abs(out_cm-out_target) > 0.1
  echo "op check: output CM more than 100 mV off target, no loop measurement"
  quit 1
end
if abs(out_dm) > 0.05
  echo "op check: output DM above 50 mV, no loop measurement"
  quit 1
end
if abs(sum_p-v(outn)) > 0.1 | abs(sum_n-v(outp)) > 0.1
  echo "op check: summing nodes off the outputs, no loop measurement"
  quit 1
end
.endc

* differential probe and measurement
.include tian_probe.inc
xprobe sump sumn inp inn tian_probe phase=180

* loop gain against frequency for the datasheet plot (tools/plot_datasheet.py)
.control
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_mag loop_phase
.endc

.end
