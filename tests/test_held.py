"""Held-sample figures of the function bench's post script."""

import math
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # shared cores
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
# take benches/wave.py as test_post loaded it, so that PostError is one class
from test_post import assert_fails, function_post, parse, run_script, wave  # noqa: E402

F1 = 1e6
AMP = 0.2                     # differential output amplitude
WINDOW = (0.5e-6, 1.5e-6)     # 40 frames, one tone period
TRACK = (0.5e-9, 13.0e-9)     # as the function bench's sampler
STEP = 5e-12


def tone(t, third_db=-70.0, third_phase=0.4):
    """A tone of AMP at F1 with a third harmonic third_db below it."""
    w = 2 * np.pi * F1
    return AMP * (np.cos(w * t) + 10 ** (third_db / 20) * np.cos(3 * w * t + third_phase))


def track_and_hold(t, v, track=TRACK):
    """v while tracking, and its value at the hold edge while holding. The
    frame is counted in whole steps, so that every frame holds at the same point."""
    per_frame = round(wave.SAMPLER_PERIOD / STEP)
    frame = np.arange(len(t)) % per_frame
    tracking = (frame >= round(track[0] / STEP)) & (frame < round(track[1] / STEP))
    last = np.maximum.accumulate(np.where(tracking, np.arange(len(t)), 0))
    return v[last]


def held_case(third_db=-70.0, sampler_cubic=0.0):
    """Output tone, and its held samples with an optional cubic error c v^3
    added by the sampler alone."""
    t = np.arange(0, 1.6e-6, STEP)
    vod = tone(t, third_db)
    held = track_and_hold(t, vod + sampler_cubic * vod ** 3)
    return t, vod, held


def figure(t, vod, held, window=WINDOW, track=TRACK):
    return function_post.held_harmonics(t, vod, held, window, track, F1)["hd3_held_dbc"]


@pytest.mark.parametrize("third_db", [-45.0, -70.0])
def test_known_third_harmonic(third_db):
    print(f"tone with its third {third_db} dB down, held")
    assert figure(*held_case(third_db)) == pytest.approx(third_db, abs=0.01)


def test_sampler_distortion_is_seen_on_held_samples_only():
    # c v^3 on a tone A cos adds c A^3/4 at 3f and 3 c A^3/4 at f
    c = 0.5
    t, vod, held = held_case(third_db=-200.0, sampler_cubic=c)
    expect = 20 * math.log10((c * AMP ** 3 / 4) / (AMP + 3 * c * AMP ** 3 / 4))
    print(f"sampler's own cubic: expect {expect:.2f} dBc held")
    assert figure(t, vod, held) == pytest.approx(expect, abs=0.05)
    outputs = function_post.harmonics(t, vod, vod, WINDOW, F1)[1]
    assert wave.db(outputs[2] / outputs[0]) < -150


def test_swapped_sides_fail():
    t, vod, held = held_case()
    with pytest.raises(wave.PostError, match="swapped"):
        figure(t, vod, -held)


def test_wrong_scale_fails_both_ways():
    t, vod, held = held_case()
    for scale in (0.3, 3.0):
        with pytest.raises(wave.PostError, match="times vod"):
            figure(t, vod, scale * held)


def test_samples_that_are_not_held_fail():
    t, vod, _ = held_case()
    with pytest.raises(wave.PostError, match="not held"):
        figure(t, vod, vod)


def test_bad_window_track_and_values_fail():
    t, vod, held = held_case()
    with pytest.raises(wave.PostError, match="frames"):
        figure(t, vod, held, window=(0.5e-6, 1.49e-6))
    with pytest.raises(wave.PostError, match="tracked"):
        figure(t, vod, held, track=(0.5e-9, 5e-9))
    broken = held.copy()
    broken[len(t) // 2] = np.nan
    with pytest.raises(wave.PostError, match="finite"):
        figure(t, vod, broken)


# ---- the script on a written run ----------------------------------------------

def write_run(path, t, vod, held, names=("v(sp)", "v(sn)")):
    """The six columns function.sp writes, at 0.6 V common mode."""
    cols = {"v(inp)": 0.2 + vod / 4, "v(inn)": 0.2 - vod / 4,
            "v(outp)": 0.6 + vod / 2, "v(outn)": 0.6 - vod / 2,
            names[0]: 0.6 + held / 2, names[1]: 0.6 - held / 2}
    keep = slice(None, None, 20)  # 0.1 ns steps
    with open(path, "w") as f:
        f.write(" " + "".join(f"{n:<16}" for n in ["time", *cols]).rstrip() + " \n")
        for row in np.column_stack([t[keep]] + [c[keep] for c in cols.values()]):
            f.write("".join(f" {v: .8e}" for v in row) + " \n")


ARGS = ("--window", *WINDOW, "--freq", F1, "--track", *TRACK)


def staircase_case():
    """The tone on the 160 MHz staircase (steps 1.2 ns after each clock edge),
    so that the hold-edge figures have steps to find."""
    t = np.arange(0, 1.6e-6, STEP)
    edge = np.floor((t - 1.2e-9) / wave.CLOCK_PERIOD) * wave.CLOCK_PERIOD + 1.2e-9
    vod = tone(edge, -50.0)
    return t, vod, track_and_hold(t, vod)


def test_script_prints_held_figures(tmp_path):
    t, vod, held = staircase_case()
    write_run(tmp_path / "function.dat", t, vod, held)
    print("function_post.py with --track on a held staircase")
    p = run_script("function_post.py", tmp_path, *ARGS)
    assert p.returncode == 0, p.stderr
    got = parse(p.stdout)
    # samples of the staircase are samples of the tone, so the held HD3 is exact
    assert got["hd3_held_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert got["out_cm_v"] == pytest.approx(0.6, abs=1e-6)
    assert got["out_max_v"] == pytest.approx(0.6 + np.max(np.abs(vod)) / 2, abs=1e-3)
    assert got["held_error_mv"] < 0.01


def test_script_fails_on_swapped_columns(tmp_path):
    t, vod, held = staircase_case()
    write_run(tmp_path / "function.dat", t, vod, held, names=("v(sn)", "v(sp)"))
    assert_fails(run_script("function_post.py", tmp_path, *ARGS))


@pytest.mark.parametrize("wider", ["outp", "outn"])
def test_output_range_takes_both_sides(wider):
    t = np.arange(0, 1.0e-6, 1e-9)
    swing = {"outp": 0.1, "outn": 0.05}
    if wider == "outn":
        swing = {"outp": 0.05, "outn": 0.1}
    s = np.sin(2 * np.pi * F1 * t)
    outp = 0.7 + swing["outp"] * s
    outn = 0.6 - swing["outn"] * s
    got = function_post.output_range(t, outp, outn, (0.0, 1.0e-6 - 1e-9))
    print(f"{wider} swings wider: {got}")
    low = 0.6 - 0.1 if wider == "outn" else 0.6 - 0.05
    high = 0.7 + 0.1 if wider == "outp" else 0.7 + 0.05
    assert got["out_min_v"] == pytest.approx(low, abs=1e-4)
    assert got["out_max_v"] == pytest.approx(high, abs=1e-4)
    assert got["out_cm_v"] == pytest.approx(0.65, abs=1e-3)


def test_step_is_found_past_the_sampler_kick():
    from test_post import HOLD_STEP_AT, TRACK as SETTLE_TRACK, settling_case
    t, vod, held, _ = settling_case()
    # a 40 mV spike, 0.2 ns wide, at every track start: steeper than any step
    into = (t - SETTLE_TRACK[0]) % wave.SAMPLER_PERIOD
    kicked = vod - 0.04 * np.clip(1 - np.abs(into - 0.1e-9) / 0.1e-9, 0, None)
    got = function_post.hold_errors(t, kicked, held, (0.5e-6, 1.0e-6), SETTLE_TRACK)
    print(f"step found at {got['phase_step_ns']:.3f} ns with a kick at track start")
    assert got["phase_step_ns"] == pytest.approx(HOLD_STEP_AT * 1e9, abs=0.05)
