"""The model's measurements and equations on cases with known answers"""

import dataclasses
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import hakra_model, measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
TAU = 5e-9
T_STEP = 20e-9
T_FINAL = 220e-9


def first_order(amplitude, t_step=T_STEP, tau=TAU, dt=10e-12, t_end=222e-9, level=0.3):
    t = np.arange(0, t_end, dt)
    v = level + amplitude * np.where(t > t_step, 1 - np.exp(-(t - t_step) / tau), 0.0)
    return t, v


# settling time
@pytest.mark.parametrize("amplitude", [0.3, -0.3])
def test_first_order_settles_in_tau_ln_1000(amplitude):
    """A rising and a falling edge settle to 0.1 % in tau ln(1000) = 34.54 ns, to 0.5 %"""
    t, v = first_order(amplitude)
    expected = TAU * math.log(1000)
    assert measure.settling_time(t, v, T_STEP, T_FINAL) == pytest.approx(expected, rel=5e-3)


def test_a_slower_step_reads_slower():
    t, v = first_order(0.3, tau=2 * TAU)
    assert measure.settling_time(t, v, T_STEP, T_FINAL) == pytest.approx(2 * TAU * math.log(1000), rel=5e-3)


def test_settling_counts_from_the_step_not_from_zero():
    t, v = first_order(0.3, t_step=50e-9)
    assert measure.settling_time(t, v, 50e-9, T_FINAL) == pytest.approx(TAU * math.log(1000), rel=5e-3)


def test_a_wider_band_settles_sooner():
    t, v = first_order(0.3)
    assert measure.settling_time(t, v, T_STEP, T_FINAL, band=1e-2) == pytest.approx(TAU * math.log(100), rel=5e-3)


def test_a_flat_waveform_has_no_step():
    t = np.arange(0, 222e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, np.full_like(t, 0.7), T_STEP, T_FINAL)


def test_a_waveform_that_ends_early_fails():
    t, v = first_order(0.3, t_end=100e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, v, T_STEP, T_FINAL)


# gain from a step
@pytest.mark.parametrize("amplitude,gain", [(0.3, 8.0), (-0.3, -8.0)])
def test_gain_has_the_step_sign(amplitude, gain):
    t, v = first_order(amplitude)
    assert measure.gain_from_step(t, v, T_STEP, 80e-9, 0.3 / 8.0) == pytest.approx(gain, rel=1e-4)


def test_gain_reads_at_its_time_not_at_the_end():
    t, v = first_order(0.3, tau=20e-9)
    expected = 8.0 * (1 - math.exp(-60e-9 / 20e-9))
    assert measure.gain_from_step(t, v, T_STEP, 80e-9, 0.3 / 8.0) == pytest.approx(expected, rel=1e-4)


# two poles
A0, F_P1, F_P2, BETA = 3900.0, 80e3, 250e6, 0.1


def sweep():
    return np.logspace(3, 9, 601)


def test_two_pole_fit_recovers_its_poles():
    f = sweep()
    a0, f_p1, f_p2, misfit = measure.fit_two_pole(f, measure.two_pole(f, A0, F_P1, F_P2), 10e3, 300e6)
    assert (a0, f_p1, f_p2) == pytest.approx((A0, F_P1, F_P2), rel=1e-4)
    assert misfit < 1e-6


def test_crossover_of_a_two_pole_loop():
    """|beta A(f)| = 1 solved directly; the phase there is -atan(f/p1) - atan(f/p2)"""
    f = sweep()
    loop = BETA * measure.two_pole(f, A0, F_P1, F_P2)
    exact = brentq(lambda x: abs(BETA * measure.two_pole(x, A0, F_P1, F_P2)) - 1, 1e6, 1e9)
    phase = -math.degrees(math.atan(exact / F_P1) + math.atan(exact / F_P2))
    f_c, phase_c = measure.crossover(f, loop)
    assert f_c == pytest.approx(exact, rel=2e-3)
    assert phase_c == pytest.approx(phase, abs=0.3)


def test_a_loop_that_never_crosses_fails():
    f = sweep()
    with pytest.raises(measure.MeasureError):
        measure.crossover(f, 0.5 * measure.two_pole(f, 1.0, 1e9, 1e10))


def underdamped_step(zeta, f_n, dt=10e-12):
    t = np.arange(0, 222e-9, dt)
    w_n = 2 * math.pi * f_n
    w_d = w_n * math.sqrt(1 - zeta ** 2)
    phi = math.acos(zeta)

    def response(x):
        x = np.maximum(np.asarray(x, dtype=float) - T_STEP, 0)
        return 1 - np.exp(-zeta * w_n * x) / math.sqrt(1 - zeta ** 2) * np.sin(w_d * x + phi)

    return t, response(t), response


def test_two_pole_closed_loop_settling():
    """Second-order step with zeta 0.5: the last exit from the 0.1 % band, found by root search"""
    t, v, response = underdamped_step(0.5, 40e6)
    final = float(response(T_FINAL))
    grid = np.linspace(T_STEP, T_FINAL, 200001)
    outside = np.flatnonzero(np.abs(response(grid) - final) > 1e-3 * final)
    last = outside[-1]
    exact = brentq(lambda x: abs(float(response(x)) - final) - 1e-3 * final, grid[last], grid[last + 1]) - T_STEP
    assert measure.settling_time(t, v, T_STEP, T_FINAL) == pytest.approx(exact, rel=2e-3)


# worst of
@pytest.mark.parametrize("values", [{"tt": 37.8, "ss_hot": 52.1, "ff_cold": 32.5},
                                    {"ff_cold": 32.5, "ss_hot": 52.1, "tt": 37.8}])
def test_worst_of_in_both_orders(values):
    assert measure.worst_of(values, "max") == ("ss_hot", 52.1)
    assert measure.worst_of(values, "min") == ("ff_cold", 32.5)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_of({}, "max")
    with pytest.raises(measure.MeasureError):
        measure.worst_of({"tt": 1.0, "ss": float("nan")}, "max")


# waveforms that cannot be read
@pytest.mark.parametrize("name", ["wave_missing.txt", "wave_garbled.txt", "wave_short_row.txt",
                                  "wave_nan.txt", "wave_empty.txt"])
def test_an_unreadable_waveform_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / name, 2)


def test_time_that_runs_backward_fails():
    t, v = first_order(0.3)
    t[500] = t[400]
    with pytest.raises(measure.MeasureError):
        measure.settling_time(t, v, T_STEP, T_FINAL)


# the model's equations
def parameters(**change):
    p = hakra_model.Parameters(A0=A0, f_p1=F_P1, f_p2=F_P2, SR=100e6, C_Lt=3.4e-12, beta=BETA,
                               beta_in=0.8, C_in=2.4e-12, C_b=0.1e-12)
    return dataclasses.replace(p, **change)


def test_closed_loop_gain_error():
    p = parameters()
    assert hakra_model.closed_loop_gain(p) == pytest.approx(8.0 / (1 + 1 / (A0 * BETA)))
    assert hakra_model.gain_error_pct(p) == pytest.approx(100 / (1 + A0 * BETA), rel=1e-9)


def test_single_pole_loop_settles_as_its_crossover_says():
    """No second pole, no slewing, a stiff source: tau = 1/(2 pi beta f_u)"""
    p = parameters(f_p2=1e14, SR=1e15, R_s=1e-3)
    t, v = hakra_model.step(p, 0.0375, t_edge=1e-12)
    tau = 1 / (2 * math.pi * p.f_c)
    assert measure.settling_time(t, v, T_STEP, T_FINAL) == pytest.approx(tau * math.log(1000), rel=0.02)
    assert measure.gain_from_step(t, v, T_STEP, 200e-9, 0.0375) == pytest.approx(
        hakra_model.closed_loop_gain(p), rel=1e-4)


def test_slewing_lengthens_a_large_step():
    p = parameters(SR=50e6)
    t_small, v_small = hakra_model.step(p, 0.0375)
    t_large, v_large = hakra_model.step(p, 0.15)
    small = measure.settling_time(t_small, v_small, T_STEP, T_FINAL)
    large = measure.settling_time(t_large, v_large, T_STEP, T_FINAL)
    assert large > small
    assert measure.max_slope(t_large, v_large, T_STEP, T_FINAL) == pytest.approx(50e6, rel=0.05)


def test_more_load_is_slower():
    p = parameters()
    heavy = hakra_model.with_load(p, 4e-12)
    assert heavy.C_Lt == pytest.approx(p.C_Lt + 2e-12)
    assert heavy.f_u == pytest.approx(p.f_u * p.C_Lt / heavy.C_Lt)


# the bench fails when a simulation fails
def test_the_bench_exits_nonzero_when_ngspice_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "settle_err_pct" not in result.stdout


def test_the_bench_exits_nonzero_without_its_environment(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_the_bench_takes_a_transient_operating_point_as_a_failure():
    from model import bench
    fallback = (CASES / "direct_op" / "fallback" / "run.log").read_text()
    direct = (CASES / "direct_op" / "direct" / "run.log").read_text()
    assert bench.FAILURE.search(fallback)
    assert not bench.FAILURE.search(direct)
