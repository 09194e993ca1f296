"""Linear periodic response of the rotation"""

import numpy as np

SCAN_POINTS = 240


def expm(a):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.abs(a).sum(axis=1).max()
    squarings = int(max(0, np.ceil(np.log2(norm)) + 1)) if norm > 0 else 0
    a = a / 2.0**squarings
    term = np.eye(len(a), dtype=complex)
    total = term.copy()
    for n in range(1, 18):
        term = term @ a / n
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def input_phasor(ring, w):
    """vf / vid through the input pole."""
    if ring.pole is None:
        return 1.0
    return 1.0 / (1.0 + 1j * w / (2 * np.pi * ring.pole))


def drive(ring, small, w):
    """Current into n1p per volt of vid: the measured Gm(f) where there is one,
    else the input pole in front of a flat Gm."""
    if small.transfer is not None:
        return small.gm * small.transfer(w / (2 * np.pi))
    return small.gm * input_phasor(ring, w)


def hold(ring, w):
    """Spectrum of one held phase, [t_off, T + t_off], against its value."""
    if w == 0:
        return 1.0
    t = ring.period
    return np.exp(-1j * w * ring.t_off) * (1 - np.exp(-1j * w * t)) / (1j * w * t)


def n1_segment(c_p, c_n, small, w, duration):
    """v(end) = phi v(0) + gamma over one stretch of

        c_p dv1p/dt =  i - gout/2 (v1p - v1n)
        c_n dv1n/dt = -i + gout/2 (v1p - v1n),   i = exp(j w t),

    from the exponential of the system with its input appended as a state."""
    g = small.gout / 2
    system = np.zeros((3, 3), dtype=complex)
    system[0, :2] = [-g / c_p, g / c_p]
    system[1, :2] = [g / c_n, -g / c_n]
    system[:2, 2] = [1 / c_p, -1 / c_n]
    system[2, 2] = 1j * w
    e = expm(system * duration)
    return e[:2, :2], e[:2, 2]


def unsettled(small, t_on, cn, cr):
    """Fraction of the node-capacitor difference left at the end of the on time."""
    if small.ron == 0:
        return 0.0
    return np.exp(-t_on * (cn + cr) / (small.ron * cn * cr))


def phase_map(ring, small, k, w):
    """Phase k on the state x = [node voltages by position, capacitor voltages]:
    x(end) = phi x + gamma, and the held output y = out . x + out0."""
    size, side = ring.positions, ring.sides
    n1 = [0, side]
    arriving = [(j - k) % size for j in range(size)]
    current = drive(ring, small, w)
    t_on = ring.period - ring.t_off

    # integrate n1 alone through the gap
    gap = np.eye(2 * size, dtype=complex)
    gap_in = np.zeros(2 * size, dtype=complex)
    phi, gamma = n1_segment(ring.node_c[0], ring.node_c[side], small, w, ring.t_off)
    gap[np.ix_(n1, n1)] = phi
    gap_in[n1] = gamma * current

    # share each node with its arriving capacitor
    share = np.eye(2 * size)
    for j, c in enumerate(arriving):
        cn, cr = ring.node_c[j], ring.rotating_c[c]
        moved = 1 - unsettled(small, t_on, cn, cr)
        share[j, j] -= moved * cr / (cn + cr)
        share[j, size + c] += moved * cr / (cn + cr)
        share[size + c, size + c] -= moved * cn / (cn + cr)
        share[size + c, j] += moved * cn / (cn + cr)

    # integrate n1 with its capacitor attached
    c_p = ring.node_c[0] + ring.rotating_c[arriving[0]]
    c_n = ring.node_c[side] + ring.rotating_c[arriving[side]]
    phi, gamma = n1_segment(c_p, c_n, small, w, t_on)
    gamma = gamma * current * np.exp(1j * w * ring.t_off)
    on = np.eye(2 * size, dtype=complex)
    on_in = np.zeros(2 * size, dtype=complex)
    for i, j in enumerate(n1):
        change = phi[i] - np.eye(2)[i]
        for row in (j, size + arriving[j]):
            on[row, n1] += change
            on_in[row] = gamma[i]

    # read n3p minus n3n after sharing
    pick = np.zeros(2 * size)
    pick[side - 1], pick[2 * side - 1] = small.follower_gain, -small.follower_gain
    out = pick @ share @ gap
    out0 = pick @ share @ gap_in
    return on @ share @ gap, on @ share @ gap_in + on_in, out, out0


def lap_solution(ring, small, w):
    """Periodic steady state for vid = exp(j w t): x[k] = exp(j w k T) X[k mod 2N].

    Returns the states X at the start of each phase of one lap and the held
    outputs Y. The total charge is conserved by the rotation, so at w = 0 the
    system is singular along a common-mode shift of every voltage, which no
    differential figure sees; least squares picks one solution."""
    size = ring.positions
    n = 2 * size
    turn = np.exp(1j * w * ring.period)
    system = np.zeros((size * n, size * n), dtype=complex)
    rhs = np.zeros(size * n, dtype=complex)
    maps = [phase_map(ring, small, k, w) for k in range(size)]

    # assemble the block-cyclic system
    for m, (phi, gamma, _, _) in enumerate(maps):
        now, nxt = slice(m * n, (m + 1) * n), slice(((m + 1) % size) * n, ((m + 1) % size + 1) * n)
        system[nxt, nxt] += turn * np.eye(n)
        system[nxt, now] -= phi
        rhs[nxt] += gamma

    states = np.linalg.lstsq(system, rhs, rcond=None)[0].reshape(size, n)
    held = np.array([out @ x + out0 for (_, _, out, out0), x in zip(maps, states)])
    return states, held


def response(ring, small, freqs):
    """Output component at the input frequency per volt of vid, hold included."""
    result = []
    for f in np.atleast_1d(freqs):
        w = 2 * np.pi * f
        _, held = lap_solution(ring, small, w)
        result.append(held.mean() * hold(ring, w))
    return np.array(result)


def aliasing(ring, small, freqs, k, sign=1):
    """Output component at f for an input at k fr + sign f (per volt of vid)."""
    result = []
    for f in np.atleast_1d(freqs):
        _, held = lap_solution(ring, small, 2 * np.pi * (k * ring.fr + sign * f))
        result.append(held.mean() * hold(ring, 2 * np.pi * sign * f))
    return np.array(result)


def node_swing(ring, small, freqs):
    """Node voltages at the input frequency (per volt of vid), by position."""
    rows = []
    for f in np.atleast_1d(freqs):
        states, _ = lap_solution(ring, small, 2 * np.pi * f)
        rows.append(states[:, :ring.positions].mean(axis=0))
    return np.array(rows)


def lap_poles(ring, small):
    """Differential poles s = (fr / 2N) ln(mu) from the eigenvalues mu of one lap."""
    size, side = ring.positions, ring.sides
    lap = np.eye(2 * size, dtype=complex)
    for k in range(size):
        lap = phase_map(ring, small, k, 0.0)[0] @ lap
    values, vectors = np.linalg.eig(lap)

    # keep differential modes (n side = -p side)
    poles = []
    for mu, vector in zip(values, vectors.T):
        p, n = vector[:side], vector[side:size]
        if abs(mu) > 1e-9 and np.linalg.norm(p + n) < np.linalg.norm(p - n):
            poles.append(np.log(mu) * ring.fr / size)
    return np.array(poles)


def _magnitudes(ring, small, freqs):
    return np.abs(response(ring, small, freqs))


def corner(ring, small, reference, lowest, highest):
    """First f in [lowest, highest] where |H| = reference / sqrt(2), to 1 kHz."""
    target = reference / np.sqrt(2)
    scan = np.geomspace(lowest, highest, SCAN_POINTS)
    gains = _magnitudes(ring, small, scan)
    below = np.nonzero(gains < target)[0]
    if len(below) == 0:
        raise ValueError("the response never falls 3 dB below its passband")
    i = below[0]
    low, high = (scan[i - 1], scan[i]) if i > 0 else (0.0, scan[0])

    # bisect the crossing
    while high - low > min(1e3, 1e-6 * high):
        middle = 0.5 * (low + high)
        if _magnitudes(ring, small, [middle])[0] < target:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), scan[:i], gains[:i]


def peak(ring, small, scan, gains):
    """Largest |H| over the scan below the corner, refined by golden section."""
    if len(gains) == 0:
        return 0.0
    i = int(np.argmax(gains))
    low, high = scan[max(i - 1, 0)], scan[min(i + 1, len(scan) - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        ga, gb = _magnitudes(ring, small, [a, b])
        if ga > gb:
            high = b
        else:
            low = a
    return max(gains[i], _magnitudes(ring, small, [0.5 * (low + high)])[0])


def linear_figures(ring, small, reject_at=30e6):
    """Passband gain, -3 dB frequency, peaking and rejection of the linearised filter."""
    reference = abs(response(ring, small, [0.0])[0])
    f3db, scan, gains = corner(ring, small, reference, ring.fr * 1e-6, ring.fr / 2)
    top = peak(ring, small, scan, gains)
    reject = abs(response(ring, small, [reject_at])[0])
    return {"gain_db": 20 * np.log10(reference),
            "f3db_mhz": f3db / 1e6,
            "peaking_db": max(0.0, 20 * np.log10(top / reference)),
            "rejection_db": 20 * np.log10(reference / reject)}
