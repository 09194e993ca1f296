#!/usr/bin/env python3
"""Function bench: gain and harmonic distortion at a 1 MHz 200 mVppd tone.

    python3 benches/function_post.py [--data function.dat] --window T0 T1
        [--freq 1e6]

Over the coherent window (whole periods of the tone and of 25 ns), with
single-bin DFTs of vid = v(inp) - v(inn) and vod = v(outp) - v(outn):

    gain_db = 20 log10 |VOD(f)| / |VID(f)|
    hd2_dbc = 20 log10 |VOD(2f)| / |VOD(f)|
    hd3_dbc = 20 log10 |VOD(3f)| / |VOD(f)|

With --track T_ON T_OFF (the ADC sampler's track interval in each 25 ns frame,
times of its switch's mid-edges) and the sampler's capacitors in the data as
v(sp), v(sn), it also prints where a held sample is right. Each output step is
taken to settle towards the value it has where the folded slope of vod is
least (just before the next step). A sample held d after clk's rising edge is
the sampler's capacitor voltage at the latest such time while it tracks, and

    phase_step_ns       where the step is steepest, after clk's rising edge
    hold_edge_ns        the bench's own hold edge (T_OFF), after clk's rising edge
    held_error_mv       rms error of the bench's held samples against the settled values
    edge_error_mv_<d>   rms error of a sample held d ns after clk's rising edge (0p5: 0.5 ns)
    best_edge_ns        the hold edge with the least error, on a 0.125 ns grid
"""

import argparse
import os
import sys

# One thread: signoff runs benches side by side on shared cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402  (benches/wave.py, not the standard library's)
from wave import PostError  # noqa: E402

MIN_INPUT = 1e-4  # V: a smaller input tone is no input
POINTS = 20       # ngspice points per period of the third harmonic, at least
FOLD_BIN = 25e-12                # folding resolution of the staircase
EDGE_GRID = 0.125e-9             # hold edges tried within a clock period
EDGE_REPORT = (0, 0.5, 1, 2, 3, 4, 5, 6)  # ns, the edges printed
HOLD_SETTLE = 0.5e-9             # held value read this long after the hold edge


def harmonics(t, vid, vod, window, freq):
    """Complex VID(f) and VOD(f), VOD(2f), VOD(3f) over the window."""
    a, b = window
    if not (np.isfinite(freq) and freq > 0):
        raise PostError(f"--freq {freq} is not a positive frequency")
    wave.check_window(t, a, b, "--window")
    wave.check_whole(a, b, 1.0 / freq, "--window", of="periods of the tone")
    wave.check_whole(a, b, wave.AVG_PERIOD, "--window",
                     of="averaging periods")
    wave.check_resolution(t, a, b, 1.0 / (POINTS * 3 * freq), "--window")
    x = wave.tone(t, vid, a, b, freq, "--window")
    if not abs(x) >= MIN_INPUT:
        raise PostError(f"no input tone at {freq:.6g} Hz over --window "
                        f"({abs(x) * 1e3:.3g} mV)")
    y = [wave.tone(t, vod, a, b, k * freq, "--window") for k in (1, 2, 3)]
    return x, y


def folded_slope(t, vod, window):
    """Mean |d vod/dt| folded over the clock period: bin centres (s) from
    clk's rising edge, and the slope in each bin."""
    a, b = window
    n = round(wave.CLOCK_PERIOD / FOLD_BIN)
    tn = np.arange(a, b, FOLD_BIN / 4)
    slope = np.abs(np.gradient(np.interp(tn, t, vod), tn))
    phase = np.floor(((tn - a) % wave.CLOCK_PERIOD) / FOLD_BIN).astype(int) % n
    count = np.bincount(phase, minlength=n)
    if np.any(count == 0):
        raise PostError("--window too short to fold the staircase")
    return (np.arange(n) + 0.5) * FOLD_BIN, np.bincount(phase, slope, n) / count


def settled_reference(t, vod, times, step, quiet):
    """vod at the settled point of the step in which each time lies."""
    period = wave.CLOCK_PERIOD
    into = (times - step) % period
    start = times - into
    return np.interp(start + (quiet - step) % period, t, vod)


def hold_errors(t, vod, held, window, track):
    """Figures of the held samples, from vod and the sampler's capacitor
    voltage held (both differential) over a window of whole 25 ns frames."""
    a, b = window
    frames = wave.check_whole(a, b, wave.SAMPLER_PERIOD, "--window", of="sampler frames")
    on, off = track
    period = wave.CLOCK_PERIOD
    if not (0 <= on and off - on >= 2 * period and off + HOLD_SETTLE < wave.SAMPLER_PERIOD):
        raise PostError(f"--track [{on:.4g}, {off:.4g}] s is not tracked for two clock "
                        f"periods inside a {wave.SAMPLER_PERIOD:.4g} s frame")
    centre, slope = folded_slope(t, vod, window)
    step = centre[int(np.argmax(slope))]
    quiet = centre[int(np.argmin(slope))]
    if not np.max(slope) > 4 * np.min(slope):
        raise PostError("no staircase in vod: its folded slope is flat")

    # the bench's own held samples; the last frame's settled values lie past the window
    base = a + wave.SAMPLER_PERIOD * np.arange(frames - 1)
    value = np.interp(base + off + HOLD_SETTLE, t, held)
    error = value - settled_reference(t, vod, base + off, step, quiet)
    result = {"phase_step_ns": step * 1e9, "hold_edge_ns": (off % period) * 1e9,
              "held_error_mv": float(np.sqrt(np.mean(error ** 2))) * 1e3}

    # a sample held d after a rising edge: the latest such time while tracking
    edges = np.arange(0, period - EDGE_GRID / 2, EDGE_GRID)
    rms = []
    for d in edges:
        times = base + np.floor((off - d) / period) * period + d
        error = np.interp(times, t, held) - settled_reference(t, vod, times, step, quiet)
        rms.append(float(np.sqrt(np.mean(error ** 2))) * 1e3)
    for d in EDGE_REPORT:
        name = f"edge_error_mv_{d:g}".replace(".", "p")
        result[name] = float(np.interp(d * 1e-9, edges, rms))
    result["best_edge_ns"] = float(edges[int(np.argmin(rms))]) * 1e9
    return result


def figures(argv):
    ap = argparse.ArgumentParser(
        prog="function_post.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("--data", default="function.dat",
                    help="wrdata file, relative to $SIGNOFF_DIR")
    ap.add_argument("--window", type=float, nargs=2, required=True,
                    metavar=("T0", "T1"), help="coherent window of the tone")
    ap.add_argument("--freq", type=float, default=1e6,
                    help="tone frequency (Hz)")
    ap.add_argument("--track", type=float, nargs=2, metavar=("T_ON", "T_OFF"),
                    help="the ADC sampler's track interval in each 25 ns frame (s)")
    args = ap.parse_args(argv)
    w = wave.read_wrdata(wave.data_path(args.data))
    vod = w.diff("v(outp)", "v(outn)")
    x, y = harmonics(w.t, w.diff("v(inp)", "v(inn)"), vod, args.window, args.freq)
    result = {
        "gain_db": wave.db(y[0] / x),
        "hd2_dbc": wave.db(y[1] / y[0]),
        "hd3_dbc": wave.db(y[2] / y[0]),
    }
    if args.track:
        result.update(hold_errors(w.t, vod, w.diff("v(sp)", "v(sn)"), args.window,
                                  args.track))
    return result


if __name__ == "__main__":
    wave.run(figures)
