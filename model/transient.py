"""Large-signal solution phase by phase"""

import math

import numpy as np

SETTLE = 2e-6
SUBSTEPS = 8


class WindowError(ValueError):
    """No whole number of tone periods fits a whole number of laps."""


def window(ring, freq, most_periods=64):
    """Phases and tone periods of the shortest window whole in both the tone and the lap."""
    per_period = ring.fr / freq
    for periods in range(1, most_periods + 1):
        phases = per_period * periods
        whole = round(phases)
        if abs(phases - whole) < 1e-6 and whole % ring.positions == 0:
            return whole, periods
    raise WindowError(f"{freq:g} Hz: no window of up to {most_periods} periods is whole "
                      f"in both the tone and the {ring.positions}-phase lap")


def _derivative(ring, curves, c_p, c_n, omega, amplitude, t, state):
    """d/dt of (vf, v1p, v1n): the input pole and the current into each n1."""
    vf, v1p, v1n = state
    vid = amplitude * np.sin(omega * t)
    if ring.pole is None:
        dvf, vf = np.zeros_like(vid), vid
    else:
        dvf = 2 * np.pi * ring.pole * (vid - vf)
    current = curves.current(vf, v1p - v1n)
    return np.array([dvf, current / c_p, -current / c_n])


def _integrate(ring, curves, c_p, c_n, omega, amplitude, t0, duration, steps, state):
    """Classical Runge-Kutta over one stretch of the phase."""
    h = duration / steps
    for i in range(steps):
        t = t0 + i * h
        k1 = _derivative(ring, curves, c_p, c_n, omega, amplitude, t, state)
        k2 = _derivative(ring, curves, c_p, c_n, omega, amplitude, t + h / 2, state + h / 2 * k1)
        k3 = _derivative(ring, curves, c_p, c_n, omega, amplitude, t + h / 2, state + h / 2 * k2)
        k4 = _derivative(ring, curves, c_p, c_n, omega, amplitude, t + h, state + h * k3)
        state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return state


def run(ring, curves, amplitudes, freq, phases, substeps=SUBSTEPS, nodes=False):
    """Held differential output of every phase for vid = A sin(2 pi f t).

    Returns the hold start times t[k] = k T + t_off and y[k, a] for each
    amplitude A, starting from the operating point. With nodes, also the node
    voltages by position at the end of every phase, v[k, position, a]."""
    amplitude = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    size, side = ring.positions, ring.sides
    n1 = [0, side]
    period, t_on = ring.period, ring.period - ring.t_off
    node_c, rotating_c = np.array(ring.node_c), np.array(ring.rotating_c)
    omega = 2 * np.pi * freq
    gap_steps = max(1, math.ceil(substeps * ring.t_off / period)) if ring.t_off > 0 else 0

    v = np.zeros((size, len(amplitude)))
    u = np.zeros((size, len(amplitude)))
    vf = np.zeros(len(amplitude))
    held = np.zeros((phases, len(amplitude)))
    ends = np.zeros((phases, size, len(amplitude)))

    for k in range(phases):
        t0 = k * period
        arriving = (np.arange(size) - k) % size

        # integrate n1 alone through the gap
        if gap_steps:
            state = np.array([vf, v[0], v[side]])
            state = _integrate(ring, curves, node_c[0], node_c[side], omega, amplitude,
                               t0, ring.t_off, gap_steps, state)
            vf, v[0], v[side] = state

        # share through Ron at the shared voltage
        cn, cr, ua = node_c[:, None], rotating_c[arriving][:, None], u[arriving]
        shared = (cn * v + cr * ua) / (cn + cr)
        left = np.exp(-t_on * (cn + cr) / (curves.ron(shared) * cn * cr))
        difference = left * (v - ua)
        v = shared + cr / (cn + cr) * difference
        u[arriving] = shared - cn / (cn + cr) * difference

        # hold n3p minus n3n through the followers
        held[k] = curves.follower(v[side - 1]) - curves.follower(v[2 * side - 1])

        # integrate n1 with its capacitor attached
        c_p, c_n = node_c[0] + rotating_c[arriving[0]], node_c[side] + rotating_c[arriving[side]]
        state = np.array([vf, v[0], v[side]])
        state = _integrate(ring, curves, c_p, c_n, omega, amplitude,
                           t0 + ring.t_off, t_on, substeps, state)
        for j, new in zip(n1, state[1:]):
            u[arriving[j]] += new - v[j]
            v[j] = new
        vf = state[0]
        ends[k] = v

    times = np.arange(phases) * period + ring.t_off
    return (times, held, ends) if nodes else (times, held)


def harmonic(ring, times, held, freq):
    """Complex amplitude at freq of the held staircase over a whole window."""
    w = 2 * np.pi * freq
    t = ring.period
    shape = (1 - np.exp(-1j * w * t)) / (1j * w * t)
    return 2 / len(times) * np.exp(-1j * w * times) @ held * shape


def tone(ring, curves, amplitudes, freq, substeps=SUBSTEPS):
    """Fundamental and third harmonic of the settled output, per amplitude."""
    phases, _ = window(ring, freq)
    settle = math.ceil(SETTLE * ring.fr / ring.positions) * ring.positions
    times, held = run(ring, curves, amplitudes, freq, settle + phases, substeps)
    times, held = times[settle:], held[settle:]
    return harmonic(ring, times, held, freq), harmonic(ring, times, held, 3 * freq)


def hd3_dbc(ring, curves, amplitudes, freq, substeps=SUBSTEPS):
    """HD3 = |Y(3f)| / |Y(f)| in dBc, per amplitude."""
    first, third = tone(ring, curves, amplitudes, freq, substeps)
    return 20 * np.log10(np.abs(third) / np.abs(first))
