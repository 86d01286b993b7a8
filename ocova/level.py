"""The describing function of a tabulated current-voltage curve (the model's level term; the
architecture, "Two channels, power-down, the model's level term (phase 5)"; design review R10).

For v = V cos(theta) across a two-terminal element with the DC curve i(v),

    i(V cos theta) = sum_k b_k(V) cos(k theta),   b_k(V) = (1/pi) int_0^2pi i(V cos theta) cos(k theta) dtheta
    N(V) = b_1(V) / V,   N(0) = di/dv at v = 0

(b_0 is twice the mean). The curve comes as samples on a uniform grid symmetric about v = 0;
between samples it is the cubic through the four nearest (its error goes as the fourth power
of the step, so a 5 mV step leaves harmonics 100 dB under the fundamental of a sinh with
2U_T = 44 mV). The integral is the FFT of M equally spaced theta: exact for harmonics below
M/2 of a curve that is smooth over the swing.

DegCurves holds one such curve for each control point of the degeneration (ocova/model.py
builds the model's Y_deg from it) and tables N(V)/N(0) and b_k(V)/(V N(0)) against V.
"""

from __future__ import annotations

import numpy as np

__all__ = ["CurveError", "cubic", "slope0", "harmonics", "DegCurves", "THETA", "KMAX", "AMP_STEP"]

THETA = 128         # theta samples per period: harmonics up to 63 without aliasing
KMAX = 10           # harmonics kept: 2 to 10, as the thd bench's post script reads them
AMP_STEP = 0.5e-3   # V, the amplitude grid of the tables


class CurveError(ValueError):
    """A curve that cannot be a degeneration's: not finite, not on a symmetric uniform grid,
    not rising, or not odd."""


def _grid(v):
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 9 or not np.all(np.isfinite(v)):
        raise CurveError("the voltage grid is not a finite vector of nine or more values")
    h = (v[-1] - v[0]) / (v.size - 1)
    if not h > 0 or np.max(np.abs(np.diff(v) - h)) > 1e-6 * h:
        raise CurveError("the voltage grid is not uniform and rising")
    if abs(v[0] + v[-1]) > 1e-6 * h or v.size % 2 != 1:
        raise CurveError("the voltage grid is not symmetric about 0 V")
    return v, h


def cubic(x, v, i):
    """i at x from the cubic through the four nearest samples of the uniform grid v."""
    v, h = _grid(v)
    x = np.asarray(x, dtype=float)
    if np.any(np.abs(x) > v[-1] * (1 + 1e-9)):
        raise CurveError(f"amplitude beyond the curve's {v[-1]:g} V")
    u = (x - v[0]) / h
    m = np.clip(np.floor(u).astype(int), 1, v.size - 3)
    t = u - m
    i = np.asarray(i, dtype=float)
    return (-t * (t - 1) * (t - 2) / 6 * i[m - 1] + (t + 1) * (t - 1) * (t - 2) / 2 * i[m]
            - (t + 1) * t * (t - 2) / 2 * i[m + 1] + (t + 1) * t * (t - 1) / 6 * i[m + 2])


def slope0(v, i):
    """di/dv at v = 0, fourth-order central difference."""
    v, h = _grid(v)
    c = v.size // 2
    i = np.asarray(i, dtype=float)
    return float((8 * (i[c + 1] - i[c - 1]) - (i[c + 2] - i[c - 2])) / (12 * h))


def harmonics(v, i, amps, kmax=KMAX, m=THETA):
    """b_k(V) for k = 0..kmax at each amplitude V of amps: array (len(amps), kmax + 1)."""
    amps = np.atleast_1d(np.asarray(amps, dtype=float))
    th = 2 * np.pi * np.arange(m) / m
    x = amps[:, None] * np.cos(th)[None, :]
    c = np.fft.rfft(cubic(x, v, i), axis=1) * 2 / m
    return c[:, :kmax + 1].real


class DegCurves:
    """The degeneration's DC curve at each control point, and its describing function."""

    def __init__(self, vctrl, v, i, amp_step=AMP_STEP):
        self.vctrl = np.asarray(vctrl, dtype=float)
        self.v, self.h = _grid(v)
        i = np.asarray(i, dtype=float)
        if self.vctrl.ndim != 1 or self.vctrl.size < 1 or not np.all(np.isfinite(self.vctrl)):
            raise CurveError("the control points are not a finite vector")
        if self.vctrl.size > 1 and np.any(np.diff(self.vctrl) <= 0):
            raise CurveError("the control points are not strictly increasing")
        if i.shape != (self.vctrl.size, self.v.size) or not np.all(np.isfinite(i)):
            raise CurveError(f"the currents are not a finite {self.vctrl.size} x {self.v.size} table")
        for j, row in enumerate(i):
            at = f"at vctrl = {self.vctrl[j]:.3f} V"
            if np.any(np.diff(row) <= 0):
                raise CurveError(f"the degeneration's current does not rise with the voltage {at}")
            span = np.max(np.abs(row))
            if np.max(np.abs(row + row[::-1])) > 1e-3 * span:
                raise CurveError(f"the degeneration's current is not odd in the voltage {at}: "
                                 "not a differential sweep about the sources' own level")
        self.i = (i - i[:, ::-1]) / 2           # the odd part; the even part is below 1e-3
        self.g0 = np.array([slope0(self.v, row) for row in self.i])
        if np.any(self.g0 <= 0):
            raise CurveError("a small-signal conductance di/dv at 0 is not positive")
        n = int(np.floor(self.v[-1] / amp_step + 1e-9))
        self.amps = amp_step * np.arange(n + 1)
        self._tab = None

    @property
    def vmax(self):
        return float(self.amps[-1])

    def tables(self):
        """nu[j, l] = N(V_l)/N(0) and h[j, l, k] = b_k(V_l)/(V_l N(0)) (k = 0..KMAX) at each
        control point j; at V = 0, nu = 1 and h = 0."""
        if self._tab is None:
            nu = np.ones((self.vctrl.size, self.amps.size))
            h = np.zeros((self.vctrl.size, self.amps.size, KMAX + 1))
            a = self.amps[1:]
            for j, row in enumerate(self.i):
                b = harmonics(self.v, row, a) / (a[:, None] * self.g0[j])
                nu[j, 1:] = b[:, 1]
                h[j, 1:, :] = b
                h[j, :, 1] = 0.0
            self._tab = (nu, h)
        return self._tab

    def nu_h(self, vctrl, amp, harmonics=True):
        """N(V)/N(0) and b_k(V)/(V N(0)) at (vctrl, V), linear in both between the tables'
        points (the second None unless harmonics); vctrl outside the control points, or V
        beyond the sweep, is refused."""
        vctrl, amp = np.broadcast_arrays(np.asarray(vctrl, dtype=float),
                                         np.asarray(amp, dtype=float))
        if np.any(amp < 0) or np.any(amp > self.vmax * (1 + 1e-12)):
            raise CurveError(f"a level beyond the DC sweep's {self.vmax:g} V across the "
                             "degeneration")
        nu, h = self.tables()
        if self.vctrl.size == 1:
            if np.any(np.abs(vctrl - self.vctrl[0]) > 1e-9):
                raise CurveError(f"this curve holds vctrl = {self.vctrl[0]:g} V only")
            j0 = np.zeros(vctrl.shape, dtype=int)
            j1, wj = j0, np.zeros(vctrl.shape)
        else:
            if np.any(vctrl < self.vctrl[0] - 1e-9) or np.any(vctrl > self.vctrl[-1] + 1e-9):
                raise CurveError(f"vctrl outside the DC sweep's {self.vctrl[0]:g} to "
                                 f"{self.vctrl[-1]:g} V")
            j0 = np.clip(np.searchsorted(self.vctrl, vctrl, side="right") - 1, 0,
                         self.vctrl.size - 2)
            j1 = j0 + 1
            wj = np.clip((vctrl - self.vctrl[j0]) / (self.vctrl[j1] - self.vctrl[j0]), 0, 1)
        u = amp / (self.amps[1] - self.amps[0])
        l0 = np.clip(np.floor(u).astype(int), 0, self.amps.size - 2)
        wl = np.clip(u - l0, 0, 1)

        def bil(t):
            return ((1 - wj) * ((1 - wl) * t[j0, l0] + wl * t[j0, l0 + 1])
                    + wj * ((1 - wl) * t[j1, l0] + wl * t[j1, l0 + 1]))

        if not harmonics:
            return bil(nu), None
        return bil(nu), np.stack([bil(h[:, :, k]) for k in range(KMAX + 1)], axis=-1)
