"""Layout rule check tests: LU.b tie reach and wide-metal spacing"""

import contextlib
import importlib.util
import io
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "check_rules.py"
FIGURE = re.compile(r"^(\S+) (violations|worst_um) = (\S+)$", re.MULTILINE)

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

# a compliant transistor and its tie, and a narrow Metal1 line, far from every case
FEOL_BASE = [(ACTIV, (-300, -300, -298, -298)), (ACTIV, (-296, -300, -294, -298)), (PSD, (-296.2, -300.2, -293.8, -297.8))]
METAL_BASE = [(METAL["M1"], (-300, -290, -290, -289.84))]


def load_script():
    spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CHECK = load_script()


# building layouts
def write_gds(path, shapes, feol_base=True, metal_base=True, children=()):
    """shapes: (layer, (x1, y1, x2, y2) um); children: (name, shapes, (dx, dy) um) placed in the top cell"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    extra = (FEOL_BASE if feol_base else []) + (METAL_BASE if metal_base else [])
    for layer, box in list(shapes) + extra:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, child_shapes, offset in children:
        child = layout.create_cell(name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    """substrate tie: Activ under pSD"""
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def lines(layer, width_a, width_b, gap, length, overlap=None):
    """two horizontal lines, a below b, parallel over overlap (default: full length)"""
    shift = length - (length if overlap is None else overlap)
    return [
        (layer, (0, 0, length, width_a)),
        (layer, (shift, width_a + gap, shift + length, width_a + gap + width_b)),
    ]


# running the check
def run_check(path, *options):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = CHECK.main([str(path), *options])
    text = output.getvalue()
    figures = {(name, kind): value for name, kind, value in FIGURE.findall(text)}
    print(f"  {path.name}: exit {status}, {text.strip().splitlines()[-1]}", flush=True)
    return status, text, figures


def violations(figures, rule):
    return int(figures[(rule, "violations")])


def worst(figures, rule):
    return float(figures[(rule, "worst_um")])


def assert_pass(status, text):
    assert status == 0, text
    assert text.strip().splitlines()[-1] == "rules: PASS"


def assert_fail(status, text):
    assert status != 0, text
    assert text.strip().splitlines()[-1] == "rules: FAIL"


# LU.b: N+ Activ within 20 um of a substrate tie
@pytest.mark.parametrize("distance, passes", [(15.0, True), (19.99, True), (20.0, True), (20.01, False), (25.0, False)])
def test_tie_reach_straight(tmp_path, distance, passes):
    path = write_gds(tmp_path / f"reach_{distance}.gds", tie(-2, 0, 0, 2) + [(ACTIV, (distance - 2, 0, distance, 2))])
    status, text, figures = run_check(path)
    assert worst(figures, "LU.b") == pytest.approx(distance, abs=0.002)
    if passes:
        assert_pass(status, text)
        assert violations(figures, "LU.b") == 0
    else:
        assert_fail(status, text)
        assert violations(figures, "LU.b") == 1


@pytest.mark.parametrize("corner, passes", [(15.071, True), (15.213, False)])
def test_tie_reach_is_a_true_distance(tmp_path, corner, passes):
    # the far corner lies 14.07 or 14.21 um from the tie along each axis: 19.90 or 20.10 um away
    path = write_gds(tmp_path / f"diagonal_{corner}.gds", tie(0, 0, 2, 2) + [(ACTIV, (corner, corner, corner + 1, corner + 1))])
    status, text, figures = run_check(path)
    assert worst(figures, "LU.b") == pytest.approx(2**0.5 * (corner - 1), abs=0.002)
    assert violations(figures, "LU.b") == (0 if passes else 1)
    assert status == (0 if passes else 1), text


def test_tie_reach_every_part_of_a_long_active(tmp_path):
    # one end 1 um from the tie, the other 30 um
    path = write_gds(tmp_path / "strip.gds", tie(-2, 0, 0, 2) + [(ACTIV, (1, 0, 30, 1))])
    status, text, figures = run_check(path)
    assert_fail(status, text)
    assert worst(figures, "LU.b") == pytest.approx(30.0, abs=0.002)
    assert "reaches 30.000 um" in text


def test_tie_reach_counts_the_gate(tmp_path):
    # only the channel under GatPoly lies beyond 20 um
    shapes = tie(-2, 0, 0, 2) + [(ACTIV, (16, 0, 20.5, 2)), (GATPOLY, (20, -0.5, 21, 2.5))]
    status, text, figures = run_check(write_gds(tmp_path / "gate.gds", shapes))
    assert_fail(status, text)
    assert worst(figures, "LU.b") == pytest.approx(20.5, abs=0.002)


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK, PSD], ids=["NWell", "PWell_block", "nSD_block", "pSD"])
def test_tie_reach_skips_what_is_not_n_active_in_pwell(tmp_path, cover):
    # Activ 45 um from the tie and 30 um from the N+ Activ at 15 um
    far = (ACTIV, (43, 0, 45, 2))
    shapes = tie(-2, 0, 0, 2) + [(ACTIV, (13, 0, 15, 2)), far, (cover, (42, -1, 46, 3))]
    status, text, figures = run_check(write_gds(tmp_path / f"cover_{cover[0]}_{cover[1]}.gds", shapes))
    assert_pass(status, text)
    assert worst(figures, "LU.b") == pytest.approx(15.0, abs=0.002)


def test_tie_in_nwell_is_no_tie(tmp_path):
    shapes = tie(-2, 0, 0, 2) + [(NWELL, (-3, -1, 1, 3)), (ACTIV, (13, 0, 15, 2))]
    status, text, figures = run_check(write_gds(tmp_path / "tie_in_nwell.gds", shapes, feol_base=False))
    assert_fail(status, text)
    assert figures[("LU.b", "worst_um")] == "inf"
    assert "no substrate tie" in text


@pytest.mark.parametrize("size, passes", [(36, True), (60, False)])
def test_tie_reach_inside_a_guard_ring(tmp_path, size, passes):
    ring = tie(0, 0, size, 2) + tie(0, size - 2, size, size) + tie(0, 0, 2, size) + tie(size - 2, 0, size, size)
    middle = size / 2
    shapes = ring + [(ACTIV, (middle - 1, middle - 1, middle + 1, middle + 1))]
    status, text, figures = run_check(write_gds(tmp_path / f"ring_{size}.gds", shapes))
    # the centre of the active, not a corner, is farthest from the ring
    assert worst(figures, "LU.b") == pytest.approx(middle - 2, abs=0.002)
    assert status == (0 if passes else 1), text


def test_tie_reach_flattens_instances(tmp_path):
    child = ("NFET", [(ACTIV, (0, 0, 2, 2))], (23, 0))
    path = write_gds(tmp_path / "placed.gds", tie(-2, 0, 0, 2), children=[child])
    status, text, figures = run_check(path)
    assert_fail(status, text)
    assert worst(figures, "LU.b") == pytest.approx(25.0, abs=0.002)


# wide-metal spacing: Metal2 to Metal5 (Mn.e, Mn.f)
@pytest.mark.parametrize("gap, passes", [(0.2, False), (0.23, False), (0.24, True), (0.3, True)])
def test_metal2_wide_lines(tmp_path, gap, passes):
    path = write_gds(tmp_path / f"m2_gap_{gap}.gds", lines(METAL["M2"], 0.5, 0.5, gap, 5))
    status, text, figures = run_check(path)
    assert worst(figures, "M2.e") == pytest.approx(gap, abs=0.0005)
    assert violations(figures, "M2.e") == (0 if passes else 1)
    assert status == (0 if passes else 1), text


@pytest.mark.parametrize("width, passes", [(0.39, True), (0.4, False)])
def test_metal2_width_limit(tmp_path, width, passes):
    path = write_gds(tmp_path / f"m2_width_{width}.gds", lines(METAL["M2"], width, 0.2, 0.22, 5))
    status, text, figures = run_check(path)
    assert violations(figures, "M2.e") == (0 if passes else 1)
    assert status == (0 if passes else 1), text


@pytest.mark.parametrize("overlap, passes", [(1.0, True), (1.01, False)])
def test_metal2_parallel_run_limit(tmp_path, overlap, passes):
    path = write_gds(tmp_path / f"m2_run_{overlap}.gds", lines(METAL["M2"], 0.5, 0.5, 0.22, 5, overlap))
    status, text, figures = run_check(path)
    assert violations(figures, "M2.e") == (0 if passes else 1)
    assert status == (0 if passes else 1), text


@pytest.mark.parametrize("metal", ["M3", "M4", "M5"])
@pytest.mark.parametrize("gap, passes", [(0.23, False), (0.24, True)])
def test_upper_metals(tmp_path, metal, gap, passes):
    path = write_gds(tmp_path / f"{metal}_gap_{gap}.gds", lines(METAL[metal], 0.4, 0.2, gap, 5))
    status, text, figures = run_check(path)
    assert violations(figures, f"{metal}.e") == (0 if passes else 1)
    assert status == (0 if passes else 1), text


def test_wide_gap_counted_once_and_named(tmp_path):
    path = write_gds(tmp_path / "m2_count.gds", lines(METAL["M2"], 0.5, 0.5, 0.2, 5))
    status, text, figures = run_check(path)
    assert_fail(status, text)
    assert violations(figures, "M2.e") == 1
    assert "gap at (2.500, 0.600) um: space 0.200 um along 5.000 um" in text
    assert "rules: violated M2.e" in text


@pytest.mark.parametrize("arm", [0.2, 0.5])
def test_notch_in_one_shape(tmp_path, arm):
    # a wide arm and a narrow or wide arm of one shape, joined at the end
    top = 0.7 + arm
    shapes = [(METAL["M2"], (0, 0, 5, 0.5)), (METAL["M2"], (0, 0.7, 5, top)), (METAL["M2"], (4.5, 0, 5, top))]
    status, text, figures = run_check(write_gds(tmp_path / f"m2_notch_{arm}.gds", shapes))
    assert_fail(status, text)
    assert worst(figures, "M2.e") == pytest.approx(0.2, abs=0.0005)


def test_branches_of_a_wide_line_are_not_gaps(tmp_path):
    # a narrow stub and a narrow neck of a wide line have no space beside them
    stub = [(METAL["M2"], (0, 0, 5, 0.5)), (METAL["M2"], (2, 0.5, 2.2, 3))]
    neck = [(METAL["M2"], (0, 5, 2, 5.5)), (METAL["M2"], (2, 5.2, 2.1, 5.4)), (METAL["M2"], (2.1, 5, 5, 5.5))]
    status, text, figures = run_check(write_gds(tmp_path / "m2_branches.gds", stub + neck))
    assert_pass(status, text)
    assert violations(figures, "M2.e") == 0


def test_far_line_behind_a_near_one(tmp_path):
    # three wide lines 0.3 um apart: the outer two face each other only through the middle one
    shapes = [(METAL["M2"], (0, y, 5, y + 0.5)) for y in (0, 0.8, 1.6)]
    status, text, figures = run_check(write_gds(tmp_path / "m2_three.gds", shapes))
    assert_pass(status, text)
    assert worst(figures, "M2.e") == pytest.approx(0.3, abs=0.0005)


@pytest.mark.parametrize(
    "width, gap, length, passes",
    [(10.5, 0.5, 20, False), (10.5, 0.6, 20, True), (10.0, 0.5, 20, True), (10.5, 0.5, 10.0, True), (10.5, 0.5, 10.01, False)],
)
def test_metal2_very_wide_lines(tmp_path, width, gap, length, passes):
    path = write_gds(tmp_path / f"m2_very_wide_{width}_{gap}_{length}.gds", lines(METAL["M2"], width, 0.5, gap, length))
    status, text, figures = run_check(path)
    assert violations(figures, "M2.e") == 0
    assert violations(figures, "M2.f") == (0 if passes else 1)
    assert status == (0 if passes else 1), text


# wide-metal spacing: Metal1 (M1.e, M1.f)
@pytest.mark.parametrize("width, gap, passes", [(0.4, 0.21, False), (0.4, 0.22, True), (0.4, 0.23, True), (0.3, 0.21, True)])
def test_metal1_wide_line(tmp_path, width, gap, passes):
    path = write_gds(tmp_path / f"m1_{width}_{gap}.gds", lines(METAL["M1"], width, 0.16, gap, 5))
    status, text, figures = run_check(path)
    assert violations(figures, "M1.e") == (0 if passes else 1)
    assert status == (0 if passes else 1), text


@pytest.mark.parametrize("gap, passes", [(0.59, False), (0.6, True)])
def test_metal1_very_wide_line(tmp_path, gap, passes):
    path = write_gds(tmp_path / f"m1_very_wide_{gap}.gds", lines(METAL["M1"], 10.5, 0.5, gap, 12))
    status, text, figures = run_check(path)
    assert violations(figures, "M1.f") == (0 if passes else 1)
    assert status == (0 if passes else 1), text


# wide-metal spacing: TopMetal2 (TM2.bR)
@pytest.mark.parametrize(
    "width, gap, length, passes",
    [(6, 4.9, 60, False), (6, 5.0, 60, True), (5.0, 4.9, 60, True), (6, 4.9, 50, True), (6, 4.9, 50.01, False)],
)
def test_topmetal2_wide_lines(tmp_path, width, gap, length, passes):
    path = write_gds(tmp_path / f"tm2_{width}_{gap}_{length}.gds", lines(METAL["TM2"], width, 2, gap, length))
    status, text, figures = run_check(path)
    assert violations(figures, "TM2.bR") == (0 if passes else 1)
    assert status == (0 if passes else 1), text


def test_topmetal2_not_checked_within_ind(tmp_path):
    shapes = lines(METAL["TM2"], 6, 2, 4.9, 60) + [(IND, (-1, -1, 61, 7))]
    status, text, figures = run_check(write_gds(tmp_path / "tm2_ind.gds", shapes))
    assert_pass(status, text)


# what cannot be checked fails
def test_missing_file(tmp_path):
    status, text, _ = run_check(tmp_path / "missing.gds")
    assert_fail(status, text)
    assert "no such file" in text


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    status, text, _ = run_check(path)
    assert_fail(status, text)
    assert "empty file" in text


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n" * 20)
    status, text, _ = run_check(path)
    assert_fail(status, text)
    assert "not a GDS file" in text


def test_garbage_after_gds_header(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)) * 4)
    status, text, _ = run_check(path)
    assert_fail(status, text)
    assert "unreadable GDS" in text


def test_truncated_file(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", lines(METAL["M2"], 0.5, 0.5, 0.3, 5))
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    status, text, _ = run_check(path)
    assert_fail(status, text)
    assert "unreadable GDS" in text


def test_no_top_cell(tmp_path):
    path = tmp_path / "no_cell.gds"
    db.Layout().write(str(path))
    status, text, _ = run_check(path)
    assert_fail(status, text)
    assert "no top cell" in text


def test_no_activ(tmp_path):
    status, text, _ = run_check(write_gds(tmp_path / "no_activ.gds", [], feol_base=False))
    assert_fail(status, text)
    assert "no Activ" in text


def test_no_metal(tmp_path):
    status, text, _ = run_check(write_gds(tmp_path / "no_metal.gds", [], metal_base=False))
    assert_fail(status, text)
    assert "no Metal1 to TopMetal2" in text


def test_top_cell_choice(tmp_path):
    path = write_gds(tmp_path / "two_tops.gds", [])
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("SPARE").shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    status, text, _ = run_check(path)
    assert_fail(status, text)
    assert "several top cells" in text
    status, text, _ = run_check(path, "--top", "nokit")
    assert_fail(status, text)
    assert "no cell named nokit" in text
    status, text, _ = run_check(path, "--top", "TOP")
    assert_pass(status, text)


# the command line
def test_command_line_exit_status(tmp_path):
    passing = write_gds(tmp_path / "cli_pass.gds", lines(METAL["M2"], 0.5, 0.5, 0.3, 5))
    failing = write_gds(tmp_path / "cli_fail.gds", lines(METAL["M2"], 0.5, 0.5, 0.2, 5))
    for path, expected in [(passing, 0), (failing, 1), (tmp_path / "missing.gds", 2)]:
        print(f"  python3 {SCRIPT.name} {path.name}", flush=True)
        run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
        assert run.returncode == expected, run.stdout + run.stderr
        assert run.stdout.strip().splitlines()[-1] == ("rules: PASS" if expected == 0 else "rules: FAIL")
