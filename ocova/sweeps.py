"""The long sweeps that CI does not run (design review R10, R17, R18, R20), each recorded as a
markdown table in doc/sweeps/: python3 -m ocova.sweeps SWEEP [SWEEP ...], or make sweeps.

A point that gives no figure is recorded as failed with its reason, and the command exits 1
once every sweep named has written its table.
"""

from __future__ import annotations

import argparse
import csv
import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ocova import linfit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ocova.toml"
LIMITS = "signoff/ocova.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DOC = ROOT / "doc" / "sweeps"
STORE = ROOT / "build" / "sweeps"
# small files kept from each run folder; waves stay behind
KEEP = ("run.sp", "run.log", "post.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
# lines of a run's logs that say why it gave no figure
WHY = re.compile(r"no figure|error|only \d+ of|not brought|cannot|no such|sign inverted|"
                 r"not \d+ mVppd|timed? ?out|killed", re.I)


# ----------------------------------------------------------------------------- POINTS

@dataclass(frozen=True)
class Where:
    """One simulated point: a corner, the --at values, or a mismatch sample."""
    corner: str
    at: tuple = ()              # sorted ((name, value), ...)
    sample: int | None = None

    @classmethod
    def make(cls, corner, at=None, sample=None):
        return cls(corner, tuple(sorted((k, float(v)) for k, v in (at or {}).items())), sample)

    @classmethod
    def parse(cls, text):
        """From signoff's words: 'tt', 'tt vctrl=0.3', 'ss_cold vdd=3.0 freq=2e6',
        'tt sample 7'."""
        toks = text.split()
        if not toks:
            raise ValueError("empty place")
        if len(toks) == 3 and toks[1] == "sample":
            return cls(toks[0], (), int(toks[2]))
        at = {}
        for t in toks[1:]:
            name, sep, val = t.partition("=")
            if not sep:
                raise ValueError(f"cannot read the place {text!r}")
            at[name] = float(val)
        return cls.make(toks[0], at)

    @classmethod
    def from_folder(cls, name, corners):
        """From a run folder's name: tt_vctrl_0.3, ss_cold_freq_5000000.0, tt_sample_7."""
        for c in sorted(corners, key=len, reverse=True):
            if name == c:
                return cls(c)
            if name.startswith(c + "_"):
                rest = name[len(c) + 1:].split("_")
                if len(rest) == 2 and rest[0] == "sample":
                    return cls(c, (), int(rest[1]))
                if len(rest) % 2:
                    return None
                try:
                    return cls.make(c, {rest[i]: float(rest[i + 1])
                                        for i in range(0, len(rest), 2)})
                except ValueError:
                    return None
        return None

    def words(self):
        if self.sample is not None:
            return f"{self.corner} sample {self.sample}"
        return " ".join([self.corner] + [f"{k}={at_text(v)}" for k, v in self.at])


@dataclass
class Failed:
    """A point with no figure, and why."""
    reason: str

    def __str__(self):
        return f"FAILED: {self.reason}"


def is_failed(x):
    return isinstance(x, Failed)


# ----------------------------------------------------------------------------- SIGNOFF CALLS

def read_values(path):
    """signoff's spec/values.csv -> ({(row, Where): (value, netlist)}, {(row, words): value}),
    the second for statistics over samples ('tt, sigma of 30 samples'). Raises ValueError on
    a file that cannot be read as such."""
    out, statistics = {}, {}
    with open(path, newline="") as fh:
        rd = csv.DictReader(fh)
        need = {"row", "where", "value"}
        if rd.fieldnames is None or not need <= set(rd.fieldnames):
            raise ValueError(f"{path}: columns {rd.fieldnames}, not row, where, value")
        for line in rd:
            try:
                val = float(line["value"])
            except (TypeError, ValueError):
                val = math.nan
            try:
                where = Where.parse(line["where"])
            except ValueError:
                if "," not in line["where"]:
                    raise ValueError(f"{path}: cannot read the place {line['where']!r}") from None
                statistics[(line["row"], line["where"])] = val
                continue
            out[(line["row"], where)] = (val, line.get("netlist") or "")
    return out, statistics


def logged_figures(folder):
    """{name: [values]} of every 'name = number' line in a run's run.log and post.log."""
    figs = {}
    for name in ("run.log", "post.log"):
        p = Path(folder) / name
        if not p.is_file():
            continue
        for ln in p.read_text(errors="replace").splitlines():
            m = FIGURE_LINE.match(ln)
            if m:
                figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return figs


def log_reasons(folder, limit=2):
    """The lines of a run's logs that say why it failed (the last few)."""
    out = []
    for name in ("run.log", "post.log"):
        p = Path(folder) / name
        if p.is_file():
            out += [ln.strip() for ln in p.read_text(errors="replace").splitlines()
                    if WHY.search(ln) and not FIGURE_LINE.match(ln)]
    return out[-limit:]


def clean_cell(text, width=240):
    text = " ".join(str(text).split()).replace("|", "/")
    return text if len(text) <= width else text[:width - 3] + "..."


def at_text(v):
    """A value for --at as one would type it: 0.3, 3, 2e6."""
    return f"{float(v):g}".replace("e+0", "e").replace("e+", "e")


@dataclass
class Call:
    """One signoff sim call: its command, what it printed, and what it left (copied)."""
    bench: str
    corners: list
    at: dict = field(default_factory=dict)
    samples: int = 0
    keep: tuple = ()            # more files to keep from each run folder
    rc: int | None = None
    seconds: float = 0.0
    output: str = ""
    values: dict | None = None
    statistics: dict = field(default_factory=dict)
    values_error: str = ""
    runs: dict = field(default_factory=dict)    # Where -> copied folder

    def argv(self):
        cmd = ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(self.corners),
               "-j", "2", "--samples", str(self.samples)]
        for k, vals in self.at.items():
            cmd += ["--at", f"{k}=" + ",".join(at_text(v) for v in vals)]
        return cmd

    def text(self):
        return shlex.join(self.argv())

    def run(self, store):
        """Run it (from the project's root), then copy what it left into store."""
        store = Path(store)
        if store.exists():
            shutil.rmtree(store)
        store.mkdir(parents=True)
        print(f"sweeps: {self.text()}", flush=True)
        t0 = time.monotonic()
        try:
            p = subprocess.run(self.argv(), cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
            self.rc, self.output = p.returncode, p.stdout
        except OSError as exc:
            self.rc, self.output = -1, f"cannot start signoff: {exc}"
        self.seconds = time.monotonic() - t0
        (store / "signoff.out").write_text(self.output)
        print(self.output, end="" if self.output.endswith("\n") else "\n", flush=True)
        self.collect(ROOT / "build" / "signoff" / f"ocova.sim.{self.bench}" / "spec", store)
        return self

    def collect(self, spec, store):
        """Read and copy what signoff left in spec/ (values.csv, table.md, run folders)."""
        spec, store = Path(spec), Path(store)
        for name in ("values.csv", "table.md"):
            if (spec / name).is_file():
                shutil.copy2(spec / name, store / name)
        try:
            self.values, self.statistics = read_values(store / "values.csv")
        except (OSError, ValueError) as exc:
            self.values, self.values_error = None, str(exc)
        names = self.corners + list(CORNERS)
        bench_dir = spec / self.bench
        if bench_dir.is_dir():
            for d in sorted(bench_dir.iterdir()):
                w = Where.from_folder(d.name, names) if d.is_dir() else None
                if w is None:
                    continue
                dest = store / "runs" / d.name
                dest.mkdir(parents=True, exist_ok=True)
                for name in KEEP + tuple(self.keep):
                    if (d / name).is_file():
                        shutil.copy2(d / name, dest / name)
                self.runs[w] = dest

    def netlist(self):
        """signoff's words on which cells stayed schematic, the cells in one order."""
        for ln in self.output.splitlines():
            if ln.startswith("Not a sign-off."):
                words = ln.split(";")[0].removeprefix("Not a sign-off.").strip()
                head, sep, cells = words.partition(" of ")
                if sep:
                    return f"{head} of {', '.join(sorted(c.strip() for c in cells.split(',')))}"
                return words
        return ""

    def summary_line(self, where):
        """signoff's one line for a run: 'bench where: ...'."""
        for ln in self.output.splitlines():
            if not ln.startswith(self.bench + " "):
                continue
            place, sep, rest = ln[len(self.bench) + 1:].partition(": ")
            if not sep:
                continue
            try:
                if Where.parse(place) == where:
                    return rest.strip()
            except ValueError:
                continue
        return ""

    def why(self, where, what):
        """Why `what` is missing at `where`, from everything the call left."""
        parts = []
        line = self.summary_line(where)
        if line and "=" not in line.split(";")[0]:
            parts.append(line)
        folder = self.runs.get(where)
        if folder is None:
            parts.append("no run folder")
        else:
            parts += log_reasons(folder)
        if self.rc not in (0, None):
            parts.append(f"signoff sim exited {self.rc}")
        if self.values is None:
            parts.append(f"no values.csv ({self.values_error})")
        if not parts:
            parts.append(f"{what} not printed")
        return clean_cell("; ".join(dict.fromkeys(parts)))

    def row_value(self, row, where):
        """A row's value at a point from values.csv, or Failed with the reason."""
        if self.values is not None:
            got = self.values.get((row, where))
            if got is not None and math.isfinite(got[0]):
                return got[0]
        return Failed(self.why(where, f"row {row}"))

    def logged(self, where, name):
        """A figure the run printed (its last value), or Failed."""
        folder = self.runs.get(where)
        if folder is not None:
            vals = logged_figures(folder).get(name)
            if vals and math.isfinite(vals[-1]):
                return vals[-1]
        return Failed(self.why(where, name))

    def missed(self):
        """The rows signoff printed as missed (a measured figure outside its limit)."""
        out = []
        for ln in self.output.splitlines():
            m = re.match(r"row (\S+), missed", ln)
            if m:
                out.append(m.group(1))
        return out

    def state(self):
        if self.rc == 0:
            return "exit 0"
        words = f"exit {self.rc}"
        if self.missed():
            words += f"; rows missed (figures printed): {', '.join(self.missed())}"
        return words

    def netlists(self):
        if not self.values:
            return set()
        return {n for _, n in self.values.values() if n}


# ----------------------------------------------------------------------------- TABLES

def fmt(x):
    if is_failed(x):
        return clean_cell(x)
    if x is None:
        return ""
    if isinstance(x, str):
        return clean_cell(x)
    if isinstance(x, (int, np.integer)):
        return str(x)
    return f"{x:.5g}"


def md_table(columns, rows):
    out = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for r in rows:
        out.append("| " + " | ".join(fmt(c) for c in r) + " |")
    return out


def worst_of(points, sense):
    """(where, value) of the worst measured value, and how many failed. sense: 'min' (a
    lower bound: the smallest is worst), 'max', or 'abs' (the largest magnitude)."""
    got = {w: v for w, v in points.items() if not is_failed(v)}
    failed = len(points) - len(got)
    if not got:
        return None, None, failed
    if sense == "abs":
        k, _ = linfit.worst_item({w.words(): abs(v) for w, v in got.items()}, "max")
    else:
        k, _ = linfit.worst_item({w.words(): v for w, v in got.items()}, sense)
    w = next(w for w in got if w.words() == k)
    return w, got[w], failed


def git_state():
    """(commit, dirty files outside doc/sweeps) of the worktree."""
    def git(*a):
        p = subprocess.run(["git", *a], cwd=ROOT, stdout=subprocess.PIPE,
                           stderr=subprocess.DEVNULL, text=True)
        return p.stdout.rstrip("\n") if p.returncode == 0 else ""
    commit = git("rev-parse", "--short=10", "HEAD") or "unknown (not a git worktree)"
    dirty = [ln[3:] for ln in git("status", "--porcelain", "--untracked-files=all").splitlines()
             if ln[3:] and not ln[3:].startswith("doc/sweeps/")]
    return commit, dirty


def corner_table(limits=None):
    """{name: corner} from the locked limits file, or {} if it cannot be read."""
    try:
        with open(limits or ROOT / LIMITS, "rb") as fh:
            return {c["name"]: c for c in tomllib.load(fh).get("corner", [])}
    except (OSError, tomllib.TOMLDecodeError):
        return {}


def corner_vdd(name):
    c = corner_table().get(name)
    if c is None:
        raise ValueError(f"corner {name} is not in {LIMITS}")
    return float(c["vdd"])


def corner_words(names, limits=None):
    corners = corner_table(limits)
    out = []
    for n in names:
        c = corners.get(n)
        if c is None:
            out.append(n)
            continue
        extra = f", rsil {c['res']}" if "res" in c else ""
        out.append(f"{n} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C{extra})")
    return "; ".join(out)


@dataclass
class Record:
    """One sweep's table file."""
    name: str
    title: str
    command: str                # markdown: the command in backquotes
    calls: list = field(default_factory=list)
    corners: list = field(default_factory=list)
    sections: list = field(default_factory=list)    # lists of lines
    failures: list = field(default_factory=list)    # (what, why), one per failed point or part
    worst: list = field(default_factory=list)       # (figure, where, value, failed, of)
    started: str = ""
    seconds: float = 0.0
    source: tuple = ()          # (commit, dirty files) when the sweep started

    def fail(self, what, why):
        self.failures.append((clean_cell(what), clean_cell(why, 400)))

    def table(self, columns, rows, keys=1):
        """A table whose first `keys` columns name the point; its failed cells are listed."""
        for r in rows:
            key = ", ".join(f"{columns[i]} {fmt(r[i])}" for i in range(keys))
            for col, c in zip(columns[keys:], r[keys:]):
                if is_failed(c):
                    self.fail(f"{col} ({key})", c.reason)
        self.sections.append(md_table(columns, rows))

    def text(self, lines):
        self.sections.append(list(lines))

    def add_worst(self, figure, unit, points, sense):
        w, v, failed = worst_of(points, sense)
        self.worst.append((figure, unit, w, v, failed, len(points)))

    def write(self, folder=None):
        commit, dirty = self.source or git_state()
        lines = [f"# {self.title}", ""]
        lines.append(f"- Date: {self.started} UTC, {self.seconds / 60:.1f} min")
        lines.append(f"- Commit: {commit}" + (f", with uncommitted changes in "
                                              f"{', '.join(dirty)}" if dirty else ""))
        lines.append(f"- Command: {self.command}")
        for c in self.calls:
            lines.append(f"  - `{c.text()}` ({c.seconds / 60:.1f} min, {c.state()})")
        if self.corners:
            lines.append(f"- Corners: {corner_words(self.corners)}")
        nets = sorted({c.netlist() for c in self.calls if c.netlist()})
        kinds = sorted(set().union(*(c.netlists() for c in self.calls)) if self.calls else [])
        lines.append("- Netlist: inpair and tiamirror extracted from build/gds (parasitics c)"
                     + (f"; signoff: {'; '.join(nets)}" if nets else "")
                     + (f" (values.csv netlist column: {', '.join(kinds)})" if kinds else ""))
        if self.failures:
            lines.append(f"- Status: FAILED, {len(self.failures)} point(s) or part(s) gave "
                         "no figure (listed below)")
        else:
            lines.append("- Status: every point measured")
        lines.append("")
        for sec in self.sections:
            lines += sec + [""]
        if self.worst:
            lines += ["## Worst case", ""]
            rows = []
            for fig, unit, w, v, failed, n in self.worst:
                rows.append([fig, unit, "" if w is None else w.words(),
                             Failed("no point measured") if v is None else v,
                             f"{n - failed} of {n}"])
            lines += md_table(["figure", "unit", "where", "worst", "measured"], rows) + [""]
        if self.failures:
            lines += ["## Failed", ""]
            by_why = {}
            for what, why in self.failures:
                by_why.setdefault(why, []).append(what)
            for why, whats in by_why.items():
                whats = list(dict.fromkeys(whats))
                more = f"; and {len(whats) - 6} more" if len(whats) > 6 else ""
                lines.append(f"- {'; '.join(whats[:6])}{more}: {why}")
            lines.append("")
        folder = Path(DOC if folder is None else folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.md"
        path.write_text("\n".join(lines))
        return path


# ----------------------------------------------------------------------------- SWEEPS

THD_VCTRL = [round(0.3 * k, 1) for k in range(12)]          # 0 to 3.3 V
INPUT_LINE = re.compile(rf"^input\s+({NUMBER})\s+V peak differential:\s+({NUMBER})\s+Vppd out")


def thd_input(folder):
    """The last input amplitude (V peak differential) the thd bench logged, and the swing it
    gave, or (None, None)."""
    p = Path(folder) / "run.log" if folder is not None else None
    if p is None or not p.is_file():
        return None, None
    last = (None, None)
    for ln in p.read_text(errors="replace").splitlines():
        m = INPUT_LINE.match(ln.strip())
        if m:
            last = (float(m.group(1)), float(m.group(2)))
    return last


def sweep_thd(rec, run):
    rec.corners = CORNERS
    call = run(Call("thd", CORNERS, {"vctrl": THD_VCTRL}), "thd")
    rec.calls.append(call)
    rec.text(["THD at 400 mVppd differential out, 2 MHz, against vctrl (design review R10), "
              "thd bench (`--at vctrl=...`), dBc. Beside each figure, the last input "
              "amplitude the bench logged (V peak differential) for that swing. Every vctrl "
              "from 0 to 3.3 V in 0.3 V steps is kept: the degeneration's expansion at large "
              "signal means even vctrl = 0 needs well under 1 V peak differential in (the "
              "first, small-signal guess of the bench is several volts), within what the "
              "input pair takes at 0.8 V common mode."])
    rows, points = [], {}
    for v in THD_VCTRL:
        row = [v]
        for c in CORNERS:
            w = Where.make(c, {"vctrl": v})
            x = call.row_value("thd", w)
            points[w] = x
            vin, swing = thd_input(call.runs.get(w))
            row.append(x)
            row.append(Failed("not logged") if vin is None else vin)
        rows.append(row)
    cols = ["vctrl (V)"]
    for c in CORNERS:
        cols += [f"{c} THD (dBc)", f"{c} in (Vpk)"]
    for r in rows:
        for i, c in enumerate(CORNERS):
            if is_failed(r[1 + 2 * i]):
                rec.fail(f"thd at {c} vctrl={r[0]:g}", r[1 + 2 * i].reason)
            if is_failed(r[2 + 2 * i]):
                r[2 + 2 * i] = "-"
    rec.sections.append(md_table(cols, rows))
    rec.add_worst("thd.thd_dbc", "dBc", points, "max")


GAIN_FIGS = [("gain_max_db", "gain_max", "dB", "min"), ("gain_min_db", "gain_min", "dB", "max"),
             ("gain_range_db", "gain_range", "dB", "min"), ("lin_span_db", "lin_span", "dB", "min"),
             ("lin_err_full_db", "lin_full", "dB", "max"), ("slope_ratio", "law_slope", "x", "max")]


def sweep_law_freq(rec, run):
    rec.corners = CORNERS
    freqs = [2e6, 5e6]
    rec.text(["The gain law (gain bench, vctrl 0 to 3.3 V in 50 mV steps) at 2 and 5 MHz "
              "(design review R17), at each corner's own supply, with its figures from the "
              "bench's post script (ocova.linfit); the sign check stays at 1 MHz. One call a "
              "corner: vdd is set to the corner's, else the gain rows' own three supplies "
              "would cross with the two frequencies."])
    calls = {}
    for c in CORNERS:
        calls[c] = run(Call("gain", [c], {"freq": freqs, "vdd": [corner_vdd(c)]}), f"gain_{c}")
        rec.calls.append(calls[c])
    rows, points = [], {f: {} for f, *_ in GAIN_FIGS}
    for f in freqs:
        for c in CORNERS:
            w = Where.make(c, {"freq": f, "vdd": corner_vdd(c)})
            r = [c, f / 1e6]
            for fig, row, _, _ in GAIN_FIGS:
                x = calls[c].row_value(row, w)
                points[fig][w] = x
                r.append(x)
            rows.append(r)
    rec.table(["corner", "freq (MHz)"] + [f"{fig}" for fig, *_ in GAIN_FIGS], rows, keys=2)
    for fig, _, unit, sense in GAIN_FIGS:
        rec.add_worst(f"gain.{fig}", unit, points[fig], sense)


# bench, its figures (name, row, unit, worst side), more --at: thd pinned at maximum gain,
# else its row thd_vctrl's three control points would cross with the supplies
SUPPLY = [("ac", [("bw_mhz", "bw", "MHz", "min")], {}),
          ("noise", [("vn_nv", "noise", "nV/rtHz", "max")], {}),
          ("thd", [("thd_dbc", "thd", "dBc", "max")], {"vctrl": [3.3]}),
          ("loop", [("pm_tia_deg", "pm_tia", "deg", "min"),
                    ("pm_cmfb_deg", "pm_cmfb", "deg", "min")], {}),
          ("startup", [("t_settle_us", "startup", "us", "max")], {}),
          ("power", [("p_mw", "power", "mW", "max")], {})]


def sweep_supply(rec, run):
    rec.corners = CORNERS
    vdds = [3.0, 3.6]
    rec.text(["The rows CI takes at each corner's own supply only, at vdd 3.0 and 3.6 V "
              "(`--at vdd=3.0,3.6`, design review R20): bandwidth, noise, THD, loop margins, "
              "start-up, and power (at tt only, as its row). Other settings as each bench's "
              "row: maximum gain, 400 mVppd out for THD."])
    cols = ["corner", "vdd (V)"]
    figs = []
    calls = {}
    extra = {}
    for bench, fl, more in SUPPLY:
        corners = ["tt"] if bench == "power" else CORNERS
        extra[bench] = {k: v[0] for k, v in more.items()}
        calls[bench] = run(Call(bench, corners, {**more, "vdd": vdds}), bench)
        rec.calls.append(calls[bench])
        for fig, row, unit, sense in fl:
            cols.append(f"{bench}.{fig} ({unit})")
            figs.append((bench, fig, row, unit, sense, corners))
    rows, points = [], {f"{b}.{f}": {} for b, f, *_ in figs}
    for c in CORNERS:
        for vdd in vdds:
            r = [c, vdd]
            for bench, fig, row, unit, sense, corners in figs:
                if c not in corners:
                    r.append("-")
                    continue
                w = Where.make(c, {**extra[bench], "vdd": vdd})
                x = calls[bench].row_value(row, w)
                points[f"{bench}.{fig}"][w] = x
                r.append(x)
            rows.append(r)
    rec.table(cols, rows, keys=2)
    for bench, fig, row, unit, sense, corners in figs:
        rec.add_worst(f"{bench}.{fig}", unit, points[f"{bench}.{fig}"], sense)


# bench, figure, its row (None: from each sample's run log, as its row vos_out_sigma gives
# only the sigma), unit, worst side
MM = [("psrr", "vos_out_mv", None, "mV", "abs"),
      ("psrr", "psrr_db", "psrr", "dB", "min"),
      ("gain", "gain_max_db", "gain_max_mm", "dB", "min"),
      ("gain", "gain_min_db", "gain_min_mm", "dB", "max"),
      ("gain", "lin_span_db", "lin_span_mm", "dB", "min")]
SAMPLES = 30


def stats(values):
    """(mean, sigma with n - 1, n) of the measured values."""
    x = np.array([v for v in values if not is_failed(v)], dtype=float)
    if x.size == 0:
        return None, None, 0
    return float(x.mean()), float(x.std(ddof=1)) if x.size > 1 else math.nan, int(x.size)


def sweep_mm(rec, run):
    rec.corners = ["tt"]
    calls = {}
    for bench in ("psrr", "gain"):
        calls[bench] = run(Call(bench, ["tt"], samples=SAMPLES), bench)
        rec.calls.append(calls[bench])
    rec.text([f"The {SAMPLES} fixed-seed mismatch samples at tt (`--samples {SAMPLES}`, "
              "design review R18, R12): the untrimmed DC output offset and PSRR at 1 MHz "
              "(psrr bench), and the gain law's ends and linear span (gain bench). Sigma "
              "is the sample standard deviation (n - 1); worst is the largest magnitude for "
              "the offset, else the side the row bounds."])
    cols = ["sample"] + [f"{b}.{f} ({u})" for b, f, _, u, _ in MM]
    rows, points = [], {f: {} for _, f, *_ in MM}
    for s in range(1, SAMPLES + 1):
        w = Where("tt", (), s)
        r = [s]
        for bench, fig, row, unit, sense in MM:
            if row is None:
                x = calls[bench].logged(w, fig)
            else:
                x = calls[bench].row_value(row, w)
            points[fig][w] = x
            r.append(x)
        rows.append(r)
    rec.table(cols, rows)
    summary = []
    for label in ("mean", "sigma", "worst", "worst sample"):
        r = [label]
        for bench, fig, row, unit, sense in MM:
            mean, sigma, n = stats(points[fig].values())
            w, v, _ = worst_of(points[fig], sense)
            r.append({"mean": mean, "sigma": sigma, "worst": v,
                      "worst sample": None if w is None else w.sample}[label])
        summary.append(r)
    rec.sections.append(md_table(["over the samples"] + cols[1:], summary))
    told = [f"{row} {words}: {fmt(v)}" for (row, words), v in
            sorted(calls["psrr"].statistics.items()) + sorted(calls["gain"].statistics.items())]
    if told:
        rec.text([f"signoff's own statistics: {'; '.join(told)}."])
    for bench, fig, row, unit, sense in MM:
        rec.add_worst(f"{bench}.{fig}", unit, points[fig], sense)


FINE_STEP = 50      # the gain bench's 50 mV grid inside the 1 mV table


def law_figures(v, g):
    """lin_span_db, lin_err_full_db and slope_ratio of a law (ocova.linfit), each a number or
    Failed."""
    out = {}
    try:
        span = linfit.lin_span_db(v, g)
        out["lin_span_db"] = span.span_db
        try:
            out["slope_ratio"] = linfit.slope_ratio(v, g, span)
        except ValueError as exc:
            out["slope_ratio"] = Failed(str(exc))
    except ValueError as exc:
        out["lin_span_db"] = Failed(str(exc))
        out["slope_ratio"] = Failed("no linear run")
    try:
        out["lin_err_full_db"] = linfit.lin_err_full_db(v, g)
    except ValueError as exc:
        out["lin_err_full_db"] = Failed(str(exc))
    return out


def model_gain_db(model_json, v, f):
    """The model's gain in dB at v (ocova.model's contract: Model.load, gain(v, f) complex)."""
    from ocova.model import Model
    m = Model.load(str(model_json))
    g = np.asarray(m.gain(np.asarray(v, dtype=float), f))
    if g.shape != np.shape(v):
        raise ValueError(f"model gain has shape {g.shape} for {np.shape(v)} control points")
    if not np.all(np.isfinite(g)) or np.any(np.abs(g) == 0):
        raise ValueError("model gain holds NaN, infinity or zero")
    return 20 * np.log10(np.abs(g))


def compare_law(v, g_tr, g_model):
    """(largest |model - transistors| in dB, the vctrl where it is)."""
    d = np.abs(np.asarray(g_model) - np.asarray(g_tr))
    k = int(np.argmax(d))
    return float(d[k]), float(v[k])


def sweep_law_fine(rec, run):
    rec.corners = ["tt"]
    call = run(Call("gain_fine", ["tt"], keep=("gain_fine_law.txt",)), "gain_fine")
    rec.calls.append(call)
    w = Where("tt")
    rec.text(["The gain law at 1 MHz in 1 mV steps, vctrl 0 to 3.3 V (3301 points) at tt on "
              "the transistors (gain_fine bench: the gain bench's fixture and sign check), "
              "its figures from ocova.linfit; the same figures of every 50th point (the gain "
              "bench's 50 mV grid); and the model's law (ocova.model, from the model bench at "
              "tt) over the same 3301 points."])
    tr = {}
    for fig in ("gain_max_db", "gain_min_db", "gain_range_db", "lin_span_db",
                "lin_err_full_db", "slope_ratio"):
        tr[fig] = call.logged(w, fig)
    v = g = None
    folder = call.runs.get(w)
    table = None if folder is None else folder / "gain_fine_law.txt"
    try:
        if table is None:
            raise OSError("no run folder")
        cols = linfit.read_table(table, ["vctrl", "gain_db"])
        v, g = cols["vctrl"], cols["gain_db"]
        if v.size != 3301:
            raise ValueError(f"{v.size} points, not 3301")
        coarse = law_figures(v[::FINE_STEP], g[::FINE_STEP])
    except (OSError, ValueError) as exc:
        v = g = None
        coarse = {k: Failed(f"gain_fine_law.txt: {exc}") for k in
                  ("lin_span_db", "lin_err_full_db", "slope_ratio")}
    # MODEL
    model = {k: Failed("") for k in ("lin_span_db", "lin_err_full_db", "slope_ratio")}
    diff = Failed("")
    mcall = None
    why = ""
    try:
        import ocova.model  # noqa: F401
    except ImportError as exc:
        why = f"ocova.model cannot be imported ({exc}): the model is not on this branch yet"
    if not why:
        mcall = run(Call("model", ["tt"], keep=("model.json",)), "model")
        rec.calls.append(mcall)
        mfolder = mcall.runs.get(w)
        mjson = None if mfolder is None else mfolder / "model.json"
        if mjson is None or not mjson.is_file():
            why = "the model bench left no model.json: " + mcall.why(w, "model.json")
        elif v is None:
            why = "no transistor law to compare with"
        else:
            try:
                gm = model_gain_db(mjson, v, 1e6)
            except Exception as exc:     # any fault of the model is recorded, not raised
                why = f"ocova.model: {type(exc).__name__}: {exc}"
            else:
                model = law_figures(v, gm)
                d, at = compare_law(v, g, gm)
                diff = d
                rec.text([f"Largest |model - transistors| over the 3301 points: "
                          f"{d:.3f} dB at vctrl = {at:.3f} V."])
    if why:
        model = {k: Failed(why) for k in model}
        diff = Failed(why)
    rows = []
    for fig, label in (("lin_span_db", "lin_span_db (dB)"),
                       ("lin_err_full_db", "lin_err_full_db (dB)"),
                       ("slope_ratio", "slope_ratio (x)")):
        rows.append([label, tr[fig], coarse[fig], model[fig]])
    for fig, label in (("gain_max_db", "gain_max_db (dB)"), ("gain_min_db", "gain_min_db (dB)"),
                       ("gain_range_db", "gain_range_db (dB)")):
        rows.append([label, tr[fig], "-", "-"])
    rows.append(["largest model - transistors (dB)", "-", "-", diff])
    rec.table(["figure", "transistors, 1 mV", "transistors, 50 mV points", "model, 1 mV"], rows)
    for fig, sense in (("lin_span_db", "min"), ("lin_err_full_db", "max"),
                       ("slope_ratio", "max")):
        rec.add_worst(f"gain_fine.{fig}", "x" if fig == "slope_ratio" else "dB",
                      {w: tr[fig]}, sense)
    rec.add_worst("model - transistors", "dB", {w: diff}, "max")


SWEEPS = {
    "thd": ("thd", "THD against vctrl at 400 mVppd out, five corners (sweep-thd)", sweep_thd),
    "law-fine": ("law_fine", "Gain law in 1 mV steps at tt, transistors against the model "
                 "(sweep-law-fine)", sweep_law_fine),
    "law-freq": ("law_freq", "Gain law at 2 and 5 MHz, five corners (sweep-law-freq)",
                 sweep_law_freq),
    "supply": ("supply", "Bandwidth, noise, THD, loops, start-up and power at vdd 3.0 and "
               "3.6 V (sweep-supply)", sweep_supply),
    "mm": ("mm", "Output offset, PSRR and gain law over 30 mismatch samples at tt (sweep-mm)",
           sweep_mm),
}


def run_sweep(key, command, runner=None, doc=None, store=None):
    """Run one sweep and write its table; returns (path, failed)."""
    name, title, fn = SWEEPS[key]
    doc = DOC if doc is None else doc
    store = STORE if store is None else store
    rec = Record(name, title, command)
    rec.started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    rec.source = git_state()
    t0 = time.monotonic()

    def run(call, tag):
        if runner is not None:
            return runner(call, Path(store) / name / tag)
        return call.run(Path(store) / name / tag)
    try:
        fn(rec, run)
    except Exception as exc:            # a crash of the sweep itself is recorded too
        rec.fail("the sweep", f"stopped: {type(exc).__name__}: {exc}")
    rec.seconds = time.monotonic() - t0
    path = rec.write(doc)
    print(f"sweeps: {key}: {'FAILED' if rec.failures else 'done'} in "
          f"{rec.seconds / 60:.1f} min, {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}",
          flush=True)
    return path, bool(rec.failures)


def main(argv=None, runner=None, doc=None, store=None):
    ap = argparse.ArgumentParser(prog="python3 -m ocova.sweeps")
    ap.add_argument("sweep", nargs="+", choices=list(SWEEPS))
    args = ap.parse_args(argv)
    target = os.environ.get("SWEEPS_TARGET")
    command = f"`python3 -m ocova.sweeps {' '.join(args.sweep)}`"
    if target:
        command = f"`make {target}` (runs {command})"
    bad = []
    for key in args.sweep:
        _, failed = run_sweep(key, command, runner, doc, store)
        if failed:
            bad.append(key)
    if bad:
        print(f"sweeps: failed: {' '.join(bad)} (each table says why)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
