"""Figures of the dB-linear gain law (conventions.md, "Figures of the gain law").

    fit_line(v, g)                 least squares gain_dB = a + b*v -> (a, b)
    lin_span_db(v, g, tol=1.0)     widest linear run -> LinSpan(span_db, start, end, slope, intercept)
    lin_err_full_db(v, g, lo, hi)  worst |error| of the line fitted from gain > lo to gain > hi
    slope_ratio(v, g, run)         steepest local slope in the run / the run's fitted slope (R1)
    check_law(v, g, slope, ...)    a measured curve against a dB-linear law of a given slope
    worst(values, sense)           worst over corners or samples, independent of input order

The gain must rise with control: check_law fails a curve that falls with vctrl, slope_ratio
refuses a run whose fitted slope is not positive, and the command line prints no figure for
such a curve.

Command line (a signoff post script):

    python3 -m ocova.linfit FILE [--x vctrl] [--y gain_db] [--tol 1] [--lo -12] [--hi 24]

FILE is relative to $SIGNOFF_DIR if that is set, else to the working directory; it is a
whitespace table whose first line names the columns (ngspice wrdata with wr_singlescale and
wr_vecnames). It prints 'lin_span_db = X', 'lin_err_full_db = Y' (when it can be formed) and
'slope_ratio = Z', and the run's ends and slope in words. If no run of three points is linear
it prints lin_span_db = 0 and no slope_ratio. On any fault of the table (missing or unreadable
file, missing column, short or non-numeric row, NaN, fewer than 5 points, vctrl not strictly
increasing, a last line cut off without its newline), and for a gain that falls with vctrl, it
prints no figure and exits 2.
"""

from __future__ import annotations

import argparse
import math
import numbers
import os
import sys
from typing import NamedTuple

import numpy as np

__all__ = ["fit_line", "lin_span_db", "lin_err_full", "lin_err_full_db", "slope_ratio",
           "check_law", "worst", "worst_item", "LinSpan", "NoLinearRun", "LinErr", "LawCheck",
           "read_table", "TableError", "main"]

# Points within tol of the line: allow for rounding in the last digits of a printed table.
_EPS = 1e-9


class NoLinearRun(ValueError):
    """No run of min_points or more points is linear: the span is nil."""


class LinSpan(NamedTuple):
    span_db: float      # highest minus lowest measured gain in the run
    start: int          # first index of the run
    end: int            # last index of the run (included)
    slope: float        # fitted slope, dB per unit of v
    intercept: float    # fitted gain at v = 0


class LinErr(NamedTuple):
    err_db: float
    start: int
    end: int
    slope: float
    intercept: float


class LawCheck(NamedTuple):
    ok: bool
    failures: tuple     # words, one per failed test
    slope: float        # fitted slope over the whole curve
    max_err_db: float   # worst |error| from that line

    def __bool__(self):
        return self.ok


def _arrays(v, g, min_points=2):
    v = np.asarray(v, dtype=float).ravel()
    g = np.asarray(g, dtype=float).ravel()
    if v.shape != g.shape:
        raise ValueError(f"v and g differ in length ({v.size} and {g.size})")
    if v.size < min_points:
        raise ValueError(f"need at least {min_points} points, got {v.size}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(g))):
        raise ValueError("v or g holds NaN or infinity")
    if np.any(np.diff(v) <= 0):
        raise ValueError("v is not strictly increasing")
    return v, g


def fit_line(v, g):
    """Least-squares line g = a + b*v. Returns (a, b)."""
    v, g = _arrays(v, g, 2)
    vm, gm = v.mean(), g.mean()
    dv = v - vm
    b = float(np.dot(dv, g - gm) / np.dot(dv, dv))
    return float(gm - b * vm), b


def lin_span_db(v, g, tol=1.0, min_points=3):
    """The widest dB-linear run.

    Over every contiguous run of at least min_points points, fit gain against v by least
    squares; a run is linear if every point lies within tol dB of its line. Returns the
    linear run with the largest (highest - lowest measured gain) as LinSpan(span_db, start,
    end, slope, intercept); ties go to the longer run, then the earlier one. A two-point run
    fits any two points exactly, so it is not counted by default (min_points=3).
    """
    if min_points < 2:
        raise ValueError("min_points must be at least 2")
    v, g = _arrays(v, g, min_points)
    n = v.size
    best = None
    best_key = None
    # centred sums for the least-squares fit of every run [i, j] in O(1) each
    vc, gc = v - v.mean(), g - g.mean()
    z = np.zeros(1)
    s1 = np.concatenate((z, np.cumsum(vc)))
    s2 = np.concatenate((z, np.cumsum(gc)))
    s11 = np.concatenate((z, np.cumsum(vc * vc)))
    s12 = np.concatenate((z, np.cumsum(vc * gc)))
    s22 = np.concatenate((z, np.cumsum(gc * gc)))
    for i in range(n - min_points + 1):
        # for a fixed start the span can only grow with the end: try ends from the last down,
        # stop at the first linear one, or once no end can beat the best span found.
        run_max = np.maximum.accumulate(g[i:])
        run_min = np.minimum.accumulate(g[i:])
        # a run whose residual sum of squares exceeds m tol^2 has a point beyond tol, so it
        # is skipped unchecked (a necessary condition only: the result is unchanged)
        j_all = np.arange(i + min_points - 1, n)
        m_all = (j_all - i + 1).astype(float)
        sv = s1[j_all + 1] - s1[i]
        sg = s2[j_all + 1] - s2[i]
        svv = s11[j_all + 1] - s11[i] - sv * sv / m_all
        svg = s12[j_all + 1] - s12[i] - sv * sg / m_all
        sgg = s22[j_all + 1] - s22[i] - sg * sg / m_all
        with np.errstate(divide="ignore", invalid="ignore"):
            rss = sgg - np.where(svv > 0, svg * svg / svv, 0.0)
        feasible = rss <= m_all * (tol + _EPS) ** 2 * (1 + 1e-9) + 1e-9 * (1 + sgg)
        for j in j_all[feasible][::-1]:
            span = float(run_max[j - i] - run_min[j - i])
            if best is not None and span < best.span_db:
                break
            m = j - i + 1
            vv, gg = v[i:j + 1], g[i:j + 1]
            dv = vv - vv.mean()
            b = np.dot(dv, gg - gg.mean()) / np.dot(dv, dv)
            a = gg.mean() - b * vv.mean()
            err = np.max(np.abs(gg - (a + b * vv)))
            if err <= tol + _EPS:
                key = (span, m, -i)
                if best_key is None or key > best_key:
                    best_key = key
                    best = LinSpan(span, i, int(j), float(b), float(a))
                break
    if best is None:
        raise NoLinearRun(f"no run of {min_points} or more points lies within {tol:g} dB "
                          "of its line")
    return best


def lin_err_full(v, g, lo=-12.0, hi=24.0):
    """Worst |error| of the least-squares line fitted over the points from where the gain
    first exceeds lo to where it first exceeds hi, both ends included (from the first point
    if that already exceeds lo). Raises ValueError if the gain never exceeds hi, or the run
    has fewer than three points (two points fit any line)."""
    v, g = _arrays(v, g, 2)
    above_hi = np.nonzero(g > hi)[0]
    if above_hi.size == 0:
        raise ValueError(f"the gain never exceeds {hi:g} dB (highest {g.max():.3f} dB)")
    above_lo = np.nonzero(g > lo)[0]
    i0, i1 = int(above_lo[0]), int(above_hi[0])
    if i1 - i0 + 1 < 3:
        raise ValueError(f"only {i1 - i0 + 1} point(s) from gain > {lo:g} dB to gain > {hi:g} dB")
    a, b = fit_line(v[i0:i1 + 1], g[i0:i1 + 1])
    err = float(np.max(np.abs(g[i0:i1 + 1] - (a + b * v[i0:i1 + 1]))))
    return LinErr(err, i0, i1, b, a)


def lin_err_full_db(v, g, lo=-12.0, hi=24.0):
    """The figure lin_err_full_db (see lin_err_full)."""
    return lin_err_full(v, g, lo, hi).err_db


def slope_ratio(v, g, run):
    """Steepest local slope (between adjacent points) inside the run over the run's fitted
    slope. run is a LinSpan or (start, end). Raises ValueError if the fitted slope is not
    positive: the gain must rise with control."""
    v, g = _arrays(v, g, 2)
    if isinstance(run, LinSpan):
        start, end = run.start, run.end
    else:
        start, end = (int(x) for x in run)
    if not (0 <= start < end < v.size):
        raise ValueError(f"run ({start}, {end}) is not inside 0..{v.size - 1}")
    _, b = fit_line(v[start:end + 1], g[start:end + 1])
    if not b > 0:
        raise ValueError(f"fitted slope {b:.4g} dB/V is not positive: "
                         "the gain does not rise with control")
    local = np.diff(g[start:end + 1]) / np.diff(v[start:end + 1])
    return float(local.max() / b)


def check_law(v, g, slope, rel_tol=0.25, lin_tol=1.0):
    """Compare a measured curve with a dB-linear law rising at `slope` dB per unit of v.

    Fails (LawCheck.ok False, with the reasons in .failures) if the gain does not rise with v
    (a reversed control sign), if the fitted slope differs from `slope` by more than rel_tol
    (a factor-2 slope), or if any point lies more than lin_tol dB from the fitted line.
    """
    if not slope > 0:
        raise ValueError("the law's slope must be positive: the gain rises with control")
    v, g = _arrays(v, g, 3)
    a, b = fit_line(v, g)
    err = float(np.max(np.abs(g - (a + b * v))))
    fails = []
    if not b > 0:
        fails.append(f"gain falls with control (fitted slope {b:.4g} dB/V): reversed sign")
    elif abs(b / slope - 1.0) > rel_tol:
        fails.append(f"fitted slope {b:.4g} dB/V is {b / slope:.3g} times the law's "
                     f"{slope:.4g} dB/V")
    if err > lin_tol + _EPS:
        fails.append(f"worst error {err:.3g} dB from the line exceeds {lin_tol:g} dB")
    return LawCheck(not fails, tuple(fails), b, err)


def _checked_values(values):
    if isinstance(values, (str, bytes)):
        raise ValueError("values must be numbers, not a string")
    out = []
    for x in values:
        if isinstance(x, (str, bytes)) or not isinstance(x, numbers.Real):
            raise ValueError(f"not a number: {x!r}")
        x = float(x)
        if math.isnan(x):
            raise ValueError("NaN among the values: a corner or sample gave no figure")
        out.append(x)
    if not out:
        raise ValueError("no values")
    return out


def _order_key(x):
    # a total order: -0.0 sorts below 0.0, so ties of signed zeros resolve the same way
    # whatever the order of input
    return (x, math.copysign(1.0, x))


def _check_sense(sense):
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")


def worst(values, sense):
    """The worst of values: the smallest for sense 'min' (a figure with a lower bound), the
    largest for 'max'. The same answer in any order of input; NaN raises ValueError."""
    _check_sense(sense)
    vals = sorted(_checked_values(values), key=_order_key)
    return vals[0] if sense == "min" else vals[-1]


def worst_item(mapping, sense):
    """(key, value) of the worst entry of a mapping (corner or sample -> value); equal
    values go to the key that sorts first as text. NaN raises ValueError."""
    _check_sense(sense)
    items = list(mapping.items())
    vals = _checked_values(v for _, v in items)
    sign = 1.0 if sense == "min" else -1.0
    best = min(zip(vals, (str(k) for k, _ in items), range(len(items))),
               key=lambda t: (sign * t[0], sign * math.copysign(1.0, t[0]), t[1]))
    return items[best[2]][0], best[0]


# ----------------------------------------------------------------------------- command line

class TableError(ValueError):
    """A gain table that cannot be read in full."""


def read_table(path, columns):
    """Read a whitespace table whose first line names the columns; return {name: array}
    for the wanted columns. Raises TableError on any fault (OSError for a missing file)."""
    with open(path, "rb") as fh:
        raw = fh.read()
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise TableError(f"{path}: not a text table") from None
    if not text.strip():
        raise TableError(f"{path}: empty")
    if not text.endswith("\n"):
        raise TableError(f"{path}: the last line has no newline: the table was cut off")
    lines = [ln for ln in text.splitlines() if ln.strip()]
    head = lines[0].split()
    if len(set(head)) != len(head):
        raise TableError(f"{path}: repeated column names in {head}")
    for h in head:
        try:
            float(h)
        except ValueError:
            continue
        raise TableError(f"{path}: the first line must name the columns, not hold numbers")
    for c in columns:
        if c not in head:
            raise TableError(f"{path}: no column {c!r} (columns: {' '.join(head)})")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        toks = ln.split()
        if len(toks) != len(head):
            raise TableError(f"{path}: line {k} has {len(toks)} values for {len(head)} columns")
        try:
            vals = [float(t) for t in toks]
        except ValueError:
            raise TableError(f"{path}: line {k} holds a value that is not a number") from None
        if not all(math.isfinite(x) for x in vals):
            raise TableError(f"{path}: line {k} holds NaN or infinity")
        rows.append(vals)
    if not rows:
        raise TableError(f"{path}: no data rows")
    arr = np.array(rows, dtype=float)
    return {c: arr[:, head.index(c)] for c in columns}


def _figures(v, g, tol, lo, hi):
    """The lines to print, or TableError if the curve gives no figure at all."""
    if v.size < 5:
        raise TableError(f"only {v.size} points; at least 5 are needed")
    if np.any(np.diff(v) <= 0):
        k = int(np.nonzero(np.diff(v) <= 0)[0][0])
        raise TableError(f"vctrl is not strictly increasing (point {k + 1} to {k + 2})")
    a, b = fit_line(v, g)
    if not b > 0:
        raise TableError(f"the gain falls with control (slope {b:.4g} dB/V over the table): "
                         "reversed control sign")
    try:
        span = lin_span_db(v, g, tol)
    except NoLinearRun as exc:
        span = None
        out = ["lin_span_db = 0.0000"]
        notes = [f"no linear run: {exc}; slope_ratio not formed"]
    else:
        if not span.slope > 0:
            raise TableError(f"the widest linear run falls with control (slope "
                             f"{span.slope:.4g} dB/V): reversed control sign")
        out = [f"lin_span_db = {span.span_db:.4f}"]
        notes = [f"linear run: vctrl from {v[span.start]:.4g} V to {v[span.end]:.4g} V "
                 f"(points {span.start + 1} to {span.end + 1} of {v.size}), "
                 f"fitted slope {span.slope:.4g} dB/V, gain from {g[span.start]:.3f} dB "
                 f"to {g[span.end]:.3f} dB"]
    try:
        full = lin_err_full(v, g, lo, hi)
    except ValueError as exc:
        notes.append(f"lin_err_full_db not formed: {exc}")
    else:
        out.append(f"lin_err_full_db = {full.err_db:.4f}")
        notes.append(f"full-range fit: vctrl from {v[full.start]:.4g} V to {v[full.end]:.4g} V, "
                     f"fitted slope {full.slope:.4g} dB/V")
    if span is not None:
        out.append(f"slope_ratio = {slope_ratio(v, g, span):.4f}")
    return out + notes


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ocova.linfit",
                                 description="dB-linearity figures of a gain table")
    ap.add_argument("file", help="table, relative to $SIGNOFF_DIR if set")
    ap.add_argument("--x", default="vctrl", help="control column (default vctrl)")
    ap.add_argument("--y", default="gain_db", help="gain column in dB (default gain_db)")
    ap.add_argument("--tol", type=float, default=1.0, help="linearity tolerance, dB")
    ap.add_argument("--lo", type=float, default=-12.0, help="lin_err_full_db from gain > LO")
    ap.add_argument("--hi", type=float, default=24.0, help="lin_err_full_db to gain > HI")
    args = ap.parse_args(argv)
    path = args.file
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(path):
        path = os.path.join(base, path)
    try:
        cols = read_table(path, [args.x, args.y])
        lines = _figures(cols[args.x], cols[args.y], args.tol, args.lo, args.hi)
    except (OSError, ValueError) as exc:
        print(f"linfit: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
