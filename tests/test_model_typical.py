"""Model on the synthetic typical corner"""

import json
import os
import sys
import time
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # shared cores
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import linear, transient  # noqa: E402
from model.params import Curves  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_typical.json"

GM = 69e-6           # pair, per side
PAIR_RANGE = 1.0     # tanh range of the degenerated pair, V
GOUT = 7e-6          # output conductance a side
TAIL = 4e-9          # sinks' exponential tail, A
TAIL_SLOPE = 0.035   # n UT of the cascoded sinks, V
FOLLOWER_GAIN = 0.85
FOLLOWER_RANGE = 1.2
FOLLOWER_SQUARE = 0.05
RON = 1500.0
RON_KNEE = 0.8


# ---- analytic curves ------------------------------------------------------------

def pair(vid):
    return GM * PAIR_RANGE * np.tanh(vid / PAIR_RANGE)


def sink_tail(vd):
    """Differential half-current of the sinks' drain tail, odd in vd."""
    return -TAIL * np.sinh(vd / (2 * TAIL_SLOPE))


def current(vid, vd):
    linear_part = GOUT / 2 - TAIL / (2 * TAIL_SLOPE)
    return pair(vid) - linear_part * vd + sink_tail(vd)


def follower(v):
    return FOLLOWER_GAIN * (FOLLOWER_RANGE * np.tanh(v / FOLLOWER_RANGE) + FOLLOWER_SQUARE * v**2)


def ron(v):
    return RON / (1 - v / RON_KNEE)


def analytic_curves():
    return Curves(current=current, follower=follower, ron=ron)


def case():
    """Content of tests/cases/model_typical.json, which
    `python3 tests/test_model_typical.py` writes. Capacitances are those of the
    drawn core at tt (C1 with the transconductor's output), with small unequal
    values on each side and among the rotating capacitors."""
    vid = np.round(np.linspace(-0.3, 0.3, 61), 6)
    vd = np.round(np.linspace(-0.4, 0.4, 41), 6)
    node = np.round(np.linspace(-0.3, 0.3, 31), 6)
    freqs = np.round(np.geomspace(1e4, 2e9, 267), 3)
    response = GM / (1 + 1j * freqs / 25e6)
    table = current(vid[:, None], vd[None, :])
    digits = np.vectorize(lambda x: float(f"{x:.7g}"))
    return {
        "corner": "tt",
        "fr_hz": 160e6,
        "t_off_s": 0.3e-9,
        "node_c_f": {"n1p": 2.564e-12, "n2p": 0.578e-12, "n3p": 0.623e-12,
                     "n1n": 2.571e-12, "n2n": 0.576e-12, "n3n": 0.626e-12},
        "rotating_c_f": [215.5e-15, 216.1e-15, 215.2e-15, 215.9e-15, 215.4e-15, 216.3e-15],
        "input_pole_hz": 25e6,
        "gm": {"vid_v": vid.tolist(), "vd_v": vd.tolist(), "i_a": digits(table).tolist()},
        "gm_ac": {"f_hz": freqs.tolist(), "re_a_v": digits(response.real).tolist(),
                  "im_a_v": digits(response.imag).tolist()},
        "switch": {"v_v": node.tolist(), "ron_ohm": digits(ron(node)).tolist()},
        "follower": {"vin_v": node.tolist(), "vout_v": digits(follower(node)).tolist()},
    }


@pytest.fixture(scope="module")
def params():
    return model.load(CASE)


# ---- tests ----------------------------------------------------------------------

def test_case_file_matches_its_curves():
    written = json.loads(CASE.read_text())
    expected = case()
    assert written.keys() == expected.keys()
    assert np.allclose(written["gm"]["i_a"], expected["gm"]["i_a"], rtol=1e-6, atol=1e-15)
    assert written["node_c_f"] == expected["node_c_f"]


def test_linearised_tables(params):
    small = params.small_signal()
    assert small.gm == pytest.approx(GM, rel=1e-4)
    assert small.gout == pytest.approx(GOUT, rel=1e-3)
    assert small.follower_gain == pytest.approx(FOLLOWER_GAIN, rel=1e-4)
    assert small.ron == pytest.approx(RON, rel=1e-6)


def test_typical_figures_plausible(params):
    start = time.time()
    result = model.figures(params)
    print(f"typical figures {result} in {time.time() - start:.1f} s")
    assert 4.8 < result["f3db_mhz"] < 5.2
    assert 0.1 < result["peaking_db"] < 0.35
    assert 42 < result["rejection_db"] < 46
    assert 3 < result["gain_db"] < 5
    assert -62 < result["hd3_dbc"] < -50
    assert time.time() - start < 30


def test_passband_gain_known_answer(params):
    """DC balance I_d = vd / Req with I_d = Gm vid - gout/2 vd, where gout sees the
    mean of the node's ramp through a phase, (1 - Cr/(C1 + Cr)) of its end value."""
    small = params.small_signal()
    ring = params.ring
    cr = np.mean(ring.rotating_c)
    c1 = 0.5 * (ring.node_c[0] + ring.node_c[ring.sides])
    loss = small.gout / 2 * (1 - cr / (c1 + cr))
    expected = small.gm * small.follower_gain / (ring.fr * cr + loss)
    assert abs(model.response(params, [0.0])[0]) == pytest.approx(expected, rel=2e-3)


def test_doubled_rotating_capacitors_double_the_corner(params):
    ring = params.ring
    doubled = type(ring)(ring.fr, ring.t_off, ring.node_c, tuple(2 * c for c in ring.rotating_c),
                         ring.pole)
    small = params.small_signal()
    base = linear.linear_figures(ring, small)["f3db_mhz"]
    wide = linear.linear_figures(doubled, small)["f3db_mhz"]
    print(f"f3db {base:.3f} -> {wide:.3f} MHz")
    assert 1.5 < wide / base < 2.1


def test_table_interpolation_far_under_hd3(params):
    """The tables against the curves they were written from: the harmonics of the
    difference stay 80 dB under the fundamental."""
    amplitudes = [0.05, 0.1, 0.15]
    first, third = transient.tone(params.ring, params.curves(), amplitudes, 1e6)
    exact_first, exact_third = transient.tone(params.ring, analytic_curves(), amplitudes, 1e6)
    error = 20 * np.log10(np.abs(third - exact_third) / np.abs(exact_first))
    print(f"interpolation error at 3f {np.round(error, 1)} dBc")
    assert np.all(error < -80)
    assert np.all(np.abs(first - exact_first) / np.abs(exact_first) < 1e-4)


def test_substeps_converged(params):
    coarse = transient.hd3_dbc(params.ring, analytic_curves(), [0.1], 1e6, substeps=8)
    fine = transient.hd3_dbc(params.ring, analytic_curves(), [0.1], 1e6, substeps=16)
    print(f"HD3 {coarse[0]:.3f} dBc (8 substeps), {fine[0]:.3f} dBc (16)")
    assert abs(coarse[0] - fine[0]) < 0.1


def test_hd3_rises_with_amplitude(params):
    sweep = model.hd3_sweep(params, [0.025, 0.05, 0.1])
    print(f"HD3 against amplitude {np.round(sweep, 2)} dBc")
    assert np.all(np.diff(sweep) > 9)


if __name__ == "__main__":
    CASE.write_text(json.dumps(case()) + "\n")
    print(f"wrote {CASE}")
