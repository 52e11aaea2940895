"""Output common-mode spread of a many-sample run"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cm_spread  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cm_spread"


def test_three_samples_give_their_range_and_sigma():
    values = cm_spread.spread(CASES / "good", "ff_cold", 3)
    assert values == [10.0, -20.0, 4.0]
    text = cm_spread.report(values, "ff_cold", "make run")
    # mean -2, deviations 12, -18, 6: sample sigma sqrt(504 / 2) = 15.87
    assert "| 3 | -20.00 | 10.00 | -2.00 | 15.87 |" in text
    assert text.rstrip().endswith("| -20.00 |")


def test_worst_is_the_largest_magnitude_in_either_order():
    assert "| -9.00 |" in cm_spread.report([1.0, -9.0, 5.0], "tt", "x").splitlines()[-1]
    assert "| 9.00 |" in cm_spread.report([9.0, -1.0, 5.0], "tt", "x").splitlines()[-1]


def test_a_missing_sample_fails():
    with pytest.raises(ValueError):
        cm_spread.spread(CASES / "good", "ff_cold", 4)


def test_a_fallback_or_garbled_sample_fails():
    for case in ("fallback", "garbled"):
        with pytest.raises(ValueError):
            cm_spread.spread(CASES / case, "ff_cold", 1)
