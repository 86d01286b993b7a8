# Gain law in 1 mV steps at tt, transistors against the model (sweep-law-fine)

- Date: 2026-12-23 12:16 UTC, 37.7 min
- Commit: 59acc6cfc1
- Command: `make sweep-law-fine` (runs `python3 -m ocova.sweeps law-fine`)
  - `signoff sim signoff/ocova.toml gain_fine --corner tt -j 2 --samples 0` (34.6 min, exit 0)
  - `signoff sim signoff/ocova.toml model --corner tt -j 2 --samples 0` (2.3 min, exit 0)
- Corners: tt (tt, 3.3 V, 27 C)
- Netlist: inpair and tiamirror extracted from build/gds (parasitics c); signoff: Schematic of ctrl, tailmirror, cmfb; Schematic of tailmirror, cmfb, ctrl (values.csv netlist column: schematic)
- Status: every point measured

The gain law at 1 MHz in 1 mV steps, vctrl 0 to 3.3 V (3301 points) at tt on the transistors (gain_fine bench: the gain bench's fixture and sign check), its figures from ocova.linfit; the same figures of every 50th point (the gain bench's 50 mV grid); and the model's law (ocova.model, from the model bench at tt) over the same 3301 points.

Largest |model - transistors| over the 3301 points: 0.057 dB at vctrl = 3.298 V.

| figure | transistors, 1 mV | transistors, 50 mV points | model, 1 mV |
|---|---|---|---|
| lin_span_db (dB) | 36.59 | 36.506 | 36.608 |
| lin_err_full_db (dB) | 4.2683 | 4.325 | 4.2802 |
| slope_ratio (x) | 1.064 | 1.0647 | 1.0638 |
| gain_max_db (dB) | 28.555 | - | - |
| gain_min_db (dB) | -25.731 | - | - |
| gain_range_db (dB) | 54.286 | - | - |
| largest model - transistors (dB) | - | - | 0.057076 |

## Worst case

| figure | unit | where | worst | measured |
|---|---|---|---|---|
| gain_fine.lin_span_db | dB | tt | 36.59 | 1 of 1 |
| gain_fine.lin_err_full_db | dB | tt | 4.2683 | 1 of 1 |
| gain_fine.slope_ratio | x | tt | 1.064 | 1 of 1 |
| model - transistors | dB | tt | 0.057076 | 1 of 1 |
