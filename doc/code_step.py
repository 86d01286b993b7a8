"""The gain step per DAC code over the law, from the model's 1 mV law of one signoff run.

python3 doc/code_step.py SPEC [--run TEXT]   prints a Markdown table for the datasheet

SPEC is a spec folder of `signoff run` or `signoff sim` (its model/<corner>/model_law.txt,
the model bench's law at 1 MHz in 1 mV steps). The DAC's codes are k * vref/1024 with vref =
2.7 V; the gain at each code is the law interpolated there.
"""
import argparse
import os
import sys

import numpy as np

VREF = 2.7
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LINEAR = (0.7, 1.8)     # vctrl range well inside every corner's linear span


def code_steps(v, g):
    codes = np.arange(1024)
    gc = np.interp(codes * VREF / 1024, v, g)
    return codes, gc, np.diff(gc)


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("spec")
    ap.add_argument("--run", default="")
    a = ap.parse_args(argv)
    rows = []
    for c in CORNERS:
        path = os.path.join(a.spec, "model", c, "model_law.txt")
        try:
            d = np.loadtxt(path, skiprows=1)
        except (OSError, ValueError) as exc:
            sys.exit(f"code_step: {path}: {exc}")
        if d.ndim != 2 or d.shape[0] < 3000 or not np.all(np.diff(d[:, 0]) > 0):
            sys.exit(f"code_step: {path} is not a 1 mV law")
        codes, gc, st = code_steps(d[:, 0], d[:, 1])
        k = int(np.argmax(st))
        vin = codes[1:] * VREF / 1024
        lin = (vin > LINEAR[0]) & (vin < LINEAR[1])
        rows.append(f"| {c} | {np.median(st[lin]):.3f} | {st.max():.3f} at code {k + 1} "
                    f"({(k + 1) * VREF / 1024:.3f} V) | {gc[0]:.1f} | {gc[-1]:.1f} |")
    print(f"Gain step per DAC code (vref = {VREF} V), from the model's 1 mV law at 1 MHz"
          + (f", {a.run}" if a.run else "") + ":")
    print()
    print("| corner | median step, vctrl 0.7 to 1.8 V (dB) | largest step (dB) | gain at code 0 (dB) | gain at code 1023 (dB) |")
    print("|---|---|---|---|---|")
    print("\n".join(rows))


if __name__ == "__main__":
    main(sys.argv[1:])
