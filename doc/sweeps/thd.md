# THD against vctrl at 400 mVppd out, five corners (sweep-thd)

- Date: 2026-12-23 12:53 UTC, 53.5 min
- Commit: 09f65f3ba8
- Command: `make sweep-thd` (runs `python3 -m ocova.sweeps thd`)
  - `signoff sim signoff/ocova.toml thd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0 --at vctrl=0,0.3,0.6,0.9,1.2,1.5,1.8,2.1,2.4,2.7,3,3.3` (53.5 min, exit 1; rows missed (figures printed): thd, thd_vctrl)
- Corners: tt (tt, 3.3 V, 27 C); ss_cold (ss, 3 V, -20 C, rsil bcs); ss_hot (ss, 3 V, 85 C, rsil wcs); ff_cold (ff, 3.6 V, -20 C, rsil bcs); ff_hot (ff, 3.6 V, 85 C, rsil wcs)
- Netlist: inpair and tiamirror extracted from build/gds (parasitics c); signoff: Schematic of tailmirror, cmfb, ctrl (values.csv netlist column: schematic)
- Status: every point measured

THD at 400 mVppd differential out, 2 MHz, against vctrl (design review R10), thd bench (`--at vctrl=...`), dBc. Beside each figure, the last input amplitude the bench logged (V peak differential) for that swing. Every vctrl from 0 to 3.3 V in 0.3 V steps is kept: the degeneration's expansion at large signal means even vctrl = 0 needs well under 1 V peak differential in (the first, small-signal guess of the bench is several volts), within what the input pair takes at 0.8 V common mode.

| vctrl (V) | tt THD (dBc) | tt in (Vpk) | ss_cold THD (dBc) | ss_cold in (Vpk) | ss_hot THD (dBc) | ss_hot in (Vpk) | ff_cold THD (dBc) | ff_cold in (Vpk) | ff_hot THD (dBc) | ff_hot in (Vpk) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -9.16 | 0.3872 | -8.8 | 0.36989 | -9.88 | 0.4271 | -8.82 | 0.35728 | -9.9 | 0.41393 |
| 0.3 | -9.16 | 0.38719 | -8.8 | 0.36989 | -9.88 | 0.42699 | -8.82 | 0.35727 | -9.92 | 0.4129 |
| 0.6 | -9.44 | 0.3746 | -8.85 | 0.36766 | -10.22 | 0.41104 | -9.13 | 0.34451 | -10.57 | 0.38495 |
| 0.9 | -10.69 | 0.32715 | -9.91 | 0.32579 | -11.31 | 0.36608 | -10.57 | 0.29569 | -11.91 | 0.33516 |
| 1.2 | -12.55 | 0.27365 | -11.7 | 0.27334 | -12.9 | 0.31372 | -12.82 | 0.24005 | -13.81 | 0.28101 |
| 1.5 | -15.3 | 0.21736 | -14.41 | 0.21789 | -15.07 | 0.25967 | -16.37 | 0.18344 | -16.53 | 0.22506 |
| 1.8 | -19.52 | 0.16351 | -18.73 | 0.1636 | -18.2 | 0.20505 | -22.56 | 0.12909 | -20.51 | 0.17152 |
| 2.1 | -26.75 | 0.1119 | -26.56 | 0.11131 | -22.88 | 0.15298 | -34.14 | 0.082207 | -26.84 | 0.12058 |
| 2.4 | -38.4 | 0.071355 | -40.42 | 0.070604 | -30.02 | 0.10647 | -53.82 | 0.050804 | -36.26 | 0.079309 |
| 2.7 | -54.48 | 0.046147 | -63.89 | 0.045975 | -40.13 | 0.0704 | -68.84 | 0.03297 | -70.07 | 0.027008 |
| 3 | -78.51 | 0.013104 | -69.4 | 0.026835 | -86.15 | 0.022706 | -72.46 | 0.008957 | -77.3 | 0.0070475 |
| 3.3 | -76.62 | 0.0075067 | -73.4 | 0.010253 | -80.71 | 0.0071222 | -72.14 | 0.0086514 | -76.64 | 0.0061141 |

## Worst case

| figure | unit | where | worst | measured |
|---|---|---|---|---|
| thd.thd_dbc | dBc | ss_cold vctrl=0 | -8.8 | 60 of 60 |
