"""Datasheet plots"""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
T_STEP, T_FINAL = 20e-9, 220e-9


def read_table(path, columns):
    """Numeric rows of an ngspice wrdata file, with or without its header line"""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            continue
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] < columns or len(data) < 10 or not np.all(np.isfinite(data)):
        raise SystemExit(f"plot: {path} holds no usable table of {columns} columns")
    return data.T


def settling_error_pct(t, v):
    """Output against its value at T_FINAL, in percent of the step"""
    before = np.mean(v[(t >= T_STEP - 10e-9) & (t <= T_STEP - 0.5e-9)])
    final = np.interp(T_FINAL, t, v)
    return 100 * (v - final) / (final - before)


def need(path):
    if not path.is_file():
        raise SystemExit(f"plot: no {path}; run the benches first")
    return path


def step_corners(spec, out, run):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for corner in CORNERS:
        t, v = read_table(need(spec / "step" / corner / "step_wave.txt"), 2)[:2]
        left.plot(t * 1e9, v * 1e3, label=corner)
        right.plot((t - T_STEP) * 1e9, settling_error_pct(t, v), label=corner)
    for limit in (-0.1, 0.1):
        right.axhline(limit, color="black", linestyle="--", linewidth=1)
    right.axvline(60, color="grey", linestyle=":", linewidth=1)
    left.set(xlabel="time (ns)", ylabel="outp - outn (mV)", xlim=(0, 120))
    right.set(xlabel="time after the input step (ns)", ylabel="error (% of the step)", xlim=(0, 80), ylim=(-0.5, 0.5))
    left.legend(fontsize=8)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle(f"37.5 mV input step, 2 pF per side, extracted core ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def loop_gains(spec, out, run):
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.4), dpi=100, sharex=True)
    for column, (bench, title) in enumerate((("dmloop", "differential loop"), ("cmloop", "common-mode loop"))):
        for corner in CORNERS:
            f, magnitude, phase = read_table(need(spec / bench / corner / "loop_gain.txt"), 3)[:3]
            axes[0, column].semilogx(f, 20 * np.log10(magnitude), label=corner)
            axes[1, column].semilogx(f, phase, label=corner)
        axes[0, column].axhline(0, color="black", linewidth=1)
        axes[0, column].set(title=title, ylabel="loop gain (dB)", ylim=(-40, 80))
        axes[1, column].set(xlabel="frequency (Hz)", ylabel="phase (deg)", ylim=(-200, 20))
    axes[0, 0].legend(fontsize=8)
    for axis in axes.flat:
        axis.grid(alpha=0.3, which="both")
    figure.suptitle(f"Loop gains, Tian probe in the closed stage, extracted core ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def model_against_transistors(spec, out, run):
    figure, axis = plt.subplots(figsize=(6.5, 3.8), dpi=100)
    for index, corner in enumerate(CORNERS):
        folder = spec / "model" / corner
        t, v = read_table(need(folder / "step_wave.txt"), 2)[:2]
        t_model, v_model = read_table(need(folder / "step_model.txt"), 2)[:2]
        colour = f"C{index}"
        axis.plot((t - T_STEP) * 1e9, settling_error_pct(t, v), color=colour, label=f"{corner} transistors")
        axis.plot((t_model - T_STEP) * 1e9, settling_error_pct(t_model, v_model), color=colour, linestyle="--",
                  label=f"{corner} model")
    for limit in (-0.1, 0.1):
        axis.axhline(limit, color="black", linewidth=1)
    axis.set(xlabel="time after the input step (ns)", ylabel="error (% of the step)", xlim=(10, 80), ylim=(-2, 0.5))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.suptitle(f"Model (dashed) against the transistors (solid), 37.5 mV step ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a run's spec folder, e.g. build/signoff/hakra/spec")
    parser.add_argument("--run", required=True, help="the run named in the titles")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    spec, out = pathlib.Path(arguments.spec), pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # draw each plot from the run's waveforms
    for name, draw in (("step_corners", step_corners), ("loop_gains", loop_gains),
                       ("model_vs_transistors", model_against_transistors)):
        draw(spec, out / f"{name}.png", arguments.run)
        print(f"plot: wrote {out / name}.png", flush=True)


if __name__ == "__main__":
    main()
