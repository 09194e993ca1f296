"""Tests of the benches' post scripts (benches/*_post.py, benches/wave.py) on
signals with a known answer, written at run time as ngspice wrdata files:
non-uniform time steps, the 160 MHz staircase hold on the outputs (50 ps
edges) and a small 40 MHz ripple, as the benches will give them.

Known answers, typed in from the textbook formulas:
- first-order low-pass: |H| = 1/sqrt(1 + (f/fc)^2), -3 dB at fc, no peaking;
- second-order low-pass with Q = 1: f-3dB = f0 sqrt((1 + sqrt 5)/2)
  = 1.272 f0, peaking 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 1.249 dB;
- a cubic y = G (x + a2 x^2 + a3 x^3) driven by A cos: fundamental
  G A (1 + 3 a3 A^2/4), second G a2 A^2/2, third G a3 A^3/4;
- a sample-and-hold at T with linear edges of e scales a tone at f by
  sinc(f T) sinc(f e) (normalised sinc).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # shared cores
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
sys.modules.pop("wave", None)  # the standard library's, should anything have
import wave  # noqa: E402
import step_post  # noqa: E402
import tone30_post  # noqa: E402
import function_post  # noqa: E402

T_CLK = 6.25e-9     # rotation clock
PHASE = 1.7e-9      # clock edges at PHASE + k T_CLK
EDGE = 50e-12       # the staircase's edges
RIPPLE_F = 40e6     # sampler disturbance
FIGURE = re.compile(r"^\s*\S+\s*=", re.M)


# ---- writing ngspice-like files ---------------------------------------------

def sinc(x):
    return float(np.sinc(x))


def timebase(t_end, seed, extra=()):
    """ngspice-like time points: random steps of 10 ps to 0.3 ns, plus the
    staircase's corners and the given breakpoints."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(10e-12, 0.3e-9, size=int(t_end / 0.155e-9) + 100)
    t = np.cumsum(steps)
    clk = PHASE + T_CLK * np.arange(int(t_end / T_CLK) + 1)
    t = np.concatenate(([0.0, t_end], t, clk, clk + EDGE, np.asarray(extra)))
    return np.unique(t[(t >= 0) & (t <= t_end)])


def staircase(t, c):
    """c sampled at the clock edges and held, each new value reached by a
    50 ps linear edge (a sample-and-hold, as the rotation gives)."""
    k = np.floor((t - PHASE) / T_CLK)
    tk = PHASE + k * T_CLK
    frac = np.clip((t - tk) / EDGE, 0.0, 1.0)
    prev, now = c(tk - T_CLK), c(tk)
    return prev + (now - prev) * frac


def ripple(t, amp):
    return amp * np.sin(2 * np.pi * RIPPLE_F * t + 0.3)


def write_dat(path, t, vid, vod, cm_in=0.2, cm_out=0.6, drop=None):
    """The four columns the decks write, as wrdata prints them."""
    cols = {"v(inp)": cm_in + vid / 2, "v(inn)": cm_in - vid / 2,
            "v(outp)": cm_out + vod / 2, "v(outn)": cm_out - vod / 2}
    if drop:
        cols.pop(drop)
    names = ["time"] + list(cols)
    with open(path, "w") as f:
        f.write(" " + "".join(f"{n:<16}" for n in names).rstrip() + " \n")
        data = np.column_stack([t] + list(cols.values()))
        for row in data:
            f.write("".join(f" {v: .8e}" for v in row) + " \n")
    return path


def run_script(script, folder, *args, env_dir=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    p = subprocess.run([sys.executable, f"benches/{script}", *map(str, args)],
                       cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=60)
    return p


def parse(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split("=")
        out[name.strip()] = float(value)
    return out


def assert_fails(p):
    assert p.returncode != 0, p.stdout
    assert not FIGURE.search(p.stdout), p.stdout
    assert "error" in p.stderr


# ---- step cases -------------------------------------------------------------

STEP_AT = 600e-9
STEP_END = 1.2e-6
RISE = 100e-12


def first_order(fc):
    tau = 1 / (2 * np.pi * fc)
    return lambda x: np.where(x > 0, 1 - np.exp(-np.maximum(x, 0) / tau), 0.0)


def second_order(f0, q):
    w0 = 2 * np.pi * f0
    z = 1 / (2 * q)
    wd = w0 * math.sqrt(1 - z * z)

    def y(x):
        x = np.maximum(x, 0)
        r = 1 - np.exp(-z * w0 * x) * (np.cos(wd * x) +
                                       z / math.sqrt(1 - z * z) *
                                       np.sin(wd * x))
        return np.where(x > 0, r, 0.0)
    return y


def step_case(unit, v0=-0.02, dv=0.04, gain=2.0, offset=3e-3, seed=1,
              step_at=STEP_AT, t_end=STEP_END, rip=0.4e-3, drift=None):
    """Input steps from v0 by dv at step_at (100 ps edge); the output is
    offset + gain (v0 + dv unit(t - mid)), held on the staircase, plus the
    40 MHz ripple and an optional drift(t)."""
    t = timebase(t_end, seed, extra=(step_at, step_at + RISE))
    vid = v0 + dv * np.clip((t - step_at) / RISE, 0, 1)
    mid = step_at + RISE / 2
    vod = staircase(t, lambda x: offset + gain * (v0 + dv * unit(x - mid)))
    vod = vod + ripple(t, rip)
    if drift is not None:
        vod = vod + drift(t)
    return t, vid, vod


def analyse(case, step_at=STEP_AT):
    t, vid, vod = case
    return step_post.analyse_step(t, vid, vod, step_at)


F2_RATIO = math.sqrt((1 + math.sqrt(5)) / 2)    # f-3dB / f0 at Q = 1
PEAK_Q1 = 20 * math.log10(1 / math.sqrt(0.75))  # 1.2494 dB


def test_first_order_step():
    r = analyse(step_case(first_order(5e6)))
    assert r["f3db"] == pytest.approx(5e6, rel=0.01)
    assert 0 <= r["peaking_db"] < 0.02
    assert r["dc_gain"] == pytest.approx(2.0, rel=1e-3)
    assert r["t_edge"] == pytest.approx(STEP_AT + RISE / 2, abs=5e-12)


def test_first_order_other_corner():
    # a factor of two in the corner shows as one
    r = analyse(step_case(first_order(2.5e6)))
    assert r["f3db"] == pytest.approx(2.5e6, rel=0.01)


def test_second_order_q1_step():
    f0 = 5e6 / F2_RATIO
    r = analyse(step_case(second_order(f0, 1.0), seed=2))
    assert r["f3db"] == pytest.approx(5e6, rel=0.01)
    assert r["peaking_db"] == pytest.approx(PEAK_Q1, abs=0.05)
    assert r["dc_gain"] == pytest.approx(2.0, rel=1e-3)


def test_second_order_butterworth_has_no_peaking():
    f0 = 5e6
    r = analyse(step_case(second_order(f0, 1 / math.sqrt(2)), seed=3))
    assert r["f3db"] == pytest.approx(f0, rel=0.01)
    assert r["peaking_db"] < 0.02


def test_negative_and_falling_steps_give_the_same_figures():
    unit = second_order(5e6 / F2_RATIO, 1.0)
    ref = analyse(step_case(unit, seed=4))
    falling = analyse(step_case(unit, v0=0.02, dv=-0.04, seed=4))
    inverted = analyse(step_case(unit, gain=-2.0, seed=4))
    for r in (falling, inverted):
        assert r["f3db"] == pytest.approx(ref["f3db"], rel=2e-3)
        assert r["peaking_db"] == pytest.approx(ref["peaking_db"], abs=0.01)
        assert abs(r["dc_gain"]) == pytest.approx(2.0, rel=1e-3)
    assert falling["dvid"] == pytest.approx(-0.04, rel=1e-3)
    assert falling["t_edge"] == pytest.approx(STEP_AT + RISE / 2, abs=5e-12)
    assert falling["dc_gain"] > 0 and inverted["dc_gain"] < 0


def test_step_elsewhere_is_found_or_refused():
    unit = first_order(5e6)
    r = analyse(step_case(unit, step_at=500e-9), step_at=502e-9)
    assert r["t_edge"] == pytest.approx(500e-9 + RISE / 2, abs=5e-12)
    with pytest.raises(wave.PostError, match="no input edge"):
        analyse(step_case(unit, step_at=500e-9), step_at=510e-9)
    with pytest.raises(wave.PostError, match="no input edge"):
        analyse(step_case(unit), step_at=300e-9)
    with pytest.raises(wave.PostError, match="no input step"):
        analyse(step_case(unit, dv=0.0), step_at=STEP_AT)


def test_unsettled_response_fails_both_ways():
    slow = first_order(0.4e6)  # still moves 6% of the step at the end
    for v0, dv in ((-0.02, 0.04), (0.02, -0.04)):
        with pytest.raises(wave.PostError, match="not settled"):
            analyse(step_case(slow, v0=v0, dv=dv))


@pytest.mark.parametrize("slope", [+1, -1])
def test_settling_limit_both_orders(slope):
    # a ramp over the last 100 ns: the 25 ns means spread 3/4 of its height
    def ramp(height):
        return lambda t: slope * height * np.clip((t - 1.1e-6) / 100e-9, 0, 1)
    unit = first_order(5e6)
    step = 0.08  # output step: gain 2 x 40 mV
    analyse(step_case(unit, drift=ramp(0.015 / 0.75 * step)))
    with pytest.raises(wave.PostError, match="not settled"):
        analyse(step_case(unit, drift=ramp(0.025 / 0.75 * step)))


def test_no_output_response_fails():
    with pytest.raises(wave.PostError, match="no output step"):
        analyse(step_case(lambda x: 0.0 * x, v0=0.0))


def test_data_ending_too_soon_fails():
    with pytest.raises(wave.PostError):
        analyse(step_case(first_order(5e6), t_end=650e-9))


def test_coarse_time_steps_fail():
    t, vid, vod = step_case(first_order(5e6))
    keep = np.zeros(len(t), bool)
    keep[::40] = True
    keep[-1] = True
    keep |= (t >= STEP_AT - 1e-9) & (t <= STEP_AT + 1e-9)
    with pytest.raises(wave.PostError, match="time step"):
        step_post.analyse_step(t[keep], vid[keep], vod[keep], STEP_AT)


# ---- tone cases -------------------------------------------------------------

F30 = 30e6
HOLD = 0.02
WINDOW30 = (450e-9, 1050e-9)


def tone30_case(att_db=42.0, gain=2.0, amp=0.025, hold=HOLD, seed=5,
                rip=0.2e-3, extra=None):
    """A held input with a 30 MHz tone riding on it from the start; the
    output is gain x the held input plus the tone attenuated by att_db
    (phase 0.7 rad), held on the staircase."""
    t = timebase(1100e-9, seed)
    a_out = gain * amp * 10 ** (-att_db / 20)

    def vid_of(x):
        return hold + amp * np.sin(2 * np.pi * F30 * x)

    def vod_of(x):
        return gain * hold + a_out * np.sin(2 * np.pi * F30 * x + 0.7)
    vid = vid_of(t)
    vod = staircase(t, vod_of) + ripple(t, rip)
    if extra is not None:
        vod = vod + extra(t)
    held = sinc(F30 * T_CLK) * sinc(F30 * EDGE)
    return (t, vid, vod), 20 * math.log10(gain), \
        20 * math.log10(gain * 10 ** (-att_db / 20) * held)


def tone30_figures(case, window=WINDOW30):
    t, vid, vod = case
    g_pass = tone30_post.passband(t, vid, vod, window, F30)
    g_tone = tone30_post.tone_gain(t, vid, vod, window, F30)
    return g_pass, g_tone


@pytest.mark.parametrize("att_db", [42.0, 36.0])
def test_tone30_known_attenuation(att_db):
    case, pass_db, tone_db = tone30_case(att_db)
    g_pass, g_tone = tone30_figures(case)
    assert wave.db(g_pass) == pytest.approx(pass_db, abs=0.005)
    assert wave.db(g_tone) == pytest.approx(tone_db, abs=0.01)
    rejection = wave.db(g_pass) - wave.db(g_tone)
    assert rejection == pytest.approx(pass_db - tone_db, abs=0.01)


@pytest.mark.parametrize("gain", [2.0, 1.0])
def test_tone30_passband_follows_the_gain(gain):
    case, pass_db, _ = tone30_case(gain=gain)
    g_pass, _ = tone30_figures(case)
    assert g_pass == pytest.approx(gain, rel=2e-3)


@pytest.mark.parametrize("rate", [+1, -1])
def test_tone30_unsteady_tone_fails_both_ways(rate):
    # the tone's own amplitude growing or dying by 2.5 dB over the window
    def swell(t):
        a = 10 ** (-42 / 20) * 2 * 0.025
        k = np.clip((t - WINDOW30[0]) / (WINDOW30[1] - WINDOW30[0]), 0, 1) - 0.5
        env = 10 ** (rate * 2.5 / 20 * k) - 1
        return env * a * np.sin(2 * np.pi * F30 * t + 0.7)
    case, _, _ = tone30_case(extra=swell)
    with pytest.raises(wave.PostError, match="not steady"):
        tone30_figures(case)


@pytest.mark.parametrize("sign", [+1, -1])
def test_tone30_unsettled_reference_fails_both_ways(sign):
    # the held output still creeping with a 300 ns time constant
    def creep(t):
        return sign * 0.5 * 2 * HOLD * np.exp(-t / 300e-9) * 3
    case, _, _ = tone30_case(extra=creep)
    with pytest.raises(wave.PostError, match="not settled"):
        tone30_figures(case)


def test_tone30_dying_start_transient_fails():
    # the filter's ring at 4 MHz after start-up, not yet died away
    def ring(t):
        x = np.maximum(t - 400e-9, 0)
        return np.where(t < 400e-9, 0.0, 2e-3 * np.exp(-x / 80e-9) *
                        np.sin(2 * np.pi * 4e6 * x))
    case, _, _ = tone30_case(extra=ring)
    with pytest.raises(wave.PostError, match="not steady|not settled"):
        tone30_figures(case)


def test_tone30_swaps_change_sign_not_gain():
    (t, vid, vod), _, _ = tone30_case()
    g_pass, g_tone = tone30_figures((t, vid, vod))
    assert g_pass == pytest.approx(2.0, rel=2e-3)
    for sv, so in ((-1, 1), (1, -1)):
        p, q = tone30_figures((t, sv * vid, so * vod))
        assert p == pytest.approx(-g_pass, rel=1e-9)
        assert q == pytest.approx(-g_tone, rel=1e-9)


def test_tone30_bad_windows_fail():
    case, _, _ = tone30_case()
    for window, match in (((450e-9, 1060e-9), "whole"),  # 18.3 periods
                          ((450e-9, 550e-9 + 100e-9 / 3), "whole"),
                          ((450e-9, 650e-9), "rotation laps"),  # 2.7 laps
                          ((900e-9, 1200e-9), "outside"),
                          ((450e-9, 750e-9), "half")):  # 4.5 periods a half
        with pytest.raises(wave.PostError, match=match):
            tone30_figures(case, window)


def test_tone30_rotation_pattern_is_left_out():
    # a 26.7 MHz tone of a quarter of the 30 MHz output, as a drawn core's ring
    # pattern gives: no effect over whole laps, a wrong figure over 200 ns
    def pattern(t):
        a = 0.25 * 10 ** (-42 / 20) * 2 * 0.025
        return a * np.sin(2 * np.pi * 160e6 / 6 * t + 0.3)
    clean, _, _ = tone30_case()
    case, _, _ = tone30_case(extra=pattern)
    _, g_clean = tone30_figures(clean)
    _, g_tone = tone30_figures(case)
    assert wave.db(g_tone) == pytest.approx(wave.db(g_clean), abs=0.01)
    t, vid, vod = case
    short = (450e-9, 650e-9)
    wrong = wave.tone(t, vod, *short, F30, "x") / wave.tone(t, vid, *short, F30, "x")
    assert abs(wave.db(wrong) - wave.db(g_clean)) > 0.2


def test_tone30_no_held_input_fails():
    case, _, _ = tone30_case(hold=0.0)
    with pytest.raises(wave.PostError, match="no passband reference"):
        tone30_figures(case)


def test_tone30_moving_input_fails():
    (t, vid, vod), _, _ = tone30_case()
    vid = vid + np.where(t > 800e-9, 0.5 * HOLD, 0.0)
    with pytest.raises(wave.PostError, match="not held"):
        tone30_figures((t, vid, vod))


def test_tone30_no_tone_fails():
    (t, vid, vod), _, _ = tone30_case()
    vid = np.full_like(vid, HOLD)
    with pytest.raises(wave.PostError, match="no input tone"):
        tone30_figures((t, vid, vod))


# ---- function cases ---------------------------------------------------------

F1 = 1e6
AMP = 0.1  # 200 mVppd
WINDOW = (1.0e-6, 2.0e-6)


def function_case(hd3_db=-55.0, hd2_db=-70.0, gain=2.0, sign3=1, seed=6):
    """vid = AMP cos(w t); vod = gain (x + a2 x^2 + a3 x^3) held on the
    staircase, a2, a3 chosen for the given HD2 and HD3."""
    r3 = 10 ** (hd3_db / 20)
    # third / fundamental = |u| / (1 + 3u) with u = a3 AMP^2 / 4
    u = r3 / (1 - 3 * r3) if sign3 > 0 else -r3 / (1 + 3 * r3)
    a3 = 4 * u / AMP ** 2
    a2 = 2 * 10 ** (hd2_db / 20) * (1 + 3 * u) / AMP
    t = timebase(2.1e-6, seed)

    def vid_of(x):
        return AMP * np.cos(2 * np.pi * F1 * x)

    def vod_of(x):
        v = vid_of(x)
        return gain * (v + a2 * v ** 2 + a3 * v ** 3)
    vod = staircase(t, vod_of) + ripple(t, 1e-3)
    z = [sinc(k * F1 * T_CLK) * sinc(k * F1 * EDGE) for k in (1, 2, 3)]
    expect = {
        "gain_db": 20 * math.log10(gain * (1 + 3 * u) * z[0]),
        "hd2_dbc": hd2_db + 20 * math.log10(z[1] / z[0]),
        "hd3_dbc": hd3_db + 20 * math.log10(z[2] / z[0]),
    }
    return (t, vid_of(t), vod), expect


def function_figures(case, window=WINDOW):
    t, vid, vod = case
    x, y = function_post.harmonics(t, vid, vod, window, F1)
    return {"gain_db": wave.db(y[0] / x), "hd2_dbc": wave.db(y[1] / y[0]),
            "hd3_dbc": wave.db(y[2] / y[0])}, x, y


@pytest.mark.parametrize("sign3", [1, -1])
def test_function_known_polynomial(sign3):
    case, expect = function_case(sign3=sign3)
    got, _, _ = function_figures(case)
    assert got["gain_db"] == pytest.approx(expect["gain_db"], abs=0.002)
    assert got["hd3_dbc"] == pytest.approx(expect["hd3_dbc"], abs=0.02)
    assert got["hd2_dbc"] == pytest.approx(expect["hd2_dbc"], abs=0.05)


def test_function_hd2_and_hd3_not_swapped():
    case, expect = function_case(hd3_db=-60.0, hd2_db=-50.0)
    got, _, _ = function_figures(case)
    assert got["hd2_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert got["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_function_swaps_change_sign_not_gain():
    (t, vid, vod), _ = function_case()
    ref, x0, y0 = function_figures((t, vid, vod))
    for sv, so in ((-1, 1), (1, -1)):
        got, x, y = function_figures((t, sv * vid, so * vod))
        assert y[0] / x == pytest.approx(-y0[0] / x0, rel=1e-9)
        for k in ref:
            assert got[k] == pytest.approx(ref[k], abs=1e-9)


def test_function_bad_windows_fail():
    case, _ = function_case()
    for window, match in (((1.0e-6, 1.95e-6), "whole"),
                          ((1.5e-6, 2.5e-6), "outside"),
                          ((1.0e-6, 1.0e-6), "empty")):
        with pytest.raises(wave.PostError, match=match):
            function_figures(case, window)


# ---- hold-edge cases ----------------------------------------------------------

HOLD_STEP_AT = 0.6e-9   # each step starts this long after clk's rising edge
HOLD_TAU = 0.8e-9       # and settles with this time constant
TRACK = (1.05e-9, 13.55e-9)


def settling_case(seed=3, lag=None):
    """A staircase of random steps, each settling exponentially after HOLD_STEP_AT,
    and a track-and-hold on TRACK that follows it exactly or through a
    first-order lag."""
    t = np.arange(0, 1.0e-6, 5e-12)
    rng = np.random.default_rng(seed)
    level = rng.uniform(-0.1, 0.1, size=int(t[-1] / T_CLK) + 3)
    k = np.floor((t - HOLD_STEP_AT) / T_CLK).astype(int) + 1
    into = t - HOLD_STEP_AT - (k - 1) * T_CLK
    vod = level[k] + (level[k - 1] - level[k]) * np.exp(-into / HOLD_TAU)
    follow = vod.copy()
    if lag:
        for i in range(1, len(t)):
            follow[i] = follow[i - 1] + (vod[i] - follow[i - 1]) * (1 - math.exp(-5e-12 / lag))
    frame = t % 25e-9
    tracking = (frame >= TRACK[0]) & (frame < TRACK[1])
    last = np.maximum.accumulate(np.where(tracking, np.arange(len(t)), 0))
    return t, vod, follow[last], level


def direct_rms(level, times):
    """rms (mV) of the part of its step still to settle at each time."""
    k = np.floor((times - HOLD_STEP_AT) / T_CLK).astype(int) + 1
    into = times - HOLD_STEP_AT - (k - 1) * T_CLK
    error = (level[k - 1] - level[k]) * np.exp(-into / HOLD_TAU)
    return float(np.sqrt(np.mean(error ** 2))) * 1e3


HOLD_FRAMES = 25e-9 * np.arange(19) + 0.5e-6


def test_hold_errors_known_settling():
    t, vod, held, level = settling_case()
    got = function_post.hold_errors(t, vod, held, (0.5e-6, 1.0e-6), TRACK)
    assert got["phase_step_ns"] == pytest.approx(HOLD_STEP_AT * 1e9, abs=0.05)
    assert got["hold_edge_ns"] == pytest.approx(1.05, abs=1e-6)
    # the bench's hold edge falls 0.45 ns into a step, and e^-0.56 of it is still to come
    assert got["held_error_mv"] == pytest.approx(direct_rms(level, HOLD_FRAMES + TRACK[1]), rel=0.05)
    for d in (1, 2, 3):
        latest = np.floor((TRACK[1] - d * 1e-9) / T_CLK) * T_CLK + d * 1e-9
        expect = direct_rms(level, HOLD_FRAMES + latest)
        assert got[f"edge_error_mv_{d}"] == pytest.approx(expect, rel=0.05)
    assert got["edge_error_mv_6"] < 0.01 * got["edge_error_mv_1"]
    assert 0 <= got["best_edge_ns"] < HOLD_STEP_AT * 1e9 or got["best_edge_ns"] > 5.5


def test_hold_errors_see_the_sampler_lag():
    t, vod, held, _ = settling_case(lag=1e-9)
    ideal = function_post.hold_errors(t, vod, settling_case()[2], (0.5e-6, 1.0e-6), TRACK)
    lagged = function_post.hold_errors(t, vod, held, (0.5e-6, 1.0e-6), TRACK)
    assert lagged["edge_error_mv_2"] > 1.5 * ideal["edge_error_mv_2"]
    assert lagged["phase_step_ns"] == pytest.approx(ideal["phase_step_ns"], abs=1e-9)


def test_hold_errors_refuse_bad_input():
    t, vod, held, _ = settling_case()
    with pytest.raises(wave.PostError, match="tracked"):
        function_post.hold_errors(t, vod, held, (0.5e-6, 1.0e-6), (1.05e-9, 7e-9))
    with pytest.raises(wave.PostError, match="frames"):
        function_post.hold_errors(t, vod, held, (0.5e-6, 0.99e-6), TRACK)
    flat = 0.1 * np.sin(2 * np.pi * 1e6 * t)
    with pytest.raises(wave.PostError, match="staircase"):
        function_post.hold_errors(t, flat, flat, (0.5e-6, 1.0e-6), TRACK)


def test_function_script_track_needs_sampler_columns(rundir):
    d, _ = rundir
    assert_fails(run_script("function_post.py", d, *FUNCTION_ARGS, "--track", *TRACK))


# ---- wave.py helpers --------------------------------------------------------

def test_mean_is_exact_for_straight_lines():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    x = np.array([0.0, 2.0, 2.0, 6.0])
    assert wave.mean(t, x, 0.5, 3.5) == pytest.approx((0.75 + 4 + 1.5) / 3)
    assert wave.mean(t, x, 0.0, 4.0) == pytest.approx((1 + 4 + 4) / 4)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_is_the_spread_of_the_means_both_orders(order):
    t = np.linspace(0, 100e-9, 4001)
    means = np.array([0.0, 3.0, 1.0, 2.0])[::order]
    x = means[np.minimum((t // 25e-9).astype(int), 3)]
    # the steps between pieces are steep lines of 25 ps: they move the means
    # by at most 1e-3 of a step
    assert wave.drift(t, x, 0, 100e-9) == pytest.approx(3.0, rel=2e-3)


def test_tone_amplitude_and_phase():
    t = np.linspace(0, 200e-9, 20001)
    x = 0.3 * np.cos(2 * np.pi * F30 * (t - 50e-9) + 0.4) + 0.1
    a = wave.tone(t, x, 50e-9, 150e-9, F30)
    assert abs(a) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(a) == pytest.approx(0.4, abs=1e-3)


def test_db_refuses_zero():
    with pytest.raises(wave.PostError):
        wave.db(0.0)
    assert wave.db(-10.0) == pytest.approx(20.0)


def test_emit_prints_all_or_nothing(capsys):
    with pytest.raises(wave.PostError):
        wave.emit({"a": 1.0, "b": float("nan")})
    assert capsys.readouterr().out == ""
    wave.emit({"a": 1.0, "b": -2.5})
    assert capsys.readouterr().out == "a = 1\nb = -2.5\n"


def test_read_keeps_last_of_equal_times(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text(" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")
    w = wave.read_wrdata(str(p))
    assert list(w.t) == [0, 1e-9, 2e-9]
    assert list(w["v(a)"]) == [1, 3, 4]
    assert list(w["a"]) == [1, 3, 4]


# ---- the scripts as signoff runs them ---------------------------------------

TONE30_ARGS = ("--window", *WINDOW30)
FUNCTION_ARGS = ("--window", *WINDOW)


@pytest.fixture(scope="module")
def rundir(tmp_path_factory):
    d = tmp_path_factory.mktemp("run")
    write_dat(d / "step.dat",
              *step_case(second_order(5e6 / F2_RATIO, 1.0), seed=7))
    case, pass_db, tone_db = tone30_case()
    write_dat(d / "tone30.dat", *case)
    case, expect = function_case()
    write_dat(d / "function.dat", *case)
    return d, {"tone30": (pass_db, tone_db), "function": expect}


def test_step_script(rundir):
    d, _ = rundir
    p = run_script("step_post.py", d, "--step-at", STEP_AT)
    assert p.returncode == 0, p.stderr
    got = parse(p.stdout)
    assert set(got) == {"f3db_mhz", "peaking_db", "dc_gain_db"}
    assert got["f3db_mhz"] == pytest.approx(5.0, rel=0.01)
    assert got["peaking_db"] == pytest.approx(PEAK_Q1, abs=0.05)
    assert got["dc_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_tone30_script(rundir):
    d, expect = rundir
    p = run_script("tone30_post.py", d, *TONE30_ARGS)
    assert p.returncode == 0, p.stderr
    got = parse(p.stdout)
    pass_db, tone_db = expect["tone30"]
    assert set(got) == {"passband_gain_db", "gain30_db", "rejection_db"}
    assert got["passband_gain_db"] == pytest.approx(pass_db, abs=0.005)
    assert got["gain30_db"] == pytest.approx(tone_db, abs=0.01)
    assert got["rejection_db"] == pytest.approx(pass_db - tone_db, abs=0.01)


def test_function_script(rundir):
    d, expect = rundir
    p = run_script("function_post.py", d, *FUNCTION_ARGS)
    assert p.returncode == 0, p.stderr
    got = parse(p.stdout)
    assert set(got) == {"gain_db", "hd2_dbc", "hd3_dbc", "out_cm_v", "out_min_v", "out_max_v"}
    for k, v in expect["function"].items():
        assert got[k] == pytest.approx(v, abs=0.05)


def test_data_path_without_signoff_dir(rundir):
    d, _ = rundir
    p = run_script("step_post.py", d, "--data", d / "step.dat",
                   "--step-at", STEP_AT, env_dir=False)
    assert p.returncode == 0, p.stderr


SCRIPTS = [("step_post.py", "step.dat", ("--step-at", STEP_AT)),
           ("tone30_post.py", "tone30.dat", TONE30_ARGS),
           ("function_post.py", "function.dat", FUNCTION_ARGS)]


def _mutate(text, how):
    lines = text.splitlines(keepends=True)
    mid = len(lines) // 2
    if how == "empty":
        return ""
    if how == "header only":
        return lines[0]
    if how == "no header":
        return "".join(lines[1:])
    if how == "garbled":
        f = lines[mid].split()
        f[2] = "0.2x1"
        lines[mid] = " ".join(f) + "\n"
    elif how == "short row":
        lines[mid] = " ".join(lines[mid].split()[:-1]) + "\n"
    elif how == "nan":
        f = lines[mid].split()
        f[3] = "nan"
        lines[mid] = " ".join(f) + "\n"
    elif how == "inf":
        f = lines[mid].split()
        f[4] = "-inf"
        lines[mid] = " ".join(f) + "\n"
    elif how == "time goes back":
        lines[mid], lines[mid + 1] = lines[mid + 1], lines[mid]
    elif how == "repeated column":
        lines[0] = lines[0].replace("v(inn)", "v(inp)")
    return "".join(lines)


@pytest.mark.parametrize("script,name,args", SCRIPTS)
@pytest.mark.parametrize("how", ["empty", "header only", "no header",
                                 "garbled", "short row", "nan", "inf",
                                 "time goes back", "repeated column"])
def test_garbled_data_fails(rundir, tmp_path, script, name, args, how):
    d, _ = rundir
    (tmp_path / name).write_text(_mutate((d / name).read_text(), how))
    assert_fails(run_script(script, tmp_path, *args))


@pytest.mark.parametrize("script,name,args", SCRIPTS)
def test_missing_file_and_column_fail(rundir, tmp_path, script, name, args):
    assert_fails(run_script(script, tmp_path, *args))  # no file
    assert_fails(run_script(script, tmp_path / "none", *args))  # no folder
    d, _ = rundir
    lines = (d / name).read_text().splitlines(keepends=True)
    # drop the last column (v(outn)) from the header and every row
    cut = [" ".join(line.split()[:-1]) + "\n" for line in lines]
    (tmp_path / name).write_text("".join(cut))
    p = run_script(script, tmp_path, *args)
    assert_fails(p)
    assert "v(outn)" in p.stderr


def test_scripts_refuse_bad_windows(rundir):
    d, _ = rundir
    assert_fails(run_script("tone30_post.py", d, "--window", 450e-9, 660e-9))
    assert_fails(run_script("function_post.py", d, "--window",
                            1.0e-6, 1.95e-6))
    assert_fails(run_script("function_post.py", d, "--window", 1.5e-6,
                            2.5e-6))
    assert_fails(run_script("step_post.py", d, "--step-at", 300e-9))
    assert_fails(run_script("tone30_post.py", d))  # windows are required
