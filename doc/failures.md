# Design failures

Each entry is a first-cut failure found in simulation, its cause and its fix.

## PMOS reference at the wrong current
The PMOS reference (one 50 um finger) needed 0.62 V of VSG for 20 uA and the folded-cascode sources ran far from
their design current. Cause: the kit's PSP card gives a single wide PMOS finger a threshold of 0.54 V against 0.35 V
for fingers of 10 um or less. Fix: every PMOS and NMOS is drawn with fingers of at most 10 um (`ng`).

## CMFB replica left floating
The outputs sat at 1.09 V at typical. Cause: the `icmfb` port of the core was not connected to the replica diode, so
the error amplifier had no current. Fix: the replica diode hangs from `icmfb`.

## Open-loop gain 55 dB
The first core reached 55 dB at typical (62 dB is the limit). Cause: this kit's NMOS has a gm/gds of only 20-30, and
the input pair's own output resistance loaded the fold nodes as much as the PMOS sources did. Fix: NMOS cascodes on
the input pair (gate `vbic`, made inside the core 0.2 V plus a Vgs above the tail node), NMOS output cascodes at
L = 2 um, PMOS output cascodes in weak inversion. The gain at slow and hot is still short (see the README).

## Output common mode 44 mV low
Cause: the two branches of the CMFB error amplifier sat at different drain voltages (diode side 0.53 V, output side
0.37 V), and their finite output resistance read as a sense/reference imbalance of about 10%. Fix: both branches
cascoded, with a gate 0.2 V above the replica's (a 10 kohm rppd in the replica), and the PMOS mirror cascoded on
`vbpc`. The error is now about -5 mV at typical.

## Branch cascode in triode
With the branch cascodes on `vbnc` (0.63 V) the output branch's cascode had 0.11 V across it, because `vbn` (the sinks'
gate) sits near 0.4 V. Fix: the cascode gate comes from the replica (see above), and the sinks were narrowed to lift
`vbn` to about 0.43 V.

## Top cascode out of saturation at the top of full scale
At typical the PMOS cascode had 15 mV less VSD than its saturation voltage with the output at 0.887 V. Cause: 0.2 V
given to the PMOS sources leaves 0.11 V for the cascode. Fix: the cascodes were widened into weak inversion and the
sources' VSD lowered to about 0.17 V (`XRPC` 7.5 kohm). At slow, hot and 1.14 V the margin is still negative.

## Summing nodes 0.3 to 0.4 V below the outputs
With a diode-connected PMOS pair as the pseudo-resistor, the summing nodes sat 0.27 to 0.42 V low at typical and
cold, and the input pair was nearly off. Cause: the input pair's gate current (28 pA at typical, 117 pA at fast and
hot, from the kit's gate tunnelling model) is larger than the diode pair's zero-bias current. Fix: a pair whose gate
sits one replica Vsg below its midpoint, biased from about 100 nA, and a small gate-leakage injector on each summing
node. The fast corners still miss the 530 Mohm row; the leakage has to be cut or cancelled in the core.

## Operating point at gigaohm nodes
With ngspice's default gmin the pseudo-resistor bench read 437 mV across the pair at slow and cold, against 47 mV
with gmin = 1e-15. Fix: that bench sets gmin = 1e-15, prints the current balance at the summing node as a check, and
its figures were compared with a long transient at typical.

## CMFB loop phase margin 35 degrees at slow and hot
Cause: the sinks' gates put 3.6 pF on `vbn` against 0.4 pF of compensation, so the Miller caps split the two poles
too little. A series resistor with the caps fixed the margin but left a slow doublet in the differential step
(93 ns to settle at typical). Fix: the caps were doubled to 0.8 pF each, with no resistor. The margin is now 58 to
73 degrees; the caps load each output with 0.8 pF for differential signals.

## Input pair dead after start-up
With the source common mode already up, the summing nodes start at 0 V and are lifted only by Cf's share of the
output step (about 70 mV). The pseudo-resistors then need milliseconds to bring them up, so a 37.5 mV step 10 us after
power-up gives a gain of 0 to 5 instead of 8, while the start-up row alone still passes at three corners. No fix yet:
a power-up precharge of the summing nodes is needed. The `gain_after_startup` row shows it.

## Pseudo-resistor bias tracking
A gate bias made by an NMOS source follower from the pair's midpoint let the pair's resistance vary 25 to 80 times
between the slow and fast corners, because this kit's NMOS and PMOS thresholds do not track. Fix: a PMOS replica fed
from a buffered copy of the midpoint, at 1/20 of the copy current. An 8x spread between slow and fast remains.

## Start-up diode across the pseudo-resistor
An NMOS diode (0.15/0.5 um) across each pair, meant to speed start-up, passed 37 nA at 150 mV at fast and hot and
pulled the pair's resistance down to 34 Mohm. Fix: removed. No single diode served both slow-cold start-up and the
fast-hot leakage limit.

## Loop benches at slow and cold
The operating point of the loop benches fell back to a transient at slow and cold and left the summing nodes at
0.63 V. Fix: `.nodeset` at 0.614 VDD on the summing nodes and outputs, and an operating-point check in the deck that
stops the run when the output common mode, the differential output or the summing nodes are off.

## Bias loop resting at zero current
With the PMOS reference fed by an NMOS copy cascoded on vbnc, and vbnc made from a PMOS copy, the operating point
found the state where every bias line carries nothing (tail 5 uA at typical). Cause: the two mirrors feed each other
and nothing starts them. Fix: a 0.15/20 um PMOS from vdd into the vbnc branch, always on, about 0.2 uA.

## Master reference in triode at slow and cold
A copy of the input device on vcmref, meant to set the master's VDS equal to the tail's, left the master 15 mV into
triode at ss_cold (the copy's VGS is 40 mV above the pair's, its finger being narrow), and every copy ran 35% high.
Fix: the master keeps a small series resistor (1.5 kohm, 30 mV) and L = 1 um units, which bound the tail current to
0.84-1.16 mA over the corners.

## CMFB on NMOS sinks could not hold its output range
With the CMFB output driving sinks (at the bottom or on the fold nodes), its level followed the NMOS threshold
(0.34 to 0.85 V over the corners) while the branch cascodes needed it above 0.45 V and the PMOS mirror below 0.8 V.
The branch-B cascode fell into triode at ff_hot and the mirror at ss_hot, and the output CM was 100 mV high at ss_hot.
Fix: the CMFB drives a quarter of the PMOS sources; its output then sits one PMOS VSG below VDD, the level of its
own diode-connected mirror, at every corner.

## CM loop margin 15 degrees
The first CMFB on the PMOS sources had 15 deg at typical and was unstable at ss_hot. Cause: a pole near 15 MHz from the
large mirror and branch devices (100/1.5 and 60/2 um) and 0.15 pF of CM capacitance. Fix: mirror 30/1 um, branch
devices 20/2 um, CM caps 0.38 pF each; 61-78 deg at 4-8 MHz.

## Booster tail out of saturation
With 1/1 um followers the booster's PMOS tail had 66 mV less VSD than its saturation voltage at typical. Cause: the
follower shifted the fold node down by less than the PMOS pair's VSG. Fix: 0.5/1 um followers, about 0.53 V of shift.

## Gain 7.84 at ss_hot with the booster
With the fold nodes 0.23 V below VDD (8 kohm rppd at its slow corner), the PMOS cascode on the high side had 65 mV
left at the top of full scale and the booster could not hold its fold node within 10 mV; the step gain was 7.84.
Fix: the fold reference resistor shortened to 8 kohm nominal (0.19 V at ss_hot); the step gain at ss_hot is 7.96.
With the output CM 30 mV high the gain still falls to 7.85 there (row gain_cm_shifted).

## Pseudo-resistor bias swamped by leakage at fast and hot
A pair biased at 40 pA from a diode-connected replica ran at 7 nA at ff_hot (i150 7.1 nA). Cause: at fast, 125 C
this kit's lv PMOS passes 0.7 to 1 nA per square at zero VSG and its lv NMOS 30 to 50 nA per square for L of 1 um
or more, so the replica diode sat at VSG near zero, in triode, and the power-on switch on the gate line leaked 18 nA.
Fix: the replica is kept saturated by a PMOS follower that puts the common gate above the replica's drain (the gate
may sit above the midpoint), and the power-on switch has its source on rstb, so it is held below cutoff when
released. Left then: the NMOS sinks at 40 nA ran 1.8 times high at ff_hot (425 Mohm). The follower was later
dropped (Replica follower without a window), and the reset moved off the gate line (Reset through the pair's gates
too weak).

## Midpoint copy offset
The NMOS follower and its matched diode, fed from separate PMOS and NMOS mirrors, carried currents 1.75 (tt) to 5.8
(ff_hot) times apart, so the copy sat 7 to 72 mV below the midpoint. Fix: a PMOS mirror gives the diode the
follower's own current; the copy then sat 3.5 to 7.6 mV above the midpoint at every corner (single pseudores runs,
schematic, with the 2/1 um follower of that cut).

## Current ratios from series units
An NMOS sink of w=1u l=20u, meant as five series units of l=4u, carried three times the expected current. Cause: the
reverse short-channel effect gives the long device a lower threshold. Fix: every ratio is made from parallel fingers
of one length.

## Tunnelling device of another shape
A 10/1.3 um device with the input pair's gate area drew 4.2 to 8.9 times the pair's gate current, depending on the
corner. Only a device of the pair's own L = 0.13 um, with source and drain joined, tracks (1.64 to 1.87 times per um
of width), so the injector of that cut used that; it was later replaced by a PMOS on the summing node (Tunnelling
injector that did not track).

## Operating point with the power-on block
With the power-on block in the top and the picoampere injector mirror (a tunnelling device on its own node, its
gate current copied by 0.15/30 um PMOS devices), the DC operating point failed at tt, ss_cold and ss_hot and ngspice
fell back to a transient operating point, which left the mirror's picoampere node unsettled (330 pA injected
instead of 13 pA). Gmin, pivot, KLU and iteration options did not help. Cause: three coupled picoampere nodes per
side (summing node, pair midpoint, mirror gate) whose currents follow exponentials. Fix: the mirror is gone (next
note); the summing node and the pair's midpoint are the only picoampere nodes, and every corner converges.

## Tunnelling injector that did not track
The injector above drew 1.75 times the input pair's gate current at ff_hot, because its 5 uA replica ran at
7.8 uA (NMOS mirror at 0.16 V of VDS, leaking at fast and hot). An NMOS with its gate on VDD and source and drain on
the summing node tracks better but its n+ junctions on the node leak at 125 C: a 50 um device drew 37 pA out of the
node at ss_hot. Fix: a PMOS with its gate on the summing node and source, drain and well on VDD (7.5/0.13 um): no
junction on the node, and it returns 0.2 (ss, -40 C) to 1.4 (ff, 125 C) times the pair's gate current; the net
current is 1 to 15 pA at the five corners (pseudores, schematic).

## Replica follower without a window
The pair's replica was kept saturated by a PMOS follower between its drain and the common gate. For 0.15/0.3 um
pair devices at 40 pA the replica's VSG is +0.30 V at ss_cold and -0.17 V at ff_hot, so the follower had to shift
by 0.29 to 0.31 V at both; a follower's own VSG moves 0.29 V the other way between those corners (0.375 and
0.083 V). At ff_hot the replica sat at 17 mV of VSD and the pair ran 6 times high (i150 246 pA, 422 Mohm).
Fix: pair devices of 0.15/10 um with their wells on VDD, whose body effect puts the replica's VSG at 0.09 V
(ff_hot) to 0.42 V (ss_cold); the replica is then a plain diode, and its NMOS sink is 0.15/20 um, long enough to
copy within 25 % at fast and hot.

## Reset through the pair's gates too weak
Pulling the pair's gate line to vss during the power-on pulse left 0.1 uA through the 0.15/10 um devices, which
charged the 3 pF of the summing node by 0.25 V in the pulse; the stage came out of reset with its inputs at
0.25 V and its outputs at the rail (gain_after_startup 0.01 V/V at tt). Fix: a separate PMOS reset switch from
each summing node to its output, gated by rstb; the stage starts as a unity-gain buffer at the output common mode
and is ready 0.2 to 3.0 us after VDD reaches 90 %.

## Reset switch junction
A 2/1 um reset switch with its well on the output added up to 234 pA at ff_hot with 150 mV across the pair: its
p+ drain on the summing node is forward or reverse biased by the signal, and at 125 C this kit's p+ junctions leak
about 100 pA per um2. Fix: 0.15/0.13 um with its well on VDD, like the pair; the current at 150 mV is 35 to 52 pA.

## Droop after the step with the long pair
With the 0.15/10 um pair, the 0.1 % settling was 146 ns at tt and 186 ns at ff_cold: the output drifted 0.33 and
1.9 mV between 60 and 200 ns. Cause: after a 150 mV output step the pair device on the output side sees its VSG
rise by the step and charges the floating midpoint with nA; the gate line, held by the 3.4 pF replica, does not
follow, so the device on the summing-node side then conducts too. Fix: 0.5 pF from each midpoint to vss slows the
midpoint to a few mV in 200 ns; settling 35.6 ns at tt and 29.7 ns at ff_cold (step, schematic).

## Power-on trip spread
With the detector's current from an rhigh divider alone, the trip spread from 0.63 to 1.24 V over the corners
(rhigh moves about 25 % by corner and -2300 ppm/K, and the detector's gate voltage followed its current).
Fix: the lower divider leg is mostly rppd, whose ratio to rhigh moves the tap the other way; trip 0.79 to 1.10 V
(por bench at the corners and crossings, with the 0.5/18 um detector of that cut).

## Power-on pulse too short at fast and hot (charging timer)
The 3.2 Mohm rhigh timer into 1 pF released 0.78 us after 90 % of VDD at ff_hot. Fix: 1.4 pF; the release came
1.2 to 4.7 us after 90 % over the corners and crossings (por bench). The timer now discharges instead (Operating
point pulled through a reset), with 0.9 pF: 1.8 to 5.2 us.

## Power-on pulse lost at 0.5 V
At slow and cold the output inverters are below threshold at VDD = 0.5 V and rst lagged VDD. Fix: 40 fF from vdd
to rst and from rstb to vss, so the outputs start in the reset state.

## Power-on block current
A 0.46 Mohm divider and a 0.5 Mohm load drew 4.1 uA at tt. Fix: 2.2 and 2.4 Mohm; 0.94 uA at tt, 2.5 uA at ff_hot,
where about 0.8 uA is device leakage.

## Idle saturation margin under 30 mV
The idle check found the tail 28.5 mV from triode at ss_cold (the pair needs 0.57 V of VGS there) and the input
pair 20.4 mV from triode at ff_hot (its cascode gate is 11 uA x 17 kohm of rppd above the tail, and rppd is low at
the bcs corner; the summing nodes also sit up to 30 mV above the outputs at 125 C). Fix: the tail widened from
1000 to 1280 um (four units of 32 fingers) with every NMOS copy on its gate line at the same density, and the
cascode gate resistor from 67 to 72 um, which balances the pair at ff_hot against the cascode-gate source XMX1 at
ss_hot (a 78 um trial left XMX1 6.5 mV). Margins 40 to 79 mV over the corners on the schematic (opcheck).

## Tail units wider than the vtail spine
With 32-finger tail units the first unit's centre moved to the right of the vtail spine, and the gate tracks of
both tail rows, drawn from unit centre to unit centre, no longer reached it: LVS found the tail's gates on three
nets. Fix: the tail rows' gate tracks are drawn out to the spine.

## Mismatch bench reading a core device
The mismatch bench printed the tail current from @n.xdut.xcore.xm0, which the extracted core does not have
(devices are renumbered), so every mismatch run gave no value. Fix: the branch currents are read by opcheck on
replicas; the mismatch bench prints only node voltages.

## Devices longer than the model's range
The sink line (0.15/20 um), the bias start-up trickle (0.15/20 um) and the power-on detector (0.5/18 um) were
longer than the 10 um the lv model is fitted to. Fix: 0.15/10 um, 0.15/10 um, and two 0.5/9 um in series; the
detector's trip moved up by about 30 mV at ss_cold, so the divider's upper leg was shortened from 378 to 364 um
(release on a 100 us ramp at 0.79 to 1.13 V over the corners).

## Sustained shift, third attempt
With the pair biased from the bench current and the PMOS injector, the net current into each summing node is 0.6
to 13 pA, but the sustained full-scale shift is still 10 to 85 mV (tt 17, ss_cold 10.5, ss_hot 85, ff_cold 70,
ff_hot 55 mV, single runs on the schematic). Cause: the pair saturates at about 40 pA within 100 mV, so under
+-150 mV its mean current hardly moves with the summing node's level, and the shift needed is the net leakage
over the pair's saturated output conductance; at 125 C the p+ junctions on the pair's midpoint add an offset of
the same kind. A 20 mV shift needs the net current under about 3 pA at every corner, or a pair that does not
saturate within 150 mV; neither is reached with a gate-current injector that tracks the input pair only to within
a factor of 7 over the corners. The row stays open.

## Operating point pulled through a reset
With the extracted core, about one run in ten (mostly ss, -40 C and ss, 125 C) fell back to ngspice's transient
operating point, and then the high-pass corner could not be read (the picoampere nodes were left unsettled). Cause:
the power-on timer charged up through 3.2 Mohm and rested at VDD; while the solver stepped its conductance to ground
(gmin stepping) the timer sat near vss, so the operating point passed from reset (summing nodes tied to the outputs)
to released in one step, which the picoampere nodes could not follow. Replacing the block by an ideal released
rstb made those runs converge. Fix: the timer is held at VDD until the trip and discharges to vss, so released is
the state it rests in and the state the solver's conductance to ground pulls it to; one more inverter keeps the
output polarity, and the timer capacitor is 0.9 pF because the discharge to the inverter's threshold is longer.
The mismatch bench also needed gmin = 1e-15 like the picoampere benches; every bench of the stage now sets it.

## Output common mode under mismatch at fast and cold
With the CMFB on part of the PMOS sources, one of the hundred fixed-seed samples (ff, -40 C, sample 19) put the
output common mode 38.2 mV above 0.614 VDD, against 30 mV; the others stay within -16 to +24 mV. The error
amplifier's branch current changes by only about 2.7 % for 36 mV of output common mode (the triode sense pair's
resistance, 2.2 kohm, against the branch devices' 1/gm of about 5 kohm), so a few percent of branch or mirror
mismatch shows up as tens of mV; schematic runs that made each group of CMFB devices four times larger cut the
spread from 9.4 to 8.1-8.7 mV each, and all of them together to 5.3 mV. Attempts: (1) the common-mode reference
tap moved from 8/13 to 0.6107 of VDD to take out the stage's systematic +5.5 mV: sample 19 at 31.7 mV, 99 of 100
inside (signoff run, extracted core); (2) 30 uA in the CMFB replica instead of 20: spread 6.4 mV instead of 9.4 at
ff, -40 C (20 schematic samples), but the branch-A cascode 125 mV into triode and the CM loop at 40 deg at ss, 125 C;
(3) 25 uA: the same cascode 20 mV into triode at ss, 125 C. Not fixed: the error amplifier needs more of the
1.14 V for its mirror and cascode before its current can rise, or larger branch and mirror devices in the layout.

## Pair wells on the outputs (trial, not taken)
At 125 C the summing nodes sit 50 to 60 mV from their outputs, because the p+ sources of the pair devices on the
midpoint, in wells on VDD, leak into it; the two sides' drops differ under mismatch, and the differential output
offset reaches -53 to +81 mV at ss_hot. A trial with the pair's and the reset switch's wells on the output and the
replica's on its source cut the drop to 1.6 (ss_hot) and 8.7 mV (ff_hot), but without the body effect the replica
sits near triode at fast and hot, the current at 150 mV doubled (49 to 151 pA), and the sustained shift rose to 43 to
97 mV, since the wells now move with the output (pseudores and sustained, schematic, five corners). Not taken; the
offset is listed.

## Bench replicas left at old sizes
The headroom bench's tail replica stayed at 1000 um after the tail went to 1280 um, and the pseudores and sustained
benches' own 1 uA sink stayed at 1 um after the ipr sink went to 1.28 um (so their copies of the network ran their
pseudo-resistors from 0.78 uA). Cause: hand-written copies of devices in benches. Fix: both corrected, and
tests/test_bench_replicas.py holds every hand-written replica equal to the device it copies.

## Wider PMOS reference (trial, not taken)
To give the CMFB sources more current at ss_cold, the PMOS reference was widened from 22 to 24 um; every copy on vbp
(the sink reference, the CMFB replica, the booster tails and the cascode-gate source XMX1) then ran 8 % low, and the
input pair's margin at ff_hot fell to 22.5 mV (opcheck, schematic). Fix taken instead: the fixed sources themselves
from 500 to 460 um, one change in the layout's source row.

## Fold reference against the resistor corner (trial, not taken)
With the fold reference made as 20 uA x 8 kohm of rppd, the top PMOS cascode is 10.3 mV into triode at the top of
full scale at ss_cold, and the sources XM3/XM4 keep only 7.0 mV (ss, 125 C, 1.14 V, bcs) and 29.3 mV (ff, 125 C,
1.14 V) of idle margin (tools/crossings.py). Cause: the sources' VSD is the reference's drop, which follows the
resistor corner (1.2 to 1 between wcs and bcs) and rises only 0.16 mV/K, while their saturation voltage follows the
transistors and temperature (113 mV at -40 C, 173 to 176 mV at 125 C). A self-cascode reference (a triode PMOS of
the sources' length on top of the cascode-gate diode) met both ends on every bench, but the stage's DC solve then
fell back to ngspice's transient operating point in ten to fifteen runs of the sign-off set, once with unsettled
pseudo-resistor copies that read 9.67e6 Mohm; starting values, the KLU solver and a longer transient operating point
did not cure it. Not taken; the resistor stays (doc/attempts/fold_reference_1.md to _3.md), and the misses are
listed.

## Crossing decks without the stage's options
tools/crossings.py wrote `.option reltol=1e-4 method=gear` without `rshunt=1e14`, so pseudores at ss, -40 C, 1.26 V
fell back to ngspice's transient operating point and read 9.95e6 Mohm. Fix: the tool takes the options from
signoff/hakra.toml's [spice] table, as signoff does.

## Model 13.6 % quicker than the transistors at slow and hot
The model's first run (`signoff sim signoff/hakra.toml model`, five corners, extracted core) agreed with the
transistors' 37.5 mV step within 0.7 to 6.4 % at four corners, but at ss_hot it gave 45.0 ns against 52.1 ns. The
step deck rerun at ss_hot with a 3.75 mV step settles in 40.0 ns, so the extra 12 ns belong to the large step alone:
with `outp` settled at 0.849 V the boosted cascode XM6 has 78 mV across it (fold node at 0.927 V), its booster
output `gbp` sits 15 mV below the value that the small step scales to and creeps there over about 40 ns, and the
output common mode dips 3.3 mV and returns with the same slow tail. A two-pole loop with a slew limit cannot hold a
gain that changes with the output level. Not fixed in the model; it stays within the 15 % row, and the datasheet
says which part of the step it leaves out. A fit over 10 kHz to 50 MHz follows the small-signal loop more closely
(39.9 ns at ss_hot, as the 3.75 mV step) but then misses the 37.5 mV step by 24 %; the fit keeps 10 kHz to 300 MHz.


## CMFB branches at a fixed current (revision 4, not taken)
Sense and reference pairs of 2.1/4 um, branch devices and mirror at four times the area and the CM caps doubled
gave a sigma of 7.3 mV of output CM at ff, -40 C over 20 schematic samples, 7 to 10 mV of margin on the branch-A
cascode at ss, 125 C, and 56.6 ns of settling there. Cause: with the branch current fixed at 20 uA the triode
pairs carry 58 mV at fast and cold but 248 mV at slow and hot, so at ff, -40 C the branch device's offset is
multiplied about eight times, and the drop cannot rise without taking the headroom at ss, 125 C. Fix: the replica's
degeneration is an rppd resistor (XRR), so the sense and reference pairs carry that resistor's drop (0.16 to
0.25 V) and the branch current follows their conductance (10.6 to 24.1 uA).

## CM loop with a large mirror and cascodes (revision 4)
With the rppd replica, a 40/3 um mirror, 160/2 um cascodes and the old 0.38 pF CM caps, the output CM sigma at
ff, -40 C was 3.1 mV, but the CM loop had 43 deg at ss, 125 C, 45 deg at ff, -40 C and about 28 deg at ss, -40 C,
and the step settled in 62.2 ns. Cause: the CM loop is fastest at cold, and the large mirror and cascodes put poles
at 12 to 20 MHz. Fix: cascodes back to 80/1 um, mirror 26/2 um, branch current halved (sense W/L 0.26), CM caps
0.59 pF. A replica of rppd in series with a triode pair gave a flatter loop gain but a sigma of 4.3 mV and was not
taken.

## Fold reference against the resistor corner (revision 4, taken)
The self-cascode fold reference of doc/attempts/fold_reference_1.md is taken again. Its fallbacks to ngspice's
transient operating point came from the feedback network, not from the reference: with an ideal 1 Gohm resistor
in place of each pseudo-resistor pair the stage's op solves directly in 100 of 100 fixed-seed schematic runs
with either reference. The planted circuit fault on it changed with it: doubling the PMOS's length moves the drop
too little to catch (the self-cascode's VSG rises with the drop; opcheck at tt reads 81 mV of margin), so the
fault draws it with width and length swapped (-259 mV at tt).

## Power-on hysteresis leg in rhigh
With the hysteresis leg of the latched detector in rhigh, the re-arm level spread from 0.485 V (ff, -40 C, wcs) to
0.745 V (ss, 125 C, bcs), below the 0.5 V that a dip must still re-arm at. Cause: the passives' corner moves rhigh
against the mostly rppd lower leg. Fix: the leg XRE is rppd, like the lower leg, so the step in tap ratio hardly
moves with corner or temperature.

## Re-arm waiting for the timer
At ss, -40 C, rst came back up to 2 us after VDD reached 0.5 V, and 11 of 100 samples at ss, -40 C missed the dip
check. Cause: a fast fall couples the timer to about -0.6 V through its capacitor, and it recharges slowly. Fix: the
first output gate is a NOR of the timer and the detector, so a re-arm sets rst at once.

## Power-on output slow at 0.5 V
At 0.5 V, ss, -40 C, rstb took about 1.5 us to fall through its 40 fF. Fix: wider last stages (XO3N 2 um, XO4P
3 um).

## Hysteresis switch lowering the trip
A 0.5/0.5 um switch across the hysteresis leg lowered the up-trip by about 4 mV, and the release on the 100 us ramp
fell to 0.7788 V at ff, 125 C, 1.14 V (sample 50), under the row's 0.78 V. Fix: a 1/0.13 um switch (0.7822 V).

## Timestep too small on the detector's tap
In 2 of 400 sample runs of the slow fall, ngspice stopped with 'timestep too small' on the tap as the detector
re-armed; any change moved the failure to other samples, and 75 fF on the tap did the same. The por bench now limits
its step to 20 ns, with 0 failures in 425 runs (make por-trip) and in 200 runs of the fall alone. The cause is not
understood; the limit is a step-size setting of the bench.

## Core layout: well tie drawn sideways, cap via too close
In the redrawn core the P1 well tie's corners were passed in the wrong order, which drew the strip rotated and gave
Magic NW.e errors; and XCQ's ground via stack beside the cap tripped MIM.i. Fix: the corner order, and the stack
moved under the N5 ground bus, joined to the plate on Metal5.

## Summing-node drops unlike between the sides at 125 C (revision 4)
Under mismatch at ss_hot the idle differential output spread -53 to +81 mV over 20 samples, and half the samples
settled late. Cause: a fixed replica current lets the pair saturate near the midpoint's own junction leakage at
125 C, and the midpoint copy (0.5/1 um devices) put -12 to +15 mV on the pair's gate drive. Fix: the replica line
adds the leakage of dummy p+ diffusions (femtoamperes at -40 C, about 1 nA at 125 C) to a tenth of a sink-line
finger, and the copy is drawn at 2/4 and 4/4 um: offset -11.0 to +10.9 mV at ss_hot, -4.7 to +4.4 mV at tt (mismatch,
20 samples, extracted core, signoff sim of the revised network).

## Settling under mismatch at the top of full scale (revision 4)
With the offset within +-11 mV, 2 of 20 ss_hot samples still settled in 60.3 and 66.3 ns (step, 20 samples). Cause:
at 125 C, slow, the step's top runs the boosted PMOS cascode into triode, and each mV that a positive offset adds to
the top costs about a nanosecond; the output CM at its centre (cmshift swept from -17 to +8 mV at ss_hot: 47.6 to
58.2 ns) leaves no room for it. First fix: the CM reference's tap at 0.600 VDD at every temperature, the output CM
about 12 mV under 0.614 VDD: 45.2 to 56.5 ns over the same 20 samples, but the idle margin of the input pair's
tail fell to 22.0 mV at ss, -40 C (opcheck, signoff run), under its 30 mV row, since the inputs sit at the output
CM. Fix: rsil in the divider's upper leg, so the tap falls from 0.611 VDD at -40 C to 0.601 VDD at 125 C: idle
margin 31.9 mV at ss_cold (opcheck) and 45.4 to 55.3 ns over 20 samples at ss_hot (step, signoff sim).

## DC solve stalling at slow and cold
At ss, -40 C four of the 20 mismatch samples fell back to ngspice's transient operating point, and other samples
did under other solver options. Cause: ngspice's dynamic gmin stepping adds its conductance at every node, and
about 21 nodes hang on each summing node (the input pair's gate nodes, the capacitors' terminals). Near 1e-12 S
that pull exceeds what the pseudo-resistors deliver at ss, -40 C (about 20 pA, pseudores i150), so the summing
nodes rest at the input pair's cutoff (0.612 V, tail at 64 mV) with both outputs high and the CMFB at its rail,
and that branch ends at 0.86 to 1.15e-12 S (ngspice `set ngdebug` on the mismatch decks): the stepping stalls.
Solver options and nodesets of parts of the stage only moved the failing samples, and a replica four times as
strong at the same gate drive (XK, XKC and XR four times) still failed one of four. Fix: a common-mode clamp in hakra_fbnet. When both outputs sit about 40 mV (-40 C) to 70 mV
(125 C) above both summing nodes, its line falls and XCL draws current out of each side's copy, so the gate lines
fall and the pairs conduct more. At the operating point XCL's gate sits 0.38 to 0.46 V above its source and it
carries under 1 fA (pseudores op, five corners). All 100 mismatch samples then solve directly (`signoff sim
signoff/hakra.toml mismatch --samples 20`, five corners); with XCL's gate tied to VDD and the same draws, 9 of the
20 at ss, -40 C fall back, and the offsets of the rest agree with the clamp's within 0.17 mV, the spread that a
change of ngspice's gminfactor alone gives on one deck. The added devices shift the mismatch draws of the devices
after them, so each sample's offset moved by up to 13 mV against the previous revision. Not taken on the way: an
NMOS pulling the gate lines down solved all 100 too, but an lv NMOS at zero VGS passes 4 to 5 nA at ff, 125 C,
an eighth of the replica's current, and took the pair from 732 to 516 Mohm there; a PMOS feeding the replica line
latched with the copy above the midpoint; the clamp through an inverter, through the sink line, onto the follower
or by switching part of the replica diode off failed 5 to 20 of the 20 samples at ss, -40 C.

## Mismatch rows sampled at typical only
The own rows gain_mismatch, settling_mismatch and offset gave 20 samples at tt alone in a full signoff run, while
their text names every corner. Cause: a row with samples and no corners list is sampled at the typical corner. Fix:
each of them lists the five corners, as output_cm does.

## Clamp left to the solver's start
With the common-mode clamp in place, 2 of the 20 ss_cold mismatch samples (6 and 12) still fell back to ngspice's
transient operating point once the CM reference gained its rsil units (the devices added moved every later draw).
Cause: not traced further; the solver's path from its default start, which a change of its gmin step factor also
moved (gminfactor 3 solved both). Fix: the benches nodeset the clamp's line 60 mV under VDD, where it sits at the
operating point (48 to 69 mV under VDD over 100 samples): 100 of 100 op runs of the mismatch decks and the 20
ss_cold samples of the mismatch bench then solve directly.

## Start-up diode conducting within full scale
The NMOS diode XCU from each midpoint to its summing node, a start-up path for the DC solve, conducted nA at fast
and hot once the midpoint sat about 100 mV above the summing node. With +37.5 mV held 10 us, the step back settled
in 133.6 ns at ff_hot (0.64 mV of movement from 60 to 200 ns after the edge), and the steps after a 100 us ramp in
up to 182.6 ns (`signoff sim signoff/hakra.toml hold powerup --corner ff_hot`, rows settling_after_hold and
settling_after_powerup). No bench had held a level or stepped long after power-up, and `pseudores` printed the
pair's current at 150 mV (1.58 nA at ff_hot) under no row. Fix: XCU removed; the row pseudo_resistor_full_scale now
holds that current, and the planted fault startup_diode_across_pair puts the diode back.

## DC solve after the start-up diode was removed
Without XCU, 4 of 100 mismatch op runs fell back to ngspice's transient operating point; the fallback left each
midpoint near 0 V with the gate line at 1.1 V, held there by the replica's gate tunnelling. ngspice's dynamic gmin
stepping (`set ngdebug`) stalls near 1e-12 S, where its pull on the nodes around each summing node passes what the
pairs carry. Fix: a kick node per side (midpoint several tenths of a volt below the output) pulls the gate line to
the copy, and each gmin step may take 1000 Newton iterations (itl2). Not taken on the way: a two-device diode stack
in place of XCU (the lv NMOS stack passes 18 nA at 150 mV at ff, 125 C, device sweep); every path that let the
common-mode clamp pull the gate lines or tie the summing nodes to the outputs in DC, which failed 25 to 67 of 100
op runs of the mismatch decks.

## Pairs off after a fast ramp, summing nodes behind after a slow one
With XCU removed and only the DC kick, the power-up steps settled in 150 ns at tt and 187 ns at ff_cold (1 us ramp,
10 us), and in 151 to 152 ns at ff_cold after a 100 us ramp. Cause, fast ramp: the replica's 375 um2 gate on its
well lifts the gate line with VDD, so the pairs stay off and the midpoints at 0 V until the nA sink discharges
about 5 pF. Cause, slow ramp: the power-on pulse releases at 0.83 V at ff_cold, then the output common mode rises
another 0.26 V with VDD, and the clamp alone lifts the summing nodes by about 4 nA. First fix: a start-up window
(0.3 pF from VDD onto a node drained by a four-device sink stack), within which the kick also pulls the gate line
to vss and the common-mode clamp also kicks. In the full run that followed, tt still failed after a 100 us ramp:
gain_after_slow_startup 7.823 and the step 10 us after the ramp 194.9 ns; the kicked pair, in triode near
10 Mohm, had left the summing nodes 60 mV under the outputs with the clamp still on. Fix: within the window, a
clamp that has fired also closes a switch from each summing node to its output (XRW).

## Start-up window logic with nodes that only off devices touch
The window's paths were first built as two devices in series per path (window and clamp, or window and kick), and
then with a NAND gate. In a DC solve the window and the clamp are both off, so the node between the two devices
has nothing but their off current, femtoamperes at -40 C; 1 to 5 of 100 op runs of the mismatch decks fell back to
the transient operating point, all at -40 C, and nodesets on each pair's inner nodes or itl1 = 1000 did not help.
Fix: one gate signal swb from logic whose every node is driven in every state (sw is pulled to hold through a PMOS
while the clamp line is low and to vss by one of two NMOS otherwise), and one device per path: 0 of 100 op runs
of the mismatch decks fell back (ngspice on the mismatch bench's decks of a signoff run, netlist edited).

## Sustained shift without the start-up diode
With XCU removed, the sustained bench's shift fell from 100.1 to 1.6 mV at tt but rose from 15.0 to 30.9 mV at
ss_cold (downward), against 20 mV; 88.8, 54.5 and 76.7 mV at ss_hot, ff_cold and ff_hot (signoff run, extracted
core). Cause: under the +-150 mV signal the diode conducted on the high half only, and at slow and cold that
rectified current had offset the summing node's net outward leakage. Not fixed: any path that does so conducts
within full scale; sustained_shift stays on signoff/pending, out of reach. The bench's first DC point, 150 mV
below idle, also fell back at ff_cold sample 12; fix: it sweeps from idle, up to +300 mV and down to -150 mV.
