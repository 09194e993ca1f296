"""Model against known answers"""

import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # shared cores
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import linear, transient  # noqa: E402
from model.curves import PositiveCurve, Transfer  # noqa: E402
from model.params import Curves, ParamsError, Ring, SmallSignal  # noqa: E402

FR = 160e6
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# typical corner: drawn core, small mismatch
NODE_C = (2.564e-12, 0.578e-12, 0.623e-12, 2.571e-12, 0.576e-12, 0.626e-12)
ROTATING_C = (215.5e-15, 216.1e-15, 215.2e-15, 215.9e-15, 215.4e-15, 216.3e-15)
TYPICAL = Ring(FR, 0.3e-9, NODE_C, ROTATING_C, 25e6)
GM, GOUT, GAIN, RON = 69e-6, 7e-6, 0.85, 1500.0


def ideal_ring(capacitors, cr, pole=None):
    """Symmetric ring with ideal switches: capacitors are one side's, n1 first."""
    return Ring(FR, 0.0, tuple(capacitors) * 2, (cr,) * (2 * len(capacitors)), pole)


def linear_curves(gm=GM, gout=GOUT, gain=GAIN):
    return Curves(current=lambda vf, vd: gm * vf - gout / 2 * vd,
                  follower=lambda v: gain * v, ron=lambda v: RON + 0 * v)


def complex_pair(ring):
    poles = linear.lap_poles(ring, SmallSignal(gm=1e-6, gout=0.0))
    pair = poles[np.abs(poles.imag) > 1e-9 * np.abs(poles)]
    assert len(pair) == 2, f"expected one complex pair, got {poles}"
    s = pair[pair.imag > 0][0]
    return abs(s), abs(s) / (-2 * s.real)


# ---- the rotation against the thesis's continuous-time form ----------------------

# Continuous-time form of the rotation: node j receives, once a period, a
# capacitor charged to the previous position's voltage, so a charge
# Cr (v_prev - v_j) flows per period, as through Req = 1/(fr Cr) from a copy of
# v_prev; the capacitor from n3 of one side lands on n1 of the other (-v3).
# Per side, with C the node capacitance and I the transconductor's current:
#
#     second order:  C1 v1' = I - (v1 + v2)/Req,  C2 v2' = (v1 - v2)/Req
#     third order:   C1 v1' = I - (v1 + v3)/Req,  C2 v2' = (v1 - v2)/Req,
#                    C3 v3' = (v2 - v3)/Req
#
# whose denominators are (1 + s C1 Req)(1 + s C2 Req)[(1 + s C3 Req)] + 1, as
# in "Passive Complex-Pole Switched-Capacitor Filters" (B.Sc. thesis,
# University of Twente, 2019), equations 3.12 and 3.24. Its section 5.1 gives,
# at second order, w0 = sqrt(2)/(sqrt(C1 C2) Req) and Q = sqrt(2 C1 C2)/(C1 + C2);
# at third order with C3 = 2 C1 C2/(C1 + C2) the denominator factors exactly
# into (1 + s C3 Req/2)(2 C1 C2 Req^2 s^2 + (C1 + C2) Req s + 2), and the
# "cut-off frequency" f0 = 1/(2 pi sqrt(C1 C2) Req) of its equation 5.12 is the
# natural frequency w0/2pi of that complex pair (not the -3 dB frequency), with
# Q = 2 sqrt(C1 C2)/(C1 + C2). The z-domain poles hold the node's own Cr too,
# so these tests keep Cr a thousand times under C1 and C2.

@pytest.mark.parametrize("c1, c2", [(1e-12, 3e-12), (3e-12, 1e-12), (2e-12, 0.7e-12)])
def test_q_second_order(c1, c2):
    cr = 1e-15
    w0, q = complex_pair(ideal_ring((c1, c2), cr))
    req = 1 / (FR * cr)
    print(f"C1 {c1:.2g} C2 {c2:.2g}: Q {q:.4f}, w0 Req sqrt(C1 C2) {w0 * req * np.sqrt(c1 * c2):.4f}")
    assert q == pytest.approx(np.sqrt(2 * c1 * c2) / (c1 + c2), rel=0.01)
    assert w0 == pytest.approx(np.sqrt(2) / (np.sqrt(c1 * c2) * req), rel=0.01)


@pytest.mark.parametrize("c1, c2", [(1e-12, 2e-12), (2e-12, 1e-12)])
def test_f0_third_order(c1, c2):
    cr = 1e-15
    c3 = 2 * c1 * c2 / (c1 + c2)
    w0, q = complex_pair(ideal_ring((c1, c2, c3), cr))
    req = 1 / (FR * cr)
    f0 = 1 / (2 * np.pi * np.sqrt(c1 * c2) * req)
    print(f"C1 {c1:.2g} C2 {c2:.2g}: f0 {w0 / 2 / np.pi:.1f} Hz against {f0:.1f}, Q {q:.4f}")
    assert w0 / (2 * np.pi) == pytest.approx(f0, rel=0.01)
    assert q == pytest.approx(2 * np.sqrt(c1 * c2) / (c1 + c2), rel=0.01)


def test_q_tracks_the_ratio_not_the_rate():
    """A factor of two in the ratio must show; a factor of two in fr must not."""
    _, q_equal = complex_pair(ideal_ring((1e-12, 1e-12), 1e-15))
    _, q_four = complex_pair(ideal_ring((1e-12, 4e-12), 1e-15))
    fast = Ring(2 * FR, 0.0, (1e-12, 4e-12) * 2, (1e-15,) * 4)
    _, q_fast = complex_pair(fast)
    assert q_equal == pytest.approx(np.sqrt(0.5), rel=0.01)
    assert q_four == pytest.approx(0.8 * np.sqrt(0.5), rel=0.01)
    assert q_fast == pytest.approx(q_four, rel=0.001)


@pytest.mark.parametrize("side", [(1.7e-12, 0.6e-12), (1.7e-12, 0.6e-12, 0.5e-12)])
def test_swapped_c1_c2(side):
    """|H| does not depend on which node holds which capacitor; the n1 swing does."""
    swapped = (side[1], side[0]) + side[2:]
    freqs = [0.5e6, 2e6, 5e6, 10e6, 30e6, 100e6, 200e6]
    small = SmallSignal(gm=1e-5, gout=0.0)
    forward = np.abs(linear.response(ideal_ring(side, 0.2e-12), small, freqs))
    backward = np.abs(linear.response(ideal_ring(swapped, 0.2e-12), small, freqs))
    assert np.allclose(forward, backward, rtol=1e-9, atol=0)

    # compare the n1 swing near the corner
    swing = abs(linear.node_swing(ideal_ring(side, 0.2e-12), small, [5e6])[0, 0])
    swing_swapped = abs(linear.node_swing(ideal_ring(swapped, 0.2e-12), small, [5e6])[0, 0])
    print(f"n1 swing at 5 MHz {swing:.4g} V/V, swapped {swing_swapped:.4g} V/V")
    assert abs(swing / swing_swapped - 1) > 0.1


def test_architecture_frequency_plan_rows():
    """Rows of the frequency plan (ideal switches, no loss on n1), typed in."""
    small = SmallSignal(gm=1e-5, gout=0.0)
    rows = [((1e-12, 1e-12, 1e-12), None, 5.58, 1.7, 42.4),
            ((2.55e-12, 0.55e-12, 0.45e-12), None, 4.85, 0.14, 39.8),
            ((2.35e-12, 0.55e-12, 0.45e-12), 25e6, 5.07, 0.21, 43.0)]
    for side, pole, f3db, peaking, rejection in rows:
        result = linear.linear_figures(ideal_ring(side, 0.2e-12, pole), small)
        print(f"{side}: {result['f3db_mhz']:.3f} MHz, {result['peaking_db']:.3f} dB, "
              f"{result['rejection_db']:.2f} dB")
        assert result["f3db_mhz"] == pytest.approx(f3db, abs=0.01)
        assert result["peaking_db"] == pytest.approx(peaking, abs=0.05)
        assert result["rejection_db"] == pytest.approx(rejection, abs=0.1)


def test_dc_gain_with_output_conductance():
    """At DC each n1 ramps through the phase: the arriving capacitor pulls it down by
    2 Cr/(C1 + Cr) of its end value, so gout sees about the mean, (1 - Cr/(C1 + Cr))
    of it. Taking the end value instead would be 2.5 % off here."""
    c1, cr = 1.7e-12, 0.2e-12
    ring = ideal_ring((c1, 0.6e-12, 0.5e-12), cr)
    req = 1 / (FR * cr)
    for gout in (0.0, 20e-6):
        small = SmallSignal(gm=GM, gout=gout, follower_gain=GAIN)
        expected = GM * GAIN / (1 / req + gout / 2 * (1 - cr / (c1 + cr)))
        assert abs(linear.response(ring, small, [0.0])[0]) == pytest.approx(expected, rel=1e-3)


# ---- aliasing ---------------------------------------------------------------------

@pytest.mark.parametrize("k, sign", [(1, 1), (1, -1), (2, 1), (3, -1)])
def test_alias_known_ratio(k, sign):
    """Without gout the output depends only on the charge per phase, so an input at
    k fr + f gives f/(k fr + f) of what f gives, times the input pole's ratio."""
    f = 1e6
    small = SmallSignal(gm=GM, gout=0.0, follower_gain=GAIN, ron=RON)
    direct = abs(linear.response(TYPICAL, small, [f])[0])
    alias = abs(linear.aliasing(TYPICAL, small, [f], k, sign)[0])
    f_in = k * FR + sign * f
    pole = abs((1 + 1j * f / TYPICAL.pole) / (1 + 1j * f_in / TYPICAL.pole))
    print(f"k {k} sign {sign:+d}: alias {20 * np.log10(alias / direct):.2f} dB")
    assert alias / direct == pytest.approx(f / f_in * pole, rel=1e-6)


def test_alias_at_exactly_fr():
    """At exactly fr the current's charge over a phase is zero, so only gout acting on
    the node's ripple within the phase passes a DC output: not zero, far under the
    passband, and in proportion to gout."""
    at_fr = []
    for gout in (0.0, GOUT, 2 * GOUT):
        small = SmallSignal(GM, gout, GAIN, RON)
        passband = abs(linear.response(TYPICAL, small, [0.0])[0])
        at_fr.append(abs(linear.aliasing(TYPICAL, small, [0.0], 1)[0]) / passband)
    print(f"DC from an input at fr: {20 * np.log10(at_fr[1]):.1f} dB (gout {GOUT * 1e6:g} uS), "
          f"{20 * np.log10(at_fr[2]):.1f} dB (twice that)")
    assert at_fr[0] < 1e-9
    assert 0 < at_fr[1] < 1e-2
    assert at_fr[2] / at_fr[1] == pytest.approx(2, rel=0.05)


# ---- large-signal solution ----------------------------------------------------------

def test_large_signal_matches_linear_response():
    first, _ = transient.tone(TYPICAL, linear_curves(), [0.1, 0.02], 1e6)
    expected = linear.response(TYPICAL, SmallSignal(GM, GOUT, GAIN, RON), [1e6])[0]
    # expect -j H A for a sine input
    assert np.allclose(first / np.array([0.1, 0.02]), -1j * expected, rtol=1e-6)


def test_cubic_input_term_known_hd3():
    """I = Gm (vf - a vf^3): the current's HD3, a Af^2/4 / (1 - 3 a Af^2/4), reaches
    the output through |H(3f)/P(3f)| / |H(f)/P(f)|, P the input pole."""
    a, amplitude, f = 1.2, 0.1, 1e6
    curves = Curves(current=lambda vf, vd: GM * (vf - a * vf**3) - GOUT / 2 * vd,
                    follower=lambda v: GAIN * v, ron=lambda v: RON + 0 * v)
    measured = transient.hd3_dbc(TYPICAL, curves, [amplitude], f)[0]

    # predict from the linear response
    h1, h3 = linear.response(TYPICAL, SmallSignal(GM, GOUT, GAIN, RON), [f, 3 * f])
    p1, p3 = (linear.input_phasor(TYPICAL, 2 * np.pi * x) for x in (f, 3 * f))
    af = amplitude * abs(p1)
    current_hd3 = a * af**2 / 4 / (1 - 3 * a * af**2 / 4)
    expected = 20 * np.log10(current_hd3 * abs(h3 / p3) / abs(h1 / p1))
    print(f"HD3 {measured:.3f} dBc against {expected:.3f}")
    assert measured == pytest.approx(expected, abs=0.5)


def quasi_static_hd3(current, req_eff, amplitude, samples=256):
    """HD3 of vd from I(vid, vd) = vd / Req_eff at each sample of a slow sine."""
    vid = amplitude * np.sin(2 * np.pi * np.arange(samples) / samples)
    low, high = np.full(samples, -1.0), np.full(samples, 1.0)

    # bisect the balance, which falls with vd
    for _ in range(80):
        vd = 0.5 * (low + high)
        above = current(vid, vd) - vd / req_eff > 0
        low, high = np.where(above, vd, low), np.where(above, high, vd)
    spectrum = np.fft.rfft(0.5 * (low + high))
    return 20 * np.log10(abs(spectrum[3]) / abs(spectrum[1]))


def test_sink_tail_against_quasi_static():
    """I = Gm vid - gout/2 vd - b vd^3 in a slow tone: the node's mean over a phase
    obeys I = vd / Req_eff with Req_eff = Req (1 - Cr/(C1 + Cr))."""
    ring = ideal_ring(NODE_C[:3], 215.5e-15)
    b, a, amplitude, f = 2e-5, 1.2, 0.1, 0.25e6
    cr, c1 = ring.rotating_c[0], ring.node_c[0]
    req_eff = (1 - cr / (c1 + cr)) / (FR * cr)

    def tail(vf, vd):
        return GM * vf - GOUT / 2 * vd - b * vd**3

    def pair(vf, vd):
        return GM * (vf - a * vf**3) - GOUT / 2 * vd

    def both(vf, vd):
        return pair(vf, vd) - b * vd**3

    results = {}
    for name, current in (("tail", tail), ("pair", pair), ("both", both)):
        curves = Curves(current=current, follower=lambda v: GAIN * v, ron=lambda v: 1.0 + 0 * v)
        results[name] = transient.hd3_dbc(ring, curves, [amplitude], f)[0]
        reference = quasi_static_hd3(current, req_eff, amplitude)
        print(f"{name}: HD3 {results[name]:.3f} dBc, quasi-static {reference:.3f}")
        assert results[name] == pytest.approx(reference, abs=0.5)

    # check that the tail compresses, as the pair does
    assert results["both"] > max(results["pair"], results["tail"]) + 1


def pole_response(gm, pole, freqs):
    """Gm behind one pole at pole Hz, sampled at freqs."""
    return gm / (1 + 1j * np.asarray(freqs) / pole)


def gm_ac_section(response, freqs):
    return {"f_hz": list(map(float, freqs)), "re_a_v": np.real(response).tolist(),
            "im_a_v": np.imag(response).tolist()}


AC_FREQS = np.geomspace(1e4, 2e9, 267)


def linear_case():
    """A parameter file with linear tables; Gm(f) has the input pole of 25 MHz."""
    vid = np.linspace(-0.3, 0.3, 13)
    vd = np.linspace(-0.4, 0.4, 17)
    node = np.linspace(-0.3, 0.3, 7)
    return {
        "corner": "tt", "fr_hz": FR, "t_off_s": 0.3e-9,
        "node_c_f": dict(zip(("n1p", "n2p", "n3p", "n1n", "n2n", "n3n"), NODE_C)),
        "rotating_c_f": list(ROTATING_C), "input_pole_hz": 25e6,
        "gm": {"vid_v": vid.tolist(), "vd_v": vd.tolist(),
               "i_a": (GM * vid[:, None] - GOUT / 2 * vd[None, :]).tolist()},
        "gm_ac": gm_ac_section(pole_response(GM, 25e6, AC_FREQS), AC_FREQS),
        "switch": {"v_v": node.tolist(), "ron_ohm": [RON] * len(node)},
        "follower": {"vin_v": node.tolist(), "vout_v": (GAIN * node).tolist()},
    }


def test_linear_tables_give_no_hd3(tmp_path):
    path = tmp_path / "linear.json"
    path.write_text(json.dumps(linear_case()))
    floor = model.hd3(model.load(path))
    print(f"HD3 of linear tables {floor:.1f} dBc")
    assert floor < -120


def test_window_whole_in_tone_and_lap():
    assert transient.window(TYPICAL, 1e6) == (480, 3)
    assert transient.window(ideal_ring((1e-12, 1e-12), 1e-13), 1e6) == (160, 1)
    with pytest.raises(transient.WindowError):
        transient.window(TYPICAL, 160e6 / np.pi)


def test_swing_outside_the_table_fails(tmp_path):
    path = tmp_path / "linear.json"
    path.write_text(json.dumps(linear_case()))
    with pytest.raises(ValueError, match="outside the table"):
        model.hd3(model.load(path), amplitude=0.4)


# ---- parameter file ---------------------------------------------------------------

def _set(path, value):
    def change(data):
        *head, last = path
        for key in head:
            data = data[key]
        data[last] = value
    return change


def _drop(path):
    def change(data):
        *head, last = path
        for key in head:
            data = data[key]
        del data[last]
    return change


def _reverse(path):
    def change(data):
        *head, last = path
        for key in head:
            data = data[key]
        data[last] = data[last][::-1]
    return change


GARBLED = {
    "missing key": _drop(["input_pole_hz"]),
    "missing node": _drop(["node_c_f", "n2n"]),
    "missing table": _drop(["gm", "i_a"]),
    "NaN": _set(["fr_hz"], float("nan")),
    "infinite": _set(["t_off_s"], float("inf")),
    "text for a number": _set(["input_pole_hz"], "25e6"),
    "true for a number": _set(["fr_hz"], True),
    "five rotating capacitors": _set(["rotating_c_f"], list(ROTATING_C[:5])),
    "short table row": lambda d: d["gm"]["i_a"][3].pop(),
    "table row count": lambda d: d["gm"]["i_a"].pop(),
    "descending grid": _reverse(["gm", "vd_v"]),
    "grid not spanning 0": _set(["follower", "vin_v"], [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]),
    "negative capacitance": _set(["node_c_f", "n3p"], -0.6e-12),
    "zero rotating capacitance": lambda d: d["rotating_c_f"].__setitem__(2, 0.0),
    "negative resistance": lambda d: d["switch"]["ron_ohm"].__setitem__(0, -1.0),
    "missing Gm(f)": _drop(["gm_ac"]),
    "Gm(f) short of a column": lambda d: d["gm_ac"]["im_a_v"].pop(),
    "Gm(f) descending": _reverse(["gm_ac", "f_hz"]),
    "Gm(f) starting above the passband": lambda d: d["gm_ac"].update(
        gm_ac_section(pole_response(GM, 25e6, AC_FREQS[130:]), AC_FREQS[130:])),
    "Gm(f) ending under the rate": lambda d: d["gm_ac"].update(
        gm_ac_section(pole_response(GM, 25e6, AC_FREQS[:150]), AC_FREQS[:150])),
    "Gm(f) with a swapped sign": lambda d: d["gm_ac"].update(
        gm_ac_section(-pole_response(GM, 25e6, AC_FREQS), AC_FREQS)),
    "Gm(f) through zero": lambda d: d["gm_ac"].update(
        {"re_a_v": [0.0] * len(AC_FREQS), "im_a_v": [0.0] * len(AC_FREQS)}),
    "switch gap longer than a phase": _set(["t_off_s"], 4e-9),
    "unknown key": _set(["gm_us"], 69.0),
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_garbled_file_fails(tmp_path, fault):
    data = copy.deepcopy(linear_case())
    GARBLED[fault](data)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        model.load(path)


@pytest.mark.parametrize("text", [json.dumps(linear_case())[:500], "", '{"fr_hz": NaN}',
                                  json.dumps(linear_case()).replace('"ron_ohm": [1500.0', '"ron_ohm": [NaN')])
def test_broken_json_fails(tmp_path, text):
    path = tmp_path / "broken.json"
    path.write_text(text)
    with pytest.raises(ParamsError):
        model.load(path)


def test_good_file_loads(tmp_path):
    path = tmp_path / "good.json"
    path.write_text(json.dumps(linear_case()))
    params = model.load(path)
    assert params.ring.node_c == NODE_C
    assert params.small_signal().gm == pytest.approx(GM, rel=1e-9)


# ---- command line -----------------------------------------------------------------

def run_model(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("fault", ["missing key", "negative capacitance", "descending grid"])
def test_figures_command_fails_on_garbled_file(tmp_path, fault):
    data = copy.deepcopy(linear_case())
    GARBLED[fault](data)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    result = run_model("figures", str(path))
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not FIGURE.search(result.stdout)


def test_figures_command_fails_on_truncated_file(tmp_path):
    path = tmp_path / "truncated.json"
    path.write_text(json.dumps(linear_case())[:1000])
    result = run_model("figures", str(path))
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def test_response_command():
    result = run_model("response", "--c1", "1e-12", "--c2", "1e-12", "--c3", "1e-12",
                       "--cr", "0.2e-12")
    assert result.returncode == 0, result.stderr
    figures = dict(FIGURE.findall(result.stdout))
    assert list(figures) == ["f3db_mhz", "peaking_db", "rejection_30mhz_db"]
    assert float(figures["f3db_mhz"]) == pytest.approx(5.58, abs=0.01)
    assert float(figures["peaking_db"]) == pytest.approx(1.72, abs=0.01)
    assert float(figures["rejection_30mhz_db"]) == pytest.approx(42.4, abs=0.1)


def test_response_command_second_order():
    """C1 = C2 at second order: Q = 1/sqrt(2), so f-3dB is close to
    w0/2pi = sqrt(2)/(2 pi C Req) = 7.20 MHz."""
    result = run_model("response", "--c1", "1e-12", "--c2", "1e-12", "--cr", "0.2e-12",
                       "--order", "2")
    assert result.returncode == 0, result.stderr
    figures = dict(FIGURE.findall(result.stdout))
    assert float(figures["f3db_mhz"]) == pytest.approx(7.2, rel=0.03)


@pytest.mark.parametrize("args", [["--c1", "1e-12", "--c2", "1e-12", "--cr", "0.2e-12"],
                                  ["--c1", "-1e-12", "--c2", "1e-12", "--c3", "1e-12",
                                   "--cr", "0.2e-12"]])
def test_response_command_fails_on_bad_arguments(args):
    result = run_model("response", *args)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


BLAS_THREADS = """
import ctypes
import model
names = ("scipy_openblas_get_num_threads64_", "openblas_get_num_threads64_",
         "openblas_get_num_threads")
paths = {line.split()[-1] for line in open("/proc/self/maps") if "openblas" in line.lower()}
counts = [getattr(ctypes.CDLL(path), name)() for path in paths for name in names
          if hasattr(ctypes.CDLL(path), name)]
print(counts)
"""


def test_package_import_holds_blas_to_one_thread():
    # run as `python3 -m model` starts: the package is the first to import numpy
    env = {key: value for key, value in os.environ.items()
           if key not in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS")}
    done = subprocess.run([sys.executable, "-c", BLAS_THREADS], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    counts = eval(done.stdout.strip())
    assert counts, "no OpenBLAS library found in the process"
    assert set(counts) == {1}, f"OpenBLAS runs {counts} threads after `import model`"


# ---- Gm against frequency ---------------------------------------------------------

def test_transfer_known_points():
    freqs = np.geomspace(1e4, 1e9, 101)
    transfer = Transfer(freqs, pole_response(GM, 25e6, freqs), "gm")
    exact = 1 / (1 + 1j * 30e6 / 25e6)
    assert transfer(30e6) == pytest.approx(exact, rel=2e-3)
    assert transfer(-30e6) == pytest.approx(np.conj(exact), rel=2e-3)
    assert transfer(0.0) == 1
    assert transfer(5e3) == 1
    with pytest.raises(ValueError, match="past the table"):
        transfer(2e9)


@pytest.mark.parametrize("freqs, values", [([1e4, 1e5], [0.0, 1.0]), ([1e5, 1e4], [1.0, 1.0]),
                                           ([0.0, 1e4], [1.0, 1.0])])
def test_transfer_faults(freqs, values):
    with pytest.raises(ValueError):
        Transfer(freqs, values, "gm")


def small_with(transfer):
    return SmallSignal(gm=GM, gout=GOUT, follower_gain=GAIN, ron=RON, transfer=transfer)


def test_measured_pole_matches_the_ring_pole():
    freqs = np.geomspace(1e4, 2e9, 267)
    measured = Transfer(freqs, pole_response(GM, 25e6, freqs), "gm")
    probe = [0.0, 1e6, 5e6, 30e6]
    flat = Ring(FR, 0.3e-9, NODE_C, ROTATING_C, None)
    with_pole = linear.response(TYPICAL, small_with(None), probe)
    with_table = linear.response(flat, small_with(measured), probe)
    assert np.allclose(with_table, with_pole, rtol=2e-3)


@pytest.mark.parametrize("peak_db", [3.0, -3.0])
def test_gm_shape_moves_rejection_by_its_own_gain(peak_db):
    """The input enters only through the current into n1, so the response at f
    scales with Gm(f) exactly: a Gm 3 dB up at 30 MHz costs 3 dB of rejection,
    and 3 dB down buys 3 dB."""
    freqs = np.geomspace(1e4, 2e9, 401)
    bump = 10 ** (peak_db / 20 * np.exp(-np.log(freqs / 30e6) ** 2 / 0.5))
    flat = Ring(FR, 0.3e-9, NODE_C, ROTATING_C, None)
    plain = linear.linear_figures(flat, small_with(Transfer(freqs, np.ones(len(freqs)), "gm")))
    bumped = linear.linear_figures(flat, small_with(Transfer(freqs, bump, "gm")))
    assert plain["rejection_db"] - bumped["rejection_db"] == pytest.approx(peak_db, abs=0.01)
    assert bumped["gain_db"] == pytest.approx(plain["gain_db"], abs=1e-6)


# ---- positive curves ----------------------------------------------------------------

def test_positive_curve_follows_an_exponential():
    v = np.linspace(-0.3, 1.5, 19)
    ron = 1e3 * np.exp(12 * v)
    curve = PositiveCurve(v, ron, "ron")
    probe = np.array([-0.25, 0.42, 1.33])
    assert curve(probe) == pytest.approx(1e3 * np.exp(12 * probe), rel=1e-6)
    assert curve.slope(0.42) == pytest.approx(12e3 * np.exp(12 * 0.42), rel=1e-4)
    with pytest.raises(ValueError, match="outside the table"):
        curve(1.6)
    with pytest.raises(ValueError):
        PositiveCurve(v, -ron, "ron")
