"""Direct operating point check of a bench run"""

import pathlib
import subprocess
import sys

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "direct_op"
SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "direct_op.py"


def run(folder):
    print(f"  direct_op on {folder.name}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_direct_solve_voids_nothing():
    done = run(CASES / "direct")
    assert done.returncode == 0
    assert done.stdout.strip() == ""


def test_fallback_voids_every_figure_once():
    done = run(CASES / "fallback")
    assert done.returncode == 0
    lines = done.stdout.split("\n")
    assert [line for line in lines if line] == ["vocm_err_mv = failed", "vod_offset_mv = failed", "psrr_db = failed"]


def test_missing_log_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_garbled_log_fails():
    assert run(CASES / "garbled").returncode != 0


def test_empty_log_fails():
    assert run(CASES / "empty").returncode != 0
