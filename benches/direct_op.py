#!/usr/bin/env python3
"""Direct operating point check for a bench run"""
import os
import pathlib
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\b", re.MULTILINE)
FALLBACK = "Transient op started"
ANALYSIS = "Doing analysis at TEMP"


def figures_to_void(log_text):
    """The figures a run printed, if its operating point came from ngspice's transient fallback; else none."""
    if ANALYSIS not in log_text:
        raise ValueError("the log shows no analysis")
    if FALLBACK not in log_text:
        return []
    return list(dict.fromkeys(name.lower() for name in FIGURE.findall(log_text)))


def main(argv):
    # read the run's own log
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not folder.name or not log.is_file():
        print(f"direct_op: no run log at {log}", file=sys.stderr)
        return 2
    try:
        void = figures_to_void(log.read_text(errors="replace"))
    except ValueError as error:
        print(f"direct_op: {log}: {error}", file=sys.stderr)
        return 2

    # a transient operating point leaves the picoampere nodes unsettled: every figure of the run fails
    if void:
        print("direct_op: the operating point came from ngspice's transient fallback; figures voided", file=sys.stderr)
        for name in void:
            print(f"{name} = failed")
    else:
        print("direct_op: operating point solved directly", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
