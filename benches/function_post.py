#!/usr/bin/env python3
"""Function bench: gain and harmonic distortion at a 1 MHz 200 mVppd tone.

    python3 benches/function_post.py [--data function.dat] --window T0 T1
        [--freq 1e6]

Over the coherent window (whole periods of the tone and of 25 ns), with
single-bin DFTs of vid = v(inp) - v(inn) and vod = v(outp) - v(outn):

    gain_db = 20 log10 |VOD(f)| / |VID(f)|
    hd2_dbc = 20 log10 |VOD(2f)| / |VOD(f)|
    hd3_dbc = 20 log10 |VOD(3f)| / |VOD(f)|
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


def figures(argv):
    ap = argparse.ArgumentParser(
        prog="function_post.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("--data", default="function.dat",
                    help="wrdata file, relative to $SIGNOFF_DIR")
    ap.add_argument("--window", type=float, nargs=2, required=True,
                    metavar=("T0", "T1"), help="coherent window of the tone")
    ap.add_argument("--freq", type=float, default=1e6,
                    help="tone frequency (Hz)")
    args = ap.parse_args(argv)
    w = wave.read_wrdata(wave.data_path(args.data))
    x, y = harmonics(w.t, w.diff("v(inp)", "v(inn)"),
                     w.diff("v(outp)", "v(outn)"), args.window, args.freq)
    return {
        "gain_db": wave.db(y[0] / x),
        "hd2_dbc": wave.db(y[1] / y[0]),
        "hd3_dbc": wave.db(y[2] / y[0]),
    }


if __name__ == "__main__":
    wave.run(figures)
