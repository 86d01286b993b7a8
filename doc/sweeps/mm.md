# Output offset, PSRR and gain law over 30 mismatch samples at tt (sweep-mm)

- Date: 2026-12-23 11:49 UTC, 15.1 min
- Commit: 29e1dd69c4
- Command: `make sweep-mm` (runs `python3 -m ocova.sweeps mm`)
  - `signoff sim signoff/ocova.toml psrr --corner tt -j 2 --samples 30` (0.7 min, exit 0)
  - `signoff sim signoff/ocova.toml gain --corner tt -j 2 --samples 30` (14.4 min, exit 0)
- Corners: tt (tt, 3.3 V, 27 C)
- Netlist: inpair and tiamirror extracted from build/gds (parasitics c); signoff: Schematic of tailmirror, cmfb, ctrl (values.csv netlist column: schematic)
- Status: every point measured

The 30 fixed-seed mismatch samples at tt (`--samples 30`, design review R18, R12): the untrimmed DC output offset and PSRR at 1 MHz (psrr bench), and the gain law's ends and linear span (gain bench). Sigma is the sample standard deviation (n - 1); worst is the largest magnitude for the offset, else the side the row bounds.

| sample | psrr.vos_out_mv (mV) | psrr.psrr_db (dB) | gain.gain_max_db (dB) | gain.gain_min_db (dB) | gain.lin_span_db (dB) |
|---|---|---|---|---|---|
| 1 | 51.357 | 79.263 | 28.474 | -26.193 | 37.182 |
| 2 | 6.8167 | 96.424 | 28.553 | -25.902 | 36.377 |
| 3 | -18.561 | 87.306 | 28.527 | -26.109 | 36.75 |
| 4 | 1.0506 | 94.234 | 28.513 | -24.507 | 35.592 |
| 5 | -20.832 | 81.121 | 28.521 | -26.245 | 36.2 |
| 6 | -5.0627 | 95.367 | 28.217 | -27.102 | 37.24 |
| 7 | -44.724 | 88.078 | 28.527 | -25.247 | 36.228 |
| 8 | 14.954 | 89.536 | 28.404 | -26.233 | 36.564 |
| 9 | -4.0645 | 85.301 | 28.472 | -25.507 | 36.219 |
| 10 | -2.5114 | 89.758 | 28.533 | -25.373 | 36.075 |
| 11 | 3.8365 | 102.08 | 28.612 | -26.021 | 36.806 |
| 12 | -21.546 | 82.867 | 28.601 | -25.704 | 35.976 |
| 13 | 14.549 | 82.285 | 28.257 | -25.297 | 35.284 |
| 14 | 16.792 | 90.787 | 28.62 | -25.018 | 35.986 |
| 15 | 5.3829 | 95.642 | 28.455 | -25.503 | 35.328 |
| 16 | -24.77 | 87.653 | 28.537 | -25.275 | 35.833 |
| 17 | -48.838 | 81.244 | 28.328 | -25.426 | 36.268 |
| 18 | -23.599 | 96.812 | 28.655 | -25.754 | 36.101 |
| 19 | -30.857 | 91.748 | 28.615 | -26.01 | 36.613 |
| 20 | -27.11 | 83.18 | 28.579 | -26.159 | 36.978 |
| 21 | -43.987 | 79.997 | 28.558 | -26.249 | 36.322 |
| 22 | -30.581 | 84.932 | 28.592 | -26.201 | 36.654 |
| 23 | 2.821 | 90.424 | 28.469 | -25.544 | 36.538 |
| 24 | 14.711 | 93.865 | 28.445 | -27.088 | 37.321 |
| 25 | -18.8 | 93.764 | 28.549 | -25.396 | 35.681 |
| 26 | 11.26 | 80.937 | 28.657 | -25.532 | 35.646 |
| 27 | -7.1741 | 103.93 | 28.486 | -25.428 | 36.662 |
| 28 | 1.2787 | 83.474 | 28.326 | -27.313 | 36.903 |
| 29 | -15.574 | 84.002 | 28.472 | -25.498 | 35.989 |
| 30 | -26.029 | 82.351 | 28.554 | -25.308 | 35.886 |

| over the samples | psrr.vos_out_mv (mV) | psrr.psrr_db (dB) | gain.gain_max_db (dB) | gain.gain_min_db (dB) | gain.lin_span_db (dB) |
|---|---|---|---|---|---|
| mean | -8.9937 | 88.612 | 28.504 | -25.805 | 36.307 |
| sigma | 22.051 | 6.6766 | 0.10927 | 0.62356 | 0.54343 |
| worst | 51.357 | 79.263 | 28.217 | -24.507 | 35.284 |
| worst sample | 1 | 1 | 6 | 4 | 13 |

signoff's own statistics: vos_out_sigma tt, sigma of 30 samples: 22.051.

## Worst case

| figure | unit | where | worst | measured |
|---|---|---|---|---|
| psrr.vos_out_mv | mV | tt sample 1 | 51.357 | 30 of 30 |
| psrr.psrr_db | dB | tt sample 1 | 79.263 | 30 of 30 |
| gain.gain_max_db | dB | tt sample 6 | 28.217 | 30 of 30 |
| gain.gain_min_db | dB | tt sample 4 | -24.507 | 30 of 30 |
| gain.lin_span_db | dB | tt sample 13 | 35.284 | 30 of 30 |
