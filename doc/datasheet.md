# HAKRA datasheet

HAKRA is a fully differential gain stage with capacitive feedback for IHP SG13G2 (sg13_lv devices). It
amplifies a differential input by 8, drives 2 pF per side and settles to 0.1 % in at most 60 ns, from a 1.14 to
1.26 V supply over -40 to 125 C. It is the ADC driver of an industrial sensor-interface chip and shares its supply
with the chip's logic core.

You feed it a differential signal through 500 ohm per side, a 20 uA bench current into `ibias`, and the supply. The
input capacitors (2.4 pF per side) block the source's DC level, and a MOS pseudo-resistor pair across each 0.3 pF
feedback capacitor sets the summing nodes at the output common mode, 0.614 VDD, so the stage passes signals from
below 1 kHz upward. Its full scale is 600 mVpp differential at the output (75 mVpp at the input). A power-on pulse
holds the summing nodes at the outputs while the supply comes up.

The OTA is an NMOS-input folded cascode with cascoded input devices and gain-boosted PMOS cascodes. Its common-mode
feedback is continuous-time: NMOS sense devices in deep triode on the outputs, against a matched triode pair on the
common-mode reference, degenerate the two branches of a small error amplifier that steers part of the PMOS sources.
The core (OTA and CMFB) is drawn; the bias, common-mode reference, feedback network and power-on block are simulated
as schematics.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.14 to 1.26 V |
| vss | supply | ground |
| vinp, vinn | input | differential input, through 500 ohm per side from the source; DC level free (capacitively coupled) |
| outp, outn | output | differential output, `outp - outn = 8 (vinp - vinn)`; common mode 0.614 VDD; 2 pF per side |
| ibias | input | bench current, 20 uA flowing into the pin from a source referred to vdd |

The top level is `hakra` in spice/hakra.spice (`vdd vss vinp vinn outp outn ibias`).

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.14 | 1.2 | 1.26 | V |
| temperature | -40 | 27 | 125 | C |
| bench current into ibias | | 20 | | uA |
| source resistance per side | | 500 | | ohm |
| load per side | | 2 | | pF |
| output full scale, differential | | 600 | | mVpp |
| output common mode | | 0.614 VDD | | V |

The corners of every result below are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 125 C), ff_cold
(1.26 V, -40 C) and ff_hot (1.26 V, 125 C), with the kit's worst-case passives at the slow corners and best-case at
the fast ones. Mismatch rows use 20 fixed-seed samples per corner.

<!-- results: begin -->
<!-- results: end -->

## Headroom at 1.14 V, slow, -40 C

Because the inputs sit at the output common mode (0.70 V at 1.14 V), the input pair and its tail share the room
below the outputs, and the PMOS sources and boosted cascodes share the room above them. The `headroom` bench takes
the stage to the ends of full scale at ss_cold and reads each device's VDS less its saturation voltage on replicas
driven by the stage's own node voltages.

<!-- headroom: begin -->
<!-- headroom: end -->

## The behavioural model

model/hakra_model.py describes the stage with the parameters an analog designer would use:

| parameter | meaning |
|---|---|
| A0 | OTA DC gain with its load |
| f_p1, f_p2 | dominant and non-dominant pole of the OTA |
| f_u = A0 f_p1 | OTA unity-gain frequency |
| SR | differential slew rate at the output |
| C_Lt | total capacitance on each output |
| beta, beta_in | feedback factor Cf/Csum and input share Cin/Csum |
| C_in, C_b | input capacitor and input-node capacitance to ground |

The closed-loop gain is (beta_in/beta)/(1 + 1/(A0 beta)). The step is the OTA's first stage saturating at SR
(`SR tanh(2 pi f_u v_x / SR)`), followed by the non-dominant pole, with the summing node at
`v_x = beta_in v_i - beta v_o` and the source charging C_in and C_b through R_s. The noise is the drain-current
noise of the input device and of the folding branch's loads (the kit's `.noise` densities at the stage's operating
point), referred to the OTA input by the pair's gm, shaped by the loop and referred to the stage's input.

The command bench `model` (model/bench.py) fits these parameters at each corner from its own simulations of the
closed stage (the OTA's gain v_o/v_x and the feedback network from an AC run at two loads, the device noise, and a
full-scale step for SR), runs the model's 37.5 mV step, and compares its 0.1 % settling time with the transistors'
own step. The row `model_settling` holds the difference within 15 %.

<!-- model: begin -->
<!-- model: end -->

## Plots

<!-- plots: begin -->
<!-- plots: end -->

## What changed from the published design

HAKRA is carried from the 1.8 V, 180 nm design of "Fully-Differential Folded-Cascode Op-Amp Design" (its low-power
version: NMOS-input folded cascode, triode CMFB, 2.4 pF in and 0.3 pF across, 2 pF load, 1.23 mA at 1.8 V).

| topic | published design | HAKRA | why |
|---|---|---|---|
| supply and swing | 1.8 V, 1.6 Vpp differential (0.8 V per side) | 1.14 to 1.26 V, 600 mVpp differential (0.3 V per side) | thin-oxide devices at 1.2 V; four stacked devices and 0.3 V of swing must fit in 1.14 V |
| overdrive allocation | about 0.2 V NMOS, 0.25 V PMOS; more of the room to the PMOS | PMOS sources and cascodes wide, in weak to moderate inversion; the sources' VSD set by a fold reference near 0.17 to 0.2 V; NMOS sinks at about 0.3 V with L = 2 um; the tail kept above its saturation voltage at the lowest input common mode | at 1.14 V there is no room for 0.2 V overdrives on every device; the boosters let the PMOS cascode work with under 0.1 V across it at the top of full scale |
| channel lengths | L 0.8 um (NMOS), 1.2 um (PMOS) for gain; A0 1.3k to 2.5k | input pair 0.13 um, NMOS cascodes 0.5 um, PMOS 0.3 um with gain boosting, sinks 2 um, tail 1 um; A0 70 to 73 dB | the short pair keeps the summing nodes' gate leakage and capacitance low; the DC gain comes from the boosters instead of long PMOS devices, which would need more VSD |
| common-mode level | set by the design, about 0.97 V at 1.8 V | 0.614 VDD from an rppd divider, 0.70 V at 1.14 V | the input pair sits at the output common mode; 0.614 VDD leaves the pair and tail their headroom below and the sources and cascodes theirs above |
| CMFB | triode sense devices set the tail's gate directly | triode sense pair and a matched triode reference pair degenerate the branches of an error amplifier, which drives part of the PMOS sources | the direct form gave 60 to 110 mV of output common-mode error under mismatch; the error amplifier adds DC gain to the CM loop |
| supply rejection | not specified | at least 40 dB at 1 MHz, worst of 20 samples | HAKRA shares its supply with a logic core. The PMOS bias lines are referred to VDD and decoupled to it, the NMOS lines to vss, and the fold reference hangs from VDD, so supply steps reach both sides alike |
| DC operating point | large resistors across Cf | MOS pseudo-resistor pairs biased from the bench current, a gate-current injector on each summing node, power-on reset switches | resistors of 530 Mohm and more cannot be drawn; the summing nodes must carry only picoamperes |
| bias | ideal current source, series resistor in the reference branch | 20 uA bench current, low-voltage cascode mirrors; the series resistor matched to the tail's VDS is kept | every copy runs at the VDS of the device it feeds, so currents follow the bench current at every corner |

## How to use it

Bench current. Feed 20 uA into `ibias` from a source referred to vdd. Every current in the stage is a copy of it:
the tail (about 0.89 mA at tt), the PMOS sources, the boosters, the CMFB and the pseudo-resistors' 1 uA. The stage
was characterised at 20 uA only; the model's sweep of settling against the OTA's current is not provided, and a
bench current off by more than a few percent has not been run.

Power-up. A power-on block holds each summing node at its output until the supply is up, so the stage starts as a
unity-gain buffer at the output common mode. On a 1 us ramp it releases 1 to 6 us after VDD passes 90 %; on a slow
ramp it releases once VDD has passed its trip (0.76 to 1.10 V over the corners, the mixed corners and mismatch,
doc/por_trip.md) plus the timer. The stage amplifies within 10 us of power-up (rows `startup`,
`gain_after_startup`, `gain_after_slow_startup`). Bring the source's common mode up with or before VDD.

Input source and load. The rows were measured with 500 ohm per side and 2 pF per side. The source resistance
charges the 2.4 pF input capacitors and adds to the settling time; the load sets the OTA's crossover. Outside
these conditions use the model's sweeps below; their figures are the model's, not transistor simulations.

<!-- sweep: begin -->
<!-- sweep: end -->

Outside full scale. Above 600 mVpp differential the top PMOS cascode of the high side leaves saturation (it already
runs near the edge at the top of full scale at 1.14 V, slow) and the gain falls; no row covers larger signals.

## Limits and open items

<!-- pending: begin -->
<!-- pending: end -->
