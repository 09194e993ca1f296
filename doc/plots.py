#!/usr/bin/env python3
"""Datasheet curves from a sign-off run and the model."""

import argparse
import glob
import math
import os
import re
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import wave  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot", "cold_fast_passives", "fast_hot_low_supply"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red", "cold_fast_passives": "tab:green",
           "fast_hot_low_supply": "tab:orange"}
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(folder, name):
    """A figure printed as `name = number` in a run folder's logs."""
    for path in sorted(glob.glob(os.path.join(folder, "*.log"))):
        with open(path, encoding="ascii", errors="replace") as f:
            for line in f:
                match = _FIGURE.match(line)
                if match and match[1] == name:
                    return float(match[2])
    raise SystemExit(f"plots: no {name} in {folder}")


def run_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise SystemExit(f"plots: {folder} is missing: run the sign-off first")
    return folder


def params_of(run, corner):
    return model.load(os.path.join(run_folder(run, "model", corner), "params.json"))


def figure(width=5.0, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, out, name):
    fig.tight_layout()
    path = os.path.join(out, name)
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: {path}")


# ---- magnitude response over corners ---------------------------------------------

def magnitude(run, out):
    fig, axis = figure()
    freqs = np.logspace(5, math.log10(80e6), 300)
    for corner in CORNERS:
        params = params_of(run, corner)
        h = np.abs(model.response(params, freqs))
        h0 = abs(model.response(params, np.array([1e3]))[0])
        axis.semilogx(freqs / 1e6, 20 * np.log10(h / h0), color=COLOURS[corner], label=corner)
        step = run_folder(run, "step", corner)
        tone = run_folder(run, "tone30", corner)
        axis.plot(printed(step, "f3db_mhz"), -3.01, "o", color=COLOURS[corner], mfc="none")
        axis.plot(30, -printed(tone, "rejection_db"), "s", color=COLOURS[corner], mfc="none")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain re passband (dB)")
    axis.set_ylim(-60, 5)
    axis.set_title("Magnitude: model lines, transistor points", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out, "magnitude.png")


# ---- step response -------------------------------------------------------------------

def step(run, out):
    data = wave.read_wrdata(os.path.join(run_folder(run, "step", "tt"), "step.dat"))
    vod = data.diff("outp", "outn")
    keep = (data.t > 0.35e-6)
    fig, axis = figure()
    axis.plot((data.t[keep] - 0.45e-6) * 1e9, vod[keep] * 1e3, color="black")
    axis.set_xlabel("time from the input step (ns)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title("40 mV input step, tt, extracted core", fontsize=9)
    save(fig, out, "step.png")


# ---- HD3 against amplitude -------------------------------------------------------------

def hd3(run, out):
    amplitudes = np.array([0.025, 0.05, 0.075, 0.1, 0.125])
    fig, axis = figure()
    for corner in CORNERS:
        params = params_of(run, corner)
        values = model.hd3_sweep(params, amplitudes)
        axis.plot(2e3 * amplitudes, values, color=COLOURS[corner], label=corner)
        axis.plot(200, printed(run_folder(run, "function", corner), "hd3_dbc"), "o", color=COLOURS[corner], mfc="none")
    axis.axhline(-50, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("input (mVppd), 1 MHz")
    axis.set_ylabel("HD3 (dBc)")
    axis.set_title("HD3: model lines, transistor points", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out, "hd3.png")


# ---- offset histogram -----------------------------------------------------------------------

def offset(run, out):
    folders = sorted(glob.glob(os.path.join(run, "spec", "offset", "tt_sample_*")))
    if len(folders) < 2:
        raise SystemExit("plots: no offset samples in the run")
    values = [printed(folder, "offset_mv") for folder in folders]
    fig, axis = figure()
    axis.hist(values, bins=12, color="grey", edgecolor="black")
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} mismatch samples, tt, sigma {np.std(values, ddof=1):.2f} mV", fontsize=9)
    save(fig, out, "offset.png")


# ---- aliasing ---------------------------------------------------------------------------------

def aliasing(run, out):
    params = params_of(run, "tt")
    offsets = np.linspace(0.1e6, 10e6, 100)
    h0 = abs(model.response(params, np.array([1e3]))[0])
    fig, axis = figure()
    for k in (1, 2, 3):
        for sign, style in ((-1, "-"), (1, "--")):
            h = np.abs(model.aliasing(params, offsets, k, sign))
            axis.plot(offsets / 1e6, 20 * np.log10(h / h0), style, label=f"k={k}, {'+' if sign > 0 else '-'}f")
    axis.set_xlabel("output frequency f (MHz)")
    axis.set_ylabel("gain of a tone at k x 160 MHz +- f (dB)")
    axis.set_title("Aliasing, model at tt", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    save(fig, out, "aliasing.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "bierot"), help="sign-off run folder")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()
    for make in (magnitude, step, hd3, offset, aliasing):
        print(f"plots: {make.__name__}", flush=True)
        make(args.run, args.out)


if __name__ == "__main__":
    main()
