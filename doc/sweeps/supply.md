# Bandwidth, noise, THD, loops, start-up and power at vdd 3.0 and 3.6 V (sweep-supply)

- Date: 2026-12-23 12:04 UTC, 7.6 min
- Commit: 560a8be9d9
- Command: `make sweep-supply` (runs `python3 -m ocova.sweeps supply`)
  - `signoff sim signoff/ocova.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0 --at vdd=3,3.6` (0.3 min, exit 0)
  - `signoff sim signoff/ocova.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0 --at vdd=3,3.6` (0.2 min, exit 0)
  - `signoff sim signoff/ocova.toml thd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0 --at vctrl=3.3 --at vdd=3,3.6` (2.1 min, exit 0)
  - `signoff sim signoff/ocova.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0 --at vdd=3,3.6` (4.0 min, exit 0)
  - `signoff sim signoff/ocova.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0 --at vdd=3,3.6` (1.0 min, exit 0)
  - `signoff sim signoff/ocova.toml power --corner tt -j 2 --samples 0 --at vdd=3,3.6` (0.1 min, exit 0)
- Corners: tt (tt, 3.3 V, 27 C); ss_cold (ss, 3 V, -20 C, rsil bcs); ss_hot (ss, 3 V, 85 C, rsil wcs); ff_cold (ff, 3.6 V, -20 C, rsil bcs); ff_hot (ff, 3.6 V, 85 C, rsil wcs)
- Netlist: inpair and tiamirror extracted from build/gds (parasitics c); signoff: Schematic of tailmirror, cmfb, ctrl (values.csv netlist column: schematic)
- Status: every point measured

The rows CI takes at each corner's own supply only, at vdd 3.0 and 3.6 V (`--at vdd=3.0,3.6`, design review R20): bandwidth, noise, THD, loop margins, start-up, and power (at tt only, as its row). Other settings as each bench's row: maximum gain, 400 mVppd out for THD.

| corner | vdd (V) | ac.bw_mhz (MHz) | noise.vn_nv (nV/rtHz) | thd.thd_dbc (dBc) | loop.pm_tia_deg (deg) | loop.pm_cmfb_deg (deg) | startup.t_settle_us (us) | power.p_mw (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 16.799 | 6.2304 | -76.77 | 102.34 | 84.051 | 0.1819 | 1.0852 |
| tt | 3.6 | 16.825 | 6.0062 | -76.6 | 102.45 | 83.99 | 0.10173 | 1.3254 |
| ss_cold | 3 | 21.683 | 5.8479 | -73.4 | 100.15 | 85.566 | 0.2612 | - |
| ss_cold | 3.6 | 21.722 | 5.4738 | -72.85 | 100.2 | 85.512 | 0.17029 | - |
| ss_hot | 3 | 12.46 | 7.5697 | -80.71 | 105.23 | 83.275 | 0.33156 | - |
| ss_hot | 3.6 | 12.475 | 7.3737 | -80.55 | 105.35 | 83.223 | 0.24936 | - |
| ff_cold | 3 | 22.709 | 5.3181 | -72.16 | 99.232 | 84.932 | 0.077124 | - |
| ff_cold | 3.6 | 22.756 | 5.1664 | -72.14 | 99.35 | 84.884 | 0.006076 | - |
| ff_hot | 3 | 12.933 | 6.8984 | -76.7 | 104.14 | 82.593 | 0.17852 | - |
| ff_hot | 3.6 | 12.941 | 6.7475 | -76.64 | 104.27 | 82.548 | 0.10839 | - |

## Worst case

| figure | unit | where | worst | measured |
|---|---|---|---|---|
| ac.bw_mhz | MHz | ss_hot vdd=3 | 12.46 | 10 of 10 |
| noise.vn_nv | nV/rtHz | ss_hot vdd=3 | 7.5697 | 10 of 10 |
| thd.thd_dbc | dBc | ff_cold vctrl=3.3 vdd=3.6 | -72.14 | 10 of 10 |
| loop.pm_tia_deg | deg | ff_cold vdd=3 | 99.232 | 10 of 10 |
| loop.pm_cmfb_deg | deg | ff_hot vdd=3.6 | 82.548 | 10 of 10 |
| startup.t_settle_us | us | ss_hot vdd=3 | 0.33156 | 10 of 10 |
| power.p_mw | mW | tt vdd=3.6 | 1.3254 | 2 of 2 |
