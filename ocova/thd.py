"""THD of the thd bench's settled output (signoff post script: python3 -m ocova.thd FILE).

Harmonics 2 to 10 from an FFT over the last 8 whole periods of 2 MHz, no window. A wave
whose fundamental is not 400 mVppd within 2 % gives no figure: the row is THD at that swing.
"""
import os
import sys

import numpy as np

from ocova.linfit import TableError, read_table

F0 = 2e6
PERIODS = 8
SAMPLES_PER_PERIOD = 256
SWING_VPPD = 0.4
SWING_TOL = 0.02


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


if __name__ == "__main__":
    main(*sys.argv[1:])
