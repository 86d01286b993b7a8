"""The gain-control model of OCOVA (the architecture, "Model, tables and tests" and "Two channels,
power-down, the model's level term (phase 5)"; design review R8, R10, R17, R19).

Per side the input pair's signal current is v_id / (2/gm1 + Z_deg), and the TIA turns the
difference of the two drain currents into the output, so

    A(vctrl, f) = 2 Z_T(f) / (2/gm1 + Z_deg(vctrl, f))
    1/Z_deg     = G_deg(vctrl) + j w C_s/2,   G_deg = G_N(vn) + G_P(vp) + 1/(2 r_tail)
    vn = vn(vctrl),  vp = vp(vctrl)

Every parameter comes from a block simulation at the same corner, never from a constant:

    vn(vctrl), vp(vctrl)   ctrl DC sweep, 1 mV steps (ctrl.sp)
    gm1                    inpair .ac at f0 with sa and sb shorted (pair.sp)
    r_tail, C_s            inpair .ac at f0, MN and MP off where ctrl holds them at vctrl = 0
                           (vn0, vp0): 1/Z_deg = 1/(2 r_tail) + j w C_s/2
    G_N(vn)                inpair .ac at f0, vn swept, vp = vp0: Re(1/Z_deg) - 1/(2 r_tail)
    G_P(vp)                inpair .ac at f0, vp swept, vn = vn0: Re(1/Z_deg) - 1/(2 r_tail)
    Z_T(f)                 TIA level .ac with tiamirror, cmfb, the pair's drains and 1 pF (tia.sp)
    i_deg(v; vctrl)        inpair with its tails, DC: sa and sb forced to vs +- v/2 at each
                           control point's vn, vp (deg.sp), v from -1 to +1 V in 5 mV

In pair.sp the differential drain current per volt of differential input is
i_d = 2/(2/gm1 + Z_deg), so Z_deg = 2/i_d - 2/gm1 at each vn or vp. The off-state terms are
design review R8: without them the model reads tens of dB below the transistors at vctrl = 0.
They are taken where ctrl holds MN and MP at vctrl = 0, not with each gate at its rail: MP's
gate-to-well capacitance (the well is tied to sa or sb) falls by about 120 fF from vp = vdd to
vp ~ 1.1 V, and a C_s taken with vp at vdd read 1.2 dB high at vctrl = 0 (Design failures).

The level term (design review R10). MN and MP in weak inversion follow sinh(v/2U_T), so the
degeneration's conductance rises with the signal across it. For v = V cos(theta) across it,
the degeneration's current is a Fourier series in theta,

    i_deg(V cos theta) = sum_k b_k(V) cos(k theta),  b_k(V) = (1/pi) int_0^2pi i_deg(V cos theta) cos(k theta) dtheta
    N(V)               = b_1(V) / V                    (the describing function)
    N(0)               = di_deg/dv at v = 0            (its small-signal value)

and the large-signal admittance is the small-signal one with its conductance scaled by N:

    Y_deg(vctrl, f, V) = G_deg(vctrl) N(V)/N(0) + j w C_s/2

(N(0) is held within 3 % of G_deg at every control point: the DC sweep and the .ac runs see one
operating point). For an input sine of amplitude X (peak, differential) at f, the voltage
across the degeneration and the gain at that level come from the pair's 2/gm1 in series:

    X = |V| |1 + (2/gm1) Y_deg(vctrl, f, |V|)|     solved for |V| (monotone: bisection)
    A(vctrl, f, X) = 2 Z_T(f) / (2/gm1 + 1/Y_deg(vctrl, f, |V|))
    V = X / (1 + (2/gm1) Y_deg)                     (its phase against the input: psi)

The harmonics of the same solution: the degeneration's k-th harmonic current
J_k = G_deg b_k(|V|)/N(0) e^{j k psi} flows round the loop that 2/gm1 closes (the input has
no k-th harmonic), and the TIA turns it into output:

    i_k   = J_k / (1 + (2/gm1) Y_deg(vctrl, k f, 0))
    out_k = 2 Z_T(k f) i_k,   out_1 = A(vctrl, f, X) X
    THD   = sqrt(sum_{k=2..10} |out_k|^2) / |out_1|

The pair's own large-signal curve and the TIA's are not in the model: at vctrl = 3.3 V the
transistors' THD (about -77 dBc at 400 mVppd) is theirs, not the degeneration's.

The command bench (signoff's `model`, `python3 -m ocova.model`) runs the blocks through the
header and netlist that signoff gives it, builds the model, runs the whole VGA at POINTS at
1 and 5 MHz, and prints gain_err_db (1 MHz, the specification's row model_gain),
gain_err_5m_db, the model's full-resolution (1 mV) lin_span_db and lin_err_full_db, and the
level term's table (model_thd40.txt: the largest input for -40 dBc at 2 MHz against vctrl).
`thd_point` builds the same equations at one vctrl from short block runs, for the thd
bench's post script (ocova/thd.py).
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ocova import linfit
from ocova.level import KMAX, CurveError, DegCurves

__all__ = ["Model", "PointModel", "ModelError", "run_blocks", "run_vga", "run_deck", "from_runs",
           "point_from_runs", "thd_point", "compare", "main", "F0", "VSTEP", "POINTS", "FREQS",
           "DEG_POINTS", "DEG_VMAX", "DEG_VSTEP", "THD_F", "THD_OUT_VPPD"]

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

F0 = 1e6                                   # the law's frequency: G_N, G_P, C_s taken here
VSTEP = 0.005                              # vn and vp step of the pair sweeps, V
POINTS = (0.0, 0.825, 1.65, 2.475, 3.3)    # the five control points, V
FREQS = (1e6, 5e6)                         # model against transistors at these, Hz
VCTRL_STEP = 0.001                         # ctrl DC sweep step, V
VCTRL_MAX = 3.3
DEG_POINTS = tuple(round(0.05 * k, 4) for k in range(67))   # the DC sweep's control points, V
DEG_VMAX = 1.0                             # the DC sweep's reach across the degeneration, V
DEG_VSTEP = 0.005                          # and its step, V
THD_F = 2e6                                # the thd bench's frequency
THD_OUT_VPPD = 0.4                         # and its output swing
THD_LIMIT_DBC = -40.0                      # the specification's THD bound
DEG_SLOPE_TOL = 0.03                       # N(0) against G_deg: one operating point


class ModelError(RuntimeError):
    """A block run that failed, is missing, or cannot be read in full."""


# ----------------------------------------------------------------------------- the level term

class LevelEquations:
    """The level term's equations (the module's docstring), on a model's small-signal
    y_deg(vctrl, f), z_t(f), gm1 and its DegCurves (deg())."""

    def y_level(self, vctrl, f, amp):
        """Y_deg(vctrl, f, V) = G_deg N(V)/N(0) + j w C_s/2"""
        y = self.y_deg(vctrl, f)
        nu, _ = self._nu_h(vctrl, amp, harmonics=False)
        return y.real * nu + 1j * y.imag

    def _nu_h(self, vctrl, amp, harmonics=True):
        try:
            return self.deg().nu_h(vctrl, amp, harmonics=harmonics)
        except CurveError as exc:
            raise ModelError(f"level term: {exc}") from None

    def solve_level(self, vctrl, f, x):
        """|V| across the degeneration for an input sine of amplitude x (V peak differential):
        x = |V| |1 + (2/gm1) Y_deg(vctrl, f, |V|)|, by bisection (the right side rises with |V|)."""
        vctrl, x = np.broadcast_arrays(np.asarray(vctrl, dtype=float),
                                       np.asarray(x, dtype=float))
        if np.any(x < 0) or not np.all(np.isfinite(x)):
            raise ModelError("an input level is negative or not finite")
        y = self.y_deg(vctrl, f)
        k = 2.0 / self.gm1
        vmax = self.deg().vmax
        lo, hi = np.zeros(x.shape), np.minimum(x, vmax)
        for _ in range(60):
            mid = (lo + hi) / 2
            nu, _ = self._nu_h(vctrl, mid, harmonics=False)
            over = mid * np.abs(1 + k * (y.real * nu + 1j * y.imag)) > x
            hi = np.where(over, mid, hi)
            lo = np.where(over, lo, mid)
        amp = (lo + hi) / 2
        nu, _ = self._nu_h(vctrl, amp, harmonics=False)
        yv = y.real * nu + 1j * y.imag
        short = amp * np.abs(1 + k * yv) < x * (1 - 1e-6)
        if np.any(short):
            raise ModelError(f"level term: an input of {np.max(x[short]) * 2e3:.0f} mVppd puts "
                             f"more than the DC sweep's {vmax:g} V across the degeneration")
        return amp, yv

    def gain(self, vctrl, f, level=None):
        """A = 2 Z_T / (2/gm1 + Z_deg), complex, differential out over differential in; with
        level (input amplitude, V peak differential) the gain at that level, Z_deg = 1/Y_deg(V)."""
        if level is None:
            return 2 * self.z_t(f) / (2.0 / self.gm1 + 1.0 / self.y_deg(vctrl, f))
        _, yv = self.solve_level(vctrl, f, level)
        return 2 * self.z_t(f) / (2.0 / self.gm1 + 1.0 / yv)

    def gain_db(self, vctrl, f, level=None):
        return 20 * np.log10(np.abs(self.gain(vctrl, f, level)))

    def level_terms(self, vctrl, f, x, kmax=KMAX):
        """For input amplitude x: c1 = A(vctrl, f, x)/A(vctrl, f), the fundamental's change
        with level, and out[..., k] (k = 2..kmax), the output phasor of harmonic k for an input
        of phase 0 (harmonic k of an input of phase phi has phase k phi on top of it)."""
        vctrl, x = np.broadcast_arrays(np.asarray(vctrl, dtype=float),
                                       np.asarray(x, dtype=float))
        k2 = 2.0 / self.gm1
        amp, yv = self.solve_level(vctrl, f, x)
        _, h = self._nu_h(vctrl, amp)
        y0 = self.y_deg(vctrl, f)
        c1 = (2.0 / self.gm1 + 1.0 / y0) / (2.0 / self.gm1 + 1.0 / yv)
        psi = np.angle(1.0 / (1 + k2 * yv))
        out = np.zeros(x.shape + (kmax + 1,), dtype=complex)
        for k in range(2, kmax + 1):
            j_k = y0.real * h[..., k] * amp * np.exp(1j * k * psi)
            i_k = j_k / (1 + k2 * self.y_deg(vctrl, k * f))
            out[..., k] = 2 * self.z_t(k * f) * i_k
        return c1, out

    def thd_at(self, vctrl, f, x):
        """THD (dBc) for an input amplitude x, harmonics 2 to 10 of the same solution."""
        c1, out = self.level_terms(vctrl, f, x)
        fund = np.abs(self.gain(vctrl, f) * c1 * x)
        harm = np.sqrt(np.sum(np.abs(out[..., 2:]) ** 2, axis=-1))
        with np.errstate(divide="ignore"):
            return 20 * np.log10(harm / fund)

    def thd_at_output(self, vctrl, f=THD_F, out_vppd=THD_OUT_VPPD):
        """THD (dBc) and the input (V peak differential) for out_vppd at the output, as the thd
        bench scales its input: bisection on |V| (the output rises with it)."""
        vctrl = float(vctrl)
        want = out_vppd / 2
        zt = abs(self.z_t(f))
        vmax = self.deg().vmax

        def out_pk(a):
            return 2 * zt * np.abs(self.y_level(vctrl, f, a) * a)

        if out_pk(vmax) < want:
            raise ModelError(f"level term: {out_vppd * 1e3:.0f} mVppd out needs more than the "
                             f"DC sweep's {vmax:g} V across the degeneration at vctrl "
                             f"{vctrl:g} V")
        lo, hi = 0.0, vmax
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if out_pk(mid) > want else (mid, hi)
        a = (lo + hi) / 2
        x = float(a * abs(1 + 2.0 / self.gm1 * self.y_level(vctrl, f, a)))
        return float(self.thd_at(vctrl, f, x)), x

    def max_input(self, vctrl, f=THD_F, thd_dbc=THD_LIMIT_DBC):
        """The largest input (V peak differential) below which THD stays under thd_dbc, and its
        output (V peak differential); None where the DC sweep's reach ends first."""
        vctrl = float(vctrl)
        d = self.deg()
        a = d.amps[1:]
        x = a * np.abs(1 + 2.0 / self.gm1 * self.y_level(vctrl, f, a))
        t = self.thd_at(vctrl, f, x)
        over = np.flatnonzero(t >= thd_dbc)
        if over.size == 0:
            return None
        n = over[0]
        if n == 0:
            raise ModelError(f"level term: THD above {thd_dbc:g} dBc at the smallest level, "
                             f"vctrl {vctrl:g} V")
        w = (thd_dbc - t[n - 1]) / (t[n] - t[n - 1])
        xi = x[n - 1] + w * (x[n] - x[n - 1])
        return float(xi), float(abs(self.gain(vctrl, f, xi)) * xi)


# ----------------------------------------------------------------------------- the model

@dataclass
class Model(LevelEquations):
    corner: str
    f0: float
    vctrl: np.ndarray            # ctrl DC sweep
    vn: np.ndarray
    vp: np.ndarray
    gm1: float                   # S
    vn_grid: np.ndarray          # pair sweep, MP off
    g_n_tab: np.ndarray          # G_N(vn_grid), S
    vp_grid: np.ndarray          # pair sweep, MN off
    g_p_tab: np.ndarray          # G_P(vp_grid), S
    r_tail: float                # ohm, off-state source resistance (tails, leakage)
    c_s: float                   # F, each source node to ground
    zt_f: np.ndarray             # Hz
    zt: np.ndarray               # complex ohm
    levels: dict = field(default_factory=dict)   # operating levels, for the log
    deg_vctrl: np.ndarray = None   # the DC sweep's control points
    deg_v: np.ndarray = None       # the voltage across the degeneration, symmetric grid
    deg_i: np.ndarray = None       # i_deg(deg_v) at each control point (rows)

    def deg(self):
        """The degeneration's DC curves and their describing function (the level term)."""
        if self.deg_i is None:
            raise ModelError("this model has no level term (no DC sweep of the degeneration)")
        if getattr(self, "_deg", None) is None:
            try:
                self._deg = DegCurves(self.deg_vctrl, self.deg_v, self.deg_i)
            except CurveError as exc:
                raise ModelError(f"level term: {exc}") from None
        return self._deg

    # -- parameters at a control setting
    def g_n(self, vn):
        return _interp_log_conductance(vn, self.vn_grid, self.g_n_tab, 0.5 / self.r_tail)

    def g_p(self, vp):
        return _interp_log_conductance(vp, self.vp_grid, self.g_p_tab, 0.5 / self.r_tail)

    def vn_at(self, vctrl):
        return _interp_checked(vctrl, self.vctrl, self.vn, "vctrl")

    def vp_at(self, vctrl):
        return _interp_checked(vctrl, self.vctrl, self.vp, "vctrl")

    def z_t(self, f):
        """Z_T at f: magnitude interpolated in log-log, phase in log f."""
        f = float(f)
        lf = np.log(self.zt_f)
        if not lf[0] <= math.log(f) <= lf[-1]:
            raise ValueError(f"{f:g} Hz is outside the TIA run ({self.zt_f[0]:g} to "
                             f"{self.zt_f[-1]:g} Hz)")
        mag = np.exp(np.interp(math.log(f), lf, np.log(np.abs(self.zt))))
        ph = np.interp(math.log(f), lf, np.unwrap(np.angle(self.zt)))
        return complex(mag * np.exp(1j * ph))

    # -- the equations
    def y_deg(self, vctrl, f):
        """1/Z_deg = G_N(vn) + G_P(vp) + 1/(2 r_tail) + j w C_s/2"""
        vctrl = np.asarray(vctrl, dtype=float)
        w = 2 * math.pi * f
        return (self.g_n(self.vn_at(vctrl)) + self.g_p(self.vp_at(vctrl))
                + 1.0 / (2 * self.r_tail) + 1j * w * self.c_s / 2)

    # -- storage
    def to_dict(self):
        d = {}
        for k, v in self.__dict__.items():
            if k.startswith("_"):
                continue
            if isinstance(v, np.ndarray) and np.iscomplexobj(v):
                d[k] = {"re": v.real.tolist(), "im": v.imag.tolist()}
            elif isinstance(v, np.ndarray):
                d[k] = v.tolist()
            else:
                d[k] = v
        return d

    @classmethod
    def from_dict(cls, d):
        arrays = ("vctrl", "vn", "vp", "vn_grid", "g_n_tab", "vp_grid", "g_p_tab", "zt_f")
        kw = dict(d)
        try:
            for k in arrays:
                kw[k] = np.asarray(d[k], dtype=float)
            for k in ("deg_vctrl", "deg_v", "deg_i"):
                if d.get(k) is not None:
                    kw[k] = np.asarray(d[k], dtype=float)
            kw["zt"] = np.asarray(d["zt"]["re"], dtype=float) + 1j * np.asarray(d["zt"]["im"],
                                                                              dtype=float)
            m = cls(**kw)
        except (KeyError, TypeError, ValueError) as exc:
            raise ModelError(f"not a model: {exc}") from None
        m.check()
        return m

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict()) + "\n")

    @classmethod
    def load(cls, path):
        try:
            d = json.loads(Path(path).read_text())
        except (OSError, ValueError) as exc:
            raise ModelError(f"{path}: {exc}") from None
        return cls.from_dict(d)

    def check(self):
        """Refuse a parameter set that the equations cannot use."""
        for k in ("vctrl", "vn", "vp", "vn_grid", "g_n_tab", "vp_grid", "g_p_tab", "zt_f"):
            a = getattr(self, k)
            if a.ndim != 1 or a.size < 2 or not np.all(np.isfinite(a)):
                raise ModelError(f"{k}: not a finite vector of two or more values")
        for a, b in (("vctrl", "vn"), ("vctrl", "vp"), ("vn_grid", "g_n_tab"),
                     ("vp_grid", "g_p_tab"), ("zt_f", "zt")):
            if getattr(self, a).size != getattr(self, b).size:
                raise ModelError(f"{a} and {b} differ in length")
        for k in ("vctrl", "vn_grid", "vp_grid", "zt_f"):
            if np.any(np.diff(getattr(self, k)) <= 0):
                raise ModelError(f"{k} is not strictly increasing")
        if not np.all(np.isfinite(self.zt)) or np.any(self.zt == 0):
            raise ModelError("Z_T holds zero, NaN or infinity")
        if not (self.gm1 > 0 and self.r_tail > 0 and self.c_s >= 0 and self.f0 > 0):
            raise ModelError(f"gm1 {self.gm1:g} S, r_tail {self.r_tail:g} ohm, "
                             f"C_s {self.c_s:g} F: not physical")
        if self.zt_f[0] <= 0:
            raise ModelError("Z_T frequencies must be positive")
        if any(getattr(self, k) is not None for k in ("deg_vctrl", "deg_v", "deg_i")):
            self._deg = None
            self.deg()


@dataclass
class PointModel(LevelEquations):
    """The model's equations at one vctrl, for the thd bench's post script: G_deg = G_N(vn) +
    G_P(vp) + 1/(2 r_tail) from pair.sp's runs at that vctrl's vn and vp (ctrl's law), C_s and
    r_tail from its off state, gm1, Z_T, and the DC curve at that point (thd_point)."""
    corner: str
    f0: float
    at_vctrl: float
    gm1: float
    g_deg: float                 # S
    c_s: float                   # F
    zt_f: np.ndarray
    zt: np.ndarray
    deg_v: np.ndarray
    deg_i: np.ndarray            # one row: i_deg(deg_v) at at_vctrl

    z_t = Model.z_t

    def y_deg(self, vctrl, f):
        """1/Z_deg = G_deg + j w C_s/2, at this model's vctrl only"""
        vctrl = np.asarray(vctrl, dtype=float)
        if np.any(np.abs(vctrl - self.at_vctrl) > 1e-9):
            raise ModelError(f"this model holds vctrl = {self.at_vctrl:g} V only")
        return np.full(vctrl.shape, self.g_deg + 1j * math.pi * f * self.c_s)

    def deg(self):
        if getattr(self, "_deg", None) is None:
            try:
                self._deg = DegCurves([self.at_vctrl], self.deg_v, self.deg_i)
            except CurveError as exc:
                raise ModelError(f"level term: {exc}") from None
        return self._deg


def point_from_runs(folder, vctrl, corner="", f0=F0):
    """The PointModel from thd_point's runs in folder."""
    folder = Path(folder)
    nctrl = int(round(VCTRL_MAX / VCTRL_STEP)) + 1
    c = _read(folder / "ctrl_law.txt", ["vctrl", "vn", "vp"], nctrl)
    vn = float(_interp_checked(vctrl, c["vctrl"], c["vn"], "vctrl"))
    vp = float(_interp_checked(vctrl, c["vctrl"], c["vp"], "vctrl"))
    gm1, y_off, pn, y_n, pp, y_p = _pair_terms(folder, 1)
    for name, got, want in (("vn", pn["vn"][0], vn), ("vp", pp["vp"][0], vp)):
        if abs(got - want) > 1e-5:
            raise ModelError(f"pair_{name}.txt ran at {name} = {got:.5f} V, not ctrl's "
                             f"{want:.5f} V at vctrl {vctrl:g} V")
    g_deg = float(y_n.real[0] + y_p.real[0] - y_off.real)
    c_s = 2 * y_off.imag / (2 * math.pi * f0)
    z = _read(folder / "tia_zt.txt", ["frequency", "zt_re", "zt_im"])
    v, i = _read_deg(folder, [vctrl], lambda name, x: vn if name == "vn" else vp)
    m = PointModel(corner=corner, f0=f0, at_vctrl=float(vctrl), gm1=gm1, g_deg=g_deg, c_s=c_s,
                   zt_f=z["frequency"], zt=z["zt_re"] + 1j * z["zt_im"], deg_v=v, deg_i=i)
    if not (g_deg > 0 and c_s >= 0) or np.any(m.zt == 0) or m.zt_f[0] <= 0:
        raise ModelError(f"G_deg {g_deg:g} S, C_s {c_s:g} F or Z_T: not physical")
    if np.any(np.diff(m.zt_f) <= 0):
        raise ModelError("zt_f is not strictly increasing")
    _check_deg_slope(m.deg(), [g_deg], [vctrl])
    return m


def _interp_checked(x, xp, fp, name):
    x = np.asarray(x, dtype=float)
    if np.any(x < xp[0] - 1e-9) or np.any(x > xp[-1] + 1e-9):
        raise ValueError(f"{name} outside the swept {xp[0]:g} to {xp[-1]:g}")
    return np.interp(x, xp, fp)


def _interp_log_conductance(x, grid, tab, floor):
    """A conductance that grows exponentially in weak inversion: interpolate the log of
    (G + floor), floor being the off-state conductance it sits on, so that it stays positive."""
    x = np.asarray(x, dtype=float)
    if np.any(x < grid[0] - 1e-9) or np.any(x > grid[-1] + 1e-9):
        raise ValueError(f"gate voltage outside the swept {grid[0]:g} to {grid[-1]:g} V")
    tot = tab + floor
    if np.any(tot <= 0):
        raise ModelError("G + 1/(2 r_tail) is not positive somewhere in the sweep")
    return np.exp(np.interp(x, grid, np.log(tot))) - floor


# ----------------------------------------------------------------------------- block runs

def _read(path, columns, rows=None):
    try:
        t = linfit.read_table(path, columns)
    except (OSError, ValueError) as exc:
        raise ModelError(f"{Path(path).name}: {exc}") from None
    n = len(t[columns[0]])
    if rows is not None and n != rows:
        raise ModelError(f"{Path(path).name}: {n} rows, {rows} expected: the run was cut short")
    return t


def _pair_terms(folder, npair):
    """gm1, the off state's 1/Z_deg and the vn and vp sweeps' 1/Z_deg from pair.sp's tables."""
    short = _read(folder / "pair_short.txt", ["id_re", "id_im"], 1)
    gm1 = float(short["id_re"][0])
    if not gm1 > 0:
        raise ModelError(f"gm1 {gm1:g} S from the shorted-source run is not positive")
    off = _read(folder / "pair_off.txt", ["id_re", "id_im"], 1)
    pn = _read(folder / "pair_vn.txt", ["vn", "id_re", "id_im"], npair)
    pp = _read(folder / "pair_vp.txt", ["vp", "id_re", "id_im"], npair)
    y_off = complex(_y_deg_from_pair(off, gm1)[0])
    y_n = _y_deg_from_pair(pn, gm1)
    y_p = _y_deg_from_pair(pp, gm1)
    if not y_off.real > 0:
        raise ModelError(f"off-state Re(1/Z_deg) {y_off.real:.4g} S is not positive")
    for name, y in (("vn", y_n), ("vp", y_p)):
        if np.any(y.real <= 0):
            raise ModelError(f"pair_{name}.txt: Re(1/Z_deg) is not positive everywhere")
    return gm1, y_off, pn, y_n, pp, y_p


def _levels(folder):
    levels = {}
    for name, cols in (("tia_op.txt", ["vx_v", "vy_v"]), ("pair_op.txt", ["vs_v"])):
        t = _read(folder / name, cols, 1)
        levels.update({k: float(v[0]) for k, v in t.items()})
    return levels


def _read_deg(folder, points, law):
    """deg.sp's table: i_deg(v) at each control point, with the check that the sweep ran at
    the law's vn and vp and over the whole grid; returns (v grid, currents [point, v])."""
    nv = int(round(2 * DEG_VMAX / DEG_VSTEP)) + 1
    t = _read(folder / "deg_iv.txt", ["k", "vdeg", "ia", "ib", "vng", "vpg"], len(points) * nv)
    grid = -DEG_VMAX + DEG_VSTEP * np.arange(nv)
    k = t["k"].reshape(len(points), nv)
    v = t["vdeg"].reshape(len(points), nv)
    if np.any(np.abs(k - np.arange(len(points))[:, None]) > 1e-6):
        raise ModelError("deg_iv.txt: the control points are not in their order")
    if np.any(np.abs(v - grid[None, :]) > 1e-6):
        raise ModelError("deg_iv.txt: the voltage across the degeneration is not the swept grid")
    for name, col in (("vn", "vng"), ("vp", "vpg")):
        g = t[col].reshape(len(points), nv)
        want = np.array([law(name, x) for x in points])
        if np.any(np.abs(g - want[:, None]) > 5e-4):
            raise ModelError(f"deg_iv.txt: {name} is not ctrl's law at the control points")
    i = (t["ia"] - t["ib"]).reshape(len(points), nv) / 2
    return grid, i


def _check_deg_slope(curves, g_deg, points):
    """N(0), the DC slope at v = 0, against the .ac runs' G_deg at each control point."""
    bad = [(x, g0, g) for x, g0, g in zip(points, curves.g0, g_deg)
           if abs(g0 / g - 1) > DEG_SLOPE_TOL]
    if bad:
        x, g0, g = bad[0]
        raise ModelError(f"deg_iv.txt at vctrl = {x:.3f} V: di/dv at 0 is {g0:.5g} S against "
                         f"G_deg {g:.5g} S from the .ac runs: not the same operating point")


def from_runs(folder, corner="", vdd=None, f0=F0, vstep=VSTEP):
    """Build the model from the block runs' tables in folder (see the module's table)."""
    folder = Path(folder)
    # ctrl: vn and vp against vctrl
    nctrl = int(round(VCTRL_MAX / VCTRL_STEP)) + 1
    c = _read(folder / "ctrl_law.txt", ["vctrl", "vn", "vp"], nctrl)
    if abs(c["vctrl"][0]) > 1e-9 or abs(c["vctrl"][-1] - VCTRL_MAX) > 1e-6:
        raise ModelError("ctrl_law.txt does not span vctrl 0 to 3.3 V")
    # inpair
    if vdd is None:
        raise ModelError("the supply (vdd) of the runs is not given")
    npair = int(round(vdd / vstep)) + 1
    gm1, y_off, pn, y_n, pp, y_p = _pair_terms(folder, npair)
    # the off state is MN and MP where ctrl holds them at vctrl = 0; each sweep passes it
    for name, grid, y, x0 in (("vn", pn["vn"], y_n, c["vn"][0]), ("vp", pp["vp"], y_p,
                                                                   c["vp"][0])):
        at = complex(np.exp(np.interp(x0, grid, np.log(y.real))),
                     np.interp(x0, grid, y.imag))
        if abs(at - y_off) > 0.02 * abs(y_off):
            raise ModelError(f"the {name} sweep at {name} = {x0:.4f} V gives {at:.5g} S, the "
                             f"off-state run {y_off:.5g} S: not the same operating point")
    r_tail = 0.5 / y_off.real
    c_s = 2 * y_off.imag / (2 * math.pi * f0)
    g_n = y_n.real - y_off.real
    g_p = y_p.real - y_off.real
    # TIA
    z = _read(folder / "tia_zt.txt", ["frequency", "zt_re", "zt_im"])
    zt = z["zt_re"] + 1j * z["zt_im"]
    m = Model(corner=corner, f0=f0, vctrl=c["vctrl"], vn=c["vn"], vp=c["vp"], gm1=gm1,
              vn_grid=pn["vn"], g_n_tab=g_n, vp_grid=pp["vp"], g_p_tab=g_p, r_tail=r_tail,
              c_s=c_s, zt_f=z["frequency"], zt=zt, levels=_levels(folder))
    m.check()
    # the degeneration's DC curves (the level term)
    pts = np.array(DEG_POINTS)
    v, i = _read_deg(folder, pts, lambda name, x: float(getattr(m, f"{name}_at")(x)))
    m.deg_vctrl, m.deg_v, m.deg_i = pts, v, i
    m.check()
    _check_deg_slope(m.deg(), m.y_deg(pts, f0).real, pts)
    return m


def _y_deg_from_pair(t, gm1):
    """1/Z_deg from the differential drain current per volt: i_d = 2/(2/gm1 + Z_deg)."""
    i_d = t["id_re"] + 1j * t["id_im"]
    if np.any(i_d.real <= 0):
        raise ModelError("the pair's drain current does not follow its input (sign or zero)")
    z_deg = 2.0 / i_d - 2.0 / gm1
    return 1.0 / z_deg


# ----------------------------------------------------------------------------- running ngspice

def _spiceinit():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for lib in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        p = pdk / "osdi" / f"{lib}.osdi"
        if not p.is_file():
            raise ModelError(f"kit model {p} not found")
        lines.append(f"osdi {p}")
    return "\n".join(lines) + "\n"


_INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)
RUN_INCLUDES = ("params.inc", "deg_points.inc")   # written into the run folder, left relative


def _deck(template, header, netlist):
    """The template deck with signoff's header and cells, its relative includes made absolute."""
    src = (DECKS / template).read_text().splitlines()
    out = [src[0], f".include {header}", f".include {netlist}"]
    for ln in src[1:]:
        m = _INCLUDE.match(ln)
        if m and not os.path.isabs(m.group(2)) and m.group(2) not in RUN_INCLUDES:
            ln = m.group(1) + str((DECKS / m.group(2)).resolve())
        out.append(ln)
    return "\n".join(out) + "\n"


_ERROR = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|no such vector|"
                    r"unknown subckt|could not find|singular matrix|timestep too small",
                    re.IGNORECASE)


def run_deck(workdir, deck, log, timeout=1800):
    """ngspice -b on deck in workdir, its output to log; raises ModelError on a non-zero exit,
    an error line in the output, a missing ngspice or a time-out. The kit's device models
    are loaded by a .spiceinit written into workdir."""
    (Path(workdir) / ".spiceinit").write_text(_spiceinit())
    try:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True,
                           text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{Path(deck).name}: ngspice timed out after {timeout} s") from None
    Path(log).write_text(r.stdout + r.stderr)
    bad = [ln for ln in (r.stdout + r.stderr).splitlines() if _ERROR.search(ln)]
    if r.returncode != 0 or bad:
        raise ModelError(f"{Path(deck).name}: ngspice failed (exit {r.returncode}): "
                         + ("; ".join(bad[:3]) or "see " + Path(log).name))


def _ngspice(workdir, template, header, netlist):
    workdir = Path(workdir)
    name = Path(template).stem
    deck = workdir / f"{name}.sp"
    deck.write_text(_deck(template, header, netlist))
    run_deck(workdir, deck.name, workdir / f"{name}.log")


def _pwl(values):
    """A B source's table against the point index v(vk): index, value pairs."""
    pairs = [f"{k},{x:.6f}" for k, x in enumerate(values)]
    if len(pairs) == 1:
        pairs.append(f"1,{values[0]:.6f}")
    return "\n".join("+ " + ", ".join(pairs[n:n + 8]) + ("," if n + 8 < len(pairs) else "")
                     for n in range(0, len(pairs), 8))


def _run_deg(workdir, header, netlist, vn, vp, vs):
    """deg.sp at the control points whose vn and vp are given (ctrl's law)."""
    (workdir / "deg_points.inc").write_text(
        f".param vs={vs:.6f} vdmax={DEG_VMAX:g} vdstep={DEG_VSTEP:g} npts={len(vn)}\n"
        f"BVN vn 0 V = pwl(v(vk),\n{_pwl(vn)})\n"
        f"BVP vp 0 V = pwl(v(vk),\n{_pwl(vp)})\n")
    _ngspice(workdir, "deg.sp", header, netlist)


def _run_tia_ctrl(workdir, header, netlist):
    _ngspice(workdir, "tia.sp", header, netlist)
    vx = float(_read(workdir / "tia_op.txt", ["vx_v"], 1)["vx_v"][0])
    (workdir / "params.inc").write_text(f".param vx={vx:.6f}\n")
    _ngspice(workdir, "ctrl.sp", header, netlist)
    return vx, _read(workdir / "ctrl_law.txt", ["vctrl", "vn", "vp"])


def _pair_params(workdir, vx, nstep, vn0, vp0, vn_start=0.0, vp_start=0.0):
    (workdir / "params.inc").write_text(
        f".param vx={vx:.6f} f0={F0:g} vstep={VSTEP:g} nstep={nstep}\n"
        f".param vn0={vn0:.6f} vp0={vp0:.6f}\n"
        f".param vnstart={vn_start:.6f} vpstart={vp_start:.6f}\n")


def run_blocks(workdir, header, netlist, corner="", vdd=None):
    """Run tia, ctrl, pair and deg at the header's corner in workdir; return the Model."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if vdd is None:
        vdd = _vdd_of(header)
    vx, law0 = _run_tia_ctrl(workdir, header, netlist)
    nstep = int(round(vdd / VSTEP))
    _pair_params(workdir, vx, nstep, law0["vn"][0], law0["vp"][0])
    _ngspice(workdir, "pair.sp", header, netlist)
    vs = float(_read(workdir / "pair_op.txt", ["vs_v"], 1)["vs_v"][0])
    idx = [int(round(x / VCTRL_STEP)) for x in DEG_POINTS]
    if max(idx) >= law0["vn"].size:
        raise ModelError("ctrl_law.txt is shorter than the DC sweep's control points")
    _run_deg(workdir, header, netlist, law0["vn"][idx], law0["vp"][idx], vs)
    return from_runs(workdir, corner=corner, vdd=nstep * VSTEP)


def thd_point(workdir, header, netlist, vctrl, corner=""):
    """The PointModel at vctrl from short block runs in workdir: tia, ctrl, pair.sp with each
    sweep one point (vctrl's vn, and vp), and deg.sp at that point alone."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vx, law0 = _run_tia_ctrl(workdir, header, netlist)
    vn = float(_interp_checked(vctrl, law0["vctrl"], law0["vn"], "vctrl"))
    vp = float(_interp_checked(vctrl, law0["vctrl"], law0["vp"], "vctrl"))
    _pair_params(workdir, vx, 0, law0["vn"][0], law0["vp"][0], vn, vp)
    _ngspice(workdir, "pair.sp", header, netlist)
    vs = float(_read(workdir / "pair_op.txt", ["vs_v"], 1)["vs_v"][0])
    _run_deg(workdir, header, netlist, [vn], [vp], vs)
    return point_from_runs(workdir, vctrl, corner=corner)


def run_vga(workdir, header, netlist):
    """The whole VGA at POINTS and FREQS: {(vctrl, f): complex gain}."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    _ngspice(workdir, "vga.sp", header, netlist)
    t = _read(workdir / "vga_points.txt", ["vctrl", "f_hz", "a_re", "a_im"],
              len(POINTS) * len(FREQS))
    out = {}
    for vc, f, re_, im in zip(t["vctrl"], t["f_hz"], t["a_re"], t["a_im"]):
        out[(round(float(vc), 4), float(f))] = complex(re_, im)
    want = {(round(v, 4), f) for v in POINTS for f in FREQS}
    if set(out) != want:
        raise ModelError("vga_points.txt does not hold the five points at both frequencies")
    return out


def _vdd_of(header):
    m = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not m:
        raise ModelError(f"{header}: no .param vdd")
    return float(m.group(1))


# ----------------------------------------------------------------------------- comparison

def compare(model, points):
    """Rows (vctrl, f, transistors dB, model dB, difference dB, phase difference deg)."""
    rows = []
    for (vc, f), a in sorted(points.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        am = complex(model.gain(np.array([vc]), f)[0])
        t_db, m_db = 20 * math.log10(abs(a)), 20 * math.log10(abs(am))
        dph = math.degrees(math.remainder(math.atan2(am.imag, am.real)
                                          - math.atan2(a.imag, a.real), 2 * math.pi))
        rows.append((vc, f, t_db, m_db, m_db - t_db, dph))
    return rows


def law(model, f=F0):
    """The model's gain law at full resolution (the ctrl sweep's 1 mV grid)."""
    return model.vctrl, model.gain_db(model.vctrl, f)


def thd40_table(model, f=THD_F):
    """Rows (vctrl, small-signal gain dB, THD dBc at 400 mVppd out or None, largest input
    mVppd for -40 dBc or None, its output mVppd or None) at the DC sweep's control points;
    None where that level lies beyond the DC sweep's reach."""
    rows = []
    for vc in model.deg().vctrl:
        g = float(model.gain_db(np.array([vc]), f)[0])
        try:
            thd400 = model.thd_at_output(vc, f)[0]
        except ModelError:
            thd400 = None
        mx = model.max_input(vc, f)
        rows.append((float(vc), g, thd400, None if mx is None else 2e3 * mx[0],
                     None if mx is None else 2e3 * mx[1]))
    return rows


def _fmt(x, spec):
    return "beyond" if x is None else format(x, spec)


def write_thd40(path, rows):
    with open(path, "w") as fh:
        fh.write("vctrl gain_2m_db thd_400mvppd_dbc in_40dbc_mvppd out_40dbc_mvppd\n")
        for vc, g, t, xi, xo in rows:
            fh.write(f"{vc:.3f} {g:.3f} {_fmt(t, '.2f')} {_fmt(xi, '.2f')} {_fmt(xo, '.2f')}\n")


def print_level(model, rows):
    d = model.deg()
    print(f"level term: N(V)/N(0) of the degeneration's DC curve (deg.sp, {d.vctrl.size} control "
          f"points, +-{d.v[-1]:g} V in {d.h * 1e3:g} mV), and at 2 MHz the largest input for "
          f"{THD_LIMIT_DBC:g} dBc ('beyond': past the sweep's reach)")
    print("vctrl_V  N(25mV)  N(50mV)  N(100mV)  gain_dB  thd_400mVppd_dBc  in_-40dBc_mVppd  "
          "out_mVppd")
    for vc, g, t, xi, xo in rows:
        if abs(round(vc / 0.3) * 0.3 - vc) > 1e-6 and vc not in (1.5, 2.2, 2.9):
            continue
        nu = d.nu_h(vc, np.array([0.025, 0.05, 0.1]), harmonics=False)[0]
        print(f"{vc:6.3f}  {nu[0]:7.4f}  {nu[1]:7.4f}  {nu[2]:8.4f}  {g:7.2f}  "
              f"{_fmt(t, '16.2f')}  {_fmt(xi, '15.1f')}  {_fmt(xo, '9.1f')}")


def bench():
    """The command bench: block runs, model, whole VGA, figures. Prints nothing on failure."""
    try:
        d = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as exc:
        print(f"model: {exc.args[0]} is not set (run it through signoff)", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        m = run_blocks(d / "blocks", header, netlist, corner=corner)
        m.save(d / "model.json")
        pts = run_vga(d / "vga", header, netlist)
        rows = compare(m, pts)
        v, g = law(m)
        with open(d / "model_law.txt", "w") as fh:
            fh.write("vctrl gain_db\n")
            for a, b in zip(v, g):
                fh.write(f"{a:.4f} {b:.6f}\n")
        try:
            span = linfit.lin_span_db(v, g)
        except linfit.NoLinearRun:
            span = None
        else:
            with open(d / "model_span.txt", "w") as fh:
                fh.write("vctrl_start vctrl_end slope_db_per_v intercept_db span_db\n")
                fh.write(f"{v[span.start]:.4f} {v[span.end]:.4f} {span.slope:.6f} "
                         f"{span.intercept:.6f} {span.span_db:.6f}\n")
        try:
            full = linfit.lin_err_full(v, g)
        except ValueError as exc:
            full, full_why = None, str(exc)
        thd40 = thd40_table(m)
        write_thd40(d / "model_thd40.txt", thd40)
    except (ModelError, ValueError, OSError) as exc:
        print(f"model: error: {exc}", file=sys.stderr)
        return 1
    print(f"model at {corner}: gm1 {m.gm1 * 1e3:.4f} mS, r_tail {m.r_tail / 1e6:.2f} Mohm, "
          f"C_s {m.c_s * 1e15:.1f} fF, Z_T(1 MHz) {abs(m.z_t(1e6)) / 1e3:.3f} kohm, "
          f"Z_T(5 MHz) {abs(m.z_t(5e6)) / 1e3:.3f} kohm, vx {m.levels['vx_v']:.4f} V, "
          f"vs {m.levels['vs_v']:.4f} V")
    print("vctrl_V  f_MHz  transistors_dB  model_dB  diff_dB  dphase_deg")
    for vc, f, t_db, m_db, e, dph in rows:
        print(f"{vc:6.3f}  {f / 1e6:4.0f}  {t_db:9.3f}  {m_db:9.3f}  {e:+7.3f}  {dph:+7.2f}")
    print_level(m, thd40)
    err1 = max(abs(r[4]) for r in rows if r[1] == 1e6)
    err5 = max(abs(r[4]) for r in rows if r[1] == 5e6)
    if span is None:
        print("model law: no linear run of three points")
        print("lin_span_db = 0.0000")
    else:
        print(f"model law (1 mV): linear from {v[span.start]:.3f} V to {v[span.end]:.3f} V, "
              f"slope {span.slope:.3f} dB/V, gain {g[span.start]:.2f} to {g[span.end]:.2f} dB")
        print(f"lin_span_db = {span.span_db:.4f}")
    if full is None:
        print(f"model law: lin_err_full_db not formed: {full_why}")
    else:
        print(f"lin_err_full_db = {full.err_db:.4f}")
    print(f"gain_err_5m_db = {err5:.4f}")
    print(f"gain_err_db = {err1:.4f}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ocova.model",
                                 description="the gain-control model's command bench "
                                             "(run through signoff), or a saved model's law")
    ap.add_argument("--law", metavar="MODEL_JSON", help="print a saved model's gain law")
    ap.add_argument("--thd40", metavar="MODEL_JSON",
                    help="print a saved model's level-term table (model_thd40.txt's columns)")
    ap.add_argument("--freq", type=float, default=F0)
    args = ap.parse_args(argv)
    if args.thd40:
        try:
            rows = thd40_table(Model.load(args.thd40))
        except (ModelError, ValueError) as exc:
            print(f"model: error: {exc}", file=sys.stderr)
            return 2
        print("vctrl gain_2m_db thd_400mvppd_dbc in_40dbc_mvppd out_40dbc_mvppd")
        for vc, g, t, xi, xo in rows:
            print(f"{vc:.3f} {g:.3f} {_fmt(t, '.2f')} {_fmt(xi, '.2f')} {_fmt(xo, '.2f')}")
        return 0
    if args.law:
        try:
            m = Model.load(args.law)
            v, g = law(m, args.freq)
        except (ModelError, ValueError) as exc:
            print(f"model: error: {exc}", file=sys.stderr)
            return 2
        print("vctrl gain_db")
        for a, b in zip(v, g):
            print(f"{a:.4f} {b:.6f}")
        return 0
    return bench()


if __name__ == "__main__":
    sys.exit(main())
