# HAKRA

HAKRA is a fully differential capacitive-feedback gain stage for IHP SG13G2 (sg13_lv devices). It has a closed-loop
gain of 8, drives 2 pF per side from a 500 ohm per side source, and is the ADC driver of an industrial sensor-interface
chip. It works from 1.14 to 1.26 V over -40 to 125 C. Full scale is 600 mVpp differential about an output common mode
of 0.614 VDD.

The OTA is an NMOS-input folded cascode with cascoded input devices and gain-boosted PMOS cascodes (one single-ended
booster per side). Its common-mode feedback is continuous-time: an NMOS sense pair in deep triode (gates on the
outputs) and a matched reference pair (gates on `vcmref`) each degenerate one branch of a small error amplifier, whose
output drives part of the PMOS sources. The feedback network is 8 x 0.3 pF cap_cmim in and 0.3 pF across per side,
with a MOS pseudo-resistor pair across each feedback capacitor, biased from the bench current; a PMOS gate-tunnelling
injector on each summing node returns most of the input pair's gate current, and a power-on pulse ties each summing
node to its output until the supply is up.

```
            500R   Cin 2.4 pF (8 x 0.3 pF)    Cf 0.3 pF, pseudo-resistor pair and reset switch across it
  vinp --/\/\--+--||-- sump --+-----||------+--------------------------+
                              |             |                          |
                     +--------+-------------+---+                      |
                     | hakra_core (drawn)        |-- outn --+-- 2 pF   |
                     | NMOS-input folded cascode |          |          |
                     | boosted PMOS cascodes     |-- outp --|-- 2 pF   |
                     | CMFB error amplifier      |  senp/senn <- outp/outn (joined in hakra.spice)
                     +--+--------------+---------+                     |
  vinn --/\/\--+--||-- sumn   (mirror image of the feedback for the other side)
                  +-----------+  +-------------+  +-----------+
     ibias 20 uA->| hakra_bias|  | hakra_cmref |  | hakra_por |-- rstb --> reset switches
                  +-----------+  +-------------+  +-----------+
```

`outp - outn = +8 (vinp - vinn)`. The OTA inverts, so the Cf of side p closes from `sump` to `outn`.

## Blocks

| block | file | ports |
|---|---|---|
| hakra_core | spice/hakra_core.spice, drawn by layout/hakra_core.tcl | vdd vss inp inn outp outn senp senn vcmref vbp vbpc vbn0 vbnc vtail vfref icmfb |
| hakra_bias | spice/hakra_bias.spice | vdd vss ibias vbp vbpc vbn0 vbnc vfref icmfb ipr |
| hakra_cmref | spice/hakra_cmref.spice | vdd vss vcmref |
| hakra_fbnet | spice/hakra_fbnet.spice | vinp vinn sump sumn outp outn vdd vss ipr rstb |
| hakra_por | spice/hakra_por.spice | vdd vss rst rstb |
| hakra (top) | spice/hakra.spice | vdd vss vinp vinn outp outn ibias |

The bench current `ibias` (20 uA) flows into the `ibias` pin from VDD; `ipr` is a 1 uA copy for the pseudo-resistors.
doc/architecture.md describes the revision (boosters, CMFB on the PMOS sources, summing nodes, power-on pulse), and
doc/hakra_core_layout.png shows the drawn core (161 x 98 um).

## Results

The figures below come from `signoff run signoff/hakra.toml` of 2026-12-25 (the last full run of that day): the core is its extracted layout (Magic, with wiring capacitance), the other blocks are schematics. Corners:
tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 125 C), ff_cold (1.26 V, -40 C), ff_hot (1.26 V, 125 C);
mismatch rows give the range of 20 fixed-seed samples per corner. Every row that fails is on signoff/pending, with
its reason.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| gain (V/V) | 7.88 to 8.12 | 7.977 | 7.978 | 7.965 | 7.981 | 7.973 | met |
| settling (ns) | 60 max | 37.8 | 38.9 | 52.1 | 32.5 | 39.6 | met |
| dc_gain (dB) | 62 min | 71.8 | 71.5 | 69.8 | 72.9 | 70.9 | met |
| pm_diff (deg) | 60 min | 89.3 | 91.5 | 88.4 | 89.4 | 86.7 | met |
| pm_cmfb (deg) | 50 min | 73.8 | 69.0 | 65.5 | 78.8 | 72.5 | met |
| psrr, worst of 20 (dB) | 40 min | 55.2 | 55.6 | 52.0 | 57.3 | 53.2 | met |
| output_cm, 20 samples (mV) | -30 to 30 | -10.5 to 18.2 | -8.3 to 16.8 | -6.5 to 9.3 | -21.5 to 31.7 | -10.6 to 16.9 | missed at one sample (ff_cold, 19) |
| supply_current (mA) | 3 max | 1.364 | | | | | met |
| pseudo_resistor (Mohm) | 530 min | 1809 | 2118 | 4896 | 1576 | 2577 | met |
| function_tt (V/V) | 7.88 to 8.12 | 7.978 | | | | | met |
| function (V/V) | 7.88 to 8.12 | 7.978 | 7.978 | 7.964 | 7.981 | 7.974 | met |
| startup (us) | 10 max | 0.86 | 1.65 | 1.00 | 0.54 | 0.12 | met |
| model_settling (%) | 0 to 15 | | | | | | model not built |
| settling_stretch (ns) | 40 max | 37.8 | 38.9 | 52.1 | 32.5 | 39.6 | missed at ss_hot (stretch) |
| noise, stretch (uVrms) | 50 max | 39.9 | | | | | met |
| headroom at ss_cold, stretch (mV) | 0 min | | tail 34.1, pair 131.3, top cascode -10.3, sense drive 255.4 | | | | top cascode missed (stretch) |

The project's own rows, same run:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| gain_after_startup (V/V) | 7.88 to 8.12 | 7.979 | 7.979 | 7.964 | 7.982 | 7.974 | met |
| gain_after_slow_startup, 100 us ramp (V/V) | 7.88 to 8.12 | 7.977 | 7.978 | 7.962 | 7.980 | 7.971 | met |
| gain_cm_shifted, output CM -30/+30 mV (V/V) | 7.88 to 8.12 | 7.978/7.973 | 7.978/7.974 | 7.967/7.904 | 7.981/7.979 | 7.975/7.964 | met |
| sustained_shift (mV) | 20 max | 9.6 | 1.5 | 80.3 | 48.8 | 64.8 | missed at ss_hot, ff_cold, ff_hot; out of reach after three attempts |
| idle_saturation_margin (mV) | 30 min | 61.4 | 38.7 | 38.7 | 78.7 | 37.8 | met |
| booster_pm (deg) | 60 min | 61.4 | 60.4 | 63.5 | 60.3 | 63.0 | met |
| highpass_corner (Hz) | 1000 max | 212 | 166 | 53 | 282 | 140 | met |
| summing_node_leakage (pA) | 20 max | 3.1 | 2.8 | 1.2 | 10.1 | 3.4 | met |
| por_release_1us (us) | 1 to 6 | 3.31 | 5.21 | 3.69 | 2.54 | 1.83 | met |
| por_held_1us, por_held_100us | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | met |
| por_release_vdd_100us (V) | 0.78 min | 0.921 | 1.135 | 0.970 | 0.834 | 0.803 | met |

At the crossing fast, 125 C, 1.14 V (own rows): gain 7.961, DC gain 69.5 dB, settling 52.2 ns, all met. The core's
own configuration (`signoff run signoff/hakra_core.toml`, same day) passes DRC, LVS (51 devices), extraction, its
planted layout fault, and `core_dc_gain` on the extracted core: 69.8 (ss_hot) to 72.8 dB; SIGNOFF PASS.

Figures the run prints beside its rows (same run): the input pair's gate current per side is 2.6 (ss_hot) to
30 pA (ff_hot); each pseudo-resistor passes 22 to 60 pA with 150 mV across; at 125 C the summing nodes sit 51 to
59 mV from their outputs (junction leakage into the pairs' midpoints). The differential output offset over the
mismatch samples is within -21 to +9 mV at -40 and 27 C but reaches -53 to +81 mV at ss_hot and -43 to +45 mV at
ff_hot, from the two sides' pseudo-resistor drops; the specification sets no offset limit, and the offset is listed
in signoff/pending. Each block's shortest bench at the four crossings of the ranges (outside CI, schematic) is in
doc/crossings.md; what it misses there is listed in signoff/pending.

## Use

You need ngspice, Magic, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off
command (`signoff help`). Only the last line `SIGNOFF PASS` of a `signoff run` is a sign-off.

- `make` runs the step bench at typical, prints its gain and settling time and writes `doc/step_tt.png`.
- `make test` is what CI runs: the Python tests, the GDS of the core (`make gds`), the project's own layout rule
  script (`make rules`: LU.b and the wide-metal spacings), then `signoff run` on signoff/hakra_core.toml and on
  signoff/hakra.toml over every corner and mismatch sample.
- `make corners BENCH=openloop` runs one bench at each corner while you design; `make crossings` runs each block's
  shortest bench at the crossings of the ranges and writes doc/crossings.md; `make layout_png` redraws the layout
  picture.

`.ci/run` installs what it needs, runs `make test` and prints its wall time: 351 s on 8 cores on a clean clone
with an empty HOME (2026-12-25). `make gds` prints Magic's own DRC count, three MIM.e notes beside the CM capacitors;
the sign-off DRC is the kit's deck run by `signoff run`, which finds no violation.

The noise bench takes the kit's rppd resistors as noisy: a 5.2 kohm rppd gives 9.29 nV/sqrt(Hz) in `.noise` at
27 C, equal to its 4kTR. The 500 ohm source resistors are noiseless in that bench, and their own share is printed
apart as `vn_source_uvrms`.

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending` with their best figures.
Design failures met on the way are in `doc/failures.md`, the review tables in `doc/design_review.rst`, and the three
recorded attempts at the sustained-shift row in `doc/attempts/`.
