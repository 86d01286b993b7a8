#!/usr/bin/env python3
"""Plot the input-referred noise spectrum at maximum gain to doc/noise.png (generator of that PNG).

Reads one corner's run folder of the noise bench, named on the command line:
build/signoff/ocova/spec/noise/CORNER after `signoff run signoff/ocova.toml` (or
`make check`), or build/signoff/ocova.sim.noise/spec/noise/CORNER after
`signoff sim signoff/ocova.toml noise --corner CORNER -j 2`. In it:
- noise_spectrum.txt, which benches/noise.sp writes with wrdata after its 1 MHz point: a
  header line (frequency, vn_in, vn_out), then one row a frequency, 10 kHz to 100 MHz at
  5 points a decade, input-referred density in V/rtHz, then output density in V/rtHz;
- run.sp, whose title line ("* run at tt, 3.3 V, 27 C") names the corner;
- run.log, whose "vn_nv = ..." line is the bench's 1 MHz figure, marked on the curve.

The caption names the run: the command that leaves such a folder (or --run "LABEL", e.g.
"CI run at 3800a0c") and the date of noise_spectrum.txt. Usage:
python3 doc/plot_noise.py RUN_FOLDER [--run LABEL]. Needs matplotlib. Exits non-zero if a
file is missing or unreadable, or the spectrum does not span 10 kHz to 100 MHz.
"""
import argparse
import datetime
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "noise.png")
LIMIT_NV = 15.0         # the specification's noise row at 1 MHz


def fail(msg):
    sys.exit(f"plot_noise: {msg}")


def read_spectrum(path):
    try:
        with open(path) as fh:
            head = fh.readline().split()
            d = np.loadtxt(fh, ndmin=2)
    except (OSError, ValueError) as exc:
        fail(f"cannot read {path}: {exc}")
    if head[:3] != ["frequency", "vn_in", "vn_out"] or d.shape[1] != 3 or len(d) < 10:
        fail(f"{path} is not the noise bench's spectrum table")
    f, vin = d[:, 0], d[:, 1]
    if not (f[0] <= 1.0001e4 and f[-1] >= 0.9999e8) or np.any(vin <= 0):
        fail(f"{path} does not span 10 kHz to 100 MHz with positive densities")
    return f, vin


def read_corner(path):
    try:
        with open(path) as fh:
            title = fh.readline().strip()
    except OSError as exc:
        fail(f"cannot read {path}: {exc}")
    m = re.match(r"\*\s*run at (.+)$", title)
    if not m:
        fail(f"{path}: no '* run at ...' title line")
    return m.group(1)


def read_figure(path):
    try:
        with open(path) as fh:
            hits = re.findall(r"^vn_nv = ([-+0-9.eE]+)\s*$", fh.read(), re.M)
    except OSError as exc:
        fail(f"cannot read {path}: {exc}")
    if len(hits) != 1:
        fail(f"{path}: no single vn_nv figure")
    return float(hits[0])


def run_label(folder, corner):
    parts = os.path.abspath(folder).split(os.sep)
    name = corner.split(",")[0].strip()
    if "ocova.sim.noise" in parts:
        return f"signoff sim signoff/ocova.toml noise --corner {name} -j 2"
    if "ocova" in parts:
        return f"signoff run signoff/ocova.toml, corner {name}"
    return os.path.relpath(folder, ROOT)


def main(argv=None):
    ap = argparse.ArgumentParser(description="noise spectrum plot from a noise bench run folder")
    ap.add_argument("folder")
    ap.add_argument("--run", help="the run's name for the caption, e.g. 'CI run at 3800a0c'")
    args = ap.parse_args(argv)
    spec = os.path.join(args.folder, "noise_spectrum.txt")
    f, vin = read_spectrum(spec)
    corner = read_corner(os.path.join(args.folder, "run.sp"))
    vn_1m = read_figure(os.path.join(args.folder, "run.log"))
    date = datetime.date.fromtimestamp(os.path.getmtime(spec)).isoformat()
    label = args.run or run_label(args.folder, corner)

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.loglog(f, vin * 1e9, "o-", ms=3, lw=1.2, label="input-referred, v(outp, outn) / vin")
    ax.plot([1e6], [vn_1m], "s", color="C3", ms=6, label=f"vn_nv at 1 MHz: {vn_1m:.2f} nV/rtHz")
    ax.plot([5e5, 2e6], [LIMIT_NV, LIMIT_NV], "k--", lw=0.8, label="row limit at 1 MHz, 15 nV/rtHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.set_title("OCOVA input-referred noise, maximum gain (vctrl = 3.3 V)", fontsize=10)
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, f"{label}; {corner}; {date}", fontsize=7, ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(OUT)
    print(f"plot_noise: {OUT} from {spec} ({label}, {corner}, {date})")


if __name__ == "__main__":
    main()
