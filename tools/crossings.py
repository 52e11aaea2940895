"""Run benches at the crossings of the specification's ranges, outside the corner set, on the schematic.

The corner set holds slow at 1.14 V and fast at 1.26 V. The crossings are the other ends: slow and cold at
1.26 V, fast and hot at 1.14 V, slow transistors with best-case passives, fast ones with worst-case passives.
Each bench deck is run as signoff runs it (corner header, every cell of the library, the deck without its own
includes), one ngspice thread per run, and its printed figures are held to every row of the configuration
that names them. Writes doc/crossings.md.

    python3 tools/crossings.py [--jobs 4] [--bench step ...]
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"

# name: process, vdd, temp, passives (res, cap, hbt corner)
CROSSINGS = {
    "ss_cold_1v26": ("ss", 1.26, -40, "wcs"),
    "ff_hot_1v14": ("ff", 1.14, 125, "bcs"),
    "ss_hot_bcs": ("ss", 1.14, 125, "bcs"),
    "ff_cold_wcs": ("ff", 1.26, -40, "wcs"),
}

# each block's shortest bench, and the whole stage's step
BENCHES = ["step", "openloop", "dmloop", "cmloop", "opcheck", "pseudores", "highpass", "por"]

# the corner set itself, for lowvdd: the VDD from which the stage holds its output common mode, which the power-on
# pulse's release on a slow ramp must exceed
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.14, -40, "wcs"),
    "ss_hot": ("ss", 1.14, 125, "wcs"),
    "ff_cold": ("ff", 1.26, -40, "bcs"),
    "ff_hot": ("ff", 1.26, 125, "bcs"),
}
ALL = {**CROSSINGS, **CORNERS}


def rows():
    """every [[spec]] row of the configuration and its limits file, by figure"""
    by_figure = {}
    for name in ("signoff/hakra.limits.toml", "signoff/hakra.toml"):
        data = tomllib.loads((ROOT / name).read_text())
        for row in data.get("spec", []):
            by_figure.setdefault(row["figure"], []).append(row)
    return by_figure


def deck_text(bench, crossing):
    process, vdd, temp, passives = ALL[crossing]
    config = tomllib.loads((ROOT / "signoff/hakra.toml").read_text())
    cells, options = config["library"]["cells"], config["spice"]["options"]
    lines = [f"* {bench} at the crossing {crossing}"]
    lines += [f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerMOShv.lib mos_{process}",
              f".lib {MODELS}/cornerRES.lib res_{passives}", f".lib {MODELS}/cornerCAP.lib cap_{passives}",
              f".lib {MODELS}/cornerHBT.lib hbt_{passives}", f".lib {MODELS}/cornerDIO.lib dio_{process}",
              f".option seed=1 {options}", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {ROOT}/spice/{cell}.spice" for cell in cells]
    lines += [f".include {ROOT}/spice/hakra.spice"]
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    for line in body:
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip()
            if "spice/" in name:
                continue  # the cells, included above
            line = f".include {ROOT / 'benches' / name}"  # a bench's own include, such as the loop probe
        lines.append(line)
    return "\n".join(lines) + "\n"


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(
    f"osdi {OSDI}/{name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))


def ngspice_in(folder, deck):
    """run deck as run.sp in folder with one thread and the kit's models; (exit code, log), log kept as run.log"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    return proc.returncode, log


def run(bench, crossing):
    returncode, log = ngspice_in(ROOT / "build/crossings" / f"{crossing}_{bench}", deck_text(bench, crossing))
    figures = {}
    for match in re.finditer(r"^(\w+)\s+=\s+(\S+)", log, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    error = returncode != 0 or re.search(r"^Error|no such vector|simulation\(s\) aborted", log, re.M)
    return bench, crossing, figures, bool(error)


def judge(bench, figures, error, by_figure):
    """(figure, value, limits, verdict) for each row that names one of this bench's figures"""
    out = []
    for figure, row_list in sorted(by_figure.items()):
        name, _, key = figure.partition(".")
        if name != bench:
            continue
        for row in row_list:
            if row.get("corners"):
                continue  # a row the specification names for some corners only, or one crossing already
            low, high = row.get("min"), row.get("max")
            limits = " to ".join(str(x) for x in (low, high) if x is not None)
            limits = (">= " if high is None else "<= " if low is None else "") + limits
            if key not in figures:
                out.append((row["name"], figure, None, limits, "no value (fails)"))
                continue
            value = figures[key]
            met = (low is None or value >= low) and (high is None or value <= high)
            verdict = "met" if met and not error else "NOT met"
            if row.get("stretch") and verdict != "met":
                verdict = "missed (stretch row, gates nothing)"
            out.append((row["name"], figure, value, limits, verdict))
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", nargs="*", default=BENCHES)
    args = parser.parse_args()
    by_figure = rows()
    jobs = [(b, c) for c in CROSSINGS for b in args.bench] + [("lowvdd", c) for c in CORNERS]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for bench, crossing, figures, error in pool.map(lambda job: run(*job), jobs):
            results[(bench, crossing)] = (figures, error)
            print(f"crossings: {crossing} {bench}: {'error' if error else 'ran'}", flush=True)
    lines = ["# Crossings", "",
             "Generated by tools/crossings.py (`make crossings`), outside CI, on the schematic; do not edit by hand.",
             "Each bench runs at the crossings of the specification's ranges that the corner set leaves out, and",
             "its figures are held to every row of signoff/hakra.limits.toml and signoff/hakra.toml that names them.",
             "", "| crossing | process | VDD | temp | passives |", "|---|---|---|---|---|"]
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        lines.append(f"| {name} | {process} | {vdd} V | {temp} C | {passives} |")
    lines += ["", "| crossing | bench | row | figure | value | limit | result |", "|---|---|---|---|---|---|---|"]
    missed = 0
    for (bench, crossing), (figures, error) in sorted(results.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        if bench == "lowvdd":
            continue
        for row, figure, value, limits, verdict in judge(bench, figures, error, by_figure):
            shown = "-" if value is None else f"{value:.4g}"
            missed += verdict not in ("met", "missed (stretch row, gates nothing)")
            lines.append(f"| {crossing} | {bench} | {row} | {figure} | {shown} | {limits} | {verdict} |")
    lines += ["", f"{missed} row(s) not met at the crossings.", "",
              "## Lowest VDD with the output common mode held", "",
              "benches/lowvdd.sp at the five corners of the set: VDD swept up from 0.6 V, the last VDD at which the",
              "output common mode is more than 30 mV from 0.614 VDD (0.6 if it is within from the start). The power-on",
              "pulse must release above it (row por_release_vdd_100us, figure por.vdd_release_v_100us).", "",
              "| corner | VDD from which the output CM is held (V) |", "|---|---|"]
    for corner in CORNERS:
        figures, error = results.get(("lowvdd", corner), ({}, True))
        value = figures.get("vdd_cm_ok_v")
        lines.append(f"| {corner} | {'no value (fails)' if value is None or error else f'{value:.3f}'} |")
        missed += value is None or error
    (ROOT / "doc/crossings.md").write_text("\n".join(lines) + "\n")
    print(f"crossings: {missed} row(s) not met; wrote doc/crossings.md")


if __name__ == "__main__":
    main()
