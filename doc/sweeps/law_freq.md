# Gain law at 2 and 5 MHz, five corners (sweep-law-freq)

- Date: 2026-12-23 12:12 UTC, 3.6 min
- Commit: 560a8be9d9
- Command: `make sweep-law-freq` (runs `python3 -m ocova.sweeps law-freq`)
  - `signoff sim signoff/ocova.toml gain --corner tt -j 2 --samples 0 --at freq=2e6,5e6 --at vdd=3.3` (0.7 min, exit 0)
  - `signoff sim signoff/ocova.toml gain --corner ss_cold -j 2 --samples 0 --at freq=2e6,5e6 --at vdd=3` (0.8 min, exit 0)
  - `signoff sim signoff/ocova.toml gain --corner ss_hot -j 2 --samples 0 --at freq=2e6,5e6 --at vdd=3` (0.7 min, exit 1; rows missed (figures printed): lin_span, lin_full, lin_span_5m)
  - `signoff sim signoff/ocova.toml gain --corner ff_cold -j 2 --samples 0 --at freq=2e6,5e6 --at vdd=3.6` (0.8 min, exit 0)
  - `signoff sim signoff/ocova.toml gain --corner ff_hot -j 2 --samples 0 --at freq=2e6,5e6 --at vdd=3.6` (0.6 min, exit 1; rows missed (figures printed): lin_span, lin_full, lin_span_5m)
- Corners: tt (tt, 3.3 V, 27 C); ss_cold (ss, 3 V, -20 C, rsil bcs); ss_hot (ss, 3 V, 85 C, rsil wcs); ff_cold (ff, 3.6 V, -20 C, rsil bcs); ff_hot (ff, 3.6 V, 85 C, rsil wcs)
- Netlist: inpair and tiamirror extracted from build/gds (parasitics c); signoff: Schematic of tailmirror, cmfb, ctrl (values.csv netlist column: schematic)
- Status: every point measured

The gain law (gain bench, vctrl 0 to 3.3 V in 50 mV steps) at 2 and 5 MHz (design review R17), at each corner's own supply, with its figures from the bench's post script (ocova.linfit); the sign check stays at 1 MHz. One call a corner: vdd is set to the corner's, else the gain rows' own three supplies would cross with the two frequencies.

| corner | freq (MHz) | gain_max_db | gain_min_db | gain_range_db | lin_span_db | lin_err_full_db | slope_ratio |
|---|---|---|---|---|---|---|---|
| tt | 2 | 28.512 | -24.574 | 53.086 | 35.69 | 4.3346 | 1.0768 |
| ss_cold | 2 | 25.803 | -27.146 | 52.95 | 34.696 | 2.5829 | 1.0743 |
| ss_hot | 2 | 28.968 | -22.545 | 51.513 | 32.41 | 6.0618 | 1.2761 |
| ff_cold | 2 | 27.279 | -26.668 | 53.947 | 35.648 | 2.4199 | 1.0786 |
| ff_hot | 2 | 30.294 | -22.258 | 52.552 | 30.597 | 6.2104 | 1.0505 |
| tt | 5 | 28.22 | -20.569 | 48.788 | 30.846 | 4.3989 | 1.0923 |
| ss_cold | 5 | 25.629 | -23.082 | 48.711 | 30.872 | 2.6169 | 1.0974 |
| ss_hot | 5 | 28.444 | -18.186 | 46.63 | 26.398 | 6.2607 | 1.3168 |
| ff_cold | 5 | 27.121 | -23.053 | 50.173 | 31.261 | 3.3984 | 1.0934 |
| ff_hot | 5 | 29.808 | -18.269 | 48.077 | 25.113 | 6.4377 | 1.0607 |

## Worst case

| figure | unit | where | worst | measured |
|---|---|---|---|---|
| gain.gain_max_db | dB | ss_cold freq=5e6 vdd=3 | 25.629 | 10 of 10 |
| gain.gain_min_db | dB | ss_hot freq=5e6 vdd=3 | -18.186 | 10 of 10 |
| gain.gain_range_db | dB | ss_hot freq=5e6 vdd=3 | 46.63 | 10 of 10 |
| gain.lin_span_db | dB | ff_hot freq=5e6 vdd=3.6 | 25.113 | 10 of 10 |
| gain.lin_err_full_db | dB | ff_hot freq=5e6 vdd=3.6 | 6.4377 | 10 of 10 |
| gain.slope_ratio | x | ss_hot freq=5e6 vdd=3 | 1.3168 | 10 of 10 |
