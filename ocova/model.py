"""The gain-control model of OCOVA (the architecture, "Model, tables and tests"; design review
R8, R17, R19).

Per side the input pair's signal current is v_id / (2/gm1 + Z_deg), and the TIA turns the
difference of the two drain currents into the output, so

    A(vctrl, f) = 2 Z_T(f) / (2/gm1 + Z_deg(vctrl, f))
    1/Z_deg     = G_N(vn) + G_P(vp) + 1/(2 r_tail) + j w C_s/2
    vn = vn(vctrl),  vp = vp(vctrl)

Every parameter comes from a block simulation at the same corner, never from a constant:

    vn(vctrl), vp(vctrl)   ctrl DC sweep, 1 mV steps (ctrl.sp)
    gm1                    inpair .ac at f0 with sa and sb shorted (pair.sp)
    r_tail, C_s            inpair .ac at f0, MN and MP off where ctrl holds them at vctrl = 0
                           (vn0, vp0): 1/Z_deg = 1/(2 r_tail) + j w C_s/2
    G_N(vn)                inpair .ac at f0, vn swept, vp = vp0: Re(1/Z_deg) - 1/(2 r_tail)
    G_P(vp)                inpair .ac at f0, vp swept, vn = vn0: Re(1/Z_deg) - 1/(2 r_tail)
    Z_T(f)                 TIA level .ac with tiamirror, cmfb, the pair's drains and 1 pF (tia.sp)

In pair.sp the differential drain current per volt of differential input is
i_d = 2/(2/gm1 + Z_deg), so Z_deg = 2/i_d - 2/gm1 at each vn or vp. The off-state terms are
design review R8: without them the model reads tens of dB below the transistors at vctrl = 0.
They are taken where ctrl holds MN and MP at vctrl = 0, not with each gate at its rail: MP's
gate-to-well capacitance (the well is tied to sa or sb) falls by about 120 fF from vp = vdd to
vp ~ 1.1 V, and a C_s taken with vp at vdd read 1.2 dB high at vctrl = 0 (Design failures).

The command bench (signoff's `model`, `python3 -m ocova.model`) runs the blocks through the
header and netlist that signoff gives it, builds the model, runs the whole VGA at POINTS at
1 and 5 MHz, and prints gain_err_db (1 MHz, the specification's row model_gain),
gain_err_5m_db, and the model's full-resolution (1 mV) lin_span_db and lin_err_full_db.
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

__all__ = ["Model", "ModelError", "run_blocks", "run_vga", "run_deck", "from_runs", "compare", "main",
           "F0", "VSTEP", "POINTS", "FREQS"]

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

F0 = 1e6                                   # the law's frequency: G_N, G_P, C_s taken here
VSTEP = 0.005                              # vn and vp step of the pair sweeps, V
POINTS = (0.0, 0.825, 1.65, 2.475, 3.3)    # the five control points, V
FREQS = (1e6, 5e6)                         # model against transistors at these, Hz
VCTRL_STEP = 0.001                         # ctrl DC sweep step, V
VCTRL_MAX = 3.3


class ModelError(RuntimeError):
    """A block run that failed, is missing, or cannot be read in full."""


# ----------------------------------------------------------------------------- the model

@dataclass
class Model:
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

    def gain(self, vctrl, f):
        """A = 2 Z_T / (2/gm1 + Z_deg), complex, differential out over differential in."""
        return 2 * self.z_t(f) / (2.0 / self.gm1 + 1.0 / self.y_deg(vctrl, f))

    def gain_db(self, vctrl, f):
        return 20 * np.log10(np.abs(self.gain(vctrl, f)))

    # -- storage
    def to_dict(self):
        d = {}
        for k, v in self.__dict__.items():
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
    # the off state is MN and MP where ctrl holds them at vctrl = 0; each sweep passes it
    for name, grid, y, x0 in (("vn", pn["vn"], y_n, c["vn"][0]), ("vp", pp["vp"], y_p,
                                                                   c["vp"][0])):
        if np.any(y.real <= 0):
            raise ModelError(f"pair_{name}.txt: Re(1/Z_deg) is not positive everywhere")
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
    levels = {}
    for name, cols in (("tia_op.txt", ["vx_v", "vy_v"]), ("pair_op.txt", ["vs_v"])):
        t = _read(folder / name, cols, 1)
        levels.update({k: float(v[0]) for k, v in t.items()})
    m = Model(corner=corner, f0=f0, vctrl=c["vctrl"], vn=c["vn"], vp=c["vp"], gm1=gm1,
              vn_grid=pn["vn"], g_n_tab=g_n, vp_grid=pp["vp"], g_p_tab=g_p, r_tail=r_tail,
              c_s=c_s, zt_f=z["frequency"], zt=zt, levels=levels)
    m.check()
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


def _deck(template, header, netlist):
    """The template deck with signoff's header and cells, its relative includes made absolute."""
    src = (DECKS / template).read_text().splitlines()
    out = [src[0], f".include {header}", f".include {netlist}"]
    for ln in src[1:]:
        m = _INCLUDE.match(ln)
        if m and not os.path.isabs(m.group(2)) and m.group(2) != "params.inc":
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


def run_blocks(workdir, header, netlist, corner="", vdd=None):
    """Run tia, ctrl and pair at the header's corner in workdir; return the Model."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if vdd is None:
        vdd = _vdd_of(header)
    _ngspice(workdir, "tia.sp", header, netlist)
    vx = float(_read(workdir / "tia_op.txt", ["vx_v"], 1)["vx_v"][0])
    (workdir / "params.inc").write_text(f".param vx={vx:.6f}\n")
    _ngspice(workdir, "ctrl.sp", header, netlist)
    law0 = _read(workdir / "ctrl_law.txt", ["vn", "vp"])
    nstep = int(round(vdd / VSTEP))
    (workdir / "params.inc").write_text(
        f".param vx={vx:.6f} f0={F0:g} vstep={VSTEP:g} nstep={nstep}\n"
        f".param vn0={law0['vn'][0]:.6f} vp0={law0['vp'][0]:.6f}\n")
    _ngspice(workdir, "pair.sp", header, netlist)
    return from_runs(workdir, corner=corner, vdd=nstep * VSTEP)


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
    ap.add_argument("--freq", type=float, default=F0)
    args = ap.parse_args(argv)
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
