#!/usr/bin/env python3
"""Tone30 bench: rejection at 30 MHz."""

import argparse
import os
import sys

# One thread: signoff runs benches side by side on shared cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402  (benches/wave.py, not the standard library's)
from wave import PostError  # noqa: E402

INPUT_HOLD = 0.01  # the held input's mean over each half within 1% of its mean
SETTLE = 0.02      # vod's mean over each half within 2% of its mean
MIN_INPUT = 1e-4   # V: a smaller input difference or tone is no input
POINTS = 20        # ngspice points per period of the tone, at least
STEADY = 0.05      # VOD over the two halves of --window within 5% of VOD:
                   # an RC start transient that errs by 0.3 dB shows 7%


def halves(t0, t1):
    """The two halves of a window."""
    middle = 0.5 * (t0 + t1)
    return (t0, middle), (middle, t1)


def passband(t, vid, vod, window, freq):
    """Signed DC gain from the held part of the input under the tone, over
    the window and each of its halves, which span whole periods of the tone
    and of 25 ns, so that the tone and the staircase average away."""
    a, b = window
    wave.check_window(t, a, b, "--window")
    for piece in (window, *halves(a, b)):
        wave.check_whole(*piece, 1.0 / freq, "--window or its half",
                         of="periods of the tone")
        wave.check_whole(*piece, wave.AVG_PERIOD, "--window or its half",
                         of="averaging periods")
    held_in = wave.mean(t, vid, a, b, "--window")
    held_out = wave.mean(t, vod, a, b, "--window")
    if not abs(held_in) >= MIN_INPUT:
        raise PostError(f"the input holds {held_in * 1e3:.3g} mV over "
                        f"--window: no passband reference")
    for piece in halves(a, b):
        if abs(wave.mean(t, vid, *piece, "--window") - held_in) > INPUT_HOLD * abs(held_in):
            raise PostError("the input is not held over --window: its "
                            "halves' means differ")
        moves = abs(wave.mean(t, vod, *piece, "--window") - held_out)
        if moves > SETTLE * abs(held_out):
            raise PostError(f"the output has not settled over --window: a "
                            f"half's mean is {moves * 1e3:.3g} mV off the "
                            f"window's, over {SETTLE:.0%} of it")
    return held_out / held_in


def tone_gain(t, vid, vod, window, freq):
    """Complex VOD/VID at freq over the coherent window."""
    a, b = window
    wave.check_window(t, a, b, "--window")
    wave.check_whole(a, b, 1.0 / freq, "--window", of="periods of the tone")
    wave.check_whole(a, b, wave.AVG_PERIOD, "--window", of="averaging periods")
    wave.check_whole(a, b, wave.LAP_PERIOD, "--window", of="rotation laps")
    wave.check_resolution(t, a, b, 1.0 / (POINTS * freq), "--window")
    x = wave.tone(t, vid, a, b, freq, "--window")
    y = wave.tone(t, vod, a, b, freq, "--window")
    if not abs(x) >= MIN_INPUT:
        raise PostError(f"no input tone at {freq:.6g} Hz over --window "
                        f"({abs(x) * 1e3:.3g} mV)")
    first, second = halves(a, b)
    for half in (first, second):
        wave.check_whole(*half, 1.0 / freq, "half of --window",
                         of="periods of the tone")
        wave.check_whole(*half, wave.AVG_PERIOD, "half of --window",
                         of="averaging periods")
        wave.check_whole(*half, wave.LAP_PERIOD, "half of --window",
                         of="rotation laps")
    y1 = wave.tone(t, vod, *first, freq, "--window")
    y2 = wave.tone(t, vod, *second, freq, "--window")
    if abs(y1 - y2) > STEADY * abs(y):
        raise PostError(f"the output tone is not steady over --window: its "
                        f"halves differ by {abs(y1 - y2) / abs(y):.1%} "
                        f"(limit {STEADY:.0%})")
    return y / x


def figures(argv):
    ap = argparse.ArgumentParser(
        prog="tone30_post.py",
        description="Rejection of a tone relative to the passband. The deck "
        "holds a DC differential input with the tone riding on it; over one "
        "window, whole in periods of the tone, of 25 ns and of the ring's "
        "75 ns two-lap pattern, the passband gain is mean(vod)/mean(vid) and "
        "the tone's gain |VOD(f)|/|VID(f)| from single-bin DFTs, with "
        "vid = v(inp) - v(inn) and vod = v(outp) - v(outn). Each half of the "
        "window must agree with the whole, or the start-up has not died away. "
        "Prints passband_gain_db, gain30_db and rejection_db.")
    ap.add_argument("--data", default="tone30.dat",
                    help="wrdata file, relative to $SIGNOFF_DIR")
    ap.add_argument("--window", type=float, nargs=2, required=True,
                    metavar=("T0", "T1"),
                    help="window of the held input and the tone (s)")
    ap.add_argument("--freq", type=float, default=30e6,
                    help="tone frequency (Hz)")
    args = ap.parse_args(argv)
    if not (np.isfinite(args.freq) and args.freq > 0):
        raise PostError(f"--freq {args.freq} is not a positive frequency")
    w = wave.read_wrdata(wave.data_path(args.data))
    vid = w.diff("v(inp)", "v(inn)")
    vod = w.diff("v(outp)", "v(outn)")
    g_pass = passband(w.t, vid, vod, args.window, args.freq)
    g_tone = tone_gain(w.t, vid, vod, args.window, args.freq)
    pass_db = wave.db(g_pass)
    tone_db = wave.db(g_tone)
    return {
        "passband_gain_db": pass_db,
        "gain30_db": tone_db,
        "rejection_db": pass_db - tone_db,
    }


if __name__ == "__main__":
    wave.run(figures)
