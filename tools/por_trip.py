"""Power-on detector trip.

Runs benches/por.sp on the schematic of hakra_por as signoff runs it (corner header, the cell, the deck without
its own includes, one ngspice thread a run) at the five corners of the set, the four crossings of
tools/crossings.py, and the kit's mixed corners sf and fs at 1.14 and 1.26 V, -40 and 125 C, each with
worst-case and with best-case passives. Then it runs fixed-seed mismatch samples, as signoff sim --samples does
(the kit's *_mismatch libraries, .option seed=N for sample N), at the run whose trip lies nearest 1.14 V, the
run whose release lies nearest 0.78 V, and the runs with the highest and the lowest re-arm level. Each run's
figures are held to the por rows of signoff/hakra.toml and its limits file, the detector's trip to 1.14 V less
MARGIN_V, and the re-arm level to the window REARM_MIN to REARM_MAX. Writes doc/por_trip.md, and exits 1 if a run
fails, lacks a figure or misses.

    python3 tools/por_trip.py [--samples 100] [--jobs 2]
"""

import argparse
import concurrent.futures
import re
import statistics
import sys
import time
import tomllib

from crossings import CORNERS, CROSSINGS, MODELS, ROOT, ngspice_in, rows

# the supply's low end, and the room the trip keeps below it for the layout's resistor ends and wiring, which the
# schematic lacks
VDD_MIN = 1.14
MARGIN_V = 0.03
TRIP_MAX = VDD_MIN - MARGIN_V

# the re-arm level on a slow fall of VDD: above the lowest supply that a dip must reach to get a full power-up
# reset, at or below the level that a droop of the supply may reach without one
REARM_MIN = 0.5
REARM_MAX = 0.8

# name: process, vdd, temp, passives; the kit has sf and fs for MOS, but no such diode corner (dio_tt stands in)
MIXED = {f"{p}_{'cold' if t < 0 else 'hot'}_{str(v).replace('.', 'v')}_{r}": (p, v, t, r)
         for p in ("sf", "fs") for v in (1.14, 1.26) for t in (-40, 125) for r in ("wcs", "bcs")}
RUNS = {**CORNERS, **CROSSINGS, **MIXED}

# the figures that every run must print
FIGURES = ["vdd_trip_v_100us", "vdd_release_v_100us", "release_us_1us", "pulse_ok_1us", "pulse_ok_100us",
           "rearm_v", "rearmed_0v5", "rearm_delay_us", "rearm_release_us"]


def deck_text(name, seed):
    """the deck as signoff writes it: seed 0 is the corner itself, seed N is mismatch sample N"""
    process, vdd, temp, passives = RUNS[name]
    mm = "_mismatch" if seed else ""
    dio = process if process in ("tt", "ss", "ff") else "tt"
    options = tomllib.loads((ROOT / "signoff/hakra.toml").read_text())["spice"]["options"]
    lines = [f"* por at {name}, {'corner' if not seed else f'mismatch sample {seed}'}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}{mm}", f".lib {MODELS}/cornerMOShv.lib mos_{process}{mm}",
             f".lib {MODELS}/cornerRES.lib res_{passives}{mm}", f".lib {MODELS}/cornerCAP.lib cap_{passives}{mm}",
             f".lib {MODELS}/cornerHBT.lib hbt_{passives}{mm}", f".lib {MODELS}/cornerDIO.lib dio_{dio}",
             f".option seed={max(seed, 1)} {options}", f".temp {temp}", f".param vdd={vdd}",
             f".include {ROOT}/spice/hakra_por.spice"]
    body = (ROOT / "benches/por.sp").read_text().splitlines()[1:]
    lines += [line for line in body if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def read_log(returncode, log):
    """(figures, error text or None) of one run's exit code and log"""
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s+=\s+([-+.\deE]+)\s*$", log, re.M)}
    error = re.search(r"^.*(Error|no such vector|simulation\(s\) aborted|cannot open|not found).*$", log, re.M)
    if returncode != 0:
        return figures, f"ngspice exit {returncode}"
    if error:
        return figures, error.group(0).strip()
    # a transient operating point leaves the state of the latch to chance, as signoff's post step knows
    if "Transient op started" in log:
        return figures, "transient operating point"
    missing = [f for f in FIGURES if f not in figures]
    return figures, f"no {', '.join(missing)}" if missing else None


def run(name, seed):
    """(figures, error text or None) of one ngspice run in build/por_trip"""
    folder = ROOT / "build/por_trip" / (name if not seed else f"{name}_sample_{seed}")
    return read_log(*ngspice_in(folder, deck_text(name, seed)))


def judge(figures, error, por_rows):
    """the rows and the trip bound that a run misses, empty when it meets them all"""
    if error:
        return [f"run failed: {error}"]
    missed = []
    for row in por_rows:
        value = figures[row["figure"].split(".", 1)[1]]
        if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            missed.append(row["name"])
    if figures["vdd_trip_v_100us"] > TRIP_MAX:
        missed.append(f"trip above {TRIP_MAX:.2f} V")
    if not REARM_MIN < figures["rearm_v"] <= REARM_MAX:
        missed.append(f"re-arm outside {REARM_MIN} to {REARM_MAX} V")
    return missed


def rearm_ratio(figures):
    """re-arm level over the trip, both on slow ramps of VDD"""
    return figures["rearm_v"] / figures["vdd_trip_v_100us"]


def pick_runs(ran):
    """the names of the runs nearest each bound, each once: highest trip, lowest release, highest and lowest re-arm"""
    picks = [max(ran, key=lambda job: ran[job]["vdd_trip_v_100us"]),
             min(ran, key=lambda job: ran[job]["vdd_release_v_100us"]),
             max(ran, key=lambda job: ran[job]["rearm_v"]),
             min(ran, key=lambda job: ran[job]["rearm_v"])]
    return list(dict.fromkeys(job[0] for job in picks))


def run_all(jobs, pool_size, por_rows, results):
    """run (name, seed) jobs, at most pool_size at once, and report each as it ends"""
    with concurrent.futures.ThreadPoolExecutor(pool_size) as pool:
        futures = {pool.submit(run, *job): job for job in jobs}
        for count, future in enumerate(concurrent.futures.as_completed(futures), 1):
            job = futures[future]
            figures, error = future.result()
            missed = judge(figures, error, por_rows)
            results[job] = (figures, error, missed)
            shown = " re-arm ".join("-" if figures.get(key) is None else f"{figures[key]:.4f} V"
                                    for key in ("vdd_trip_v_100us", "rearm_v"))
            print(f"por_trip: {count}/{len(jobs)} {job[0]} seed {job[1]}: trip {shown}, "
                  f"{'; '.join(missed) if missed else 'met'}", flush=True)


def row_text(job, figures, error, missed):
    """one line of the table"""
    process, vdd, temp, passives = RUNS[job[0]]

    def show(key, fmt):
        return "-" if key not in figures else format(figures[key], fmt)

    ratio = f"{rearm_ratio(figures):.3f}" if "rearm_v" in figures and "vdd_trip_v_100us" in figures else "-"

    return (f"| {job[0]} | {process} | {passives} | {vdd} | {temp} | {job[1] or '-'} | "
            f"{show('vdd_trip_v_100us', '.4f')} | {show('vdd_release_v_100us', '.4f')} | "
            f"{show('release_us_1us', '.3f')} | {show('pulse_ok_1us', '.0f')} | {show('pulse_ok_100us', '.0f')} | "
            f"{show('rearm_v', '.4f')} | {ratio} | {show('rearmed_0v5', '.0f')} | {show('rearm_delay_us', '.3f')} | "
            f"{show('rearm_release_us', '.3f')} | {'; '.join(missed) if missed else 'met'} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    # refuse too few samples to show the spread
    if args.jobs < 1 or args.samples < 50:
        sys.exit("por_trip: --jobs must be at least 1 and --samples at least 50")
    # check that the kit is there
    if not MODELS.is_dir():
        sys.exit(f"por_trip: no ngspice models at {MODELS}")
    start = time.monotonic()
    por_rows = [row for figure, row_list in rows().items() if figure.startswith("por.") for row in row_list]
    header = ("| run | process | passives | VDD (V) | temp (C) | seed | trip VDD, 100 us (V) | release VDD, 100 us (V) "
              "| release after 90 %, 1 us (us) | held, 1 us | held, 100 us | re-arm VDD, 100 us fall (V) "
              "| re-arm / trip | re-armed by a dip to 0.5 V | rst up after VDD reaches 0.5 V (us) "
              "| release after the dip, after 90 % (us) | verdict |\n" + "|---" * 17 + "|")

    # run the corners, the crossings and the mixed corners
    results = {}
    run_all([(name, 0) for name in RUNS], args.jobs, por_rows, results)
    corners = dict(results)
    ran = {job: f for job, (f, error, _) in corners.items() if not error}
    if len(ran) != len(corners):
        print("por_trip: a corner run failed; mismatch runs at the corners that ran", flush=True)

    # pick the runs nearest each bound, and run the samples there
    picks = []
    if ran:
        picks = pick_runs(ran)
    print(f"por_trip: samples 1 to {args.samples} at {', '.join(picks) or 'no run'}", flush=True)
    run_all([(name, seed) for name in picks for seed in range(1, args.samples + 1)], args.jobs, por_rows, results)

    # write the table
    failed = sum(bool(missed) for _, _, missed in results.values())
    lines = ["# Power-on detector trip", "",
             f"Generated by tools/por_trip.py (`make por-trip`, which runs `python3 tools/por_trip.py "
             f"--samples {args.samples}`), outside CI, on the schematic of hakra_por; runs in build/por_trip; "
             "do not edit by hand.", "",
             "benches/por.sp runs at the five corners of the set, the four crossings of tools/crossings.py and the "
             "kit's mixed corners sf (slow NMOS, fast PMOS) and fs at both ends of VDD and temperature, each with "
             "worst-case and best-case passives (the kit has no sf or fs diode corner: dio_tt). Mismatch: the kit's "
             "`*_mismatch` libraries (mos, res, cap, hbt), which draw each device by `agauss` unless `mm_ok` is 0, "
             f"with `.option seed=N` for sample N, seeds 1 to {args.samples}, at the run whose trip lies nearest "
             "1.14 V, the run whose release lies nearest 0.78 V, and the runs with the highest and the lowest "
             "re-arm level.", "",
             "The trip is VDD when the detector's output holdb rises through VDD/2 on the 100 us ramp (figure "
             "vdd_trip_v_100us); the release follows it by the timer. The release VDD on a ramp to 1.14 V cannot "
             "exceed 1.14 V, so the trip is the figure that shows whether a supply resting at 1.14 V is released. "
             f"It must lie at or below {TRIP_MAX:.2f} V, {MARGIN_V * 1000:.0f} mV under 1.14 V, for the layout's "
             "resistor ends and wiring, which the schematic lacks.", "",
             "Once released, the detector holds until VDD falls below its re-arm level (figure rearm_v): VDD when "
             "rst rises through VDD/2 while VDD falls from its corner value to 0.3 V in 100 us. It must lie above "
             f"{REARM_MIN} V, so that a dip to 0.5 V gets a full power-up reset, and at or below {REARM_MAX} V. "
             "The dip itself (figure rearmed_0v5) takes VDD from its corner value to 0.5 V in 1 us, holds it there "
             "for 10 us and brings it back in 1 us; the columns give the time from VDD reaching 0.5 V to rst "
             "rising above 0.8 VDD (negative when rst rose before) and the release after VDD is back above 90 %. "
             "The other bounds are the rows: "
             + "; ".join(f"{r['name']} ({r['figure']}{' >= ' + str(r['min']) if 'min' in r else ''}"
                         f"{' <= ' + str(r['max']) if 'max' in r else ''})" for r in por_rows) + ".", ""]
    lines += ["## Summary", ""]
    # each figure's bounds: (bound, True where the figure must stay under it)
    bounds = {"vdd_trip_v_100us": [(VDD_MIN, True)], "vdd_release_v_100us": [(0.78, False)],
              "rearm_v": [(REARM_MAX, True), (REARM_MIN, False)]}
    for name in picks:
        # gather the samples that ran, and state the spread of each figure against its bounds
        ran_samples = {s: results[(name, s)][0] for s in range(1, args.samples + 1) if not results[(name, s)][1]}
        if len(ran_samples) < 2:
            lines.append(f"- {name}: fewer than two samples ran (fails)")
            continue
        lines.append(f"- {name}, {len(ran_samples)} of {args.samples} samples ran:")
        for key, key_bounds in bounds.items():
            values = {s: f[key] for s, f in ran_samples.items()}
            mean, sigma = statistics.mean(values.values()), statistics.stdev(values.values())
            text = (f"  - {key} {min(values.values()):.4f} to {max(values.values()):.4f} V, mean {mean:.4f} V, "
                    f"sigma {sigma * 1000:.1f} mV")
            for bound, below in key_bounds:
                edge = max(values, key=values.get) if below else min(values, key=values.get)
                sign = 1 if below else -1
                text += (f"; nearest to {bound} V sample {edge}, {abs(bound - values[edge]) * 1000:.1f} mV "
                         f"{'under' if below else 'over'} it, mean {'+' if below else '-'} 4.5 sigma "
                         f"{mean + sign * 4.5 * sigma:.4f} V")
            lines.append(text)
        trips = [f["vdd_trip_v_100us"] for f in ran_samples.values()]
        lines.append(f"  - trip below 1.14 V in {sum(t < VDD_MIN for t in trips)} of {args.samples} samples, "
                     f"at or below {TRIP_MAX:.2f} V in {sum(t <= TRIP_MAX for t in trips)} of {args.samples}")
        rearmed = sum(f["rearmed_0v5"] >= 1 for f in ran_samples.values())
        lines.append(f"  - re-armed by the dip to 0.5 V in {rearmed} of {args.samples} samples")

    # the extremes over every run that printed the figure
    def extreme(key, pick, text):
        jobs = [job for job in results if key in results[job][0]]
        if jobs:
            job = pick(jobs, key=lambda j: results[j][0][key])
            lines.append(f"- {text}: {results[job][0][key]:.4f} at {job[0]}{f' sample {job[1]}' if job[1] else ''}")

    extreme("vdd_trip_v_100us", max, "highest trip of all runs (V)")
    extreme("vdd_release_v_100us", min, "lowest release on the 100 us ramp (V)")
    extreme("rearm_v", max, "highest re-arm level (V)")
    extreme("rearm_v", min, "lowest re-arm level (V)")
    ratios = {job: rearm_ratio(f) for job, (f, error, _) in results.items() if not error}
    if ratios:
        lines.append(f"- re-arm level over trip: {min(ratios.values()):.3f} to {max(ratios.values()):.3f}")
    extreme("rearm_delay_us", max, "latest rst after VDD reaches 0.5 V in the dip (us)")
    lines += [f"- {failed} of {len(results)} runs fail or miss", ""]
    lines += ["## Corners", "", header]
    lines += [row_text(job, *results[job]) for job in corners]
    for name in picks:
        lines += ["", f"## Mismatch at {name}", "", header]
        lines += [row_text((name, s), *results[(name, s)]) for s in range(1, args.samples + 1)]
    (ROOT / "doc/por_trip.md").write_text("\n".join(lines) + "\n")
    print(f"por_trip: {failed} of {len(results)} runs fail or miss; wrote doc/por_trip.md "
          f"({len(results)} runs, {time.monotonic() - start:.0f} s)", flush=True)
    sys.exit(1 if failed or not picks else 0)


if __name__ == "__main__":
    main()
