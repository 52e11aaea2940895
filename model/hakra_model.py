"""HAKRA behavioural model"""

import dataclasses
import math

import numpy as np
from scipy.integrate import solve_ivp

BOLTZMANN = 1.380649e-23


@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner's stage, in differential quantities; capacitances are per side"""

    A0: float            # OTA DC gain with its load, V/V
    f_p1: float          # OTA dominant pole, Hz
    f_p2: float          # OTA non-dominant pole, Hz
    SR: float            # differential slew rate at the output, V/s
    C_Lt: float          # total capacitance on each output, F
    beta: float          # feedback factor Cf/Csum
    beta_in: float       # input share Cin/Csum
    C_in: float          # input capacitor, F
    C_b: float           # input node to ground (bottom plate, pad), F
    R_s: float = 500.0   # source resistance per side, ohm
    C_L: float = 2e-12   # external load per side, F

    @property
    def f_u(self):
        """OTA unity-gain frequency, gm/(2 pi C_Lt)"""
        return self.A0 * self.f_p1

    @property
    def gain_ideal(self):
        """Cin/Cf"""
        return self.beta_in / self.beta

    @property
    def loop_gain(self):
        return self.A0 * self.beta

    @property
    def f_c(self):
        """loop crossover of the dominant pole alone, beta f_u"""
        return self.beta * self.f_u


def closed_loop_gain(p):
    """Cin/Cf, less the error of a finite loop gain"""
    return p.gain_ideal / (1 + 1 / p.loop_gain)


def gain_error_pct(p):
    return 100 * (1 - closed_loop_gain(p) / p.gain_ideal)


def with_load(p, c_load):
    """The same stage driving c_load per side: the OTA's gm and slew current stay, its load changes"""
    scale = p.C_Lt / (p.C_Lt + c_load - p.C_L)
    return dataclasses.replace(p, C_Lt=p.C_Lt / scale, C_L=c_load, f_p1=p.f_p1 * scale, SR=p.SR * scale)


def source_step(t, t_step, v_step, t_edge=1e-9, v_start=0.0):
    """Differential source: v_start, then a ramp of t_edge to v_start + v_step at t_step"""
    return v_start + v_step * np.clip((t - t_step) / t_edge, 0.0, 1.0)


def simulate(p, source, t_end, breakpoints=(), t_sample=10e-12):
    """Differential output against time for a source v_s(t)

    States: the input node v_i behind R_s, the OTA's first-pole node v_1 and the output v_o.
    The summing node follows the capacitive divider, v_x = beta_in v_i - beta v_o. The OTA's
    first stage gives SR tanh(2 pi f_u v_x / SR), a slope of 2 pi f_u for small v_x that
    saturates at the slew rate; the second pole follows it. The source charges C_in across
    to the summing node and C_b to ground.
    """
    w_u, w_1, w_2 = 2 * math.pi * p.f_u, 2 * math.pi * p.f_p1, 2 * math.pi * p.f_p2
    c_input = p.C_in * (1 - p.beta_in) + p.C_b

    def derivatives(t, state):
        v_i, v_1, v_o = state
        v_x = p.beta_in * v_i - p.beta * v_o
        d_v1 = p.SR * math.tanh(w_u * v_x / p.SR) - w_1 * v_1
        d_vo = w_2 * (v_1 - v_o)
        d_vi = ((source(t) - v_i) / p.R_s - p.C_in * p.beta * d_vo) / c_input
        return [d_vi, d_v1, d_vo]

    # integrate piece by piece so that no source edge is stepped over
    edges = sorted({0.0, *[b for b in breakpoints if 0 < b < t_end], t_end})
    v_0 = source(0.0)
    state = [v_0, v_0 * p.beta_in / p.beta, v_0 * p.beta_in / p.beta]
    times, outputs = [], []
    for start, stop in zip(edges, edges[1:]):
        grid = np.arange(start, stop, t_sample)
        grid = np.append(grid[grid < stop - t_sample / 100], stop)
        solution = solve_ivp(derivatives, (start, stop), state, method="LSODA", t_eval=grid,
                             rtol=1e-8, atol=1e-12, max_step=(stop - start) / 20)
        if not solution.success:
            raise RuntimeError(f"model: integration failed at {start:.3g} s: {solution.message}")
        keep = len(grid) if stop == t_end else -1
        times.append(solution.t[:keep])
        outputs.append(solution.y[2, :keep])
        state = solution.y[:, -1]
    return np.concatenate(times), np.concatenate(outputs)


def step(p, v_step, t_step=20e-9, t_end=222e-9, t_edge=1e-9):
    """The stage's step bench: v_step differential at t_step with a t_edge ramp"""
    return simulate(p, lambda t: source_step(t, t_step, v_step, t_edge), t_end,
                    breakpoints=(t_step, t_step + t_edge))


def noise_gain(p, f):
    """Output over the OTA's input-referred noise: 1/beta inside the loop's bandwidth"""
    s = 2j * math.pi * np.asarray(f)
    ota = p.A0 / ((1 + s / (2 * math.pi * p.f_p1)) * (1 + s / (2 * math.pi * p.f_p2)))
    return ota / (1 + p.beta * ota)


def input_noise(p, f, drain_noise, gm_pair):
    """Input-referred noise of the stage, V rms over the band f

    drain_noise holds each side's drain-current noise densities (A^2/Hz against f) of the input
    device and of the loads on its folding branch (PMOS sources, NMOS sink). Both sides add, so
    the OTA's differential input-referred density is 2 sum(S_i)/gm_pair^2. The stage refers it to
    its input through the signal gain, which the loop shapes as it shapes the noise.
    """
    f = np.asarray(f)
    density_ota = 2 * np.sum(drain_noise, axis=0) / gm_pair ** 2
    density_out = density_ota * np.abs(noise_gain(p, f)) ** 2
    density_in = density_out / closed_loop_gain(p) ** 2
    return math.sqrt(np.trapezoid(density_in, f))


def white_input_noise(p, gm_pair, gm_loads, temperature_c, gamma=2 / 3):
    """The same in its textbook form: white channel noise over the noise bandwidth (pi/2) f_c"""
    kt = BOLTZMANN * (temperature_c + 273.15)
    density_ota = 2 * 4 * kt * gamma * (gm_pair + sum(gm_loads)) / gm_pair ** 2
    bandwidth = math.pi / 2 * p.f_c
    return math.sqrt(density_ota * bandwidth) / p.beta / closed_loop_gain(p)
