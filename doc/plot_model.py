#!/usr/bin/env python3
"""Plot the gain law against the model at every corner (generator of doc/gain_model.png and
doc/lin_err.png).

Reads, from one signoff run's spec folder (default build/signoff/ocova/spec, written by
`signoff run signoff/ocova.toml` or `make check`; `signoff sim` leaves
build/signoff/ocova.sim.BENCH/spec), the gain bench's gain_law.txt (transistors, 50 mV steps)
and the model bench's model_law.txt (the model, 1 mV steps) of each corner, at 1 MHz.
gain_model.png: both laws. lin_err.png: the model's error from its own best-fit line over its
widest linear span (model_span.txt, from the model bench's ocova.linfit), with the transistors' points against the same line.
Usage: python3 doc/plot_model.py [SPEC_FOLDER] [--label TEXT]. Needs matplotlib. Exits
non-zero if a corner's table is missing or cannot be read.
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ocova import linfit  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("spec", nargs="?", default=os.path.join(ROOT, "build", "signoff", "ocova",
                                                            "spec"))
    ap.add_argument("--label", default="", help="the run, for the titles")
    a = ap.parse_args(argv)
    laws = {}
    for c in CORNERS:
        try:
            t = linfit.read_table(os.path.join(a.spec, "gain", c, "gain_law.txt"),
                                  ["vctrl", "gain_db"])
            m = linfit.read_table(os.path.join(a.spec, "model", c, "model_law.txt"),
                                  ["vctrl", "gain_db"])
            s = linfit.read_table(os.path.join(a.spec, "model", c, "model_span.txt"),
                                  ["vctrl_start", "vctrl_end", "slope_db_per_v",
                                   "intercept_db", "span_db"])
        except (OSError, ValueError) as exc:
            sys.exit(f"plot_model: {c}: {exc}")
        laws[c] = (t, m, {k: float(x[0]) for k, x in s.items()})

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k, c in enumerate(CORNERS):
        t, m, _ = laws[c]
        col = f"C{k}"
        ax.plot(m["vctrl"], m["gain_db"], color=col, lw=1.0, label=f"{c} model")
        ax.plot(t["vctrl"], t["gain_db"], "o", color=col, ms=2.2, label=f"{c} transistors")
    ax.axhline(24, color="k", lw=0.6, ls="--")
    ax.axhline(-12, color="k", lw=0.6, ls="--")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("gain at 1 MHz (dB)")
    ax.set_title("Gain law: model (lines) and transistors (points)\n" + a.label, fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "gain_model.png"))

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k, c in enumerate(CORNERS):
        t, m, sp = laws[c]
        a0, b = sp["intercept_db"], sp["slope_db_per_v"]
        col = f"C{k}"
        ax.plot(m["vctrl"], m["gain_db"] - (a0 + b * m["vctrl"]), color=col, lw=1.0,
                label=f"{c}: {sp['span_db']:.1f} dB span")
        ax.plot(t["vctrl"], t["gain_db"] - (a0 + b * t["vctrl"]), "o", color=col, ms=2.2)
        ax.axvspan(sp["vctrl_start"], sp["vctrl_end"], color=col, alpha=0.04)
    ax.axhline(1, color="k", lw=0.6, ls="--")
    ax.axhline(-1, color="k", lw=0.6, ls="--")
    ax.set_ylim(-4, 4)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("error from the model's best-fit line (dB)")
    ax.set_title("Linearity error over the model's widest 1 dB span (1 mV steps); points: "
                 "transistors\n" + a.label, fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "lin_err.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
