#!/usr/bin/env python3
"""Model bench: block simulations, then the z-domain model."""

import argparse
import json
import math
import os
import re
import subprocess
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
FR_HZ = 160e6

# the top of the nodes' budgeted range above their common mode, where the
# switches' resistance is highest
NODE_TOP = 0.12

# The switch and follower tables reach a junction drop past each rail, so that a
# gross fault's swing reads as a figure, never as a node off its table.
PAST_RAIL = 0.3
SWITCH_STEP = 0.01
FOLLOWER_STEP = 0.005

# a switch that passes less than this is open for the model
LEAST_CONDUCTANCE = 1e-9

# the 1 mV that benches/model/ron.sp drops across the switch
RON_DROP = 1e-3

# Lines of an ngspice log that void its results
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such (command|vector)|undefined parameter|unable to open|"
                    r"can't find (model|subcircuit)|unknown subckt|measure .* failed", re.I | re.M)
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A simulation or its data can't give the model's parameters."""


def log(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


# ---- decks --------------------------------------------------------------------

def deck_text(body, header, netlist, params=None):
    """A deck from a body file: its title, the corner's header and netlist, then the rest."""
    lines = body.split("\n")
    title, rest = lines[0], lines[1:]
    if not title.strip():
        raise BenchError("deck body has no title line")
    top = [title, f'.include "{header}"', f'.include "{netlist}"']
    top += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    return "\n".join(top + rest)


def log_errors(text):
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.split("\n") if _ERROR.search(line)]


def echoed(text, names):
    """Figures echoed as `name = number`; each named one must be there, once, finite."""
    found = {}
    for line in text.split("\n"):
        match = _FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise BenchError(f"{match[1]} printed twice")
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{match[1]} = {match[2]} is not finite")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {' '.join(missing)}")
    return found


def simulate(name, folder, header, netlist, params=None):
    """Run benches/model/NAME.sp in folder; its log text."""
    with open(os.path.join(DECKS, f"{name}.sp"), encoding="ascii") as f:
        text = deck_text(f.read(), header, netlist, params)
    deck = os.path.join(folder, f"model_{name}.sp")
    with open(deck, "w", encoding="ascii") as f:
        f.write(text)
    log(f"ngspice {name}")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=1200)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"model_{name}.log"), "w", encoding="ascii", errors="replace") as f:
        f.write(output)
    errors = log_errors(output)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice {name} failed (exit {done.returncode}): {'; '.join(errors[:3])}")
    return output


# ---- data ---------------------------------------------------------------------

def read_table(path, columns):
    """An ngspice wrdata file (wr_vecnames, wr_singlescale): the named columns as arrays.
    A complex vector takes two columns, real then imaginary, and its name is printed
    over both."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as f:
        rows = [line.split() for line in f if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in rows[0]]
    try:
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError as err:
        raise BenchError(f"{path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path}: rows of unequal length or unlike the header's {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    result = {}
    for name in columns:
        key = name.lower()
        found = [i for i, one in enumerate(header) if one == key]
        if len(found) == 1:
            result[name] = data[:, found[0]]
        elif len(found) == 2 and found[1] == found[0] + 1:
            result[name] = data[:, found[0]] + 1j * data[:, found[1]]
        else:
            raise BenchError(f"{path}: column {name} found {len(found)} times")
    return result


def pole_hz(freq, gain):
    """-3 dB frequency of a response whose low-frequency value is its first point."""
    freq, magnitude = np.real(np.asarray(freq)), np.abs(np.asarray(gain))
    if np.any(np.diff(freq) <= 0):
        raise BenchError("pole: frequencies not increasing")
    ratio = magnitude / magnitude[0]
    below = np.nonzero(ratio < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("pole: the response never falls by 3 dB within the sweep")
    k = below[0]
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = ratio[k - 1], ratio[k]
    return math.exp(x0 + (1 / math.sqrt(2) - y0) * (x1 - x0) / (y1 - y0))


def gm_grid(vid, vd, i_p, i_n):
    """The transconductor's differential half-current I_d(vid, vd) = (i_p - i_n)/2 on
    the swept grid, rows over vid and columns over vd, less its value at the origin."""
    vid_axis, vd_axis = np.unique(np.round(vid, 9)), np.unique(np.round(vd, 9))
    if len(vid_axis) * len(vd_axis) != len(vid):
        raise BenchError(f"gm table: {len(vid)} points are not a {len(vid_axis)} x {len(vd_axis)} grid")
    if 0.0 not in vid_axis or 0.0 not in vd_axis:
        raise BenchError("gm table: the grid does not hold the origin")
    table = np.full((len(vid_axis), len(vd_axis)), np.nan)
    rows = np.searchsorted(vid_axis, np.round(vid, 9))
    cols = np.searchsorted(vd_axis, np.round(vd, 9))
    table[rows, cols] = (np.asarray(i_p) - np.asarray(i_n)) / 2
    if np.any(np.isnan(table)):
        raise BenchError("gm table: grid points missing")
    origin = table[np.searchsorted(vid_axis, 0.0), np.searchsorted(vd_axis, 0.0)]
    return vid_axis, vd_axis, table - origin


def sweep_limits(vcm, vdd, step):
    """Sweep ends about vcm, whole steps from 0, that reach PAST_RAIL beyond either rail."""
    if not 0 < vcm < vdd:
        raise BenchError(f"common mode {vcm} V is not between the rails (0, {vdd} V)")
    below = math.ceil(round((vcm + PAST_RAIL) / step, 6))
    above = math.ceil(round((vdd + PAST_RAIL - vcm) / step, 6))
    return {"lowest": round(-below * step, 9), "highest": round(above * step, 9)}


def switch_resistance(v, current, v_still, current_still):
    """Ron from the current through the switch with RON_DROP across it less the
    current with none; a switch that passes less than LEAST_CONDUCTANCE is taken
    as open at 1 / LEAST_CONDUCTANCE."""
    if len(v) != len(v_still) or np.any(np.abs(np.asarray(v) - np.asarray(v_still)) > 1e-9):
        raise BenchError("ron: the two sweeps are not at the same node voltages")
    conductance = (np.asarray(current) - np.asarray(current_still)) / RON_DROP
    if np.any(conductance < -LEAST_CONDUCTANCE):
        raise BenchError(f"ron: the switch conducts backwards ({conductance.min():.3g} S)")
    return 1 / np.maximum(conductance, LEAST_CONDUCTANCE)


def gm_response(freq, i_p, i_n):
    """Gm(f): the differential half-current into the held n1 nodes per volt of vid."""
    freq = np.real(np.asarray(freq))
    if np.any(np.diff(freq) <= 0):
        raise BenchError("gm against frequency: frequencies not increasing")
    response = (np.asarray(i_p) - np.asarray(i_n)) / 2
    if np.any(response == 0):
        raise BenchError("gm against frequency: no current at some frequency")
    return freq, response


def centred(x, y):
    """y less its value at x = 0, on a sweep that passes through 0."""
    x, y = np.asarray(x), np.asarray(y)
    if np.any(np.diff(x) <= 0):
        raise BenchError("sweep not increasing")
    k = int(np.argmin(np.abs(x)))
    if abs(x[k]) > 1e-9:
        raise BenchError("sweep does not pass through 0")
    return y - y[k]


# ---- the bench ----------------------------------------------------------------

def parameters(folder, header, netlist, corner):
    """The model's parameter set from this corner's block simulations, and the
    nodes' common mode."""
    output = simulate("op", folder, header, netlist)
    op = echoed(output, ["vcm_v", "vdd_v", "c1_f", "c2_f", "c3_f"] + [f"cr{c}_f" for c in range(6)])
    vcm = op["vcm_v"]

    pole = read_table(os.path.join(folder, "pole.dat"), ["frequency", "v(xgm.inpf)", "v(xgm.innf)"])
    input_pole = pole_hz(pole["frequency"], pole["v(xgm.inpf)"] - pole["v(xgm.innf)"])

    gm = read_table(os.path.join(folder, "gm.dat"), ["v(vid)", "v(vd)", "i(vap)", "i(van)"])
    vid, vd, current = gm_grid(gm["v(vid)"], gm["v(vd)"], gm["i(vap)"], gm["i(van)"])
    ac = read_table(os.path.join(folder, "gmac.dat"), ["frequency", "i(vap)", "i(van)"])
    ac_f, ac_gm = gm_response(ac["frequency"], ac["i(vap)"], ac["i(van)"])

    limits = sweep_limits(vcm, op["vdd_v"], SWITCH_STEP)
    output = simulate("ron", folder, header, netlist, {"vcm": vcm} | limits)
    ron = read_table(os.path.join(folder, "ron.dat"), ["v(dev)", "i(vnode)"])
    still = read_table(os.path.join(folder, "ron0.dat"), ["v(dev)", "i(vnode)"])
    resistance = switch_resistance(ron["v(dev)"], ron["i(vnode)"], still["v(dev)"], still["i(vnode)"])

    limits = sweep_limits(vcm, op["vdd_v"], FOLLOWER_STEP)
    output = simulate("follower", folder, header, netlist, {"vcm": vcm} | limits)
    follower = read_table(os.path.join(folder, "follower.dat"), ["v(dev)", "v(outp)"])

    output = simulate("phases", folder, header, netlist, {"vcm": vcm})
    gap = echoed(output, ["gap_s"])["gap_s"]
    if not 0 < gap < 1e-9:
        raise BenchError(f"phases: open gap {gap} s is out of range")

    capacitance = {"c1": op["c1_f"], "c2": op["c2_f"], "c3": op["c3_f"]}
    return vcm, {
        "corner": corner,
        "fr_hz": FR_HZ,
        "t_off_s": gap,
        "node_c_f": {f"{node}{side}": capacitance[f"c{node[1]}"] for side in "pn" for node in ("n1", "n2", "n3")},
        "rotating_c_f": [op[f"cr{c}_f"] for c in range(6)],
        "input_pole_hz": input_pole,
        "gm": {"vid_v": vid.tolist(), "vd_v": vd.tolist(), "i_a": current.tolist()},
        "gm_ac": {"f_hz": ac_f.tolist(), "re_a_v": np.real(ac_gm).tolist(),
                  "im_a_v": np.imag(ac_gm).tolist()},
        "switch": {"v_v": ron["v(dev)"].tolist(), "ron_ohm": resistance.tolist()},
        "follower": {"vin_v": follower["v(dev)"].tolist(),
                     "vout_v": centred(follower["v(dev)"], follower["v(outp)"]).tolist()},
    }


def environment():
    """The run folder, header, netlist and corner that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ.get("SIGNOFF_CORNER", ""))
    except KeyError as err:
        raise BenchError(f"{err.args[0]} is not set (run under signoff)") from None


def save(folder, params):
    """Write params.json in the run folder; its path."""
    path = os.path.join(folder, "params.json")
    with open(path, "w", encoding="ascii") as f:
        json.dump(params, f, indent=1)
    log(f"parameters in {path}")
    return path


def block_figures(params):
    """The parameters a designer reads beside the model's figures."""
    vid, vd, current = np.array(params["gm"]["vid_v"]), np.array(params["gm"]["vd_v"]), np.array(params["gm"]["i_a"])
    i0, j0 = int(np.argmin(np.abs(vid))), int(np.argmin(np.abs(vd)))
    gm = (current[i0 + 1, j0] - current[i0 - 1, j0]) / (vid[i0 + 1] - vid[i0 - 1])
    gout = -2 * (current[i0, j0 + 1] - current[i0, j0 - 1]) / (vd[j0 + 1] - vd[j0 - 1])
    vin, vout = np.array(params["follower"]["vin_v"]), np.array(params["follower"]["vout_v"])
    k = int(np.argmin(np.abs(vin)))
    nodes = params["node_c_f"]
    ac_f = np.array(params["gm_ac"]["f_hz"])
    ac = np.array(params["gm_ac"]["re_a_v"]) + 1j * np.array(params["gm_ac"]["im_a_v"])
    shape = 20 * np.log10(np.abs(ac / ac[0]))
    below = ac_f <= 100e6
    return {
        "gm_us": gm * 1e6,
        "gout_us": gout * 1e6,
        "c1_pf": nodes["n1p"] * 1e12,
        "c2_pf": nodes["n2p"] * 1e12,
        "c3_pf": nodes["n3p"] * 1e12,
        "cr_ff": 1e15 * float(np.mean(params["rotating_c_f"])),
        "input_pole_mhz": params["input_pole_hz"] / 1e6,
        "gm_30mhz_db": float(np.interp(np.log(30e6), np.log(ac_f), shape)),
        "gm_peak_db": float(shape[below].max()),
        "gm_peak_mhz": float(ac_f[below][np.argmax(shape[below])] / 1e6),
        "ron_top_ohm": float(np.interp(NODE_TOP, params["switch"]["v_v"], params["switch"]["ron_ohm"])),
        "follower_gain": (vout[k + 1] - vout[k - 1]) / (vin[k + 1] - vin[k - 1]),
        "gap_ns": params["t_off_s"] * 1e9,
    }


def emit(figures, prog):
    """Print figures as `name = number`, all or none; the exit code."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{prog}: error: {name} = {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-only", action="store_true", help="write params.json, run no model")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, corner = environment()
        vcm, params = parameters(folder, header, netlist, corner)
        path = save(folder, params)
        figures = {"vcm_v": vcm} | block_figures(params)
        if not args.params_only:
            sys.path.insert(0, ROOT)
            import model
            log("model figures")
            figures |= model.figures(model.load(path))
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as err:
        print(f"model_bench: error: {err}", file=sys.stderr)
        return 1
    return emit(figures, "model_bench")


if __name__ == "__main__":
    sys.exit(main())
