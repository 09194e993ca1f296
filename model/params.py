"""Filter parameters from the model bench"""

import json
import math
from dataclasses import dataclass

import numpy as np

from .curves import Curve, PositiveCurve, Surface, Transfer

NODES = ("n1p", "n2p", "n3p", "n1n", "n2n", "n3n")
KEYS = {"corner", "fr_hz", "t_off_s", "node_c_f", "rotating_c_f", "input_pole_hz",
        "gm", "gm_ac", "switch", "follower"}

# Gm(f) is normalised to its first point, which must lie well inside the passband
GM_AC_FIRST_MOST = 1e6


class ParamsError(ValueError):
    """A parameter file that is missing, garbled or out of range."""


@dataclass(frozen=True)
class Ring:
    """The rotation: N nodes a side at positions n1p..nNp, n1n..nNn, 2N capacitors.

    Capacitor c sits at position (k + c) mod 2N in phase k. Every switch is open
    for t_off at the start of a phase. pole is the input pole in Hz, or None.
    """
    fr: float
    t_off: float
    node_c: tuple
    rotating_c: tuple
    pole: float | None = None

    @property
    def sides(self):
        return len(self.node_c) // 2

    @property
    def positions(self):
        return len(self.node_c)

    @property
    def period(self):
        return 1.0 / self.fr


@dataclass(frozen=True)
class SmallSignal:
    """The tables linearised at the operating point (per side; ron 0 is an ideal switch).

    transfer is Gm(f) / Gm(0) as a function of f in Hz, or None for the ring's input
    pole in front of a flat Gm."""
    gm: float
    gout: float
    follower_gain: float = 1.0
    ron: float = 0.0
    transfer: object = None


@dataclass(frozen=True)
class Curves:
    """Large-signal curves: current(vf, vd) is the differential half-current into n1p,
    follower(v) the output deviation of one side, ron(v) one switch."""
    current: object
    follower: object
    ron: object


@dataclass(frozen=True)
class Params:
    """One corner's parameter file, checked."""
    corner: str
    ring: Ring
    gm_vid: np.ndarray
    gm_vd: np.ndarray
    gm_i: np.ndarray
    gm_ac_f: np.ndarray
    gm_ac: np.ndarray
    switch_v: np.ndarray
    switch_ron: np.ndarray
    follower_vin: np.ndarray
    follower_vout: np.ndarray

    def curves(self):
        """Spline curves through the tables."""
        current = Surface(self.gm_vid, self.gm_vd, self.gm_i, ("gm input vid", "gm node vd"))
        follower = Curve(self.follower_vin, self.follower_vout, "follower input")
        ron = PositiveCurve(self.switch_v, self.switch_ron, "switch node voltage")
        return Curves(current, follower, ron)

    def small_signal(self):
        """Gm = dI/dvid, gout = -2 dI/dvd, F'(0) and Ron(0), all at the origin, and
        Gm's measured shape against frequency."""
        curves = self.curves()
        return SmallSignal(gm=curves.current.slope_x(0.0, 0.0),
                           gout=-2.0 * curves.current.slope_y(0.0, 0.0),
                           follower_gain=float(curves.follower.slope(0.0)),
                           ron=float(curves.ron(0.0)),
                           transfer=Transfer(self.gm_ac_f, self.gm_ac, "gm against frequency"))


# ---- checks ---------------------------------------------------------------------

def _number(value, name, positive=False, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError(f"{name}: not finite ({value})")
    if positive and not (value > 0 or (allow_zero and value == 0)):
        raise ParamsError(f"{name}: must be positive, got {value:g}")
    return value


def _vector(value, name, length=None, positive=False, grid=False):
    if not isinstance(value, list):
        raise ParamsError(f"{name}: expected a list, got {type(value).__name__}")
    numbers = np.array([_number(v, f"{name}[{i}]", positive) for i, v in enumerate(value)])
    if length is not None and len(numbers) != length:
        raise ParamsError(f"{name}: expected {length} values, got {len(numbers)}")
    if grid:
        if len(numbers) < 4:
            raise ParamsError(f"{name}: a grid needs at least 4 points, got {len(numbers)}")
        if np.any(np.diff(numbers) <= 0):
            raise ParamsError(f"{name}: grid is not strictly ascending")
        if not numbers[0] < 0 < numbers[-1]:
            raise ParamsError(f"{name}: grid must span the operating point (0 V)")
    return numbers


def _section(data, key, fields):
    section = data.get(key)
    if not isinstance(section, dict):
        raise ParamsError(f"{key}: missing or not an object")
    for field in fields:
        if field not in section:
            raise ParamsError(f"{key}.{field}: missing")
    extra = set(section) - set(fields)
    if extra:
        raise ParamsError(f"{key}: unknown fields {sorted(extra)}")
    return section


def check(data):
    """Params from the parsed JSON object, or ParamsError naming the first fault."""
    if not isinstance(data, dict):
        raise ParamsError("top level: expected a JSON object")
    missing = KEYS - set(data)
    if missing:
        raise ParamsError(f"missing keys {sorted(missing)}")
    extra = set(data) - KEYS
    if extra:
        raise ParamsError(f"unknown keys {sorted(extra)}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ParamsError("corner: expected a name")

    # check timing
    fr = _number(data["fr_hz"], "fr_hz", positive=True)
    t_off = _number(data["t_off_s"], "t_off_s", positive=True, allow_zero=True)
    if t_off >= 0.5 / fr:
        raise ParamsError(f"t_off_s: {t_off:g} s leaves no on time in a {1 / fr:g} s phase")

    # check capacitances
    nodes = _section(data, "node_c_f", NODES)
    node_c = tuple(_number(nodes[n], f"node_c_f.{n}", positive=True) for n in NODES)
    rotating_c = tuple(_vector(data["rotating_c_f"], "rotating_c_f", len(NODES), positive=True))
    pole = _number(data["input_pole_hz"], "input_pole_hz", positive=True)

    # check the transconductor table
    gm = _section(data, "gm", ("vid_v", "vd_v", "i_a"))
    vid = _vector(gm["vid_v"], "gm.vid_v", grid=True)
    vd = _vector(gm["vd_v"], "gm.vd_v", grid=True)
    if not isinstance(gm["i_a"], list):
        raise ParamsError("gm.i_a: expected a list of rows")
    if len(gm["i_a"]) != len(vid):
        raise ParamsError(f"gm.i_a: expected {len(vid)} rows (one per vid_v), got {len(gm['i_a'])}")
    current = np.array([_vector(row, f"gm.i_a[{i}]", len(vd)) for i, row in enumerate(gm["i_a"])])

    # check Gm against frequency
    gm_ac = _section(data, "gm_ac", ("f_hz", "re_a_v", "im_a_v"))
    ac_f = _vector(gm_ac["f_hz"], "gm_ac.f_hz", positive=True)
    if len(ac_f) < 4 or np.any(np.diff(ac_f) <= 0):
        raise ParamsError("gm_ac.f_hz: needs at least 4 strictly ascending frequencies")
    if ac_f[0] > GM_AC_FIRST_MOST:
        raise ParamsError(f"gm_ac.f_hz: starts at {ac_f[0]:g} Hz, above {GM_AC_FIRST_MOST:g} Hz")
    if ac_f[-1] < fr:
        raise ParamsError(f"gm_ac.f_hz: ends at {ac_f[-1]:g} Hz, under the rotation rate")
    ac = (_vector(gm_ac["re_a_v"], "gm_ac.re_a_v", len(ac_f))
          + 1j * _vector(gm_ac["im_a_v"], "gm_ac.im_a_v", len(ac_f)))
    if np.any(ac == 0):
        raise ParamsError("gm_ac: the response passes through zero")
    if ac[0].real <= 0 or abs(ac[0].imag) > 0.1 * ac[0].real:
        raise ParamsError(f"gm_ac: the first point {ac[0]:.4g} A/V is not a positive, "
                          "nearly real Gm")

    # check switch and follower tables
    switch = _section(data, "switch", ("v_v", "ron_ohm"))
    switch_v = _vector(switch["v_v"], "switch.v_v", grid=True)
    ron = _vector(switch["ron_ohm"], "switch.ron_ohm", len(switch_v), positive=True)
    follower = _section(data, "follower", ("vin_v", "vout_v"))
    vin = _vector(follower["vin_v"], "follower.vin_v", grid=True)
    vout = _vector(follower["vout_v"], "follower.vout_v", len(vin))

    ring = Ring(fr=fr, t_off=t_off, node_c=node_c, rotating_c=rotating_c, pole=pole)
    return Params(corner=data["corner"], ring=ring, gm_vid=vid, gm_vd=vd, gm_i=current,
                  gm_ac_f=ac_f, gm_ac=ac, switch_v=switch_v, switch_ron=ron, follower_vin=vin, follower_vout=vout)


def load(path):
    """Params from a parameter file; ParamsError on anything missing or garbled."""
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle, parse_constant=_reject_constant)
    except OSError as error:
        raise ParamsError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: not valid JSON ({error})") from error
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from error
    try:
        return check(data)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from error


def _reject_constant(name):
    raise ParamsError(f"{name} is not a number")
