"""Power-on detector trip tool: log reading, bounds and picks"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import por_trip  # noqa: E402

FIGURES = {"vdd_trip_v_100us": 0.88, "vdd_release_v_100us": 0.92, "release_us_1us": 3.3, "pulse_ok_1us": 1,
           "pulse_ok_100us": 1, "rearm_v": 0.60, "rearmed_0v5": 1, "rearm_delay_us": 0.27, "rearm_release_us": 3.2}
ROWS = [{"name": "por_release_1us", "figure": "por.release_us_1us", "min": 1, "max": 6},
        {"name": "por_rearm", "figure": "por.rearmed_0v5", "min": 1}]


def log_of(figures, extra=""):
    """a run log that prints figures as ngspice does"""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", extra]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def test_complete_log_reads_every_figure():
    print("  complete log", flush=True)
    figures, error = por_trip.read_log(0, log_of(FIGURES))
    assert error is None
    assert figures["rearm_v"] == pytest.approx(0.60)
    assert figures["release_us_1us"] == pytest.approx(3.3)


@pytest.mark.parametrize("returncode,extra,figures,word", [
    (0, "", {k: v for k, v in FIGURES.items() if k != "rearm_v"}, "no rearm_v"),
    (1, "", FIGURES, "exit 1"),
    (0, "Error: measure  t_rearm_f  when(WHEN) : out of interval", FIGURES, "out of interval"),
    (0, "Note: Transient op started", FIGURES, "transient operating point"),
])
def test_missing_or_garbled_log_fails(returncode, extra, figures, word):
    print(f"  log that must fail: {word}", flush=True)
    _, error = por_trip.read_log(returncode, log_of(figures, extra))
    assert error is not None and word in error


def test_garbled_figure_is_not_read():
    print("  garbled figure", flush=True)
    text = log_of(FIGURES).replace("rearm_v = 6.0000000000e-01", "rearm_v = 6.0e-0x1")
    _, error = por_trip.read_log(0, text)
    assert error == "no rearm_v"


@pytest.mark.parametrize("rearm,met", [(0.45, False), (0.5, False), (0.5001, True), (0.8, True), (0.8001, False)])
def test_rearm_window(rearm, met):
    print(f"  re-arm at {rearm} V", flush=True)
    missed = por_trip.judge({**FIGURES, "rearm_v": rearm}, None, ROWS)
    assert (missed == []) == met


def test_rows_and_trip_are_judged():
    print("  rows and trip bound", flush=True)
    assert por_trip.judge({**FIGURES, "rearmed_0v5": 0}, None, ROWS) == ["por_rearm"]
    assert por_trip.judge({**FIGURES, "release_us_1us": 0.6}, None, ROWS) == ["por_release_1us"]
    assert por_trip.judge({**FIGURES, "vdd_trip_v_100us": 1.12}, None, ROWS) == ["trip above 1.11 V"]
    assert por_trip.judge(FIGURES, "ngspice exit 1", ROWS) == ["run failed: ngspice exit 1"]


def test_rearm_ratio():
    print("  re-arm over trip", flush=True)
    assert por_trip.rearm_ratio({"rearm_v": 0.6, "vdd_trip_v_100us": 0.8}) == pytest.approx(0.75)


@pytest.mark.parametrize("order", [1, -1])
def test_picks_in_both_orders(order):
    print(f"  picks, order {order}", flush=True)
    ran = {("a", 0): {"vdd_trip_v_100us": 1.09, "vdd_release_v_100us": 1.14, "rearm_v": 0.74},
           ("b", 0): {"vdd_trip_v_100us": 0.75, "vdd_release_v_100us": 0.80, "rearm_v": 0.55},
           ("c", 0): {"vdd_trip_v_100us": 0.77, "vdd_release_v_100us": 0.78, "rearm_v": 0.57},
           ("d", 0): {"vdd_trip_v_100us": 1.00, "vdd_release_v_100us": 1.03, "rearm_v": 0.76}}
    ran = dict(list(ran.items())[::order])
    assert por_trip.pick_runs(ran) == ["a", "c", "d", "b"]
