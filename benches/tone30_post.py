#!/usr/bin/env python3
"""Tone30 bench: rejection at 30 MHz relative to the passband.

    python3 benches/tone30_post.py [--data tone30.dat] --ref-hi T0 T1
        --ref-lo T0 T1 --tone T0 T1 [--freq 30e6]

The deck holds vid = v(inp) - v(inn) at +10 mV over --ref-hi and at -10 mV
over --ref-lo (the passband reference, at DC), then feeds a tone at --freq
that is coherent over --tone; vod = v(outp) - v(outn).

    passband gain = (mean vod hi - mean vod lo) / (mean vid hi - mean vid lo)
    tone gain     = |VOD(freq)| / |VID(freq)|  (single-bin DFTs over --tone)
    rejection_db  = 20 log10 (passband gain / tone gain)

Means span whole 25 ns periods (rotation staircase and sampler disturbance);
the tone window spans whole periods of the tone, of 25 ns and of the ring's
two-lap pattern (75 ns, whose 26.7 MHz tone lies next to 30 MHz), and so does
each of its halves: VOD over the two halves must agree within 5%, or the
filter's own response to the tone's start has not died away. Prints
passband_gain_db, gain30_db and rejection_db.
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

INPUT_HOLD = 0.10  # the held input stays within 10% of hi - lo
SETTLE = 0.02      # 25 ns means of vod in a reference within 2% of hi - lo
MIN_INPUT = 1e-4   # V: a smaller input difference or tone is no input
POINTS = 20        # ngspice points per period of the tone, at least
STEADY = 0.05      # VOD over the two halves of --tone within 5% of VOD:
                   # an RC start transient that errs by 0.3 dB shows 7%


def passband(t, vid, vod, ref_hi, ref_lo):
    """Signed DC gain from the two held references."""
    m = {}
    for name, (a, b) in (("hi", ref_hi), ("lo", ref_lo)):
        wave.check_window(t, a, b, f"--ref-{name}")
        wave.check_whole(a, b, wave.AVG_PERIOD, f"--ref-{name}",
                         of="averaging periods")
        m[name] = (wave.mean(t, vid, a, b), wave.mean(t, vod, a, b))
    dvid = m["hi"][0] - m["lo"][0]
    dvod = m["hi"][1] - m["lo"][1]
    if not abs(dvid) >= MIN_INPUT:
        raise PostError(f"the references differ by {dvid * 1e3:.3g} mV at "
                        f"the input: no passband reference")
    for name, (a, b) in (("hi", ref_hi), ("lo", ref_lo)):
        _, xx = wave.piece(t, vid, a, b)
        if np.max(np.abs(xx - m[name][0])) > INPUT_HOLD * abs(dvid):
            raise PostError(f"the input is not held over --ref-{name}")
        moves = wave.drift(t, vod, a, b, f"--ref-{name}")
        if moves > SETTLE * abs(dvod):
            raise PostError(f"the output has not settled over --ref-{name}: "
                            f"its 25 ns means move {moves * 1e3:.3g} mV, over "
                            f"{SETTLE:.0%} of hi - lo")
    return dvod / dvid


def tone_gain(t, vid, vod, window, freq):
    """Complex VOD/VID at freq over the coherent window."""
    a, b = window
    wave.check_window(t, a, b, "--tone")
    wave.check_whole(a, b, 1.0 / freq, "--tone", of="periods of the tone")
    wave.check_whole(a, b, wave.AVG_PERIOD, "--tone", of="averaging periods")
    wave.check_whole(a, b, wave.LAP_PERIOD, "--tone", of="rotation laps")
    wave.check_resolution(t, a, b, 1.0 / (POINTS * freq), "--tone")
    x = wave.tone(t, vid, a, b, freq, "--tone")
    y = wave.tone(t, vod, a, b, freq, "--tone")
    if not abs(x) >= MIN_INPUT:
        raise PostError(f"no input tone at {freq:.6g} Hz over --tone "
                        f"({abs(x) * 1e3:.3g} mV)")
    m = 0.5 * (a + b)
    for half in ((a, m), (m, b)):
        wave.check_whole(*half, 1.0 / freq, "half of --tone",
                         of="periods of the tone")
        wave.check_whole(*half, wave.AVG_PERIOD, "half of --tone",
                         of="averaging periods")
        wave.check_whole(*half, wave.LAP_PERIOD, "half of --tone",
                         of="rotation laps")
    y1 = wave.tone(t, vod, a, m, freq, "--tone")
    y2 = wave.tone(t, vod, m, b, freq, "--tone")
    if abs(y1 - y2) > STEADY * abs(y):
        raise PostError(f"the output tone is not steady over --tone: its "
                        f"halves differ by {abs(y1 - y2) / abs(y):.1%} "
                        f"(limit {STEADY:.0%})")
    return y / x


def figures(argv):
    ap = argparse.ArgumentParser(
        prog="tone30_post.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("--data", default="tone30.dat",
                    help="wrdata file, relative to $SIGNOFF_DIR")
    ap.add_argument("--ref-hi", type=float, nargs=2, required=True,
                    metavar=("T0", "T1"), help="window of the +10 mV input")
    ap.add_argument("--ref-lo", type=float, nargs=2, required=True,
                    metavar=("T0", "T1"), help="window of the -10 mV input")
    ap.add_argument("--tone", type=float, nargs=2, required=True,
                    metavar=("T0", "T1"), help="coherent window of the tone")
    ap.add_argument("--freq", type=float, default=30e6,
                    help="tone frequency (Hz)")
    args = ap.parse_args(argv)
    if not (np.isfinite(args.freq) and args.freq > 0):
        raise PostError(f"--freq {args.freq} is not a positive frequency")
    w = wave.read_wrdata(wave.data_path(args.data))
    vid = w.diff("v(inp)", "v(inn)")
    vod = w.diff("v(outp)", "v(outn)")
    g_pass = passband(w.t, vid, vod, args.ref_hi, args.ref_lo)
    g_tone = tone_gain(w.t, vid, vod, args.tone, args.freq)
    pass_db = wave.db(g_pass)
    tone_db = wave.db(g_tone)
    return {
        "passband_gain_db": pass_db,
        "gain30_db": tone_db,
        "rejection_db": pass_db - tone_db,
    }


if __name__ == "__main__":
    wave.run(figures)
