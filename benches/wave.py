"""Shared helpers of the post scripts: read an ngspice wrdata file, average
over a window, take a single-bin DFT, print figures.

The decks write `wrdata NAME.dat v(inp) v(inn) v(outp) v(outn) ...` with
`set wr_singlescale` and `set wr_vecnames`: one header line of names, then
whitespace-separated rows at ngspice's own (non-uniform) time steps. Between
two rows the waveform is taken as the straight line ngspice drew.

Every fault raises PostError; run() turns it into a message on stderr, a
non-zero exit and no figure at all.
"""

import math
import os
import re
import sys

import numpy as np

# The outputs carry the 160 MHz rotation staircase (6.25 ns) and a 40 MHz
# disturbance from the ADC sampler (25 ns): 25 ns is a whole number of both,
# so every mean and every DFT window spans a whole number of 25 ns.
CLOCK_PERIOD = 6.25e-9
SAMPLER_PERIOD = 25e-9
AVG_PERIOD = 25e-9

# A drawn core's capacitors and switches are not all alike, so its outputs also
# carry the ring's own pattern, which repeats after two laps of six positions
# (12 clock periods, 75 ns): tones at 13.3 MHz and 26.7 MHz. A DFT window at a
# frequency near those spans a whole number of laps as well.
LAP_PERIOD = 12 * CLOCK_PERIOD

# A window edge may lie this far outside the data (float rounding of the
# times ngspice prints with 9 significant digits), no farther.
T_SLACK = 1e-12

# A window is a whole number of periods when it is within this many cycles of
# an integer.
CYCLE_TOL = 1e-6

# Uniform resampling step of the single-bin DFT: the data are straight lines
# between ngspice's points, so 10 ps resolves their corners finely enough for
# harmonics 100 dB down at 1 MHz and a 30 MHz tone alike.
DFT_STEP = 10e-12

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NONFINITE = {"nan", "inf", "infinity"}


class PostError(Exception):
    """A fault in the data or the arguments: the figures cannot be made."""


def data_path(name):
    """A data file named on the command line: relative names are in the
    run folder $SIGNOFF_DIR where the deck wrote them, else in the current
    folder."""
    if os.path.isabs(name):
        return name
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        return os.path.abspath(name)
    if not os.path.isdir(folder):
        raise PostError(f"SIGNOFF_DIR={folder} is not a folder")
    return os.path.join(folder, name)


def _key(name):
    """Column names compare without case, and v(x) also answers to x."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _number(token, where):
    if _NUMBER.fullmatch(token):
        return float(token)
    if token.lower().lstrip("+-") in _NONFINITE:
        raise PostError(f"{where}: non-finite value '{token}'")
    raise PostError(f"{where}: non-numeric value '{token}'")


class Wave:
    """One wrdata file: time t (strictly increasing) and its columns."""

    def __init__(self, path, t, columns):
        self.path = path
        self.t = t
        self._columns = columns  # key -> (header name, values)

    def names(self):
        return [name for name, _ in self._columns.values()]

    def __getitem__(self, name):
        key = _key(name)
        if key not in self._columns:
            raise PostError(f"{self.path}: no column {name} "
                            f"(has {' '.join(self.names())})")
        return self._columns[key][1]

    def diff(self, plus, minus):
        """A differential signal, plus minus minus."""
        return self[plus] - self[minus]


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and
    wr_vecnames. Rows sharing a printed time (steps below the printed
    resolution) keep the last; a time that goes back is a fault."""
    if not os.path.isfile(path):
        raise PostError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as f:
        lines = [(n, line.split()) for n, line in enumerate(f, 1)]
    lines = [(n, fields) for n, fields in lines if fields]
    if not lines:
        raise PostError(f"{path}: empty file")
    header = lines[0][1]
    if _key(header[0]) != "time":
        raise PostError(f"{path}: first line is not a header starting with "
                        f"'time' (wr_vecnames and wr_singlescale set?)")
    keys = [_key(h) for h in header]
    if len(set(keys)) != len(keys):
        raise PostError(f"{path}: repeated column names in the header "
                        f"({' '.join(header)}); is wr_singlescale set?")
    rows = []
    for n, fields in lines[1:]:
        if len(fields) != len(header):
            raise PostError(f"{path}:{n}: {len(fields)} fields, header has "
                            f"{len(header)}")
        rows.append([_number(tok, f"{path}:{n}") for tok in fields])
    if len(rows) < 2:
        raise PostError(f"{path}: fewer than two data rows")
    data = np.array(rows, dtype=float)
    t = data[:, 0]
    step = np.diff(t)
    if np.any(step < 0):
        n = lines[1 + int(np.argmax(step < 0)) + 1][0]
        raise PostError(f"{path}:{n}: time goes back")
    keep = np.append(step > 0, True)  # of equal times, the last row
    data = data[keep]
    columns = {k: (h, data[:, i]) for i, (k, h) in
               enumerate(zip(keys, header)) if i > 0}
    return Wave(path, data[:, 0], columns)


def check_window(t, t0, t1, what):
    """A window [t0, t1] that lies inside the data."""
    if not (math.isfinite(t0) and math.isfinite(t1)):
        raise PostError(f"{what} window [{t0}, {t1}] is not finite")
    if not t1 > t0:
        raise PostError(f"{what} window [{t0:.6g}, {t1:.6g}] is empty")
    if t0 < t[0] - T_SLACK or t1 > t[-1] + T_SLACK:
        raise PostError(f"{what} window [{t0:.6g}, {t1:.6g}] s lies outside "
                        f"the data [{t[0]:.6g}, {t[-1]:.6g}] s")


def check_whole(t0, t1, period, what, of="periods"):
    """A window [t0, t1] that spans a whole number (at least one) of the
    period; returns that number."""
    cycles = (t1 - t0) / period
    n = round(cycles)
    if n < 1 or abs(cycles - n) > CYCLE_TOL:
        raise PostError(f"{what} window [{t0:.6g}, {t1:.6g}] s spans "
                        f"{cycles:.6g} {of} of {period:.6g} s, not a whole "
                        f"number")
    return n


def check_resolution(t, t0, t1, step_max, what):
    """ngspice's largest step inside [t0, t1] must resolve the signal."""
    inside = t[(t >= t0) & (t <= t1)]
    if len(inside) < 2:
        raise PostError(f"{what}: no data point inside [{t0:.6g}, {t1:.6g}]")
    largest = float(np.max(np.diff(inside)))
    if largest > step_max:
        raise PostError(f"{what}: time step {largest:.3g} s in the data, "
                        f"over the {step_max:.3g} s the signal needs "
                        f"(lower the deck's tstep)")


def piece(t, x, t0, t1):
    """The data of [t0, t1] with the window's edges as points of their own
    (linear interpolation), so that sums over it cover the window exactly."""
    inside = (t > t0) & (t < t1)
    ends = np.interp([t0, t1], t, x)
    return (np.concatenate(([t0], t[inside], [t1])),
            np.concatenate(([ends[0]], x[inside], [ends[1]])))


def mean(t, x, t0, t1, what="mean"):
    """Time average of x over [t0, t1] (the exact integral of the straight
    lines between ngspice's points, over the window's length)."""
    check_window(t, t0, t1, what)
    tt, xx = piece(t, x, t0, t1)
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (t1 - t0))


def drift(t, x, t0, t1, what="drift"):
    """Largest minus smallest of the means over the 25 ns pieces of
    [t0, t1]: how far x still moves once the staircase and the sampler's
    disturbance are averaged away."""
    n = check_whole(t0, t1, AVG_PERIOD, what, of="averaging periods")
    edges = t0 + (t1 - t0) * np.arange(n + 1) / n
    means = [mean(t, x, a, b, what) for a, b in zip(edges[:-1], edges[1:])]
    return max(means) - min(means)


def tone(t, x, t0, t1, freq, what="tone"):
    """Complex amplitude of x at freq over the coherent window [t0, t1]:
    a single-bin DFT of x resampled uniformly, phase relative to t0.
    x = A cos(2 pi freq (t - t0) + phi) gives A exp(j phi)."""
    if not (math.isfinite(freq) and freq > 0):
        raise PostError(f"{what}: frequency {freq} is not positive")
    check_window(t, t0, t1, what)
    check_whole(t0, t1, 1.0 / freq, what, of="periods of the tone")
    n = max(4096, math.ceil((t1 - t0) / DFT_STEP))
    tn = t0 + (t1 - t0) * np.arange(n) / n
    xn = np.interp(tn, t, x)
    phase = np.exp(-2j * np.pi * freq * (tn - t0))
    return complex(2.0 / n * np.dot(xn, phase))


def db(ratio):
    """20 log10 |ratio|; zero or non-finite is a fault."""
    mag = abs(ratio)
    if not (math.isfinite(mag) and mag > 0):
        raise PostError(f"cannot take dB of {ratio}")
    return 20.0 * math.log10(mag)


def emit(figures, out=None):
    """Print figures as `name = number`, all or none."""
    out = sys.stdout if out is None else out
    for name, value in figures.items():
        if not math.isfinite(value):
            raise PostError(f"figure {name} = {value} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)


def run(analyse, argv=None):
    """Main of a post script: analyse(argv) returns the figures; a fault
    prints a message on stderr and exits 1 with no figure printed."""
    prog = os.path.basename(sys.argv[0])
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise",
                         under="ignore"):
            figures = analyse(sys.argv[1:] if argv is None else argv)
        emit(figures)
    except (PostError, FloatingPointError, ZeroDivisionError) as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        sys.exit(1)
