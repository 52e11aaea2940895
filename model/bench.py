"""HAKRA model bench: block simulations, fit, model, and the model against the transistors"""

import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import hakra_model, measure  # noqa: E402

DECKS = ROOT / "model" / "decks"
TOP = ROOT / "spice" / "hakra.spice"
NOISE_DEVICES = ("xm1", "xm3", "xm3c", "xm9")
NOISE_BAND = (1e3, 20e6)
# a transient operating point leaves the picoampere summing nodes unsettled, so it fails the deck too
FAILURE = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*singular matrix.*|.*transient op started.*)$")
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# the step bench: 37.5 mV at 20 ns, read 60 ns and 200 ns after it
STEP = {"v_step": 0.0375, "t_step": 20e-9, "t_read": 80e-9, "t_final": 220e-9, "t_end": 222e-9}
# the full-scale step of the slew deck: -37.5 mV at 20 ns, +37.5 mV at 120 ns
SLEW = {"first": 20e-9, "second": 120e-9, "v_step": 0.0375, "t_end": 200e-9}


class SimulationError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    header, netlist, folder = (pathlib.Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"no file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def run_deck(name, folder, header, netlist=None, extra=()):
    """Write the deck with the corner's header (and the cells and the top) and run ngspice on it"""
    body = (DECKS / f"{name}.sp").read_text().split("\n")
    includes = [f'.include "{header}"']
    if netlist is not None:
        includes += [f'.include "{netlist}"', f'.include "{TOP}"']
    lines = body[:1] + includes + body[1:]
    if extra:
        end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
        lines[end:end] = list(extra)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    print(f"model: ngspice {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {name}.log")
    failure = FAILURE.search(output)
    if failure:
        raise SimulationError(f"{name}: {failure.group(1).strip()}")
    return {key.lower(): float(value) for key, value in FIGURE.findall(output)}


def needed(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SimulationError(f"{deck}: no {', '.join(missing)}")
    return [figures[name] for name in names]


# fits
def read_ac(path):
    f, *parts = measure.read_columns(path, 9)
    vod, vxd, vid, isrc = (parts[k] + 1j * parts[k + 1] for k in range(0, 8, 2))
    return f, vod, vxd, vid, isrc


def feedback_network(f, vod, vxd, vid, isrc, f_low=2e6, f_high=200e6):
    """beta_in and beta from v_x = beta_in v_i - beta v_o, then C_in and C_b from the source current

    Between 2 and 200 MHz the loop no longer holds v_x near zero, so v_i and v_o are not
    collinear and the regression is well posed. Per side, the source current is
    s C_in (v_i - v_x)/2 + s C_b v_i/2 for a differential v.
    """
    band = (f >= f_low) & (f <= f_high)
    beta_in, beta = measure.regress([vid[band], -vod[band]], vxd[band])
    s = 2j * math.pi * f[band]
    c_in, c_b = measure.regress([s * (vid[band] - vxd[band]) / 2, s * vid[band] / 2], isrc[band])
    if not (0 < beta < beta_in < 1 and c_in > 0 and c_b >= 0):
        raise measure.MeasureError(f"feedback network: beta {beta:.4g}, beta_in {beta_in:.4g}, "
                                   f"C_in {c_in:.4g}, C_b {c_b:.4g} are not a capacitive divider")
    return beta_in, beta, c_in, c_b


def ota(f, vod, vxd, f_high=300e6):
    """A0, f_p1, f_p2 of the OTA's gain v_o/v_x with its load, from 10 kHz, above the high-pass corner"""
    return measure.fit_two_pole(f, vod / vxd, 10e3, f_high)


def load_capacitance(f_u_light, f_u_heavy, c_added):
    """C_Lt from f_u = gm/(2 pi C_Lt) at two loads c_added apart"""
    if not f_u_light > f_u_heavy > 0:
        raise measure.MeasureError(f"load capacitance: f_u {f_u_light:.4g} then {f_u_heavy:.4g} Hz with more load")
    return c_added * f_u_heavy / (f_u_light - f_u_heavy)


def slew_source(t):
    step = SLEW["v_step"]
    return (hakra_model.source_step(t, SLEW["first"], -step)
            + hakra_model.source_step(t, SLEW["second"], 2 * step))


def model_slope(p):
    t, v = hakra_model.simulate(p, slew_source, SLEW["t_end"],
                                breakpoints=(SLEW["first"], SLEW["first"] + 1e-9, SLEW["second"], SLEW["second"] + 1e-9))
    return measure.max_slope(t, v, SLEW["second"], SLEW["t_end"])


def fit_slew_rate(p, slope_transistor):
    """SR at which the model's full-scale step is as steep as the transistors'

    Bisection on log SR: the model's steepest slope rises with SR toward its linear value.
    A step that does not slew in the transistors leaves SR unseen; it is then set to three
    times their slope, and said so.
    """
    linear = model_slope(dataclasses.replace(p, SR=1e15))
    if slope_transistor >= 0.98 * linear:
        print(f"model: the full-scale step does not slew ({slope_transistor / 1e6:.1f} against "
              f"{linear / 1e6:.1f} V/us linear); SR set to three times the slope", flush=True)
        return 3 * slope_transistor, False
    low, high = math.log(slope_transistor), math.log(100 * linear)
    for _ in range(30):
        middle = (low + high) / 2
        if model_slope(dataclasses.replace(p, SR=math.exp(middle))) < slope_transistor:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2), True


def read_noise(folder):
    spectra = []
    for name in NOISE_DEVICES:
        f, density = measure.read_columns(folder / f"noise_{name}.txt", 2)
        spectra.append(density ** 2)
    return f, np.array(spectra)


def main():
    header, netlist, folder = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    print(f"model: corner {corner}, in {folder}", flush=True)

    # block simulations
    run_deck("ota_ac", folder, header, netlist)
    levels = run_deck("devices", folder, header, netlist)
    names = [f"{terminal}_{device}" for device in NOISE_DEVICES for terminal in ("vd", "vg")]
    names += ["vs_xm1", "vdd_level"]
    values = needed(levels, names, "devices")
    devices = run_deck("devnoise", folder, header,
                       extra=["* operating point of the closed stage at this corner",
                              ".param " + " ".join(f"{n}={v:.9g}" for n, v in zip(names, values))])
    gm = dict(zip(NOISE_DEVICES, needed(devices, [f"gm_{d}" for d in NOISE_DEVICES], "devnoise")))
    run_deck("step", folder, header, netlist)
    run_deck("slew", folder, header, netlist)

    # parameters
    f, vod, vxd, vid, isrc = read_ac(folder / "ac_light.txt")
    beta_in, beta, c_in, c_b = feedback_network(f, vod, vxd, vid, isrc)
    a0, f_p1, f_p2, misfit = ota(f, vod, vxd)
    f_h, vod_h, vxd_h, _, _ = read_ac(folder / "ac_heavy.txt")
    a0_h, f_p1_h, _, _ = ota(f_h, vod_h, vxd_h)
    added = float(re.search(r"(?m)^alter cl1 (\S+)p$", (DECKS / "ota_ac.sp").read_text()).group(1)) * 1e-12 - 2e-12
    c_lt = load_capacitance(a0 * f_p1, a0_h * f_p1_h, added)
    p = hakra_model.Parameters(A0=a0, f_p1=f_p1, f_p2=f_p2, SR=1e15, C_Lt=c_lt, beta=beta, beta_in=beta_in,
                               C_in=c_in, C_b=c_b)
    t_slew, v_slew = measure.read_columns(folder / "slew_wave.txt", 2)
    slope = measure.max_slope(t_slew, v_slew, SLEW["second"], SLEW["t_end"])
    sr, slewing = fit_slew_rate(p, slope)
    p = dataclasses.replace(p, SR=sr)

    # the model's step against the transistors'
    t_model, v_model = hakra_model.step(p, STEP["v_step"], STEP["t_step"], STEP["t_end"])
    t_tr, v_tr = measure.read_columns(folder / "step_wave.txt", 2)
    settle = {}
    gain = {}
    for source, (t, v) in (("model", (t_model, v_model)), ("transistor", (t_tr, v_tr))):
        settle[source] = measure.settling_time(t, v, STEP["t_step"], STEP["t_final"])
        gain[source] = measure.gain_from_step(t, v, STEP["t_step"], STEP["t_read"], STEP["v_step"])
    np.savetxt(folder / "step_model.txt", np.column_stack([t_model, v_model]), header="time vd_model")
    # the fitted parameters, for the sweeps of model/sweep.py
    record = {"corner": corner, "temperature_c": temperature, **dataclasses.asdict(p)}
    (folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    error = 100 * abs(settle["model"] - settle["transistor"]) / settle["transistor"]

    # noise
    f_noise, spectra = read_noise(folder)
    band = (f_noise >= NOISE_BAND[0]) & (f_noise <= NOISE_BAND[1])
    noise = hakra_model.input_noise(p, f_noise[band], spectra[:, band], gm["xm1"])
    noise_white = hakra_model.white_input_noise(p, gm["xm1"], [gm["xm3"], gm["xm3c"], gm["xm9"]], temperature)
    f_c, phase_c = measure.crossover(f, beta * measure.two_pole(f, a0, f_p1, f_p2))

    # figures
    figures = {
        "a0_db": 20 * math.log10(a0),
        "f_p1_khz": f_p1 / 1e3,
        "f_u_mhz": p.f_u / 1e6,
        "f_p2_mhz": f_p2 / 1e6,
        "fit_rms": misfit,
        "beta": beta,
        "gain_ideal": p.gain_ideal,
        "c_in_pf": c_in * 1e12,
        "c_b_ff": c_b * 1e15,
        "c_lt_pf": c_lt * 1e12,
        "sr_v_per_us": sr / 1e6,
        "slewing": int(slewing),
        "loop_ugf_mhz_model": f_c / 1e6,
        "loop_pm_deg_model": 180 + phase_c,
        "gm_pair_ms": gm["xm1"] * 1e3,
        "gain_model": hakra_model.closed_loop_gain(p),
        "gain_step_model": gain["model"],
        "gain_step_transistor": gain["transistor"],
        "vn_uvrms_model": noise * 1e6,
        "vn_white_uvrms_model": noise_white * 1e6,
        "settle_ns_model": settle["model"] * 1e9,
        "settle_ns_transistor": settle["transistor"] * 1e9,
        "settle_err_pct": error,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, RuntimeError) as failure:
        print(f"model: failed: {failure}", file=sys.stderr)
        sys.exit(1)
