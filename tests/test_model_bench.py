"""Model and agreement benches: their readers and figures."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import agree_bench  # noqa: E402
import model_bench  # noqa: E402
import paired_bench  # noqa: E402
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
    freqs = np.geomspace(1e4, 2e9, 1001)
    response = 70e-6 * resonance(freqs, 35e6, 2.0)
    params = {
        "t_off_s": 3e-10, "input_pole_hz": 25e6,
        "node_c_f": {"n1p": 2.5e-12, "n2p": 0.6e-12, "n3p": 0.62e-12},
        "rotating_c_f": [210e-15, 212e-15, 214e-15, 216e-15, 218e-15, 220e-15],
        "gm": {"vid_v": vid_axis.tolist(), "vd_v": vd_axis.tolist(), "i_a": table.tolist()},
        "gm_ac": {"f_hz": freqs.tolist(), "re_a_v": response.real.tolist(),
                  "im_a_v": response.imag.tolist()},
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
    exact = 20 * np.log10(abs(resonance(30e6, 35e6, 2.0)))
    assert figures["gm_30mhz_db"] == pytest.approx(exact, abs=0.02)
    assert figures["gm_peak_db"] == pytest.approx(20 * np.log10(2 / math.sqrt(1 - 1 / 16)), abs=0.02)
    assert figures["gm_peak_mhz"] == pytest.approx(35 * math.sqrt(1 - 1 / 8), rel=0.01)


def resonance(f, f0, q):
    """A second-order low-pass, 1 at DC, with a peak of about q near f0."""
    x = np.asarray(f) / f0
    return 1 / (1 - x**2 + 1j * x / q)


# ---- sweeps and tables over the rails ---------------------------------------------------

def test_sweep_limits_reach_past_both_rails():
    limits = model_bench.sweep_limits(0.3, 1.2, 0.01)
    assert limits == {"lowest": -0.6, "highest": 1.2}
    limits = model_bench.sweep_limits(0.287, 1.08, 0.005)
    assert limits["lowest"] == pytest.approx(-0.59) and limits["highest"] == pytest.approx(1.095)
    assert 0.287 + limits["lowest"] <= -0.3 and 0.287 + limits["highest"] >= 1.08 + 0.3


@pytest.mark.parametrize("vcm, vdd", [(0.0, 1.2), (1.3, 1.2), (-0.1, 1.2)])
def test_sweep_limits_need_a_common_mode_between_the_rails(vcm, vdd):
    with pytest.raises(BenchError):
        model_bench.sweep_limits(vcm, vdd, 0.01)


def test_switch_resistance_from_the_difference():
    v = np.array([-0.3, 0.0, 0.3, 0.6])
    junction = np.array([-5e-6, 0.0, 1e-9, 4e-6])
    conductance = np.array([1e-3, 5e-4, 1e-4, 0.0])
    ron = model_bench.switch_resistance(v, junction + conductance * 1e-3, v, junction)
    assert ron[:3] == pytest.approx([1e3, 2e3, 1e4])
    assert ron[3] == pytest.approx(1 / model_bench.LEAST_CONDUCTANCE)


def test_switch_resistance_faults():
    v = np.array([0.0, 0.1, 0.2])
    with pytest.raises(BenchError):
        model_bench.switch_resistance(v, np.array([1e-6, 1e-6, -1e-6]), v, np.zeros(3))
    with pytest.raises(BenchError):
        model_bench.switch_resistance(v, np.ones(3) * 1e-6, v + 0.01, np.zeros(3))
    with pytest.raises(BenchError):
        model_bench.switch_resistance(v, np.ones(3) * 1e-6, v[:2], np.zeros(2))


def test_gm_response_orientation():
    freq, response = model_bench.gm_response([1e4, 1e5, 1e6], [3e-6, 3e-6, 2e-6], [-1e-6, -1e-6, 0])
    assert response.tolist() == [2e-6, 2e-6, 1e-6]
    with pytest.raises(BenchError):
        model_bench.gm_response([1e5, 1e4, 1e6], [1, 1, 1], [0, 0, 0])
    with pytest.raises(BenchError):
        model_bench.gm_response([1e4, 1e5, 1e6], [1, 0, 1], [0, 0, 0])


# ---- paired bench ------------------------------------------------------------------------

def test_pair_names():
    assert paired_bench.pair_names("rejection_db:rejection_db") == ("rejection_db", "rejection_db")
    for text in ("rejection_db", "a:b:c", "a:", "a b:c"):
        with pytest.raises(Exception):
            paired_bench.pair_names(text)


def test_printed_reads_figures_and_skips_the_rest():
    text = "Circuit: x\npower_mw = 0.41\nsupply_mean = 4e-4 from= 8e-7\nnote = none\n gain_db = 5.9\n"
    assert paired_bench.printed(text, "log") == {"power_mw": 0.41, "gain_db": 5.9}
    with pytest.raises(BenchError):
        paired_bench.printed("a = 1\na = 2\n", "log")
    with pytest.raises(BenchError):
        paired_bench.printed("a = nan\n", "log")


def test_gaps_both_ways():
    pairs = [("hd3_dbc", "hd3_dbc")]
    low = paired_bench.gaps({"hd3_dbc": -63.7}, {"hd3_dbc": -69.2}, pairs)
    assert low["model_hd3_dbc"] == pytest.approx(-69.2)
    assert low["hd3_gap_signed_db"] == pytest.approx(-5.5)
    assert low["hd3_gap_db"] == pytest.approx(5.5)
    high = paired_bench.gaps({"hd3_dbc": -69.2}, {"hd3_dbc": -63.7}, pairs)
    assert high["hd3_gap_signed_db"] == pytest.approx(5.5)
    assert high["hd3_gap_db"] == pytest.approx(5.5)


def test_gaps_missing_figure_fails():
    with pytest.raises(BenchError):
        paired_bench.gaps({"gain_db": 5.0}, {"rejection_db": 44.0}, [("rejection_db", "rejection_db")])
    with pytest.raises(BenchError):
        paired_bench.gaps({"rejection_db": 42.0}, {"hd3_dbc": -60.0}, [("rejection_db", "rejection_db")])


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


def test_post_script_figures_and_failure(tmp_path):
    good = f"{sys.executable} -c \"print('rejection_db = 42.5'); print('passband_gain_db = 5.8')\""
    assert paired_bench.run_post(good, str(tmp_path)) == {"rejection_db": 42.5, "passband_gain_db": 5.8}
    assert (tmp_path / "paired_post.log").read_text().startswith("rejection_db = 42.5")
    bad = f"{sys.executable} -c \"import sys; print('rejection_db = 42.5'); sys.exit(1)\""
    with pytest.raises(BenchError):
        paired_bench.run_post(bad, str(tmp_path))


def test_paired_bench_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = paired_bench.main(["--deck", "benches/tone30.sp", "--post", "true", "--pair", "rejection_db:rejection_db"])
    assert code == 1
    assert "=" not in capsys.readouterr().out


def test_emit_prints_all_or_nothing(capsys):
    assert model_bench.emit({"a_db": 1.5, "b_db": -2.25}, "x") == 0
    assert capsys.readouterr().out == "a_db = 1.5\nb_db = -2.25\n"
    for bad in ({"a_db": 1.0, "b_db": float("nan")}, {"a_db": float("inf"), "b_db": 1.0}):
        assert model_bench.emit(bad, "x") == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert "error" in captured.err
