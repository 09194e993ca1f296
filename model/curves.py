"""Cubic-spline curves from block tables"""

import numpy as np


class TableRangeError(ValueError):
    """A node or input voltage left the range that a table covers."""


def second_derivative_matrix(x):
    """K with M = K f: second derivatives of the natural cubic spline through (x, f)."""
    n = len(x)
    h = np.diff(x)
    lhs = np.zeros((n, n))
    rhs = np.zeros((n, n))
    lhs[0, 0] = lhs[-1, -1] = 1.0

    # match slopes at every inner knot
    for i in range(1, n - 1):
        lhs[i, i - 1] = h[i - 1] / 6
        lhs[i, i] = (h[i - 1] + h[i]) / 3
        lhs[i, i + 1] = h[i] / 6
        rhs[i, i - 1] = 1 / h[i - 1]
        rhs[i, i] = -1 / h[i - 1] - 1 / h[i]
        rhs[i, i + 1] = 1 / h[i]
    return np.linalg.solve(lhs, rhs)


class SplineWeights:
    """Weights w(q) with f(q) = w(q) . f on the knots, for the natural cubic spline."""

    def __init__(self, x, name):
        self.x = np.asarray(x, dtype=float)
        self.k = second_derivative_matrix(self.x)
        self.name = name

    def _locate(self, q):
        q = np.asarray(q, dtype=float)
        if q.size and (q.min() < self.x[0] or q.max() > self.x[-1]):
            raise TableRangeError(
                f"{self.name} reached {q.min():+.4g} .. {q.max():+.4g} V, outside the "
                f"table's {self.x[0]:+.4g} .. {self.x[-1]:+.4g} V")
        i = np.clip(np.searchsorted(self.x, q) - 1, 0, len(self.x) - 2)
        h = self.x[i + 1] - self.x[i]
        a = (self.x[i + 1] - q) / h
        return q, i, h, a, 1.0 - a

    def value(self, q):
        """Weights for f(q); shape q.shape + (number of knots,)."""
        q, i, h, a, b = self._locate(q)
        return self._combine(q, i, a, b, (a**3 - a) * h**2 / 6, (b**3 - b) * h**2 / 6)

    def slope(self, q):
        """Weights for f'(q)."""
        q, i, h, a, b = self._locate(q)
        return self._combine(q, i, -1 / h, 1 / h, -(3 * a**2 - 1) * h / 6, (3 * b**2 - 1) * h / 6)

    def _combine(self, q, i, wa, wb, wc, wd):
        n = len(self.x)
        w = wc[..., None] * self.k[i] + wd[..., None] * self.k[i + 1]
        rows = np.eye(n)
        w += wa[..., None] * rows[i] + wb[..., None] * rows[i + 1]
        return w


class Curve:
    """y(x) through a table by a natural cubic spline."""

    def __init__(self, x, y, name):
        self.weights = SplineWeights(x, name)
        self.y = np.asarray(y, dtype=float)

    def __call__(self, q):
        return self.weights.value(q) @ self.y

    def slope(self, q):
        return self.weights.slope(q) @ self.y


class PositiveCurve:
    """y(x) > 0 through a table by a natural cubic spline of ln y.

    A switch's resistance climbs by decades near the rails, where a spline of y
    itself would swing negative between knots."""

    def __init__(self, x, y, name):
        y = np.asarray(y, dtype=float)
        if np.any(y <= 0):
            raise ValueError(f"{name}: a positive curve needs positive values")
        self.log = Curve(x, np.log(y), name)

    def __call__(self, q):
        return np.exp(self.log(q))

    def slope(self, q):
        return self(q) * self.log.slope(q)


class Transfer:
    """H(f) = G(f) / G(f0) from a response sampled at ascending f > 0.

    Between samples ln|H| and the unwrapped phase run straight in ln f; under f0 it is
    1; H(-f) is the conjugate of H(f). Past the
    last sample there is no value."""

    def __init__(self, freqs, values, name):
        self.f = np.asarray(freqs, dtype=float)
        values = np.asarray(values, dtype=complex)
        if len(self.f) < 2 or np.any(self.f <= 0) or np.any(np.diff(self.f) <= 0):
            raise ValueError(f"{name}: frequencies must be positive and ascending")
        if np.any(values == 0):
            raise ValueError(f"{name}: the response passes through zero")
        ratio = values / values[0]
        self.magnitude = np.log(np.abs(ratio))
        self.phase = np.unwrap(np.angle(ratio))
        self.name = name

    def __call__(self, f):
        f = float(f)
        size = abs(f)
        if size > self.f[-1] * (1 + 1e-9):
            raise TableRangeError(f"{self.name}: {size:.4g} Hz is past the table's "
                                  f"{self.f[-1]:.4g} Hz")
        if size <= self.f[0]:
            return 1.0 + 0j
        x = np.log(self.f)
        magnitude = np.interp(np.log(size), x, self.magnitude)
        phase = np.interp(np.log(size), x, self.phase)
        value = np.exp(magnitude + 1j * phase)
        return np.conj(value) if f < 0 else value


class Surface:
    """z(x, y) through a table z[i][j] = z(x[i], y[j]) by a tensor-product cubic spline."""

    def __init__(self, x, y, z, names):
        self.wx = SplineWeights(x, names[0])
        self.wy = SplineWeights(y, names[1])
        self.z = np.asarray(z, dtype=float)

    def __call__(self, qx, qy):
        qx, qy = np.broadcast_arrays(np.asarray(qx, float), np.asarray(qy, float))
        return np.einsum("...i,ij,...j->...", self.wx.value(qx), self.z, self.wy.value(qy))

    def slope_x(self, qx, qy):
        return float(self.wx.slope(qx) @ self.z @ self.wy.value(qy))

    def slope_y(self, qx, qy):
        return float(self.wx.value(qx) @ self.z @ self.wy.slope(qy))
