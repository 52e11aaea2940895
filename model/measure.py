"""Measurements on waveforms and AC sweeps"""

import math
import pathlib

import numpy as np
from scipy.optimize import least_squares


class MeasureError(Exception):
    """A waveform or sweep that cannot give the figure asked of it"""


# reading
def read_columns(path, columns):
    """The columns of an ngspice wrdata file (header line from wr_vecnames), as float arrays"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise MeasureError(f"{path.name}: no data")
    if any(len(row) != columns for row in rows):
        raise MeasureError(f"{path.name}: a row without {columns} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: a value that is not finite")
    return data.T


def check_waveform(t, v, t_from, t_to):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 10:
        raise MeasureError("waveform: too few points or mismatched arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform: a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("waveform: time does not increase")
    if t[0] > t_from or t[-1] < t_to:
        raise MeasureError(f"waveform: runs {t[0]:.3g} to {t[-1]:.3g} s, needs {t_from:.3g} to {t_to:.3g} s")
    return t, v


# transient
def level_before(t, v, t_step, window=9.5e-9, guard=0.5e-9):
    t, v = check_waveform(t, v, t_step - window - guard, t_step)
    inside = (t >= t_step - window - guard) & (t <= t_step - guard)
    return float(np.mean(v[inside]))


def settling_time(t, v, t_step, t_final, band=1e-3):
    """Time from t_step to the last entry into the band around the value at t_final

    The band is band times the step, v(t_final) less the mean level over the 9.5 ns before t_step.
    The crossing is interpolated between samples.
    """
    t, v = check_waveform(t, v, t_step - 10e-9, t_final)
    v_final = float(np.interp(t_final, t, v))
    step = v_final - level_before(t, v, t_step)
    if abs(step) < 1e-9:
        raise MeasureError("settling: no step")
    excess = np.abs(v - v_final) - band * abs(step)
    after = (t >= t_step) & (t <= t_final)
    outside = np.flatnonzero(after & (excess > 0))
    if len(outside) == 0:
        raise MeasureError("settling: never outside the band after the step")
    last = outside[-1]
    if last + 1 >= len(t):
        raise MeasureError("settling: still outside the band at the end of the waveform")
    e0, e1 = excess[last], excess[last + 1]
    crossing = t[last] + (t[last + 1] - t[last]) * e0 / (e0 - e1)
    return crossing - t_step


def gain_from_step(t, v, t_step, t_read, v_input):
    """Output change from before t_step to t_read, over the input step"""
    t, v = check_waveform(t, v, t_step - 10e-9, t_read)
    if v_input == 0:
        raise MeasureError("gain: zero input step")
    return (float(np.interp(t_read, t, v)) - level_before(t, v, t_step)) / v_input


def max_slope(t, v, t_from, t_to):
    """Largest magnitude of dv/dt between t_from and t_to"""
    t, v = check_waveform(t, v, t_from, t_to)
    inside = (t >= t_from) & (t <= t_to)
    slope = np.gradient(v[inside], t[inside])
    return float(np.max(np.abs(slope)))


# AC
def crossover(f, loop):
    """Frequency where |loop| first falls through 1, and the loop's phase there in degrees"""
    f, loop = np.asarray(f, dtype=float), np.asarray(loop, dtype=complex)
    if len(f) < 3 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(loop)):
        raise MeasureError("crossover: sweep too short, unsorted or not finite")
    magnitude = np.abs(loop)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(below) == 0:
        raise MeasureError("crossover: |loop| does not fall through 1 in the sweep")
    i = below[0]
    x = np.log(f[i:i + 2])
    y = np.log(magnitude[i:i + 2])
    log_fc = x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])
    phase = np.unwrap(np.angle(loop))
    phase_c = np.interp(log_fc, x, phase[i:i + 2])
    return math.exp(log_fc), math.degrees(phase_c)


def two_pole(f, a0, f_p1, f_p2):
    s = 2j * math.pi * np.asarray(f)
    return a0 / ((1 + s / (2 * math.pi * f_p1)) * (1 + s / (2 * math.pi * f_p2)))


def fit_two_pole(f, gain, f_low, f_high):
    """A0, f_p1 and f_p2 of A0/((1 + s/p1)(1 + s/p2)) fitted to a complex gain between f_low and f_high

    The fit is least squares on the complex logarithm, so magnitude and phase count alike.
    Returns the three and the rms misfit (natural log units).
    """
    f, gain = np.asarray(f, dtype=float), np.asarray(gain, dtype=complex)
    inside = (f >= f_low) & (f <= f_high)
    if np.count_nonzero(inside) < 6 or not np.all(np.isfinite(gain[inside])):
        raise MeasureError("two-pole fit: too few finite points in the band")
    f, gain = f[inside], gain[inside]
    if np.any(np.real(gain[:1]) <= 0):
        raise MeasureError("two-pole fit: the gain does not start positive")

    def misfit(x):
        r = np.log(two_pole(f, *np.exp(x)) / gain)
        return np.concatenate([r.real, r.imag])

    a0 = abs(gain[0])
    unity = f[np.argmin(np.abs(np.abs(gain) - 1))]
    start = np.log([a0, unity / a0, 3 * unity])
    result = least_squares(misfit, start, x_scale=1.0, max_nfev=2000)
    if not result.success:
        raise MeasureError(f"two-pole fit: {result.message}")
    a0, f_p1, f_p2 = np.exp(result.x)
    f_p1, f_p2 = min(f_p1, f_p2), max(f_p1, f_p2)
    return a0, f_p1, f_p2, float(np.sqrt(np.mean(result.fun ** 2)))


def regress(columns, target):
    """Real coefficients c with sum(c_k columns_k) = target over complex samples, least squares"""
    matrix = np.column_stack(columns)
    stacked = np.vstack([matrix.real, matrix.imag])
    values = np.concatenate([np.real(target), np.imag(target)])
    coefficients, *_ = np.linalg.lstsq(stacked, values, rcond=None)
    return coefficients


# picking
def worst_of(values, worst="max"):
    """The key and value of the worst entry of a mapping: the largest (worst='max') or smallest"""
    if not values:
        raise MeasureError("worst of: nothing to pick from")
    if any(not math.isfinite(v) for v in values.values()):
        raise MeasureError("worst of: a value that is not finite")
    pick = max if worst == "max" else min if worst == "min" else None
    if pick is None:
        raise MeasureError(f"worst of: unknown sense {worst!r}")
    key = pick(values, key=values.get)
    return key, values[key]
