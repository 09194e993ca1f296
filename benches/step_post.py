#!/usr/bin/env python3
"""Step bench post: -3 dB frequency, peaking and DC gain."""

import argparse
import math
import os
import sys

# One thread: signoff runs benches side by side on shared cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402  (benches/wave.py, not the standard library's)
from wave import PostError  # noqa: E402

WINDOW = 100e-9       # baseline and final are means over 100 ns (4 x 25 ns)
EDGE_TOL = 5e-9       # the input edge must lie this close to --step-at
EDGE_GUARD = 1e-9     # the baseline window ends this long before the edge
INPUT_HOLD = 0.10     # the input stays within 10% of its step of each level
INPUT_SETTLE = 25e-9  # ... from this long after the edge (source impedance)
SETTLE = 0.02         # 25 ns means in the last 100 ns within 2% of the step
MIN_STEP = 1e-3       # V: a smaller input step is no step (the bench's: 40 mV)
MIN_GAIN = 1e-3       # an output step under -60 dB of the input is no response
F_MAX = 80e6          # search -3 dB up to half the 160 MHz rotation rate
DF = 250e3            # coarse frequency grid
FINE = 50             # fine grid points across one coarse step (5 kHz)
LEVEL_3DB = 20 * math.log10(1 / math.sqrt(2))
CHUNK = 16            # frequencies per vectorised pass (bounds memory)


def _weights(theta):
    """P, Q with integral_0^h (y0 (1 - s/h) + y1 s/h) exp(-j w s) ds
    = h (y0 P + y1 Q), theta = w h; series where theta is small."""
    a = -1j * theta
    small = np.abs(theta) < 0.05
    safe = np.where(small, 1.0, a)
    ea = np.exp(safe)
    q = ea / safe - (ea - 1) / safe**2
    p = (ea - 1) / safe - q
    qs = np.zeros_like(a)
    ps = np.zeros_like(a)
    term = np.ones_like(a)  # a^n / n!
    for n in range(9):
        qs += term / (n + 2)
        ps += term / ((n + 1) * (n + 2))
        term = term * a / (n + 1)
    return np.where(small, ps, p), np.where(small, qs, q)


def response(t, vod, te, final, out_step, freqs):
    """H(f) / H(0) at freqs from the output after the edge te."""
    tt, gg = wave.piece(t, vod - final, te, t[-1])
    tau = tt - te
    h = np.diff(tau)
    g0, g1 = gg[:-1], gg[1:]
    freqs = np.asarray(freqs, dtype=float)
    out = np.empty(len(freqs), dtype=complex)
    for i in range(0, len(freqs), CHUNK):
        w = 2 * np.pi * freqs[i:i + CHUNK, None]
        p, q = _weights(w * h)
        integral = np.sum(h * np.exp(-1j * w * tau[:-1]) * (g0 * p + g1 * q),
                          axis=1)
        out[i:i + CHUNK] = 1 + 1j * w[:, 0] * integral / out_step
    return out


def find_edge(t, vid, step_at):
    """Midpoint crossing of the input step within EDGE_TOL of step_at,
    rising or falling."""
    t_end = t[-1]
    wave.check_window(t, step_at - WINDOW, step_at, "baseline")
    lo = wave.mean(t, vid, step_at - WINDOW, step_at, "input baseline")
    hi = wave.mean(t, vid, t_end - WINDOW, t_end, "input final")
    if not abs(hi - lo) >= MIN_STEP:
        raise PostError(f"no input step at {step_at:.6g} s: vid moves "
                        f"{(hi - lo) * 1e3:.3g} mV from before it to the end")
    sign = math.copysign(1.0, hi - lo)
    a, b = step_at - EDGE_TOL, step_at + EDGE_TOL
    tt, xx = wave.piece(t, sign * (vid - 0.5 * (lo + hi)), a, b)
    cross = np.nonzero((xx[:-1] <= 0) & (xx[1:] > 0))[0]
    if len(cross) == 0 or xx[0] > 0:
        raise PostError(f"no input edge within {EDGE_TOL * 1e9:g} ns of "
                        f"--step-at {step_at:.6g} s")
    k = cross[0]
    return float(tt[k] + (tt[k + 1] - tt[k]) * (-xx[k]) / (xx[k + 1] - xx[k]))


def analyse_step(t, vid, vod, step_at):
    """All that the step gives: the figures and what they came from."""
    t_end = t[-1]
    te = find_edge(t, vid, step_at)
    b0, b1 = te - EDGE_GUARD - WINDOW, te - EDGE_GUARD
    f0, f1 = t_end - WINDOW, t_end
    if f0 < te + INPUT_SETTLE:
        raise PostError(f"data end at {t_end:.6g} s, too soon after the step "
                        f"at {te:.6g} s")
    vid_lo = wave.mean(t, vid, b0, b1, "input baseline")
    vid_hi = wave.mean(t, vid, f0, f1, "input final")
    dvid = vid_hi - vid_lo
    for (a, b, level, what) in ((b0, b1, vid_lo, "before"),
                                (te + INPUT_SETTLE, t_end, vid_hi, "after")):
        _, xx = wave.piece(t, vid, a, b)
        if np.max(np.abs(xx - level)) > INPUT_HOLD * abs(dvid):
            raise PostError(f"the input is not held {what} the step "
                            f"(moves over {INPUT_HOLD:.0%} of it)")
    wave.check_resolution(t, te, t_end, wave.CLOCK_PERIOD / 4, "step")
    base = wave.mean(t, vod, b0, b1, "output baseline")
    final = wave.mean(t, vod, f0, f1, "output final")
    out_step = final - base
    if not abs(out_step) >= MIN_GAIN * abs(dvid):
        raise PostError(f"no output step: vod moves {out_step * 1e3:.3g} mV "
                        f"for {dvid * 1e3:.3g} mV in")
    for (a, b, what) in ((b0, b1, "before the step"),
                         (f0, f1, "at the end of the data")):
        moves = wave.drift(t, vod, a, b, "settling")
        if moves > SETTLE * abs(out_step):
            raise PostError(f"the output has not settled {what}: its 25 ns "
                            f"means move {moves / abs(out_step):.1%} of the "
                            f"step (limit {SETTLE:.0%})")

    def gain_db(freqs):
        return 20 * np.log10(np.abs(
            response(t, vod, te, final, out_step, freqs)))

    coarse = DF * np.arange(int(round(F_MAX / DF)) + 1)
    g = gain_db(coarse)
    below = np.nonzero(g[1:] <= LEVEL_3DB)[0]
    if len(below) == 0:
        raise PostError(f"|H| does not fall to -3 dB below "
                        f"{F_MAX / 1e6:g} MHz")
    i = int(below[0]) + 1
    fine = np.linspace(coarse[i - 1], coarse[i], FINE + 1)
    gf = gain_db(fine)
    j = int(np.nonzero(gf <= LEVEL_3DB)[0][0])
    if j == 0:  # cannot happen: coarse[i - 1] is above the level
        raise PostError("-3 dB search lost its bracket")
    f3db = fine[j - 1] + (LEVEL_3DB - gf[j - 1]) / (gf[j] - gf[j - 1]) * \
        (fine[j] - fine[j - 1])

    k = int(np.argmax(g[:i]))
    peak = float(g[k])
    if k > 0:
        around = np.linspace(coarse[k - 1], coarse[k + 1], 2 * FINE + 1)
        peak = max(peak, float(np.max(gain_db(around))))
    return {
        "f3db": float(f3db),
        "peaking_db": max(0.0, peak),
        "dc_gain": out_step / dvid,
        "t_edge": te,
        "dvid": dvid,
        "out_step": out_step,
    }


USAGE = """\
The deck steps vid = v(inp) - v(inn) by 40 mV (100 ps edge) at --step-at and
runs on until the response has settled; vod = v(outp) - v(outn). The edge is
found (rising or falling) within 5 ns of --step-at, and te is its midpoint.
Baseline and final are means over the 100 ns that end 1 ns before te and over
the last 100 ns of the data (whole 25 ns periods of the staircase and the
sampler's disturbance). The 25 ns means in each may spread by at most 2 % of
the output step, or the response has not settled. With S = final - baseline
and g = vod - final (zero once settled, so also beyond the data), the
frequency response is the Fourier transform of dvod/dt over the input step
dVid, by parts:

  H(f) = (S + j 2 pi f  integral_te^T g(t) exp(-j 2 pi f (t - te)) dt) / dVid

so H(0) = S / dVid. The integral is exact for the straight lines between
ngspice's points. Figures:

  f3db_mhz    first frequency where |H/H(0)| falls to 1/sqrt(2) (-3.01 dB)
  peaking_db  largest |H/H(0)| in dB below that frequency (0 if monotonic)
  dc_gain_db  |S / dVid| in dB
"""


def figures(argv):
    ap = argparse.ArgumentParser(
        prog="step_post.py",
        description="-3 dB frequency, passband peaking and DC gain of the filter\n"
                    "from its response to a differential input step.",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--data", default="step.dat",
                    help="wrdata file with v(inp) v(inn) v(outp) v(outn), "
                         "relative to $SIGNOFF_DIR")
    ap.add_argument("--step-at", type=float, default=450e-9,
                    help="time of the input step (s); its edge is looked for "
                         "within 5 ns of it")
    args = ap.parse_args(argv)
    w = wave.read_wrdata(wave.data_path(args.data))
    r = analyse_step(w.t, w.diff("v(inp)", "v(inn)"),
                     w.diff("v(outp)", "v(outn)"), args.step_at)
    return {
        "f3db_mhz": r["f3db"] / 1e6,
        "peaking_db": r["peaking_db"],
        "dc_gain_db": wave.db(r["dc_gain"]),
    }


if __name__ == "__main__":
    wave.run(figures)
