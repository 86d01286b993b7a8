"""Area of the whole VGA estimated from its devices, per block and in total.

MOS: a drawn device is mostly source and drain strips beside its gates, so each device
counts its active footprint as layout/core.py draws it, W/ng x (ng (L + 0.38 um) + 0.30 um),
times an overhead factor for wells, taps, dummies' spacing and wiring. The factors are
calibrated on the two drawn cells: NMOS on tiamirror (NMOS only), PMOS on inpair after its
one NMOS (MN) at the NMOS factor. Their drawn areas come from the core configuration's
report (build/signoff/core/report.json, `signoff run signoff/core.toml`), which must have
been made from the block files as they are now. A single factor on W x L alone, calibrated
the same way, is printed beside it: at L = 0.5 um it is about 4, and it would count a
long-channel device of ctrl two to four times over.

rsil (and rppd and rhigh, the ramp DAC's strings and output resistor, counted with them): each
resistor as one strip of its W and L folded at the kit's poly space (0.18 um), L x (W + 0.18 um);
heads and bends are left out (under 1 % for the VGA's shortest, 285 um; the DAC's short units,
4.7 to 43 um, are arrayed, and their heads are part of the array's overhead).
cap_cmim: the Metal5 bottom plate, the MIM plate and 0.6 um of enclosure a side (MIM.c).

Every device line must read as one of these; anything else (another model, a primitive
R, C or M, a parameter expression, a missing W or L, a .param) raises AreaError rather
than counting zero. V and I lines are the 0 V probes and count nothing.

The VGA's top is vga. The TGC ramp's cells (lshift, rampdac) are tops beside it, outside the
VGA: every line of theirs must read too, and --top rampdac estimates one of them alone.

Run as python3 -m ocova.area [--spice DIR] [--top CELL]
[--report PATH | --drawn inpair=A,tiamirror=B].
"""
from __future__ import annotations

import argparse
import datetime
import glob
import hashlib
import json
import os
import re
import sys
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# DRAWING RULES
SD_PITCH = 0.38         # um beside each gate: contact 0.16, two 0.11 contact-to-gate spaces
END_STRIP = 0.30        # um, the last source/drain strip
RSIL_SPACE = 0.18       # um, kit's default rsil poly space (Gat.b)
MIM_ENC = 0.6           # um, Metal5 enclosure of MIM (MIM.c)

MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RES = {"rsil", "rppd", "rhigh"}
CAP = {"cap_cmim"}
DRAWN = ("inpair", "tiamirror")

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class AreaError(ValueError):
    """A netlist line or calibration input that the estimate cannot read."""


@dataclass
class Device:
    name: str
    model: str
    w: float            # um
    l: float            # um
    ng: int = 1
    m: int = 1
    line: str = ""

    @property
    def kind(self) -> str:
        if self.model in MOS:
            return "mos_" + MOS[self.model]
        return "rsil" if self.model in RES else "mim"

    @property
    def gate_um2(self) -> float:
        return self.w * self.l * self.m

    @property
    def footprint_um2(self) -> float:
        if self.model in MOS:
            return self.w / self.ng * (self.ng * (self.l + SD_PITCH) + END_STRIP) * self.m
        if self.model in RES:
            return self.l * (self.w + RSIL_SPACE) * self.m
        return (self.w + 2 * MIM_ENC) * (self.l + 2 * MIM_ENC) * self.m


@dataclass
class Subckt:
    name: str
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)      # (instance name, subckt name)


def number(tok: str, where: str) -> float:
    m = _NUM.match(tok.strip())
    if not m:
        raise AreaError(f"{where}: cannot read the number {tok!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def _lines(text: str, src: str):
    # joined continuation lines, comments stripped, with their first line number
    out = []
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise AreaError(f"{src}:{i}: continuation line with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
            continue
        out.append((f"{src}:{i}", line.strip()))
    return out


def parse(text: str, src: str = "<netlist>") -> dict:
    """Subcircuits of a netlist text: name -> Subckt. Raises AreaError on any line it
    cannot size."""
    subckts: dict = {}
    cur = None
    for where, line in _lines(text, src):
        toks = line.split()
        head = toks[0].lower()
        if head == ".subckt":
            if cur is not None or len(toks) < 2:
                raise AreaError(f"{where}: nested or nameless .subckt")
            cur = Subckt(toks[1].lower())
            subckts[cur.name] = cur
            continue
        if head == ".ends":
            if cur is None:
                raise AreaError(f"{where}: .ends without .subckt")
            cur = None
            continue
        if head.startswith("."):
            raise AreaError(f"{where}: cannot size a {toks[0]} line")
        if cur is None:
            raise AreaError(f"{where}: element outside a subcircuit: {line!r}")
        if head[0] in "vi":
            continue                                    # 0 V probes, loop probes
        if head[0] != "x":
            raise AreaError(f"{where}: primitive {toks[0]} has no drawn size: {line!r}")
        cur_dev = _element(toks, where, line)
        if isinstance(cur_dev, Device):
            cur.devices.append(cur_dev)
        else:
            cur.instances.append((toks[0], cur_dev))
    if cur is not None:
        raise AreaError(f"{src}: .subckt {cur.name} has no .ends")
    return subckts


def _element(toks, where, line):
    params = {}
    pos = [t for t in toks[1:] if "=" not in t]
    for t in toks[1:]:
        if "=" in t:
            k, _, v = t.partition("=")
            if not v or "{" in v or "'" in v:
                raise AreaError(f"{where}: cannot size the parameter {t!r}")
            params[k.lower()] = v
    if any(t.startswith("=") for t in toks):
        raise AreaError(f"{where}: cannot read the parameters of {line!r}")
    if not pos:
        raise AreaError(f"{where}: no model or subcircuit in {line!r}")
    model = pos[-1].lower()
    if model not in MOS and model not in RES and model not in CAP:
        if params:
            raise AreaError(f"{where}: unknown model {pos[-1]!r} in {line!r}")
        return model                                    # a subcircuit, checked later
    for k in params:
        if k not in ("w", "l", "ng", "m"):
            raise AreaError(f"{where}: parameter {k!r} not understood in {line!r}")
    if "w" not in params or "l" not in params:
        raise AreaError(f"{where}: {toks[0]} has no W or L: {line!r}")
    w = number(params["w"], where) * 1e6
    l = number(params["l"], where) * 1e6
    ng = number(params.get("ng", "1"), where)
    m = number(params.get("m", "1"), where)
    if w <= 0 or l <= 0 or ng < 1 or m < 1 or ng != int(ng) or m != int(m):
        raise AreaError(f"{where}: impossible size in {line!r}")
    if model not in MOS and ng != 1:
        raise AreaError(f"{where}: ng on a {model}: {line!r}")
    return Device(toks[0], model, w, l, int(ng), int(m), line)


def read_dir(folder: str) -> dict:
    """Every subcircuit of folder/*.spice."""
    subckts: dict = {}
    paths = sorted(glob.glob(os.path.join(folder, "*.spice")))
    if not paths:
        raise AreaError(f"no .spice files in {folder}")
    for p in paths:
        with open(p) as fh:
            for name, sc in parse(fh.read(), os.path.relpath(p, ROOT)).items():
                if name in subckts:
                    raise AreaError(f"{p}: subcircuit {name} defined twice")
                subckts[name] = sc
    return subckts


VGA_TOP = "vga"


def top_of(subckts: dict, top: str | None = None) -> str:
    """The named top, or the only one; with several and none named, the VGA's."""
    used = {s for sc in subckts.values() for _, s in sc.instances}
    for sc in subckts.values():
        for inst, s in sc.instances:
            if s not in subckts:
                raise AreaError(f"{sc.name}: {inst} names {s!r}, neither a device model "
                                "nor a subcircuit")
    tops = [n for n in subckts if n not in used]
    if top is not None:
        if top not in tops:
            raise AreaError(f"{top!r} is not a top subcircuit (tops: {', '.join(sorted(tops)) or 'none'})")
        return top
    if len(tops) == 1:
        return tops[0]
    if VGA_TOP in tops:
        return VGA_TOP
    raise AreaError(f"not one top subcircuit: {', '.join(sorted(tops)) or 'none'}")


def counts(subckts: dict, top: str) -> dict:
    """How many times each subcircuit occurs under top (top itself once)."""
    n: dict = {}

    def walk(name, k, depth):
        if depth > 20:
            raise AreaError(f"{name}: the hierarchy loops")
        n[name] = n.get(name, 0) + k
        for _, s in subckts[name].instances:
            walk(s, k, depth + 1)

    walk(top, 1, 0)
    return n


def sums(sc: Subckt) -> dict:
    s = {"mos_n": 0.0, "mos_p": 0.0, "gate_n": 0.0, "gate_p": 0.0, "rsil": 0.0, "mim": 0.0,
         "rsil_mm": 0.0, "ndev": 0}
    for d in sc.devices:
        s["ndev"] += d.m
        k = d.kind
        s[k] += d.footprint_um2
        if k.startswith("mos"):
            s["gate_" + k[-1]] += d.gate_um2
        elif k == "rsil":
            s["rsil_mm"] += d.l * d.m / 1000
    return s


def calibrate(subckts: dict, drawn: dict) -> dict:
    """Overhead factors from the drawn cells: NMOS on tiamirror, PMOS on inpair; the same
    for plain W x L."""
    for c in DRAWN:
        if c not in subckts or c not in drawn:
            raise AreaError(f"no drawn area or netlist for {c}")
        if subckts[c].instances:
            raise AreaError(f"drawn cell {c} holds subcircuits")
    t, p = sums(subckts["tiamirror"]), sums(subckts["inpair"])
    if t["mos_p"] or t["rsil"] or t["mim"] or not t["mos_n"]:
        raise AreaError("tiamirror must hold NMOS only to calibrate the NMOS factor")
    if p["rsil"] or p["mim"] or not p["mos_p"]:
        raise AreaError("inpair must hold MOS only, some PMOS, to calibrate the PMOS factor")
    k = {"n": drawn["tiamirror"] / t["mos_n"]}
    k["p"] = (drawn["inpair"] - k["n"] * p["mos_n"]) / p["mos_p"]
    k["gn"] = drawn["tiamirror"] / t["gate_n"]
    k["gp"] = (drawn["inpair"] - k["gn"] * p["gate_n"]) / p["gate_p"]
    if min(k.values()) < 1:
        raise AreaError(f"a drawn area is smaller than its devices: factors {k}")
    return k


def block_area(s: dict, k: dict) -> float:
    return k["n"] * s["mos_n"] + k["p"] * s["mos_p"] + s["rsil"] + s["mim"]


def estimate(subckts: dict, drawn: dict, top: str | None = None) -> dict:
    """Per block and total: the table's rows and the factors."""
    top = top_of(subckts, top)
    k = calibrate(subckts, drawn)
    n = counts(subckts, top)
    rows = []
    tot = {"mos": 0.0, "rsil": 0.0, "mim": 0.0, "area": 0.0, "plain": 0.0, "ndev": 0,
           "rsil_mm": 0.0}
    for name in sorted(n, key=lambda x: (x == top, x)):
        s = sums(subckts[name])
        mos = k["n"] * s["mos_n"] + k["p"] * s["mos_p"]
        plain = k["gn"] * s["gate_n"] + k["gp"] * s["gate_p"] + s["rsil"] + s["mim"]
        row = {"block": name, "count": n[name], "ndev": s["ndev"],
               "gate": s["gate_n"] + s["gate_p"], "mos": mos, "rsil_mm": s["rsil_mm"],
               "rsil": s["rsil"], "mim": s["mim"], "area": mos + s["rsil"] + s["mim"],
               "plain": plain, "drawn": drawn.get(name)}
        rows.append(row)
        for key in ("mos", "rsil", "mim", "area", "plain", "ndev", "rsil_mm"):
            tot[key] += row[key] * n[name]
    return {"top": top, "factors": k, "rows": rows, "total": tot}


def _sha(path):
    with open(path, "rb") as fh:
        return hashlib.sha256(fh.read()).hexdigest()


def drawn_from_report(path: str, spice_dir: str):
    """Drawn areas from the core configuration's report, and a line naming it. Fails if
    the report is missing, lacks a figure, or was made from other block files."""
    try:
        with open(path) as fh:
            rep = json.load(fh)
    except (OSError, ValueError) as exc:
        raise AreaError(f"cannot read {path} ({exc}); run `signoff run signoff/core.toml`")
    figs, inputs = rep.get("figures", {}), rep.get("inputs", {})
    drawn = {}
    for c in DRAWN:
        key = f"{c}.area_um2"
        if key not in figs:
            raise AreaError(f"{path} has no figure {key}")
        drawn[c] = float(figs[key])
        rel = f"spice/{c}.spice"
        here = os.path.join(spice_dir, f"{c}.spice")
        if rel not in inputs or inputs[rel] != _sha(here):
            raise AreaError(f"{path} was made from another {rel}; run "
                            "`signoff run signoff/core.toml` again")
    date = datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
    return drawn, (f"{os.path.relpath(path, ROOT)} (signoff run signoff/core.toml, "
                   f"verdict {rep.get('verdict')}, {date})")


def drawn_from_arg(text: str):
    drawn = {}
    for part in text.split(","):
        name, _, val = part.partition("=")
        if not val:
            raise AreaError(f"--drawn: cannot read {part!r} (CELL=um2)")
        drawn[name.strip()] = number(val, "--drawn")
    return drawn, "given on the command line (--drawn)"


def table(res: dict, source: str) -> str:
    k = res["factors"]
    out = [f"OCOVA area estimate from the block files (top {res['top']}); drawn areas: {source}",
           f"MOS overhead on the active footprint: NMOS {k['n']:.2f}, PMOS {k['p']:.2f}; "
           f"rsil at W + {RSIL_SPACE} um pitch; MIM with {MIM_ENC} um of Metal5 enclosure",
           "",
           f"{'block':<11}{'x':>3}{'devices':>9}{'gate um2':>10}{'MOS um2':>10}"
           f"{'rsil mm':>9}{'rsil um2':>10}{'MIM um2':>9}{'est. um2':>10}{'drawn um2':>11}"]
    for r in res["rows"]:
        dr = f"{r['drawn']:.0f}" if r["drawn"] is not None else "-"
        out.append(f"{r['block']:<11}{r['count']:>3}{r['ndev']:>9}{r['gate']:>10.0f}"
                   f"{r['mos']:>10.0f}{r['rsil_mm']:>9.2f}{r['rsil']:>10.0f}{r['mim']:>9.0f}"
                   f"{r['area']:>10.0f}{dr:>11}")
    t = res["total"]
    out.append(f"{'total':<14}{t['ndev']:>9}{'':>10}{t['mos']:>10.0f}{t['rsil_mm']:>9.2f}"
               f"{t['rsil']:>10.0f}{t['mim']:>9.0f}{t['area']:>10.0f}")
    out.append("")
    out.append(f"area_um2 = {t['area']:.0f}")
    out.append(f"with one factor on W x L instead (NMOS {k['gn']:.2f}, PMOS {k['gp']:.2f}): "
               f"{t['plain']:.0f} um2")
    out.append("Not counted: wiring between blocks, pads, guard rings around blocks.")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ocova.area")
    ap.add_argument("--spice", default=os.path.join(ROOT, "spice"))
    ap.add_argument("--report", default=os.path.join(ROOT, "build", "signoff", "core",
                                                     "report.json"))
    ap.add_argument("--drawn", help="drawn areas, e.g. inpair=2051.1,tiamirror=331.5")
    ap.add_argument("--top", help="the cell to estimate (default: the VGA, vga)")
    args = ap.parse_args(argv)
    try:
        subckts = read_dir(args.spice)
        if args.drawn:
            drawn, source = drawn_from_arg(args.drawn)
        else:
            drawn, source = drawn_from_report(args.report, args.spice)
        res = estimate(subckts, drawn, args.top)
    except (AreaError, OSError) as exc:
        print(f"area: {exc}", file=sys.stderr)
        return 1
    print(table(res, source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
