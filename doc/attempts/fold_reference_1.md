# Fold reference, attempt 1: self-cascode fold reference

Design: in hakra_bias the fold reference resistor (XRF, rppd 1/31 um, 20 uA x 8 kohm) is replaced by a PMOS XMF
(2.65/0.3 um, source and well on vdd, gate on vbpc, drain on vfref) in triode on top of the cascode-gate diode XMPD
(20/0.3 um): a self-cascode whose drop VDD - vfref follows the sources' saturation voltage with temperature and
does not move with the resistor corner. L = 0.3 um as the sources XM3/XM4. The diode's 20 uA sink XNPD is cascoded
on vbnc by XNPDC (10/0.5 um, as the PMOS reference's feed XNPRC). vbpc stays one XMPD diode below vfref.

Run: `signoff sim signoff/hakra.toml BENCH --corner CORNER --out build/a1_BENCH_CORNER` (extracted core): headroom
at ss_cold; step, fullscale, cmshift, openloop, dmloop, cmloop, boostloop, startup and supply at the five corners;
noise at tt; mismatch at tt. Mismatch at ss_cold, ss_hot, ff_cold and ff_hot from the same 20 sample decks with the
corner's model sections (build/a1_mm). `python3 tools/crossings.py --jobs 3 --bench opcheck`, then
`python3 tools/crossings.py --jobs 3` (every bench, schematic; doc/crossings.md).

Result:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VDD - fold node at idle, schematic (mV), before -> now | 201 -> 183 | 187 -> 158 | 213 -> 208 | 196 -> 166 | 218 -> 216 |
| headroom.top_cascode_mv | | 19.3 (was -10.3) | | | |
| step.settle_ns | 36.9 | 38.1 | 50.2 (was 52.1) | 32.2 | 39.4 |
| opcheck.sat_margin_mv | 42.8 | 39.4 | 34.6 | 48.5 | 37.9 |

Crossings (schematic), opcheck.sat_margin_mv: ss_cold_1v26 48.2, ff_hot_1v14 35.0 (was 29.3), ss_hot_bcs 33.3
(was 7.0), ff_cold_wcs 50.6; VDD - fold node 163, 211, 206 and 170 mV. Headroom at ss_cold: tail 34.8, pair 140.1,
sense drive 255.6 mV. Step at ff_hot and 1.14 V: gain 7.958, settling 55.3 ns (was 52.2). Every other row that these
benches judge is met: gain 7.958 to 7.980; gain_cm_shifted 7.917 at worst (ss_hot, +30 mV; was 7.904); fullscale
7.965 to 7.981; DC gain 69.5 to 72.6 dB; pm_diff 86.6 to 90.5 deg; pm_cmfb 65.4 to 78.4 deg; booster_pm 60.8
(ff_cold) to 63.5 deg (was 60.3 at worst); start-up 0.09 to 1.71 us; supply 1.365 mA at tt; noise 41.7 uVrms at tt
(was 39.9); psrr worst of 20 63.9 (tt), 63.5, 59.0, 65.4, 61.4 dB; output_cm -22.6 to 31.2 mV at ff_cold (sample 19
over 30 mV as before, 31.7 mV), inside at the other corners. settling_stretch is missed at ss_hot (50.2 ns). At the
crossings every row is met; step settling 57.65 ns at ff_hot_1v14 (was 54.4) and 48.9 ns at ss_hot_bcs (was 43.6).
pseudores at ss_cold_1v26 fell back to ngspice's transient operating point (the tool's decks set no rshunt) and read
9.95e6 Mohm; the same deck with rshunt=1e14, as signoff runs it, reads 2062 Mohm (the resistor reference fell back
the same way at ss_cold). The planted fault fold_reference_doubled now draws XMF at 0.8 um (drop 0.34 V at tt);
opcheck on the schematic reads -12.4 mV at tt and -119 mV at ss_hot.

Cause: top_cascode_margin and the idle margin are met because the drop now rises 0.30 mV/K, close to the sources'
saturation voltage (113 mV at -40 C, 140 mV at 27 C, 173 to 176 mV at 125 C), instead of 0.16 mV/K with a 1.2 to 1
spread between wcs and bcs passives. settling_stretch stays out of reach: at ss_hot the sources need 173 + 30 mV
of VSD, which leaves the PMOS cascode 88 mV (1.14 - 0.849 - 0.203 V) at the top of full scale against its 170 mV of
saturation voltage; the step settles within 40 ns only with about 135 mV of drop (attempt 2). The drop still runs
5 to 6 mV higher at fast than at slow at 125 C (the cascoded NMOS copy carries 12 % more there), which leaves
3.3 mV of idle margin at ss_hot_bcs and 4.7 ns of settling at ff_hot, 1.14 V (2.35 ns on the schematic).

Full run: `signoff run signoff/hakra.toml` with this attempt fell back to ngspice's transient operating point in
the highpass bench at ff_cold (no high-pass corner found) and in eleven mismatch samples and three ss_cold benches,
because the cascoded feed XNPDC closed a loop through vbnc, vbp and vbpc. With the feed left plain and XMF at 2.8 um
(`signoff sim`, extracted core: settle_ns 49.4 ns at ss_hot, 55.8 ns at ff_hot and 1.14 V; sat_margin_mv 32.4 to
56.1 mV at the five corners and 33.7 to 54.7 mV at the crossings; top_cascode_mv 19.3 mV at ss_cold), and with vfref
and vbpc started near their idle values, a second full run met every binding row, but its DC solve still fell back
in ten runs, and in pseudores at ss_cold the fallback left the pseudo-resistor copies unsettled: 9.67e6 Mohm and
0.42 pA, against 2118 Mohm and 2.8 pA when the same bench solves directly. Other starting values, the KLU solver
and a longer transient operating point (20 and 100 ms) moved the fallbacks between benches or failed the run. A
picoampere bench whose operating point cannot be trusted does not judge its row, so the attempt is not taken; the
resistor reference, whose runs solve directly in every bench that reads a gigaohm node, stays.
