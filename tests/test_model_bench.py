"""Model and agreement benches: their readers and figures."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import agree_bench  # noqa: E402
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ---- wrdata tables ------------------------------------------------------------

def test_table_real_columns(tmp_path):
    path = write(tmp_path, "a.dat", " v-sweep v(a) i(vb)\n 0 1 2\n 1 3 -4\n 2 5 6\n")
    table = model_bench.read_table(path, ["v(a)", "i(vb)"])
    assert table["v(a)"].tolist() == [1, 3, 5]
    assert table["i(vb)"].tolist() == [2, -4, 6]


def test_table_complex_columns(tmp_path):
    text = " frequency v(p) v(p) v(n) v(n)\n 1e5 0.5 -0.1 -0.5 0.1\n 2e5 0.4 -0.2 -0.4 0.2\n"
    table = model_bench.read_table(write(tmp_path, "c.dat", text), ["frequency", "v(p)", "v(n)"])
    assert table["v(p)"][1] == pytest.approx(0.4 - 0.2j)
    assert table["v(n)"][0] == pytest.approx(-0.5 + 0.1j)
    assert table["frequency"][1] == 2e5


@pytest.mark.parametrize("text", [
    " x v(a)\n 0 1\n 1 2\n",                 # no such column asked below
    " x v(b)\n 0 1\n 1 nan\n 2 3\n",        # non-finite
    " x v(b)\n 0 1\n 1 2 3\n 2 3\n",        # ragged
    " x v(b)\n 0 1\n 1 two\n 2 3\n",        # garbled
    " x v(b)\n 0 1\n",                      # one row
])
def test_table_faults(tmp_path, text):
    with pytest.raises(BenchError):
        model_bench.read_table(write(tmp_path, "bad.dat", text), ["v(b)"])


def test_table_missing_file(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_table(str(tmp_path / "none.dat"), ["v(b)"])


# ---- input pole ----------------------------------------------------------------

@pytest.mark.parametrize("pole", [12e6, 25e6])
def test_pole_of_single_pole(pole):
    freq = np.logspace(5, 9, 401)
    gain = 0.8 / (1 + 1j * freq / pole)
    assert model_bench.pole_hz(freq, gain) == pytest.approx(pole, rel=0.01)


def test_pole_never_falls():
    freq = np.logspace(5, 7, 50)
    with pytest.raises(BenchError):
        model_bench.pole_hz(freq, 1 / (1 + 1j * freq / 1e9))


# ---- transconductor grid ---------------------------------------------------------

def sweep(vid_axis, vd_axis):
    """Points in ngspice's order for `dc Vvid ... Vvd ...`: vid varies fastest."""
    vd, vid = np.meshgrid(vd_axis, vid_axis, indexing="ij")
    return vid.ravel(), vd.ravel()


def test_gm_grid_orientation():
    vid_axis, vd_axis = np.linspace(-0.1, 0.1, 5), np.linspace(-0.3, 0.3, 7)
    vid, vd = sweep(vid_axis, vd_axis)
    gm, gout = 70e-6, 7e-6
    # each side: +-Gm vid/2 less gout times its own voltage, plus a common 10 uA
    i_p = 10e-6 + gm * vid / 2 - gout * vd / 2 + 1e-6
    i_n = 10e-6 - gm * vid / 2 + gout * vd / 2
    rows, cols, table = model_bench.gm_grid(vid, vd, i_p, i_n)
    assert rows.tolist() == pytest.approx(vid_axis.tolist())
    assert cols.tolist() == pytest.approx(vd_axis.tolist())
    assert table.shape == (5, 7)
    assert table[4, 3] == pytest.approx(gm * 0.1 / 2)
    assert table[2, 6] == pytest.approx(-gout * 0.3 / 2)
    assert table[2, 3] == pytest.approx(0, abs=1e-15)


def test_gm_grid_missing_point():
    vid, vd = sweep(np.linspace(-0.1, 0.1, 5), np.linspace(-0.3, 0.3, 7))
    with pytest.raises(BenchError):
        model_bench.gm_grid(vid[:-1], vd[:-1], vid[:-1], vid[:-1])


def test_gm_grid_without_origin():
    vid, vd = sweep(np.linspace(-0.1, 0.1, 4), np.linspace(-0.3, 0.3, 7))
    with pytest.raises(BenchError):
        model_bench.gm_grid(vid, vd, vid, vd)


def test_centred():
    x = np.linspace(-0.2, 0.2, 9)
    assert model_bench.centred(x, 0.9 * x + 0.7).tolist() == pytest.approx((0.9 * x).tolist())
    with pytest.raises(BenchError):
        model_bench.centred(x + 0.01, x)


# ---- logs and echoed figures ---------------------------------------------------------

def test_echoed():
    text = "noise\nvcm_v = 3.1e-01\ngap_s = 3e-10\n"
    assert model_bench.echoed(text, ["vcm_v", "gap_s"]) == {"vcm_v": 0.31, "gap_s": 3e-10}


@pytest.mark.parametrize("text", ["vcm_v = 0.3\n", "vcm_v = 0.3\ngap_s = nan\n", "vcm_v = 0.3\ngap_s = 1\ngap_s = 2\n"])
def test_echoed_faults(text):
    with pytest.raises(BenchError):
        model_bench.echoed(text, ["vcm_v", "gap_s"])


def test_log_errors():
    assert model_bench.log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-7\n")
    assert model_bench.log_errors("Error: no such vector v(x)\n")
    assert not model_bench.log_errors("Circuit: model op\nvcm_v = 0.3\n")


def test_deck_text():
    text = model_bench.deck_text("* title\nV1 a 0 1\n.end", "/h.spice", "/n.spice", {"vcm": 0.3})
    assert text.split("\n")[:5] == ["* title", '.include "/h.spice"', '.include "/n.spice"', ".param vcm=0.3", "V1 a 0 1"]


# ---- block figures ---------------------------------------------------------------------

def test_block_figures():
    vid_axis, vd_axis = np.linspace(-0.1, 0.1, 21), np.linspace(-0.3, 0.3, 25)
    table = 70e-6 * vid_axis[:, None] - 7e-6 * vd_axis[None, :] / 2
    vin = np.linspace(-0.2, 0.2, 41)
    params = {
        "t_off_s": 3e-10, "input_pole_hz": 25e6,
        "node_c_f": {"n1p": 2.5e-12, "n2p": 0.6e-12, "n3p": 0.62e-12},
        "rotating_c_f": [210e-15, 212e-15, 214e-15, 216e-15, 218e-15, 220e-15],
        "gm": {"vid_v": vid_axis.tolist(), "vd_v": vd_axis.tolist(), "i_a": table.tolist()},
        "switch": {"v_v": [-0.1, 0, 0.1, 0.2], "ron_ohm": [300, 400, 900, 1900]},
        "follower": {"vin_v": vin.tolist(), "vout_v": (0.95 * vin).tolist()},
    }
    figures = model_bench.block_figures(params)
    assert figures["gm_us"] == pytest.approx(70)
    assert figures["gout_us"] == pytest.approx(7)
    assert figures["c1_pf"] == pytest.approx(2.5)
    assert figures["cr_ff"] == pytest.approx(215)
    assert figures["ron_top_ohm"] == pytest.approx(1100)
    assert figures["follower_gain"] == pytest.approx(0.95)


# ---- agreement --------------------------------------------------------------------------

def test_error_both_ways():
    assert agree_bench.error_pct(5.1, 5.0) == pytest.approx(2.0)
    assert agree_bench.error_pct(4.9, 5.0) == pytest.approx(-2.0)
    assert agree_bench.error_pct(5.0, 2.5) == pytest.approx(100.0)
    with pytest.raises(BenchError):
        agree_bench.error_pct(5.0, 0.0)
    with pytest.raises(BenchError):
        agree_bench.error_pct(math.nan, 5.0)


def test_top_level():
    text = ('.include bias.spice\n.include core.spice\n.include ../build/seq.spice\n'
            '.subckt bierot vdd vss\nXCORE vdd vss bierot_core\n.ends bierot\n')
    top = agree_bench.top_level(text, "/abs/build/seq.spice")
    assert "core.spice" not in top and "bias.spice" not in top
    assert '.include "/abs/build/seq.spice"' in top
    assert "XCORE vdd vss bierot_core" in top
    with pytest.raises(BenchError):
        agree_bench.top_level(".include core.spice\n", "/abs/build/seq.spice")
