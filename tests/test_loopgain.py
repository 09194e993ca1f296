"""Loop gain by two injections (benches/loopgain.ctl), on a loop of known gain

tests/cases/loopgain/known_loop.sp: two transconductors around a break whose
load side draws current, so the voltage injection alone misreads the loop.
Closed form: T = gm1 gm2 (Za || Zb) Zc with Zx = Rx / (1 + s Rx Cx).
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # shared cores
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "loopgain" / "known_loop.sp"
SCRIPT = ROOT / "benches" / "loopgain.ctl"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
BASE = dict(gm1=0.2e-3, gm2=0.2e-3, ra=100e3, ca=100e-12, rb=20e3, cb=2e-12,
            rc=50e3, cc=0.5e-12)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None,
                                reason="ngspice is not installed")


# ---- closed form ----------------------------------------------------------------

def closed_form(f, p, injection="both"):
    """T of the loop; with injection="voltage", what the voltage injection
    alone reads: Tv = gm1 gm2 Za Zc + Za / Zb."""
    s = 2j * np.pi * np.asarray(f)
    za = p["ra"] / (1 + s * p["ra"] * p["ca"])
    zb = p["rb"] / (1 + s * p["rb"] * p["cb"])
    zc = p["rc"] / (1 + s * p["rc"] * p["cc"])
    if injection == "voltage":
        return p["gm1"] * p["gm2"] * za * zc + za / zb
    return p["gm1"] * p["gm2"] * za * zb / (za + zb) * zc


def margins(p, injection="both"):
    """Unity-gain frequency and phase margin of the closed form, on a fine grid."""
    f = np.logspace(2, 9, 200001)
    t = closed_form(f, p, injection)
    k = np.nonzero(np.abs(t) < 1)[0][0]
    fu = np.interp(0.0, -np.log(np.abs(t[k - 1:k + 1])), f[k - 1:k + 1])
    phase = np.degrees(np.unwrap(np.angle(closed_form([1e2, fu], p, injection))))
    return fu, 180 + phase[-1]


# ---- running the deck -------------------------------------------------------------

def run(tmp_path, edit=lambda text: text, **params):
    p = dict(BASE, **params)
    text = CASE.read_text().replace("benches/loopgain.ctl", str(SCRIPT))
    line = ".param " + " ".join(f"{k}={v:g}" for k, v in p.items())
    text = re.sub(r"^\.param .*$", line, text, count=1, flags=re.M)
    deck = tmp_path / "deck.sp"
    deck.write_text(edit(text))
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    print(proc.stdout[-2000:])
    figures = {k: float(v) for k, v in FIGURE.findall(proc.stdout)}
    data = tmp_path / "loopgain.dat"
    return proc, figures, (np.loadtxt(data) if data.exists() else None), p


# ---- known answers ------------------------------------------------------------------

@pytest.mark.parametrize("gm1", [0.2e-3, 0.4e-3])
def test_loop_gain_matches_closed_form(tmp_path, gm1):
    print(f"known loop, gm1 = {gm1:g} S")
    proc, figures, data, p = run(tmp_path, gm1=gm1)
    assert proc.returncode == 0
    t = data[:, 1] + 1j * data[:, 2]
    assert np.allclose(t, closed_form(data[:, 0], p), rtol=1e-4, atol=0)
    fu, pm = margins(p)
    assert figures["t_dc_db"] == pytest.approx(20 * np.log10(abs(closed_form([1e2], p)[0])), abs=0.01)
    assert figures["fu_mhz"] == pytest.approx(fu / 1e6, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.3)


def test_doubling_the_gain_moves_the_figures(tmp_path):
    print("known loop: gm1 doubled must raise T by 6.02 dB and lower the margin")
    (tmp_path / "low").mkdir()
    (tmp_path / "high").mkdir()
    _, low, _, _ = run(tmp_path / "low")
    _, high, _, _ = run(tmp_path / "high", gm1=0.4e-3)
    assert high["t_dc_db"] - low["t_dc_db"] == pytest.approx(6.02, abs=0.01)
    assert high["fu_mhz"] > 1.5 * low["fu_mhz"]
    assert high["pm_deg"] < low["pm_deg"] - 10


def test_load_is_kept(tmp_path):
    print("known loop: the figures are the loaded loop's, not the voltage injection's")
    _, figures, data, p = run(tmp_path)
    t = data[:, 1] + 1j * data[:, 2]
    tv = closed_form(data[:, 0], p, "voltage")
    assert abs(t[0] / tv[0] - 1) > 0.5
    assert figures["t_dc_db"] == pytest.approx(20 * np.log10(abs(closed_form([1e2], p)[0])), abs=0.01)


# ---- inputs that must fail --------------------------------------------------------

def refused(proc, figures, message):
    assert proc.returncode != 0
    assert "pm_deg" not in figures and "fu_mhz" not in figures
    assert message in proc.stdout + proc.stderr


def test_swapped_sides_fail(tmp_path):
    print("drive and load named the wrong way round")
    def swap(text):
        text = text.replace("set lg_drive = a", "set lg_drive = TMP")
        text = text.replace("set lg_load = b", "set lg_load = a")
        return text.replace("set lg_drive = TMP", "set lg_drive = b")

    proc, figures, _, _ = run(tmp_path, edit=swap)
    refused(proc, figures, "is not the injected 1 V")


def test_missing_current_injection_fails(tmp_path):
    print("the current source left out")
    proc, figures, _, _ = run(tmp_path, edit=lambda t: re.sub(r"^Ilgi .*\n", "", t, flags=re.M))
    refused(proc, figures, "Ilgi is missing")


def test_positive_feedback_fails(tmp_path):
    print("G1 reversed: the loop as broken is positive feedback")
    proc, figures, _, _ = run(tmp_path, edit=lambda t: t.replace("G1 a 0 c 0", "G1 0 a c 0"))
    refused(proc, figures, "not negative feedback")


def test_loop_below_unity_fails(tmp_path):
    print("a loop that never reaches unity gain")
    proc, figures, _, _ = run(tmp_path, gm1=1e-6)
    refused(proc, figures, "no unity-gain crossing")
