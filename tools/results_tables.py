"""Results tables for the README and the datasheet"""

import argparse
import csv
import json
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# where a bench's figures come from; every other bench simulates the stage with the extracted core
SOURCES = {"model": "model against extracted core", "boostloop": "schematic copy of the core",
           "por": "schematic (hakra_por)"}
SAMPLE = re.compile(r"sample[ _#]?(\d+)")
AT = re.compile(r"(\w+)=(\S+)")


def spec_rows():
    """every [[spec]] row of the limits file and the configuration, in their order"""
    rows = []
    for name, source in (("signoff/hakra.limits.toml", "specification"), ("signoff/hakra.toml", "project")):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            rows.append({**row, "source": source})
    return rows


def read_values(spec):
    """values.csv of a run: row -> list of (corner, sample, at, value)"""
    path = pathlib.Path(spec) / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results: no {path}; run signoff first")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if where.startswith(c)), None)
            if corner is None:
                raise SystemExit(f"results: {path}: unknown corner in {where!r}")
            sample = SAMPLE.search(where)
            at = tuple(AT.findall(where))
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"results: {path}: value {record['value']!r} of {record['row']} is not a number")
            values.setdefault(record["row"], []).append((corner, int(sample.group(1)) if sample else None, at, value))
    return values


def statuses(report):
    """row name -> status text, from the run's report.json (stretch rows from its notes)"""
    path = pathlib.Path(report)
    if not path.is_file():
        raise SystemExit(f"results: no {path}; run signoff first")
    data = json.loads(path.read_text())
    spec = data.get("checks", {}).get("spec")
    if not spec:
        raise SystemExit(f"results: {path} has no spec check")
    found = {}
    for item in spec.get("items", []):
        status = {"pass": "met", "fail": "missed"}.get(item.get("status"), str(item.get("status")))
        if item.get("pending"):
            status += ", on signoff/pending"
        found[item["name"]] = status
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed)", note)
        if match:
            found[match.group(1)] = f"{match.group(2)} (stretch, gates nothing)"
    return data, found


def number(value):
    magnitude = abs(value)
    if magnitude >= 1000:
        return f"{value:.0f}"
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}" if magnitude < 20 else f"{value:.1f}"
    return f"{value:.3f}" if magnitude >= 1 else f"{value:.3g}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "min" in row:
        return f"{number(row['min'])} min"
    return f"{number(row['max'])} max"


def cell(entries):
    """one corner's figure: a value, the range of the samples, or the values at each 'at' point"""
    if not entries:
        return ""
    samples = [v for _, s, _, v in entries if s is not None]
    if samples:
        return f"{number(min(samples))} to {number(max(samples))}"
    if len(entries) == 1:
        return number(entries[0][3])
    return " / ".join(number(v) for *_, v in sorted(entries, key=lambda e: e[2]))


def results_table(rows, values, found):
    lines = ["| row | limit | unit | from | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"], [])
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if row.get("at"):
            name += " at " + ", ".join(f"{k} = {v}" for k, v in row["at"].items())
        status = found.get(row["name"], "not in the report")
        corners = [cell([e for e in entries if e[0] == c]) for c in CORNERS]
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {SOURCES.get(row['figure'].split('.')[0], 'extracted core')} | "
                     + " | ".join(corners) + f" | {status} |")
    return "\n".join(lines)


def crossings_table(rows):
    """the crossings' figures from doc/crossings.md, one column a crossing"""
    text = (ROOT / "doc/crossings.md").read_text()
    found, crossings = {}, []
    for line in text.splitlines():
        parts = [p.strip() for p in line.strip().strip("|").split("|")]
        if len(parts) == 7 and parts[0] not in ("crossing", "---") and "." in parts[3]:
            crossing, _, row, _, value, _, result = parts
            if crossing not in crossings:
                crossings.append(crossing)
            found[(row, crossing)] = value + ("" if result == "met" else f", {result}")
    names = [r["name"] for r in rows if any((r["name"], c) in found for c in crossings)]
    lines = ["| row | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(found.get((name, c), "") for c in crossings) + " |")
    return "\n".join(lines)


def figures_of(log):
    """name = value lines that a bench printed"""
    text = pathlib.Path(log).read_text() if pathlib.Path(log).is_file() else ""
    return {k: float(v) for k, v in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def model_table(spec):
    names = [("a0_db", "A0 (dB)"), ("f_u_mhz", "f_u (MHz)"), ("f_p2_mhz", "f_p2 (MHz)"),
             ("sr_v_per_us", "SR (V/us)"), ("c_lt_pf", "C_Lt (pF)"), ("beta", "beta"),
             ("loop_ugf_mhz_model", "loop crossover beta f_u (MHz)"), ("loop_pm_deg_model", "loop phase margin (deg)"),
             ("gain_model", "closed-loop gain (V/V)"), ("vn_uvrms_model", "input noise, pair and loads (uVrms)"),
             ("settle_ns_model", "settling, model (ns)"), ("settle_ns_transistor", "settling, transistors (ns)"),
             ("settle_err_pct", "settle_err_pct (%)")]
    figures = {}
    for corner in CORNERS:
        logs = sorted((pathlib.Path(spec) / "model" / corner).glob("*.log"))
        merged = {}
        for log in logs:
            merged.update(figures_of(log))
        figures[corner] = merged
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for key, label in names:
        lines.append(f"| {label} | " + " | ".join(number(figures[c][key]) if key in figures[c] else "none"
                                                  for c in CORNERS) + " |")
    return "\n".join(lines)


def headroom_table(spec):
    folder = pathlib.Path(spec) / "headroom" / "ss_cold"
    merged = {}
    for log in sorted(folder.glob("*.log")):
        merged.update(figures_of(log))
    names = [("tail_mv", "tail VDS less VDSAT"), ("pair_mv", "input pair VDS less VDSAT, inputs at the output CM"),
             ("top_cascode_mv", "top PMOS cascode VSD less VSDSAT, highest output"),
             ("sense_drive_mv", "sense device gate drive VGS less VT, lowest output"),
             ("v_high", "highest output (V)"), ("v_low", "lowest output (V)"), ("v_fold", "fold node (V)"),
             ("v_tail", "tail node (V)")]
    lines = ["| figure | ss_cold (1.14 V, -40 C) |", "|---|---|"]
    for key, label in names:
        unit = "" if "(V)" in label else " mV"
        lines.append(f"| {label} | {number(merged[key]) + unit if key in merged else 'none'} |")
    return "\n".join(lines)


def corner_figures(spec, bench, corner):
    merged = {}
    for log in sorted((pathlib.Path(spec) / bench / corner).glob("*.log")):
        merged.update(figures_of(log))
    return merged


def extra_table(spec, core_spec):
    """figures the benches print beside their rows, one column a corner"""
    lines = ["| figure | bench | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for bench, key, label in (("pseudores", "i_gate_pa", "input pair's gate current per side (pA)"),
                              ("pseudores", "i150_pa", "pseudo-resistor current at 150 mV (pA)"),
                              ("pseudores", "v_across_mv", "summing node to output at idle (mV)"),
                              ("opcheck", "i_tail_ua", "tail current (uA)"),
                              ("opcheck", "i_source_ua", "PMOS source current per side (uA)"),
                              ("openloop", "r_up_kohm", "output resistance up (kohm)"),
                              ("openloop", "r_dn_kohm", "output resistance down (kohm)"),
                              ("step", "cm_dev_mv", "output CM excursion 60 ns after the step (mV)"),
                              ("dmloop", "ugf_mhz", "differential loop crossover (MHz)"),
                              ("cmloop", "ugf_mhz", "common-mode loop crossover (MHz)")):
        row = [corner_figures(spec, bench, c).get(key) for c in CORNERS]
        if any(v is not None for v in row):
            lines.append(f"| {label} | {bench} | " + " | ".join("" if v is None else number(v) for v in row) + " |")
    offsets = []
    for corner in CORNERS:
        found = [figures_of(log).get("vod_offset_mv") for log in
                 sorted((pathlib.Path(spec) / "mismatch").glob(f"{corner}_sample_*/*.log"))]
        found = [v for v in found if v is not None]
        offsets.append(f"{number(min(found))} to {number(max(found))}" if found else "")
    lines.append("| differential output offset, 20 samples (mV) | mismatch | " + " | ".join(offsets) + " |")
    noise = corner_figures(spec, "noise", "tt")
    text = "\n".join(lines)
    if noise:
        text += (f"\n\nNoise at tt (`noise` bench, 1 kHz to 20 MHz, input-referred): "
                 f"{number(noise.get('vn_uvrms', float('nan')))} uVrms, with the 500 ohm sources' own share "
                 f"{number(noise.get('vn_source_uvrms', float('nan')))} uVrms printed apart.")
    core = pathlib.Path(core_spec) / "values.csv"
    if core.is_file():
        with core.open() as handle:
            records = [r for r in csv.DictReader(handle)]
        for name in sorted({r["row"] for r in records}):
            values = [float(r["value"]) for r in records if r["row"] == name]
            text += (f"\n\nCore configuration, row {name}: {number(min(values))} to {number(max(values))} "
                     f"{records[0]['unit']} over the corners.")
    return text


def plots_section(run):
    figures = [
        ("plots/step_corners.png", f"The 37.5 mV input step at the five corners, 2 pF per side, extracted core (`step` bench "
                                   f"of {run}); right, the error against the value at 200 ns with the 0.1 % band."),
        ("plots/loop_gains.png", f"Differential and common-mode loop gains by Tian's method in the closed stage, extracted "
                                 f"core (`dmloop` and `cmloop` benches of {run})."),
        ("plots/model_vs_transistors.png", f"The model (dashed) against the transistors (solid) on the 37.5 mV step "
                                           f"(`model` bench of {run}); the model's figures are the model's."),
        ("plots/model_sweep.png", f"Settling against load, step size and source resistance, from the model alone "
                                  f"(model/sweep.py on the parameters fitted by the `model` bench of {run})."),
        ("hakra_core_layout.png", "The drawn core, 166 x 101 um (layout/hakra_core.tcl, `make layout_png`)."),
    ]
    return "\n\n".join(f"![{path}]({path})\n\n{caption}" for path, caption in figures)


def sweep_section():
    text = (ROOT / "doc/model_sweep.md").read_text().splitlines()
    body = [line.replace("## ", "#### ") for line in text[1:]]
    return "\n".join(body).strip()


def pending_list():
    lines = []
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            lines.append(f"- `{key}`: {reason.strip()}")
    return "\n".join(lines)


def replace(path, marker, body):
    text = path.read_text()
    pattern = re.compile(rf"(<!-- {marker}: begin -->\n).*?(<!-- {marker}: end -->)", re.S)
    if not pattern.search(text):
        raise SystemExit(f"results: no {marker} markers in {path}")
    path.write_text(pattern.sub(lambda m: m.group(1) + body.rstrip() + "\n" + m.group(2), text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/hakra/spec")
    parser.add_argument("--report", default="build/signoff/hakra/report.json")
    parser.add_argument("--core-spec", default="build/signoff/hakra_core/spec")
    parser.add_argument("--run", required=True, help="the run named beside the tables")
    arguments = parser.parse_args()

    # read the run
    rows = spec_rows()
    values = read_values(arguments.spec)
    report, found = statuses(arguments.report)
    verdict = report.get("verdict", "no verdict")
    print(f"results: {len(rows)} rows, {len(values)} with figures, verdict {verdict}", flush=True)

    # write the generated sections
    note = (f"Generated by tools/results_tables.py from {arguments.run} (verdict: {verdict}). The core is its "
            "extracted layout; the other blocks are schematics. Samples give the range of 20 fixed-seed mismatch "
            "runs; 'at' rows give each point in turn.")
    results = note + "\n\n" + results_table(rows, values, found)
    crossings = ("At the crossings of the ranges, from doc/crossings.md (`make crossings`, schematic, outside "
                 "CI):\n\n" + crossings_table(rows))
    extra = (f"Figures the benches print beside their rows, from {arguments.run}:\n\n"
             + extra_table(arguments.spec, arguments.core_spec))
    for path in (ROOT / "README.md", ROOT / "doc/datasheet.md"):
        replace(path, "results", results + "\n\n" + crossings)
        replace(path, "extra", extra)
    datasheet = ROOT / "doc/datasheet.md"
    replace(datasheet, "headroom", f"From the `headroom` bench of {arguments.run}:\n\n" + headroom_table(arguments.spec))
    replace(datasheet, "model", f"The model's figures, from the `model` bench of {arguments.run}:\n\n"
            + model_table(arguments.spec))
    replace(datasheet, "pending", pending_list())
    replace(datasheet, "plots", plots_section(arguments.run))
    replace(datasheet, "sweep", sweep_section())
    print("results: wrote README.md and doc/datasheet.md", flush=True)


if __name__ == "__main__":
    main()
