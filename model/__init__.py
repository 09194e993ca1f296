"""z-domain charge-balance model of bierot"""

import os

# One BLAS thread, set before numpy loads OpenBLAS: `python3 -m model` imports this
# package before __main__ runs, and benches run side by side on shared cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from . import linear, transient  # noqa: E402
from .params import Curves, Params, ParamsError, Ring, SmallSignal, load

__all__ = ["Curves", "Params", "ParamsError", "Ring", "SmallSignal", "load", "response",
           "aliasing", "figures", "hd3", "hd3_sweep"]

TONE = 1e6
AMPLITUDE = 0.1
REJECT_AT = 30e6


def response(params, freqs):
    """Complex response at each f (Hz) of the linearised filter, differential output per
    volt of differential input, taken as the output component at the input frequency
    with the output hold included (so exact up to and beyond fr)."""
    return linear.response(params.ring, params.small_signal(), freqs)


def aliasing(params, freqs, k, sign=1):
    """Complex output component at each f (Hz) for an input of one volt at k fr + sign f."""
    return linear.aliasing(params.ring, params.small_signal(), freqs, k, sign)


def hd3_sweep(params, amplitudes, freq=TONE):
    """HD3 in dBc of the held output for vid = A sin(2 pi freq t), for each amplitude A (V),
    from the large-signal solution with the full tables."""
    return transient.hd3_dbc(params.ring, params.curves(), amplitudes, freq)


def hd3(params, amplitude=AMPLITUDE, freq=TONE):
    """HD3 in dBc for one amplitude (V, differential peak): 0.1 V is 200 mVppd."""
    return float(hd3_sweep(params, [amplitude], freq)[0])


def figures(params, log=lambda message: None):
    """The model's figures: hd3_dbc (1 MHz, 200 mVppd), f3db_mhz, peaking_db,
    rejection_db (30 MHz against the passband) and gain_db (passband)."""
    log("model: linear response ...")
    result = linear.linear_figures(params.ring, params.small_signal(), REJECT_AT)
    log("model: HD3 ...")
    result["hd3_dbc"] = hd3(params)
    order = ("hd3_dbc", "f3db_mhz", "peaking_db", "rejection_db", "gain_db")
    return {name: float(np.real(result[name])) for name in order}
