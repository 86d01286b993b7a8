#!/usr/bin/env python3
"""Plot the ctrl DC sweep to doc/ctrl_dc.png (generator of that PNG).

Reads the table that benches/ctrl_dc.sp printed in each corner's run log of a signoff run
(build/signoff/ocova/spec/ctrl_dc/CORNER/run.log, left by `signoff run signoff/ocova.toml`
or `make check`), and plots vn and vp against vctrl with the replica levels that mark the
window edges: vn_on = vs + Vtn(VSB) (MN replica), vp_on = vs - |Vtp| (MP threshold
replica), vp_start (MP replica at 0.57 nA/um, where vp's sweep starts) and vs itself.

Usage: python3 doc/plot_ctrl.py [RUN_FOLDER]. Needs matplotlib. Exits non-zero if a
corner's log is missing or holds no sweep table.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "ctrl_dc.png")

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUN = os.path.join(ROOT, "build", "signoff", "ocova", "spec", "ctrl_dc")
COLUMNS = ["vctrl", "v(vn)", "v(vp)", "vs_rep", "vs_buf", "vn_on", "vp_on", "vp_start", "vp_top", "vs_main", "ictrl_ua"]


def read(run, corner):
    path = os.path.join(run, corner, "run.log")
    if not os.path.exists(path):
        raise SystemExit(f"plot_ctrl: no {path}")
    with open(path) as fh:
        return parse(fh.read())


def parse(text):
    """Rows of the printed table: index, sweep value, then the COLUMNS in order."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == len(COLUMNS) + 2 and parts[0].isdigit():
            rows.append([float(p) for p in parts[2:]])
    if len(rows) < 10:
        raise SystemExit("ctrl_dc: no sweep table in the ngspice output")
    return {name: [r[i] for r in rows] for i, name in enumerate(COLUMNS)}


def main(argv):
    run = argv[1] if len(argv) > 1 else RUN
    corners = CORNERS
    data = {c: read(run, c) for c in corners}
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise SystemExit("plot_ctrl: matplotlib is not installed; the sweep ran, no plot written")
    fig, ax = plt.subplots(figsize=(7.0, 4.6))
    for i, c in enumerate(corners):
        d, col = data[c], f"C{i}"
        x = d["vctrl"]
        ax.plot(x, d["v(vn)"], color=col, lw=1.8, label=f"vn {c}")
        ax.plot(x, d["v(vp)"], color=col, lw=1.8, ls="-.", label=f"vp {c}")
        ax.plot(x, d["vn_on"], color=col, lw=0.9, ls="--", label=f"vs + Vtn(VSB) {c}")
        ax.plot(x, d["vp_on"], color=col, lw=0.9, ls=":", label=f"vs - |Vtp| {c}")
        ax.plot(x, d["vp_start"], color=col, lw=0.7, ls=(0, (1, 3)), label=f"vp start {c}")
        ax.plot(x, d["vs_rep"], color=col, lw=0.7, ls=(0, (5, 5)), label=f"vs (replica) {c}")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("V")
    ax.set_title("ctrl DC sweep: MN and MP gate drives with replica window edges")
    ax.set_xlim(0, 3.3)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2, loc="center left")
    fig.tight_layout()
    fig.savefig(OUT, dpi=120)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main(sys.argv)
