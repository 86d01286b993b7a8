#!/usr/bin/env python3
"""doc/tgc.png from one run of the tgc bench: the raw echo record with its vctrl ramp, the
record compensated by the model, and the echo peaks with the transistor stretch.

Usage: python3 doc/plot_tgc.py RUN_FOLDER (build/signoff/ocova.sim.tgc/spec/tgc/CORNER,
as `make tgc` leaves it). Needs matplotlib. Exits non-zero if a file of the run is missing.
"""
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FILES = ["tgc_run.json", "tgc_record.txt", "tgc_echoes.txt", "tgc_stretch.txt"]


def main(run, out=os.path.join(ROOT, "doc", "tgc.png")):
    for f in FILES:
        if not os.path.exists(os.path.join(run, f)):
            sys.exit(f"plot_tgc: no {os.path.join(run, f)}")
    with open(os.path.join(run, "tgc_run.json")) as fh:
        info = json.load(fh)
    rec = np.loadtxt(os.path.join(run, "tgc_record.txt"), skiprows=1)
    ech = np.loadtxt(os.path.join(run, "tgc_echoes.txt"), skiprows=1)
    st = np.loadtxt(os.path.join(run, "tgc_stretch.txt"), skiprows=1)
    t, vin, vc, vout = rec.T

    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=100, sharex=True)
    # RAW RECORD AND RAMP
    ax[0].plot(t, vin, lw=0.4, color="C0")
    ax[0].set_ylabel("vin (mV diff.)", color="C0")
    a2 = ax[0].twinx()
    a2.plot(t, vc, color="C3", lw=1)
    a2.set_ylabel("vctrl (V)", color="C3")
    ax[0].set_title("raw record, %.0f mVppd from depth 0, and the vctrl ramp"
                    % info["input_mvppd"], fontsize=9)
    # COMPENSATED
    ax[1].plot(t, vout, lw=0.4, color="C2")
    ax[1].axvspan(*info["stretch_us"], color="0.85", zorder=0)
    ax[1].set_ylabel("outp - outn (mV)")
    ax[1].set_title("compensated by the model; grey: the transistor stretch", fontsize=9)
    # ECHO PEAKS
    ax[2].plot(ech[:, 1], ech[:, 3], "o", ms=3, label="raw")
    ax[2].plot(ech[:, 1], ech[:, 4], "o", ms=3,
               label="compensated, model (spread %.2f dB)" % info["spread_db"])
    k = [list(ech[:, 0].astype(int)).index(i) for i in info["stretch_echoes"]]
    ax[2].plot(ech[k, 1], ech[k, 4] + np.array(info["agree_db"]), "kx", ms=6,
               label="transistors (worst %+.2f dB)" % max(info["agree_db"], key=abs))
    ax[2].set_ylabel("echo peak (dB mVppd)")
    ax[2].set_xlabel("time after transmit (us)")
    ax[2].legend(fontsize=7, loc="upper right")
    for a in ax:
        a.grid(True, lw=0.3)
    fig.suptitle("OCOVA TGC replay, %s corner, %s, commit %s"
                 % (info["corner"], info["date"], info["commit"]), fontsize=10)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_tgc: {out} from {run}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    main(*sys.argv[1:])
