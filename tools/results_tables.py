"""Results tables for the README and the datasheet"""

import argparse
import csv
import json
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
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
    """row name -> status text, from the run's report.json"""
    data = json.loads(pathlib.Path(report).read_text())
    found = {}
    for check in data.get("checks", []):
        for item in check.get("items", []):
            name = str(item.get("name", ""))
            if name.startswith("spec:"):
                found[name[5:]] = item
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
    lines = ["| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"], [])
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if row.get("at"):
            name += " at " + ", ".join(f"{k} = {v}" for k, v in row["at"].items())
        status = found.get(row["name"], {}).get("status", "not in the report")
        corners = [cell([e for e in entries if e[0] == c]) for c in CORNERS]
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(corners)
                     + f" | {status} |")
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
            found[(row, crossing)] = value + ("" if result == "met" else f" ({result})")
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
    for path in (ROOT / "README.md", ROOT / "doc/datasheet.md"):
        replace(path, "results", results + "\n\n" + crossings)
    datasheet = ROOT / "doc/datasheet.md"
    replace(datasheet, "headroom", f"From the `headroom` bench of {arguments.run}:\n\n" + headroom_table(arguments.spec))
    replace(datasheet, "model", f"The model's figures, from the `model` bench of {arguments.run}:\n\n"
            + model_table(arguments.spec))
    replace(datasheet, "pending", pending_list())
    print("results: wrote README.md and doc/datasheet.md", flush=True)


if __name__ == "__main__":
    main()
