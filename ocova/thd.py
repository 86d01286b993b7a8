"""THD of the thd bench's settled output (signoff post script: python3 -m ocova.thd FILE), and
the model's THD at the same vctrl, corner and swing.

Harmonics 2 to 10 from an FFT over the last 8 whole periods of 2 MHz, no window. A wave
whose fundamental is not 400 mVppd within 2 % gives no figure: the row is THD at that swing.

In a run at a vctrl point (signoff's --at vctrl=..., as the rows thd_vctrl and thd_model run),
the model's level term at that vctrl (ocova/model.py, thd_point: short block runs of ctrl,
inpair, the TIA level and the degeneration's DC curve at this corner, 10 to 15 s) gives its
THD at 400 mVppd out, 2 MHz, and thd_model_err_db = |max(model, -60) - max(transistors, -60)|:
20 dB under the -40 dBc bound, where neither decides it, the two count as alike (at full gain
the transistors' THD is the pair's and the TIA's, which the model does not hold).
"""
import os
import sys
from pathlib import Path

import numpy as np

from ocova.linfit import TableError, read_table

F0 = 2e6
PERIODS = 8
SAMPLES_PER_PERIOD = 256
SWING_VPPD = 0.4
SWING_TOL = 0.02
FLOOR_DBC = -60.0       # the model comparison's floor, 20 dB under the -40 dBc bound


def main(name="thd_wave.txt"):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    try:
        tab = read_table(path, ["time", "vod"])
    except (OSError, TableError) as exc:
        sys.exit(f"thd: cannot read {path}: {exc}")
    t, v = tab["time"], tab["vod"]
    t_end = t[-1]
    t_start = t_end - PERIODS / F0
    if t[0] > t_start + 1e-12 or not np.all(np.diff(t) > 0):
        sys.exit(f"thd: {path} does not hold {PERIODS} settled periods")
    n = PERIODS * SAMPLES_PER_PERIOD
    grid = t_start + np.arange(n) / (SAMPLES_PER_PERIOD * F0)
    y = np.interp(grid, t, v)
    spec = np.abs(np.fft.rfft(y - y.mean())) * 2 / n
    fund = spec[PERIODS]
    harm = spec[[PERIODS * k for k in range(2, 11)]]
    if not np.isfinite(fund) or fund <= 0:
        sys.exit("thd: no fundamental")
    swing = 2 * fund
    print(f"output swing seen: {swing * 1e3:.1f} mVppd at 2 MHz")
    if abs(swing / SWING_VPPD - 1) > SWING_TOL:
        sys.exit(f"thd: swing {swing * 1e3:.1f} mVppd is not {SWING_VPPD * 1e3:.0f} mVppd "
                 f"within {SWING_TOL * 100:.0f} %: no figure")
    thd = 20 * np.log10(np.sqrt(np.sum(harm ** 2)) / fund)
    print(f"thd_dbc = {thd:.2f}")
    model_thd(thd)


def run_header(run, work, header):
    """The corner's header for the model's block runs: signoff's, or where the file it names
    is not there (a post script is given the name of a header that only a command bench
    gets), the lines of this run's deck (run.sp) before it includes the cells."""
    if header and Path(header).is_file():
        return header
    lines = (run / "run.sp").read_text().splitlines()
    try:
        end = next(n for n, ln in enumerate(lines) if ln.split()[:1] == [".include"]
                   and ln.split()[-1] == "cells.spice")
    except StopIteration:
        raise ValueError(f"{run / 'run.sp'}: no '.include cells.spice' after its header") from None
    work.mkdir(parents=True, exist_ok=True)
    out = work / "header.spice"
    out.write_text("* the header of this run's deck (run.sp), for the model's block runs\n"
                   + "\n".join(lines[1:end]) + "\n")
    return str(out)


def model_thd(thd_tran):
    """The model's THD at this run's vctrl and corner, against the transistors'."""
    vc = os.environ.get("SIGNOFF_VCTRL")
    if not vc:
        print("model THD: formed in runs at a vctrl point only (rows thd_vctrl, thd_model)")
        return
    if os.environ.get("SIGNOFF_SEED"):
        print("model THD: not formed in a mismatch sample (the model has no mismatch)")
        return
    from ocova.model import ModelError, thd_point
    try:
        run = Path(os.environ.get("SIGNOFF_DIR", "."))
        work = run / "model"
        header = run_header(run, work, os.environ.get("SIGNOFF_HEADER", ""))
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
        pm = thd_point(work, header, netlist, float(vc), corner)
        thd_m, x = pm.thd_at_output(float(vc), F0, SWING_VPPD)
    except (KeyError, ModelError, ValueError, OSError) as exc:
        print(f"thd: model at vctrl {vc} V: error: {exc}", file=sys.stderr)
        return
    print(f"model at vctrl {vc} V, {corner}: input {2e3 * x:.1f} mVppd for "
          f"{SWING_VPPD * 1e3:.0f} mVppd out, THD {thd_m:.2f} dBc (transistors "
          f"{thd_tran:.2f} dBc)")
    print(f"thd_model_dbc = {thd_m:.2f}")
    err = abs(max(thd_m, FLOOR_DBC) - max(thd_tran, FLOOR_DBC))
    print(f"thd_model_err_db = {err:.2f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
