#!/usr/bin/env python3
"""Plot the ramp DAC's 16-code step to doc/dac_step.png (generator of that PNG).

Reads the waveform that benches/dac_step.sp writes into each corner's run folder
(RUN_FOLDER/CORNER/dac_step_wave.txt, from `signoff sim signoff/ocova.toml dac_step` or a
signoff run) and plots vout against time after each code edge (504 to 520 at 100 ns, back
at 450 ns, 504 to 528 at 800 ns: across the same coarse boundary onto the worst tap), in LSB
(2.7 V / 1024) from the settled level, with the 1/2 LSB band and the 200 ns limit.

Usage: python3 doc/plot_dac.py [RUN_FOLDER] [--label TEXT]. Needs numpy and matplotlib.
Exits non-zero if a corner's waveform is missing or short.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "dac_step.png")
RUN = os.path.join(ROOT, "build", "signoff", "ocova", "spec", "dac_step")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LSB = 2.7 / 1024
T_UP, T_DOWN, T_WORST, T_END = 100e-9, 450e-9, 800e-9, 1150e-9
EDGE = 0.15e-9


def read(run, corner):
    path = os.path.join(run, corner, "dac_step_wave.txt")
    if not os.path.exists(path):
        raise SystemExit(f"plot_dac: no {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 100 or data[-1, 0] < 0.99 * T_END:
        raise SystemExit(f"plot_dac: {path} is short")
    return data[:, 0], data[:, 1]


def settled(t, v, t0, t1):
    """Mean of the last 40 ns before t1, as the bench takes it."""
    sel = (t >= t1 - 40e-9) & (t <= t1)
    if sel.sum() < 2:
        raise SystemExit("plot_dac: no settled window")
    return v[sel].mean()


def main():
    args = sys.argv[1:]
    label = ""
    if "--label" in args:
        i = args.index("--label")
        label = args[i + 1]
        del args[i:i + 2]
    run = args[0] if args else RUN
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 3, figsize=(11, 3.2), sharey=True)
    for corner in CORNERS:
        t, v = read(run, corner)
        for ax, (t0, t1, name) in zip(axes, [(T_UP, T_DOWN, "504 to 520"), (T_DOWN, T_WORST, "520 to 504"),
                                             (T_WORST, T_END, "504 to 528 (worst tap)")]):
            final = settled(t, v, t0, t1)
            sel = (t >= t0) & (t <= t1)
            ax.plot((t[sel] - t0 - EDGE) * 1e9, (v[sel] - final) / LSB, label=corner, lw=1)
            ax.set_title(f"code {name}", fontsize=9)
    for ax in axes:
        ax.axhspan(-0.5, 0.5, color="0.85", zorder=0)
        ax.axvline(200, color="k", lw=0.8, ls="--")
        ax.set_xlim(0, 300)
        ax.set_ylim(-30, 30)
        ax.set_xlabel("time after the logic edge (ns)", fontsize=8)
        ax.tick_params(labelsize=8)
    axes[0].set_ylabel("vout from its final level (LSB)", fontsize=8)
    axes[2].legend(fontsize=7)
    if label:
        fig.suptitle(label, fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT, dpi=110)
    print(f"plot_dac: {OUT}")


if __name__ == "__main__":
    main()
