# HAKRA architecture, revision 3

HAKRA is a fully differential capacitive-feedback gain stage (gain 8, Cin 2.4 pF = 8 x 0.3 pF cap_cmim units, Cf 0.3 pF,
2 pF load per side, 500 ohm source per side) on sg13_lv devices, 1.14 to 1.26 V, -40 to 125 C. Output common mode
0.614 VDD, full scale 600 mVpp differential, so each output spans 0.55 to 0.85 V at 1.14 V. The first cut met every
row at typical and missed at the ends of the ranges (DC gain 59.3 dB and step gain 7.836 at ss_hot, settling 62 ns at
ss_hot and 113 ns at ff_cold, pseudo-resistor 119 Mohm at ff_cold, input pair dead after start-up). This revision
changes the core, the bias and the feedback network as follows. Figures are plan targets at typical unless a corner
is named; the built sizes are in the netlists, the changes made while building are in doc/failures.md, and the
measured figures in the README.

## Blocks and ports

| block | ports | change |
|---|---|---|
| hakra_core | vdd vss inp inn outp outn senp senn vcmref vbp vbpc vbn0 vbnc vtail vfref icmfb | boosted PMOS cascodes, split sinks, more current |
| hakra_bias | vdd vss ibias vbp vbpc vbn0 vbnc vtail vfref icmfb ipr | low-voltage cascode references, fold reference, pseudo-resistor current |
| hakra_cmref | vdd vss vcmref | unchanged: rppd divider, 8 of 13 units |
| hakra_fbnet | vinp vinn sump sumn outp outn vdd vss ipr rstb | pseudo-resistor biased from ipr, leakage cancel, reset switches |
| hakra_por | vdd vss rst rstb | new: self-timed power-on pulse |
| hakra (top) | vdd vss vinp vinn outp outn ibias | joins senp/senn to outp/outn |

## Core

- Tail M0: 1.2 mA (60 units of the 20 uA reference), L = 1 um, VDS >= Vdsat + 50 mV at ss_cold.
- Input pair M1/M2: 600 uA each, gate area cut from 48 to 12 um2 per side (W = 60 um, L = 0.2 um) for gate leakage;
  gm about 10 mS at tt, 7.5 mS at ss_hot. Cascoded as before (M1C/M2C, gate vbic one Vgs plus 0.2 V above the tail).
- PMOS sources M3/M4: 750 uA each (600 to the pair, 150 to the output branch), gate vbp.
- PMOS cascodes M5/M6, gain-boosted. Each side has its own single-ended booster: an NMOS source follower (5 uA)
  shifts the fold node down by one Vgs, a matched follower shifts the fold reference vfref, and a PMOS-input pair
  (10 uA tail, NMOS mirror load, diode on the reference side) drives the cascode gate. The booster holds the fold node
  at vfref = VDD - 10 uA x 18 kohm (rppd), which sets VSD(M3) = 0.18 V directly, and lets M5 run down to about 80 mV
  VSD at the top of full scale while R_up stays above 5 Mohm (booster gain 30 to 40 dB). Booster unity gain about
  90 MHz into M5's gate (M5 about 100/0.3 um, 0.25 pF), fold-node pole above 1 GHz.
- Output branch: 150 uA per side. NMOS cascodes M7/M8 (gate vbnc, L = 1 um), sinks split in two: a fixed part M9F/M10F
  on vbn0 (100 uA, L = 2 um) and a CMFB-driven part M9/M10 on vbn (50 uA, L = 2 um). R_dn about 300 kohm at ss_hot,
  so A0 = gm1 x (R_dn || R_up) about 67 dB at ss_hot, 70 dB at tt.
- CMFB error amplifier as before (triode sense pair on the outputs degenerating branch A, triode reference pair on
  vcmref degenerating branch B, PMOS mirror, replica from icmfb), its output vbn drives only the 50 uA part, so vbn
  carries a third of the sink gate area. CM-only caps from vbn to each output cut from 0.8 to 0.2 pF. Target CM
  crossover 15 to 30 MHz with 60 deg, so that the output CM excursion of a differential step settles in the step.

Supply current: 2 x 750 uA + CMFB 60 uA + boosters 2 x 20 uA + bias about 150 uA + cmref 18 uA, about 1.8 mA (3 mA
limit at tt).

## Bias

Every reference device runs at the VDS of the device it is copied to: low-voltage cascode mirrors (reference diode
plus cascode, the cascode gate from a stacked diode or a resistor drop), so the tail, sources, sinks and boosters
follow the 20 uA bench current within a few percent at every corner. The tail reference keeps its series rppd
resistor, sized so that its VDS equals the tail's at the input common mode. vbn0 and vbnc come from the same NMOS
reference. vfref = VDD - 10 uA x 18 kohm. ipr is a 100 nA copy of the bench current for the pseudo-resistors
(20 uA divided by 200 in two mirrors).

## Summing nodes and start-up (revision 3a, as built)

The first plan for the summing nodes (a picoampere mirror copying a tunnelling device's gate current, a follower
holding the replica saturated, reset by pulling the pair's gates low) did not converge at three corners and could
not hold the replica saturated at both ss_cold and ff_hot (doc/failures.md). Revision 3a, per side:

- Pseudo-resistor pair XPA/XPB, PMOS 0.15/10 um, wells on VDD, common gate from a 250-finger replica diode of the
  same device at 10 nA (40 pA a finger), whose source is a copy of the pair's midpoint (NMOS follower down, matched
  diode back up, 50 nA each). The body effect of the wells on VDD keeps the replica's VSG at 0.09 V (ff_hot) to
  0.42 V (ss_cold), so it stays a diode near saturation. The replica's current is a copy of ipr, which is the bench
  current (1 uA), through a 0.15/20 um NMOS sink line. Pair about 1.3 Gohm at zero bias, about 40 pA at 150 mV.
- 0.5 pF cap_cmim from each midpoint to vss, so that the midpoint does not follow a 150 mV output step within the
  settling window (otherwise the summing-node-side device conducts nA until the replica's gate line catches up).
- Gate-current injector: a PMOS 7.5/0.13 um with its gate on the summing node and source, drain and well on VDD. It is
  inverted by VDD - 0.614 VDD = 0.386 VDD, close to the input pair's VGS, and its tunnelling current flows into the
  node, against the pair's. No junction touches the node. Net current the pair must carry: at most 20 pA.
- Reset: a PMOS 0.15/0.13 um switch from each summing node to its own output, gate on rstb, well on VDD. While rstb
  is low the stage is a unity-gain buffer at the output common mode; released, the switch's gate is on VDD, 0.45 V
  beyond cutoff.
- hakra_por: divider detector (rhigh upper leg, mostly rppd lower leg, so the trip moves little with the resistor
  corner), three inverters, a timer capacitor of 0.9 pF held at VDD until the trip and then discharged by 3.2 Mohm of
  rhigh (released, the timer rests at vss), an inverter chain to rstb and rst, about 1 uA. Release 1 to 6 us after
  VDD reaches 90 % on a 1 us ramp; on a 100 us ramp it releases at the trip plus the timer, above the VDD from which
  the stage holds its output common mode.

Ports after 3a: hakra_fbnet vinp vinn sump sumn outp outn vdd vss ipr rstb; hakra_por vdd vss rst rstb (rst is
left for a user who needs the other phase).

## Rows added for the first cut's findings

| row | bench | figure | limit |
|---|---|---|---|
| gain and dc_gain at ff_hot with VDD = 1.14 V | step, openloop | gain, a0_db | as the specification |
| idle saturation margin | opcheck | smallest VDS - VDSAT of every signal-path and CMFB device | >= 30 mV |
| booster loop | boostloop | pm_deg | >= 60 deg |
| closed-stage high-pass corner | highpass | f_hp_hz | <= 1000 Hz |
| net current into each summing node | pseudores | i_net_pa | <= 20 pA |
| CM excursion of the step after 60 ns | step | cm_dev_mv | printed |
| power-on pulse | por | release_us_1us, pulse_ok_1us, pulse_ok_100us, vdd_release_v_100us | 1 to 6 us; held; held; >= 0.78 V |

## CPU time

Each transient about 3 s, each AC or op run under 1 s on one core at present; the added benches add about 20 runs
per `signoff run`.

## Revision 4: every part, not only the nominal one (plan, before it is built)

The extracted stage meets its table on nominal devices. Under mismatch at 125 C it does not: the step bench with 20
fixed-seed samples settles in 61 to 104 ns in 10 of 20 samples at ss_hot, one sample reads a gain of 7.848, and the
idle differential output there is -53 to +81 mV. output_cm reaches 31.7 mV at ff_cold. The power-on detector holds
the summing nodes tied to the outputs for microseconds after a 70 mV droop. This revision changes four blocks and the
benches' DC solve. Ports do not change.

### Summing nodes at 125 C (hakra_fbnet)

Measured on the schematic at ss_hot (op, nominal and seeds 1, 2, 3 and 8): each summing node sits 57 mV above its
output, 47 mV of it across the output-side pair device, because the two p+ sources on the midpoint leak 5.3 pA each
at 125 C (a 0.15/10 um PMOS with its well 0.44 V above its diffusions; an n+ diffusion leaks 0.13 pA). The pair
saturates near 33 pA at 150 mV, so the leakage drives it far into its non-linear range, where a few percent of
current mismatch is tens of mV. The midpoint copy (NMOS follower 0.5/1 um and matched diode, PMOS mirror 2/1 um) adds
copy - mid offsets of -12 to +15 mV, which move the pair's gate drive directly. Together they give -37 to +145 mV of
differential output over the five draws.

NMOS pairs or wells at the node's own potential would remove the junction leakage but also the body effect that keeps
the replica diode saturated: at 40 pA a finger the NMOS diode has 3 mV of VGS at ff_hot and a PMOS with its well on
its source 39 mV, both in triode, so the pair would fall far below 530 Mohm. The PMOS pair with wells on VDD stays.
Instead:

- The midpoint copy is drawn at four times the area and longer L (NMOS 2/4 um, PMOS 4/4 um): sigma(copy - mid) falls
  from about 8 to about 2 mV. Run on the schematic at ss_hot: copy - mid -3.4 to +3.7 mV, differential output
  -24 to +29 mV over the same draws.
- The replica current gains a part that rises with temperature, so that the pair's saturation current at 125 C is
  several times the midpoint's leakage while its zero-bias resistance at -40 C stays at least 15 % above 530 Mohm
  (610 Mohm). A constant current cannot do both: R is about 2 UT / I, and a current 1.25 times the present one
  already takes ss_cold to 634 Mohm while ss_hot still reaches +19 mV of offset over 20 samples (review RV4-1). The
  added part comes from the leakage of p+ junctions matched to the midpoint's sources (dummy diffusions in a well on
  VDD), collected by an NMOS diode and mirrored into the replica's sink; it is femtoamperes at -40 C and nanoamperes
  at 125 C. R at ss_cold and ff_cold and the offset at ss_hot are judged together.
- The feedback network is also where the stage's DC solve fails: with an ideal 1 Gohm resistor in place of each pair
  the extracted stage's opcheck at ss_cold solves directly, with the pairs it falls back (8 to 10 of 100 fixed-seed
  op runs fall back, review RV4-4). The revised network must solve directly at every corner and sample.
- Goal: differential output offset within +-20 mV, worst of 20 samples, at every corner; pseudo_resistor,
  highpass_corner and summing_node_leakage stay met; the step's gain and settling are met under mismatch.
- The sustained-signal shift is measured per side under mismatch; its differential part is the new row (at most
  3 mV, 20 samples). sustained_shift (common mode, out of reach) is kept as it is.

### Fold reference (hakra_bias)

The fold reference resistor (rppd 20 uA x 8 kohm) does not follow the sources' saturation voltage (113 mV at -40 C,
173 mV at 125 C), so the top cascode has -10.3 mV at the top of full scale at 1.14 V, slow, -40 C. The self-cascode
reference of doc/attempts/fold_reference_1.md (a PMOS of the sources' length in triode, gate on vbpc, above the
cascode-gate diode) follows it (0.30 mV/K) and met top_cascode_margin (19.3 mV) and the idle margins at the corners
and crossings, but the stage's DC solve then fell back to ngspice's transient operating point in ten runs. It is
taken again with:

- no start-up device of its own: the diode's sink XNPD takes its current from the master diode, so the triode PMOS
  and the diode cannot both rest off, and the loop through vbp and vbnc already has its trickle XMSU. With an ideal
  1 Gohm resistor in place of each pseudo-resistor pair, the stage's op solves directly in all 100 fixed-seed runs
  (20 a corner, schematic) with the self-cascode as with the resistor: the fallbacks of attempt 1 came from the
  feedback network (review RV4-4). The cascode-gate diode's sink stays a plain mirror device (attempt 1's cascode
  on it closed a loop through vbnc). The PMOS reference's own feed keeps its cascode: left plain, its VDS rises to
  0.61 to 0.91 V, the fixed sources rise to 522 uA at ss_cold and the CMFB sources turn off (review RV4-3);
- no nodeset or option change in the benches for it. Every bench resting on the summing nodes' DC must solve its
  operating point directly at every corner and sample (see DC solve below).

### CMFB error amplifier (hakra_core)

The branch current moves only 2.7 % for 36 mV of output common mode (2.2 kohm of triode sense against about 5 kohm of
1/gm), so 1 % of branch or mirror mismatch is 13 mV; sigma is 13.1 mV at ff_cold. The revision:

- Triode sense and reference pairs with about 100 mV across them at the branch current (W/L about 0.5, L about
  4 um, about 0.1 pF of gate per output), still in triode at the lowest output (0.55 V at 1.14 V): the sense
  resistance then dominates the branch device's 1/gm, and the branch current moves about 10 % for 36 mV. L = 10 um
  would need W = 5.2 um, 0.61 pF per output (30 % of the load), and takes the CM loop to 14 to 39 deg (review RV4-2).
- Branch devices, their cascodes and the PMOS mirror at four times the area, with their poles kept at least five
  times above the CM loop's crossover; the CM caps follow. The review's case (2.1/4 um sense, four times the branch
  and mirror area, CM caps doubled) gave 62 deg and 56.2 ns at ss_hot on nominal devices, so settling under
  mismatch is the constraint to watch.
- The replica follows (reference pair and degeneration matched to the new sense pair), so the branches still sit at
  the replica's current.
- Goal: sigma of output CM at most 4 mV at ff_cold (100 samples, outside CI, recorded); output_cm within 30 mV at
  every corner over 20 samples; pm_cmfb at least 50 deg; idle_saturation_margin at least 30 mV; the sense devices'
  gate drive at 1.14 V, slow, -40 C stays positive. The extra gate area on the outputs must stay under about 10 % of
  the 2 pF load.

### Power-on detector (hakra_por)

The detector trips at 1.06 to 1.095 V at ss, -40 C under mismatch, 45 mV under the supply range, so a 70 mV droop
holds the reset for 5 to 7 us. The revision latches the released state:

- Once the timer has released, a feedback device lowers the detector's threshold (hysteresis), so the detector
  returns to reset only below a re-arm level of at most 0.8 V and above 0.5 V at every corner and sample. A droop
  to 1.0 V does not reset the stage; a supply that falls to 0.5 V and returns gets a full power-up reset.
- The up-trip and the timer keep their present rows (release 1 to 6 us after a 1 us ramp, held from 0.5 V, release
  at 0.78 V or more on a 100 us ramp).
- Rows of the project's own: droops from 1.14 to 1.0 V lasting 1 us and 10 us cause no reset at every corner; the
  whole stage amplifies at its gain within 2 us after the supply returns; a dip to 0.5 V re-arms it.

### DC solve

PR-4 lists ten runs that took ngspice's transient operating point. Each bench whose figure rests on the summing
nodes' DC must solve directly at every corner and sample. Where a run still falls back, the bench prints a figure
that fails its row instead of a number from an unsettled node: a post step reads the run's own log and, on a
transient operating point, reprints every figure of that run as not a number.

### Layout

The core is redrawn where the CMFB changed, with the same matching (common-centroid pair, interdigitated mirrors,
dummies). The Magic script only draws: its own spacing and short checks go, since the core's DRC and LVS make them.
Target: 600 lines or fewer.

### Rows of the project's own added by this revision

| row | bench | figure | limit |
|---|---|---|---|
| gain_mismatch | step | gain, 20 samples, every corner | 7.88 to 8.12 |
| settling_mismatch | step | settle_ns, 20 samples, every corner | 60 ns max |
| offset | mismatch | vod_offset_mv, 20 samples, every corner | -20 to +20 mV |
| droop_no_reset_1us, _10us | droop | reset held low through a 1.14 to 1.0 V droop | 1 = not reset |
| droop_gain | droop | gain of a 37.5 mV step 2 us after the supply returns | 7.88 to 8.12 |
| rearm | por | full power-up reset after a dip to 0.5 V | 1 = re-armed |
| sustained_differential | sustained | differential shift, 20 samples, at the corners where the leakage is largest | 3 mV max |

CPU: the step bench takes about 27 s of CPU a run on the extracted core, so 100 mismatch runs add about 45 CPU-min;
a droop run (13.4 us of transient) about twice a step run, four a corner; the sustained bench's 20 samples a DC
sweep each. Together about 55 CPU-min added to a run of about 40 CPU-min; CI must stay within 30 minutes of wall
time, which is checked by timing the whole `signoff run` (review RV4-5).

## Revision 4 as built

- Feedback network: the replica line is a tenth of a sink-line finger through a 10:1 PMOS mirror plus the leakage
  of 40 dummy p+ diffusions, on a ten-device series diode; each one-finger copy carries about ten times the line
  (XK 4.6 nA at ss, -40 C to 30 nA at ff, 125 C, op of the openloop deck). The midpoint copy is 2/4 and 4/4 um.
  A common-mode clamp (a detector pair on 40 nA that compares both summing nodes with both outputs, and a PMOS per
  side that pulls the copy down when its line falls) drives the pairs harder when both outputs sit above both
  summing nodes; at the operating point the clamp's PMOS carries under 1 fA. Nothing else conducts onto a midpoint
  or a summing node.
- Start-up of the pairs: per side, a kick node rises when the midpoint sits several tenths of a volt below the
  output, or when the clamp has fired within a start-up window; kicked, the gate line is pulled to the copy and to
  vss. Within the window a fired clamp also closes a switch from each summing node to its output. The window node
  is coupled to VDD by 0.3 pF and drained by a four-device stack of the sink line, so it is open for tens of us
  after a VDD ramp and closed in every DC solve; its logic drives every node in every state. This lets the pairs
  start after a fast ramp (the replica's gate would otherwise ride up with VDD on its well capacitance) and lets
  the summing nodes follow the output common mode after a release during a slow ramp (rows
  settling_after_powerup, gain_after_slow_startup). It replaces a start-up diode from each midpoint to its summing
  node, which conducted within full scale (doc/failures.md, Start-up diode conducting within full scale). The
  stage's DC solve takes itl2 = 1000 (signoff/hakra.toml).
- Common-mode reference: four rsil units (+3100 ppm/K) make about 9 % of the rppd divider's upper leg, so the tap
  falls from 0.611 VDD at -40 C to 0.601 VDD at 125 C. Cold, the input pair's tail keeps its 30 mV of idle margin
  (the inputs sit at the output CM); hot, the output CM 10 to 20 mV under 0.614 VDD (signoff run, output_cm) gives the top of full scale
  its room under mismatch (doc/failures.md, Settling under mismatch at the top of full scale).
- Fold reference, CMFB error amplifier, power-on detector and layout as planned above (doc/failures.md, revision 4
  notes).
- Benches: the outputs are nodeset at the output CM as well as the summing nodes; cmshift starts at the stage's own
  output CM; the sustained bench's copies take the stage's clamp line and it sweeps from idle up to +300 mV and down to
  -150 mV.
