#!/usr/bin/env python3
"""Plot design review R26's own case from a ramp_tb run to doc/ramp_r26.png (generator of
that PNG).

Reads the stimulus and the RTL's dump that the self-checking bench left in its run folder
(ramp_stim.txt, ramp_dump.txt; `signoff sim signoff/ocova.toml ramp_tb --corner tt` leaves
them in build/signoff/ocova.sim.ramp_tb/spec/ramp_tb/tt, `make ramp-tb` in build/ramp_tb),
rebuilds the bench's stimulus from its seed to find the case's two fires (and stops if the
file differs), and plots the RTL's code (its port's bits read back as a number, the coarse
field decoded from Gray code) from the first fire to the second line's return,
with the two profiles' lines in closed form and the two torn lines a fire between the
writes would run without the staging bank.

Usage: python3 doc/plot_ramp.py [RUN_FOLDER] [--run TEXT]. Needs matplotlib.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ocova import ramp  # noqa: E402
from ocova.ramp import Profile  # noqa: E402

OUT = os.path.join(ROOT, "doc", "ramp_r26.png")
RUN = os.path.join(ROOT, "build", "signoff", "ocova.sim.ramp_tb", "spec", "ramp_tb", "tt")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("run", nargs="?", default=RUN)
    ap.add_argument("--run", dest="label", default=os.environ.get("RUN", "ramp_tb"))
    args = ap.parse_args(argv)
    try:
        stim = ramp.read_stimulus(os.path.join(args.run, "ramp_stim.txt"))
        dump = ramp.read_dump(os.path.join(args.run, "ramp_dump.txt"))
    except ramp.BenchError as exc:
        raise SystemExit(f"plot_ramp: {exc}")
    st = ramp.Stimulus(ramp.SEED)
    if st.build() != stim:
        raise SystemExit("plot_ramp: the run's stimulus is not the bench's seeded one")
    fire1, fire2, old, new = st.r26[0]
    end = fire2 + new.clocks() + 3
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise SystemExit("plot_ramp: matplotlib is not installed; no plot written")
    # the dump holds the code port's bits (coarse field in Gray code): back to numbers
    number = {ramp.port_code(b): b for b in range(1024)}
    if any(dump[i][0] is None for i in range(fire1, end)):
        raise SystemExit("plot_ramp: unknown code bits in the R26 case")
    us = 0.05                                   # a clock at 20 MHz
    fig, ax = plt.subplots(figsize=(7.0, 4.0))
    t = [(i - fire1) * us for i in range(fire1, end)]
    ax.plot(t, [number[dump[i][0]] for i in range(fire1, end)], color="k", lw=2.2,
            label="RTL in Icarus (code, Gray coarse field decoded)")
    for p, at, col, name in ((old, fire1, "C0", "old profile"), (new, fire2, "C2", "new profile")):
        ln = ramp.line(p)
        ax.plot([(at - fire1 + i) * us for i in range(len(ln))], [c for c, _ in ln], color=col,
                lw=1.0, ls="--", label=f"{name}: {p.length[0]} clocks at {p.slope[0]}/256")
    for length, slope, col in ((new.length[0], old.slope[0], "C3"), (old.length[0], new.slope[0], "C1")):
        ln = ramp.line(Profile(old.start, [length, 0, 0, 0], [slope, 0, 0, 0], old.hold))
        ax.plot([i * us for i in range(len(ln))], [c for c, _ in ln], color=col, lw=0.9, ls=":",
                label=f"torn: {length} clocks at {slope}/256")
    ax.axvline((fire2 - fire1) * us, color="0.6", lw=0.8)
    ax.set_xlabel("time from the first fire (us, 20 MHz clock)")
    ax.set_ylabel("code")
    ax.set_title("Design review R26: half a profile written, fire, the rest and commit, fire",
                 fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, args.label, fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(OUT, dpi=100)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
