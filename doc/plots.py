#!/usr/bin/env python3
"""Draws the datasheet's plots from the spec folder of one signoff run.

    python3 doc/plots.py build/signoff/albrix/spec "CI run of <commit>"

The folder holds a run folder a corner for the ramp, trim and model benches
and for the sine run at tt. Needs matplotlib, which the project's tests do
not use.
"""
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import albrix_model  # noqa: E402
import measure  # noqa: E402
import ramp_post  # noqa: E402
import sine_post  # noqa: E402

HERE = Path(__file__).resolve().parent
LIMITS = HERE.parent / "signoff" / "albrix.limits.toml"
# corner name and supply, as the specification's limits give them
CORNERS = {c["name"]: c["vdd"] for c in tomllib.loads(LIMITS.read_text())["corner"]}


def finish(fig, ax, title, name, legend_columns=1):
    ax.set_title(title, fontsize=9)
    if legend_columns:
        ax.legend(fontsize=8, ncol=legend_columns)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(HERE / name)


def transfer(runs, label):
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    for offset, corner in enumerate(CORNERS):
        data = np.loadtxt(runs / corner / "ramp_codes.txt", ndmin=2)
        ax.step(data[:, 0], data[:, 1] + 0.15 * offset, where="post", label=corner, lw=1)
    ideal = np.arange(-170, 171)
    ax.plot(ideal, np.clip(np.floor(ideal / 20 + 8), 0, 15), "k:", lw=1, label="ideal")
    ax.set_xlabel("input at the evaluation edge (mV)")
    ax.set_ylabel("code (corners offset by 0.15)")
    finish(fig, ax, f"Ramp after calibration, {label}", "ramp_codes.png")


def window(runs, label):
    fig, ax = plt.subplots(figsize=(6, 3), dpi=80)
    for row, (corner, vdd) in enumerate(CORNERS.items()):
        time, waves = measure.read_wrdata(runs / corner / "ramp.txt", ramp_post.NAMES)
        delays = ramp_post.window_delays(time, waves, vdd) * 1e9
        ax.plot(delays, np.full_like(delays, row), "|", ms=12)
    for edge in ramp_post.DEC_WINDOW_NS:
        ax.axvline(edge, color="k", ls="--", lw=1)
    ax.set_yticks(range(len(CORNERS)), list(CORNERS))
    ax.set_xlim(0, 1.1)
    ax.set_xlabel("DEC change after the CLKD edge of its evaluation (ns)")
    ax.set_title(f"DEC window, every change after calibration, {label}", fontsize=9)
    ax.grid(alpha=0.3, axis="x")
    fig.tight_layout()
    fig.savefig(HERE / "dec_window.png")


def figures(log):
    values = {}
    for line in log.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name.strip()] = float(value)
    return values


def transitions(runs, label):
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=80)
    k = np.arange(1, 16)
    for corner in CORNERS:
        values = figures(runs / corner / "post.log")
        levels = np.array([values.get(f"t{i}_mv", np.nan) for i in k])
        ax.plot(k, levels - albrix_model.LSB_MV * (k - 8), "o-", ms=4, lw=1, label=corner)
    ax.axhspan(-6, 6, color="0.9", zorder=0, label="transition_error row")
    ax.set_xticks(k)
    ax.set_xlabel("transition k")
    ax.set_ylabel("level minus (k - 8) x 20 mV (mV)")
    finish(fig, ax, f"Ramp transition levels after calibration, {label}", "transitions.png", 3)


def spectrum(run, label):
    codes = np.loadtxt(run / "sine_codes.txt")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (len(codes) * 7.5 / 2) ** 2
    bins = np.arange(1, len(power))
    enob = measure.enob(codes, sine_post.SIGNAL_BIN)
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=80)
    ax.vlines(bins * 500 / len(codes), -100, 10 * np.log10(power[1:] / full_scale + 1e-12), lw=1.5)
    ax.set_ylim(-70, 5)
    ax.set_xlabel("frequency (MHz), 500 MS/s")
    ax.set_ylabel("power (dBFS)")
    finish(fig, ax, f"Spectrum of the 128-sample sine record at tt, ENOB {enob:.2f} bit, {label}",
           "spectrum_tt.png", 0)


def trim_curve(runs, label):
    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=80)
    for corner in CORNERS:
        rows = [line.split(":")[2].split() for line in (runs / corner / "run.log").read_text().splitlines()
                if line.startswith("trim: setting ")]
        if len(rows) != 33:
            raise SystemExit(f"{runs / corner}: {len(rows)} trim settings, expected 33")
        thresholds = np.array(rows, dtype=float)[:32]
        line, = ax.plot(range(32), thresholds[:, 0], "-", lw=1, label=corner)
        ax.plot(range(32), thresholds[:, 1], "--", lw=1, color=line.get_color())
    ax.set_xlabel("trim code")
    ax.set_ylabel("threshold (mV)")
    finish(fig, ax, f"cmp_t140 threshold against trim code, prior 0 solid, prior 1 dashed, {label}",
           "trim_curve.png")


def linearity(runs, label, seeds=range(1, 51)):
    fig, axes = plt.subplots(2, 1, figsize=(6, 5), dpi=80, sharex=True)
    k = np.arange(1, 16)
    for corner in CORNERS:
        parameters = albrix_model.load_parameters(runs / corner / "model_parameters.json")
        levels = np.array([albrix_model.evaluate(parameters, seed)["levels_mv"] for seed in seeds])
        dnl = np.diff(levels, axis=1) / albrix_model.LSB_MV - 1
        inl = (levels - albrix_model.LSB_MV * (k - 8)) / albrix_model.LSB_MV
        for ax, values, x in ((axes[0], dnl, k[:-1] + 0.5), (axes[1], inl, k)):
            line, = ax.plot(x, np.median(values, axis=0), lw=1, label=corner)
            ax.fill_between(x, values.min(axis=0), values.max(axis=0), color=line.get_color(), alpha=0.2)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("transition k (DNL between k - 1/2 and k + 1/2)")
    axes[0].set_title(f"Model DNL and INL, median and range over {len(seeds)} draws, {label}", fontsize=9)
    axes[0].legend(fontsize=8, ncol=4)
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "model_linearity.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    spec, label = Path(sys.argv[1]), sys.argv[2]
    transfer(spec / "ramp", label)
    window(spec / "ramp", label)
    transitions(spec / "ramp", label)
    spectrum(spec / "sine" / "tt", label)
    trim_curve(spec / "trim", label)
    linearity(spec / "model", label)


if __name__ == "__main__":
    main()
