#!/usr/bin/env python3
"""Plot THD against vctrl at the five corners (generator of doc/thd_vctrl.png).

Reads the table of `make sweep-thd`, doc/sweeps/thd.md (columns "vctrl (V)", then for each
corner "CORNER THD (dBc)" and "CORNER in (Vpk)"), and plots THD at 400 mVppd out, 2 MHz,
against vctrl with the -40 dBc row limit. A point the sweep recorded as failed is left out and
counted in the caption. The title names the sweep's date and commit from the table's header.
Usage: python3 doc/plot_thd.py [TABLE]. Needs matplotlib. Exits non-zero if the table or
its header lines cannot be read.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read(path):
    text = open(path).read()
    date = re.search(r"^- Date: (.+)$", text, re.M)
    commit = re.search(r"^- Commit: (\S+)", text, re.M)
    if not (date and commit):
        sys.exit(f"plot_thd: {path}: no Date or Commit line")
    lines = [ln for ln in text.splitlines() if ln.startswith("| vctrl (V)")]
    if len(lines) != 1:
        sys.exit(f"plot_thd: {path}: no single table starting with 'vctrl (V)'")
    rows = text.splitlines()
    k = rows.index(lines[0])
    head = [c.strip() for c in rows[k].strip("|").split("|")]
    data = {}
    failed = 0
    for ln in rows[k + 2:]:
        if not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(head):
            sys.exit(f"plot_thd: {path}: a row of {len(cells)} cells for {len(head)} columns")
        v = float(cells[0])
        for name, cell in zip(head[1:], cells[1:]):
            m = re.match(r"(\S+) THD \(dBc\)$", name)
            if not m:
                continue
            try:
                data.setdefault(m.group(1), []).append((v, float(cell)))
            except ValueError:
                failed += 1
    if not data:
        sys.exit(f"plot_thd: {path}: no THD column")
    return data, failed, date.group(1), commit.group(1)


def main(path=os.path.join(ROOT, "doc", "sweeps", "thd.md")):
    data, failed, date, commit = read(path)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, pts in data.items():
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label=corner)
    ax.axhline(-40, color="k", lw=0.6, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("THD at 400 mVppd out, 2 MHz (dBc)")
    note = f"; {failed} failed points left out" if failed else ""
    ax.set_title(f"THD against vctrl (make sweep-thd, {date}, {commit}{note})", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "thd_vctrl.png"))


if __name__ == "__main__":
    main(*sys.argv[1:])
