# Fold reference, attempt 2: short fold reference resistor (the settling end)

Design: hakra_bias with the resistor fold reference (as before attempt 1), with the fold reference resistor XRF shortened from rppd 1/31 um to 1/18 um
(20 uA x about 4.6 kohm), so that at ss_hot the PMOS cascode keeps its 170 mV of saturation voltage at the top of
full scale (1.14 - 0.849 V = 291 mV, less 170 mV, leaves about 120 mV for the drop).

Run: `signoff sim signoff/hakra.toml BENCH --corner CORNER --out build/a2_BENCH_CORNER` (extracted core): headroom at
ss_cold, step at ss_hot, opcheck at the five corners; `python3 tools/crossings.py --jobs 3 --bench opcheck`
(schematic). To map the trade-off, the step deck and netlist of build/a2_step_ss_hot with XRF at 19, 20, 21, 23, 25
and 31 um (build/explore/xmap).

Result: VDD - fold node at idle (schematic) 118 (ss_cold) to 140 mV (ff_hot), 134 mV at ss_hot. settling_stretch
met: 36.6 ns at ss_hot (gain 7.962); top_cascode_mv 59.0 at ss_cold. idle_saturation_margin missed everywhere, on
XM3/XM4 or XM4C: tt -14.2, ss_cold 2.9, ss_hot -41.4, ff_cold 6.1, ff_hot -39.9 mV; crossings ss_cold_1v26 14.2,
ff_hot_1v14 -47.7, ss_hot_bcs -62.9, ff_cold_wcs 28.2 mV. Settling at ss_hot against XRF length (extracted core):
18 um 36.6 ns, 19 um 42.6, 20 um 43.3, 21 um 43.7, 23 um 43.4, 25 um 45.4, 31 um 52.1 ns.

Cause: the step settles within 40 ns at ss_hot only with about 135 mV of drop, where the PMOS cascode stays near
saturation at the top of full scale; the sources then sit 40 mV into triode at idle (saturation voltage 173 to 176 mV
at 125 C). At 1.14 V and 125 C the top of full scale leaves 291 mV for the source and the cascode, against
173 + 30 mV and 170 mV of need: 82 mV short, so the idle margin row and settling_stretch cannot both be met at ss_hot
with any fold reference.
