#!/usr/bin/env python3
"""Function bench post: gain, distortion and held samples."""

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
HELD_DROOP = 0.1                 # a held value moves less than this share of vod
HELD_GAIN = (0.5, 2.0)           # held fundamental against vod's at the same edges
HELD_PHASE = 30.0                # degrees between the two, at most

USAGE = """\
Over the coherent window (whole periods of the tone and of 25 ns), with
single-bin DFTs of vid = v(inp) - v(inn) and vod = v(outp) - v(outn):

  gain_db   20 log10 |VOD(f)| / |VID(f)|
  hd2_dbc   20 log10 |VOD(2f)| / |VOD(f)|
  hd3_dbc   20 log10 |VOD(3f)| / |VOD(f)|
  out_cm_v, out_min_v, out_max_v
            mean of (outp + outn)/2, and the lowest and highest of outp and outn

With --track and the sampler's capacitors in the data as v(sp) and v(sn):

  hd3_held_dbc       HD3 of the held differential samples, one per 25 ns frame
                     read 0.5 ns after the hold edge, by a DFT over the frames
  phase_step_ns      where the output's step is steepest, after clk's rising edge
                     (the clock period in which tracking starts left out)
  hold_edge_ns       the bench's own hold edge (T_OFF), after clk's rising edge
  held_error_mv      rms error of the held samples against the settled values
  edge_error_mv_<d>  rms error of a sample held d ns after clk's rising edge
  best_edge_ns       the hold edge with the least error, on a 0.125 ns grid

Each output step is taken to settle towards the value vod has where its folded
slope is least (just before the next step).
"""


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


def folded_slope(t, vod, window, track_on):
    """Mean |d vod/dt| folded over the clock period: bin centres (s) from
    clk's rising edge, and the slope in each bin."""
    a, b = window
    n = round(wave.CLOCK_PERIOD / FOLD_BIN)
    tn = np.arange(a, b, FOLD_BIN / 4)
    slope = np.abs(np.gradient(np.interp(tn, t, vod), tn))

    # leave out the clock period in which the sampler starts to track: its
    # switch kicks the outputs there, more steeply than a step
    frame = (tn - a) % wave.SAMPLER_PERIOD
    kicked = np.floor(frame / wave.CLOCK_PERIOD) == np.floor(track_on / wave.CLOCK_PERIOD)
    tn, slope = tn[~kicked], slope[~kicked]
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
    on, off = check_track(track)
    period = wave.CLOCK_PERIOD
    centre, slope = folded_slope(t, vod, window, on)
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


def check_track(track):
    """A track interval [T_ON, T_OFF] of two clock periods or more inside a frame."""
    on, off = track
    if not (0 <= on and off - on >= 2 * wave.CLOCK_PERIOD
            and off + HOLD_SETTLE < wave.SAMPLER_PERIOD):
        raise PostError(f"--track [{on:.4g}, {off:.4g}] s is not tracked for two clock "
                        f"periods inside a {wave.SAMPLER_PERIOD:.4g} s frame")
    return on, off


def held_harmonics(t, vod, held, window, track, freq):
    """HD3 (dBc) of the held samples: one per 25 ns frame over the window,
    read HOLD_SETTLE after the hold edge T_OFF and placed at that edge."""
    a, b = window
    frames = wave.check_whole(a, b, wave.SAMPLER_PERIOD, "--window", of="sampler frames")
    wave.check_whole(a, b, 1.0 / freq, "--window", of="periods of the tone")
    wave.check_window(t, a, b, "--window")
    _, off = check_track(track)
    if not 3 * freq < 0.5 / wave.SAMPLER_PERIOD:
        raise PostError(f"the third harmonic of {freq:.6g} Hz aliases in the held samples")
    if not np.all(np.isfinite(held)):
        raise PostError("the held samples are not finite")

    # read each frame's sample and the same frame later in its hold
    edge = a + wave.SAMPLER_PERIOD * np.arange(frames) + off
    sample = np.interp(edge + HOLD_SETTLE, t, held)
    later = edge + HOLD_SETTLE + 0.5 * (wave.SAMPLER_PERIOD - off - HOLD_SETTLE)
    droop = np.interp(later, t, held) - sample
    moved = np.interp(later, t, vod) - np.interp(edge + HOLD_SETTLE, t, vod)
    if not np.sqrt(np.mean(droop ** 2)) < HELD_DROOP * np.sqrt(np.mean(moved ** 2)):
        raise PostError("v(sp) - v(sn) is not held after the hold edge: it moves "
                        "with the output")

    # single-bin DFTs over the frames, against vod at the same edges
    def bin_of(x, k):
        return complex(2.0 / frames * np.dot(x, np.exp(-2j * np.pi * k * freq * (edge - a))))
    first = bin_of(sample, 1)
    reference = bin_of(np.interp(edge, t, vod), 1)
    if not abs(reference) >= MIN_INPUT:
        raise PostError(f"no tone at {freq:.6g} Hz in vod at the hold edges")
    ratio = first / reference
    angle = abs(np.degrees(np.angle(ratio)))
    if not (HELD_GAIN[0] <= abs(ratio) <= HELD_GAIN[1] and angle <= HELD_PHASE):
        raise PostError(f"the held samples' tone is {abs(ratio):.3g} times vod's at "
                        f"{angle:.0f} degrees: v(sp) and v(sn) swapped or not the "
                        f"sampler's capacitors")
    return {"hd3_held_dbc": wave.db(bin_of(sample, 3) / first)}


def output_range(t, outp, outn, window):
    """Common mode and extremes of the outputs over the window."""
    a, b = window
    inside = (t >= a) & (t <= b)
    low = min(float(np.min(outp[inside])), float(np.min(outn[inside])))
    high = max(float(np.max(outp[inside])), float(np.max(outn[inside])))
    return {"out_cm_v": wave.mean(t, 0.5 * (outp + outn), a, b, "--window"),
            "out_min_v": low, "out_max_v": high}


def figures(argv):
    ap = argparse.ArgumentParser(
        prog="function_post.py",
        description="Gain and harmonic distortion of the function bench's tone,\n"
                    "on the outputs and on the ADC's held samples.",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--data", default="function.dat",
                    help="wrdata file with v(inp) v(inn) v(outp) v(outn), and v(sp) "
                         "v(sn) for --track; relative to $SIGNOFF_DIR")
    ap.add_argument("--window", type=float, nargs=2, required=True,
                    metavar=("T0", "T1"),
                    help="coherent window (s): whole periods of the tone and of 25 ns")
    ap.add_argument("--freq", type=float, default=1e6,
                    help="tone frequency (Hz)")
    ap.add_argument("--track", type=float, nargs=2, metavar=("T_ON", "T_OFF"),
                    help="the ADC sampler's track interval in each 25 ns frame (s), "
                         "times of its switch's mid-edges; adds the held figures")
    args = ap.parse_args(argv)
    w = wave.read_wrdata(wave.data_path(args.data))
    vod = w.diff("v(outp)", "v(outn)")
    x, y = harmonics(w.t, w.diff("v(inp)", "v(inn)"), vod, args.window, args.freq)
    result = {
        "gain_db": wave.db(y[0] / x),
        "hd2_dbc": wave.db(y[1] / y[0]),
        "hd3_dbc": wave.db(y[2] / y[0]),
    }
    result.update(output_range(w.t, w["v(outp)"], w["v(outn)"], args.window))
    if args.track:
        held = w.diff("v(sp)", "v(sn)")
        result.update(held_harmonics(w.t, vod, held, args.window, args.track, args.freq))
        result.update(hold_errors(w.t, vod, held, args.window, args.track))
    return result


if __name__ == "__main__":
    wave.run(figures)
