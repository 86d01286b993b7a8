#!/usr/bin/env python3
"""Plot the model's level term (generator of doc/thd40.png): the largest input for -40 dBc at
2 MHz against the small-signal gain, and THD at 400 mVppd out against vctrl with the
transistors' points beside it.

Reads saved models (model.json of a model or tgc bench run, each with its level term; the
corner is the model's own) and the thd bench's post logs of runs at vctrl points (post.log,
its line "model at vctrl V V, CORNER: ... THD M dBc (transistors T dBc)"). The title names the
run given with --run. Usage:
    python3 doc/plot_thd40.py --run "TEXT" --out doc/thd40.png MODEL_JSON... [--thd POST_LOG...]
Needs matplotlib. Exits non-zero if a model or a log cannot be read.
"""
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ocova.model import Model, ModelError, THD_OUT_VPPD, thd40_table  # noqa: E402

POINT = re.compile(r"^model at vctrl (\S+) V, (\w+): .* THD (\S+) dBc \(transistors (\S+) dBc\)$",
                   re.M)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="plot_thd40.py")
    ap.add_argument("models", nargs="+")
    ap.add_argument("--thd", nargs="*", default=[])
    ap.add_argument("--run", required=True)
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "thd40.png"))
    args = ap.parse_args(argv)
    curves = []
    for path in args.models:
        try:
            m = Model.load(path)
            curves.append((m.corner, thd40_table(m)))
        except (ModelError, ValueError) as exc:
            sys.exit(f"plot_thd40: {path}: {exc}")
    points = []
    for path in args.thd:
        try:
            found = POINT.findall(open(path).read())
        except OSError as exc:
            sys.exit(f"plot_thd40: {exc}")
        if len(found) != 1:
            sys.exit(f"plot_thd40: {path}: no single line of the model against the transistors")
        vc, corner, thd_m, thd_t = found[0]
        points.append((float(vc), corner, float(thd_m), float(thd_t)))

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 4.2))
    for corner, rows in curves:
        g = [r[1] for r in rows if r[3] is not None and r[4] <= 1e3 * THD_OUT_VPPD]
        x = [r[3] for r in rows if r[3] is not None and r[4] <= 1e3 * THD_OUT_VPPD]
        a1.plot(g, x, "-", label=corner)
        v = [r[0] for r in rows if r[2] is not None]
        t = [max(r[2], -120.0) for r in rows if r[2] is not None]
        a2.plot(v, t, "-", label=f"model, {corner}")
    for vc, corner, _, thd_t in points:
        a2.plot([vc], [thd_t], "ko")
    if points:
        corners = sorted({p[1] for p in points})
        a2.plot([], [], "ko", label=f"transistors, {', '.join(corners)} (thd bench)")
    a1.set_yscale("log")
    a1.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    a1.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    a1.set_xlabel("small-signal gain at 2 MHz (dB)")
    a1.set_ylabel("largest input for -40 dBc (mVppd)")
    a1.set_title(f"model, output at most {1e3 * THD_OUT_VPPD:.0f} mVppd", fontsize=9)
    a1.grid(True, which="both", alpha=0.3)
    a1.legend(fontsize=8)
    a2.axhline(-40, color="r", lw=0.8, ls="--")
    a2.set_xlabel("vctrl (V)")
    a2.set_ylabel(f"THD at {1e3 * THD_OUT_VPPD:.0f} mVppd out, 2 MHz (dBc)")
    a2.set_ylim(-120, 0)
    a2.grid(True, alpha=0.3)
    a2.legend(fontsize=8)
    fig.suptitle(f"OCOVA, the model's level term ({args.run})", fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    print(f"plot_thd40: wrote {args.out}")


if __name__ == "__main__":
    main()
