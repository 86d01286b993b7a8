# OCOVA: a one-stage dB-linear VGA for ultrasound TGC

OCOVA is a fully differential, dB-linear variable-gain amplifier for the time-gain
compensation (TGC) stage of a wearable ultrasound receive chip, on IHP SG13G2 `sg13_hv`
devices at 3.3 V (3.0 to 3.6 V, -20 to 85 C). One analog pin, `vctrl` (0 to 3.3 V), sets
the gain continuously over at least 36 dB, from +24 dB down to -12 dB, in a single stage:
the source degeneration of a PMOS input pair is a complementary pair of triode MOSFETs,
MN and MP, whose gate drives alone approximate the exponential law. Everything is
hand-written SPICE on the kit's transistors, rsil resistors and MIM capacitors.

## Block diagram

```
             vdd ─┬──────────── tailmirror: ibias → NMOS diode; cascoded PMOS tails, vbp, vbpc
                  │ 90 uA               90 uA
 inp ─┤M1a  sa ───┴──[ MN ‖ MPa+MPb ]──┴─── sb  M1b├─ inn           inpair
          │              ▲vn    ▲vp               │
          │  ctrl: vctrl → vn (rises), vp (falls), referenced to a replica of sa, sb
  xa ─────┴─ bleed(vcmfb)                bleed(vcmfb) ─┴──── xb
   │ ┌ Rf ‖ Cf ┐                            ┌ Rf ‖ Cf ┐ │
   M3a  M4a ×8 ┴─ ya = outp          outn = yb ─┴ M4b ×8  M3b       tiamirror + tia
   fixed cascoded PMOS loads on ya, yb;  cmfb: DDA senses ya, yb against vcmref → vcmfb
```

`spice/` holds one block a file: the leaf cells `inpair`, `tailmirror`, `tiamirror`,
`cmfb`, `ctrl`, and the levels above, `tia` and `vga` (ports `inp inn outp outn vctrl
ibias vdd vss`). `benches/` holds one plain ngspice deck a bench, with the shared fixture
(10 uA into `ibias` through 1 Mohm ‖ 1 pF, `vctrl` through 10 kohm, inputs at 0.8 V common
mode, 1 pF between the outputs). `ocova/` is the Python package: raw-file reader, gm/ID
tables, the dB-linear fit and the benches' post scripts.

## Results

<!-- results:begin -->
Values from `make check` (`.ci/run`) in a fresh clone of main at bcceedf with an empty HOME, 2026-12-23; schematic netlists (nothing is drawn yet).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| gain_max | >= 24 dB | 28.6 | 26.5 | 29.6 | 27.2 | 30.4 | met |
| gain_min | <= -12 dB | -25.6 | -28.7 | -23.2 | -28.2 | -22.7 | met |
| gain_range | >= 36 dB | 54.2 | 55.1 | 52.9 | 55.4 | 53.1 | met |
| lin_span | >= 30 dB | 48.8 | 33 | 35.5 | 32.6 | 35.7 | met |
| lin_full | <= 1 dB | 0.889 | 2.53 (miss) | 3.75 (miss) | 3.16 (miss) | 1.68 (miss) | stretch: missed |
| model_gain | <= 0.5 dB | - | - | - | - | - | pending: no model bench yet: the model (ocova/model.py, gain law from block simulations at the same corner) and its command bench are later work |
| bw | >= 10 MHz | 16.5 | 21.4 | 12.3 | 22.4 | 12.7 | met |
| noise | <= 15 nV/rtHz | 6.12 | 5.6 | 7.28 | 5.24 | 6.79 | met |
| thd | <= -40 dBc | -76.6 | -72.7 | -80.3 | -72.1 | -76.6 | met |
| psrr (worst of 30 mismatch samples) | >= 40 dB | 54.1 | n/a | n/a | n/a | n/a | stretch: met |
| pm_tia | >= 45 deg | 102 | 99.5 | 105 | 98.8 | 104 | met |
| pm_cmfb | >= 45 deg | 83.7 | 85.4 | 82.9 | 84.6 | 82.1 | met |
| startup | <= 5 us | 0 | 0 | 0 | 0 | 0 | met |
| power | <= 1.5 mW | 1.19 | n/a | n/a | n/a | n/a | met |
| dda_sat (project's own row) | >= 0 mV | 367 | 402 | 293 | 401 | 154 | met |
| ycm_err (project's own row) | <= 10 mV | 4.63 | 3.51 | 5.85 | 3.78 | 6.67 | met |
| law_slope (project's own row) | <= 2 x | 1.16 | 1.08 | 1.59 | 1.08 | 1.58 | met |
| ctrl_current (project's own row) | <= 40 uA | 27.6 | 32.3 | 24.5 | 32.9 | 26.4 | met |
| vs_rectify (project's own row) | -2 to 2 mV | -0.71 | -0.95 | -0.49 | -1.11 | -0.56 | met |
<!-- results:end -->

The table is written by `doc/results_table.py` (`make readme`) from the run's
`build/signoff/ocova/spec/values.csv`; "pending" rows are on `signoff/pending` with their
reason. The project's own rows are the design review's tests (R1, R2) and ctrl's current
budget. The model row, the drawn core and the planted faults are later work.

From the same run:
- Start-up: 0 us means both outputs were already within 20 mV of their final values when
  the 10 us supply ramp ended (they settle 4.9 to 6.4 us into the ramp, at every corner).
- Untrimmed output offset at maximum gain, 30 fixed-seed mismatch samples at tt: sigma
  35 mV, worst 81 mV (there is no trim). Spread of the TIA mirror current I3: sigma 6.4 %.
- Worst THD is at the cold corners; PSRR is a stretch row, worst sample 54 dB at tt.
- Area is not reported yet: nothing is drawn.

![gain law](doc/gain_law.png)

`doc/gain_law.png`: gain at 1 MHz against vctrl at the five corners, from that run's
gain tables (`doc/plot_gain.py`). `doc/ctrl_dc.png`: ctrl's DC sweep with the replicas'
window edges at the five corners, from that run's ctrl_dc logs (`doc/plot_ctrl.py`).

## Sign-off

This project needs **`signoff`**, the project's sign-off command (`signoff help`), on the
machine, with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy
and pytest. `signoff run signoff/ocova.toml` runs every bench at the five corners of the
locked limits (and a 30-sample fixed-seed mismatch run for PSRR) and holds each figure to
the specification. **Only a last line of SIGNOFF PASS is signed off**; SIGNOFF OPEN means
that everything that failed is on `signoff/pending`, which CI prints.

## Commands

- `make`: builds the gm/ID tables from ngspice sweeps and runs every bench at the typical
  corner, leaving the table in `build/signoff/`.
- `make check`: the test command, what CI (`.ci/run`) runs: builds from source, runs
  pytest, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.
  It fails on SIGNOFF FAIL or ERROR.
- `make sim BENCH=gain CORNER=tt`: one bench at one corner while designing.
- `make plots` (needs matplotlib) and `make readme RUN="..."`: the docs' plots and the
  README's table from the last signoff run.

The IP has no logic, so it has no logic fault and no OpenROAD flow.
