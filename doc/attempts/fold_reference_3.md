# Fold reference, attempt 3: resistor between the two ends

Design: hakra_bias with the fold reference resistor of before attempt 1, XRF rppd 1/23 um (20 uA x about 5.9 kohm)
instead of 1/31 um, between the 31 um of the first design and the 18 um of attempt 2, to find a drop that gives the
step its 40 ns at ss_hot and keeps some of the sources' idle margin.

Run: `signoff sim signoff/hakra.toml opcheck headroom step --corner ss_hot`, `signoff sim signoff/hakra.toml
opcheck --corner tt` and `signoff sim signoff/hakra.toml headroom --corner ss_cold` (extracted core, other blocks
schematic), on a copy of the project with the one line changed.

Result: step.settle_ns 43.4 ns at ss_hot (gain 7.969), opcheck.sat_margin_mv -8.7 mV at ss_hot and 16.1 mV at tt,
headroom.top_cascode_mv -43.0 mV at ss_hot (fold node 0.975 V, top output 0.848 V) and 31.4 mV at ss_cold, where
the row top_cascode_margin is judged. settling_stretch and idle_saturation_margin are both missed. The extracted step at ss_hot against XRF length from attempt 2's map:
19 um 42.6, 20 um 43.3, 21 um 43.7, 23 um 43.4, 25 um 45.4, 31 um 52.1 ns; only 18 um (36.6 ns) meets 40 ns.

Cause: as attempt 2. Between the two ends no drop meets both rows at ss_hot: the settling tail shortens only once the
PMOS cascode keeps its saturation voltage at the top of full scale, which takes the drop under about 135 mV, while
the sources need at least 203 mV there. settling_stretch is out of reach at ss_hot within 1.14 V with this core. A
resistor long enough for the idle margin (31 um) leaves the cascode -10.3 mV at ss_cold, and one short enough for
the cascode misses the idle margin; only a reference that follows the sources' saturation voltage (attempt 1) meets
both, and its DC solve could not be made reliable. The design keeps the 31 um resistor.
