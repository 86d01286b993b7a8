#!/usr/bin/env python3
"""Plot the gain law at every corner to doc/gain_law.png (generator of that PNG).

Reads the gain bench's gain_law.txt of each corner from a signoff run
(build/signoff/ocova/spec/gain/CORNER/gain_law.txt, written by `signoff run
signoff/ocova.toml` or `make check`), and plots gain in dB against vctrl with the +24 dB and
-12 dB limits. Usage: python3 doc/plot_gain.py [RUN_FOLDER]. Needs matplotlib.
Exits non-zero if a corner's table is missing.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(run=os.path.join(ROOT, "build", "signoff", "ocova", "spec", "gain")):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for c in CORNERS:
        path = os.path.join(run, c, "gain_law.txt")
        if not os.path.exists(path):
            sys.exit(f"plot_gain: no {path}")
        d = np.loadtxt(path, skiprows=1)
        ax.plot(d[:, 0], d[:, 1], label=c)
    ax.axhline(24, color="k", lw=0.6, ls="--")
    ax.axhline(-12, color="k", lw=0.6, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("gain at 1 MHz (dB)")
    ax.set_title("OCOVA gain law, inpair and tiamirror extracted, five corners")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "gain_law.png"))


if __name__ == "__main__":
    main(*sys.argv[1:])
