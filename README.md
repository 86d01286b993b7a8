# OCOVA: a one-stage dB-linear VGA for ultrasound TGC

OCOVA is a fully differential, dB-linear variable-gain amplifier for the time-gain
compensation (TGC) stage of a wearable ultrasound receive chip, on IHP SG13G2 `sg13_hv`
devices at 3.3 V (3.0 to 3.6 V, -20 to 85 C). One analog pin, `vctrl` (0 to 3.3 V), sets
the gain continuously over at least 36 dB, from +24 dB down to -12 dB, in a single stage:
the source degeneration of a PMOS input pair is a complementary pair of triode MOSFETs,
MN and MP, whose gate drives alone approximate the exponential law. Everything is
hand-written SPICE on the kit's transistors, rsil resistors and MIM capacitors. The TGC
ramp's logic, which writes the gain profile's code for the ramp DAC, is synthesisable
SystemVerilog (`rtl/tgc_ramp.sv`) through the kit's stock OpenROAD flow (`flow/`).

## Block diagram

```
   bias: ibias → NMOS diode; vbp, vbpc (one for every channel)    pd → every block off
             vdd ─┬──────────── tailmirror: cascoded PMOS tails from vbp, vbpc
                  │ 90 uA               90 uA
 inp ─┤M1a  sa ───┴──[ MN ‖ MPa+MPb ]──┴─── sb  M1b├─ inn           inpair
          │              ▲vn    ▲vp               │
          │  ctrl: vctrl → vn (rises), vp (falls), from buffered replicas of vs, MP, MN
  xa ─────┴─ bleed(vcmfb)                bleed(vcmfb) ─┴──── xb
   │ ┌ Rf ‖ Cf ┐                            ┌ Rf ‖ Cf ┐ │
   M3a  M4a ×8 ┴─ ya = outp          outn = yb ─┴ M4b ×8  M3b       tiamirror + tia
   fixed cascoded PMOS loads on ya, yb;  cmfb: DDA senses ya, yb against vcmref → vcmfb

 vga2: bias + ctrl + channel A (replica on inp, inn) + channel B (inp2 inn2 → outp2 outn2),
       both channels' MN, MP on one vn, vp

 TGC ramp (the control pin's source):
 fire, clk ─┐  tgc_ramp (1.2 V logic)  code[9:0]  lshift ×10     rampdac               vctrl
 reg write ─┴─► start code, 4 segments ──────────► 1.2 V → vdd ──► 32 × 32 two-step string ─► ctrl
               (length, slope), hold, return        (vddl → vdd)   from vref, RC 30 ns
               line period P, wake lead W ──── pd ─► lshift ─────► pd of vga2 and rampdac
```

`spice/` holds one block a file: the leaf cells `bias`, `inpair`, `tailmirror`, `tiamirror`,
`cmfb`, `ctrl`, the ramp's level shifter `lshift` and DAC `rampdac`, and the levels above, `tia`,
`vga` (one channel; ports `inp inn outp outn vctrl ibias vdd vss pd`: the specification's eight,
then the power-down input) and `vga2` (two channels on one bias cell and one ctrl; ports `inp inn
outp outn inp2 inn2 outp2 outn2 vctrl ibias vdd vss pd`). `benches/` holds one plain ngspice deck a bench, with the shared fixture
(10 uA into `ibias` through 1 Mohm ‖ 1 pF, `vctrl` through 10 kohm, inputs at 0.8 V common
mode through 200 ohm per side, 1 pF between the outputs). `layout/core.py` (gdstk) draws
the core, `inpair` and `tiamirror`. `ocova/` is the Python package: raw-file reader, gm/ID
tables, the dB-linear fit, the benches' post scripts, the gain-control model (`model.py`)
with its command bench, the TGC replay (`tgc.py`), the long sweeps (`sweeps.py`), the area
estimate (`area.py`), the TGC ramp logic's model with its Icarus benches (`ramp.py`) and its
flow bench (`ramp_flow.py`), and the chain bench's stimulus and figures (`chain.py`). `rtl/`
holds the ramp logic and its Icarus benches, `flow/` its OpenROAD flow. `doc/` holds the design notes
(`blocks.md`, `ctrl.md`, `ramp.md`, `dac.md`, `benches.md`), the review table (`design_review.rst`), the design
failures (`failures.md`) and the plots with their generators.

## Results

<!-- results:begin -->
CI run (.ci/run, fresh clone, empty HOME) at a121e1e, 2026-12-24

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| chain_gain_low | <= -12 dB | -20.5 | -23 | -18.1 | -23 | -18.2 | met |
| chain_gain_high | >= 24 dB | 28.3 | 26.1 | 28.5 | 27.2 | 29.6 | met |
| gain_max (worst of vdd = 3.0, 3.3, 3.6) | >= 24 dB | 28.6 | 26.4 | 29.7 | 27.1 | 30.3 | met |
| gain_min (worst of vdd = 3.0, 3.3, 3.6) | <= -12 dB | -25.7 | -28.2 | -23.9 | -27.6 | -23.5 | met |
| gain_range (worst of vdd = 3.0, 3.3, 3.6) | >= 36 dB | 54.3 | 54.7 | 53.7 | 54.8 | 53.8 | met |
| lin_span (worst of vdd = 3.0, 3.3, 3.6) | >= 30 dB | 36.6 | 34.9 | 36.8 | 35.8 | 36.8 | met |
| lin_full (worst of vdd = 3.0, 3.3, 3.6) | <= 1 dB | 1.99 (miss) | 1.76 (miss) | 2.68 (miss) | 2.1 (miss) | 1.98 (miss) | stretch: missed |
| gain_range_tt | >= 36 dB | 54.5 | n/a | n/a | n/a | n/a | met |
| gain_max_mm (worst of 30 mismatch samples) | >= 24 dB | 28.4 | n/a | n/a | n/a | n/a | met |
| gain_min_mm (worst of 30 mismatch samples) | <= -12 dB | -24.4 | n/a | n/a | n/a | n/a | met |
| lin_span_mm (worst of 30 mismatch samples) | >= 30 dB | 34.8 | n/a | n/a | n/a | n/a | met |
| model_gain | <= 0.5 dB | 0.0583 | 0.0504 | 0.0636 | 0.0541 | 0.0677 | met |
| bw | >= 10 MHz | 16.8 | 21.7 | 12.5 | 22.8 | 12.9 | met |
| noise | <= 15 nV/rtHz | 5.99 | 5.57 | 7.16 | 5.13 | 6.68 | met |
| thd | <= -40 dBc | -76.5 | -72.7 | -80.1 | -72.1 | -76.6 | met |
| thd_mm (worst of 30 mismatch samples) | <= -40 dBc | -73.9 | n/a | n/a | n/a | n/a | met |
| psrr (worst of 30 mismatch samples) | >= 40 dB | 82.8 | n/a | n/a | n/a | n/a | stretch: met |
| pm_tia | >= 45 deg | 102 | 100 | 105 | 99.3 | 104 | met |
| pm_cmfb | >= 45 deg | 84 | 85.6 | 83.3 | 84.9 | 82.5 | met |
| startup | <= 5 us | 0.138 | 0.261 | 0.332 | 0.0058 | 0.108 | met |
| power | <= 1.5 mW | 1.21 | n/a | n/a | n/a | n/a | met |
| ramp_bench | <= 0 clocks | 0 | n/a | n/a | n/a | n/a | met |
| ramp_bench_cycles | >= 50000 clocks | 3.02e+05 | n/a | n/a | n/a | n/a | met |
| ramp_reset | <= 0 bits | 0 | n/a | n/a | n/a | n/a | met |
| ramp_setup_slow | >= 0 ns | 34.7 | n/a | n/a | n/a | n/a | met |
| ramp_hold_slow | >= 0 ns | 0.346 | n/a | n/a | n/a | n/a | met |
| ramp_setup_fast | >= 0 ns | 37.8 | n/a | n/a | n/a | n/a | met |
| ramp_hold_fast | >= 0 ns | 0.112 | n/a | n/a | n/a | n/a | met |
| ramp_drc | <= 0 violations | 0 | n/a | n/a | n/a | n/a | met |
| ramp_antenna | <= 0 violations | 0 | n/a | n/a | n/a | n/a | met |
| wake (project's own row) | <= 2 us | - | - | - | - | - | pending: project row (architecture, phase 5: within 2 us of pd's release), missed at every corner: 4.77 us at ff_hot, 4.75 tt, 4.28 ss_cold, 3.40 ff_cold (worst of start codes 0 and 512), no figure at ss_hot (code 512 still 0.18 dB from final after 10 us; outside 1 dB until 5.67 us) (CI run (.ci/run, fresh clone, empty HOME) at d556da3, 2026-12-24); the outputs are within 20 mV in 1.1 to 1.3 us, the gain waits on ctrl's reference chain (the averaging rsil's own capacitance, B1 and B2 slewing at 0.7 V/us, vp through R_P); four attempts in the design failures; a fifth design (rppd law resistors, slew boosts, class-AB pull-ups: 1.52 to 1.86 us at every corner in its own runs) is on branch ctrlwake, not landed: it replaces the brief's rsil loads of ctrl by rppd and moves lin_span_5m (29.9 dB at ss_cold) and ctrl_bw the wrong way; it waits for the architecture's fresh review and the specification's owner |
| dda_sat (project's own row) | >= 0 mV | 367 | 402 | 293 | 401 | 154 | met |
| ycm_err (project's own row) | <= 10 mV | 4.63 | 3.51 | 5.85 | 3.78 | 6.67 | met |
| gain_2v6 (project's own row) (worst of vdd = 3.0, 3.3, 3.6) | >= 24 dB | 28.4 | 26.2 | 28.4 | 27 | 29.9 | met |
| gain_2v6_mm (project's own row) (worst of 30 mismatch samples) | >= 24 dB | 27.8 | n/a | n/a | n/a | n/a | met |
| law_slope (project's own row) | <= 2 x | 1.07 | 1.07 | 1.07 | 1.07 | 1.07 | met |
| ctrl_current (project's own row) | <= 40 uA | 34.2 | 35.2 | 30.3 | 38 | 33.2 | met |
| vs_rectify (project's own row) | -2 to 2 mV | -1.41 | -1.53 | -1.53 | -1.4 | -1.42 | met |
| lin_span_5m (project's own row) (worst of freq = 5000000.0) | >= 30 dB | 30.8 | 30.9 | 31.1 | 31.9 | 33.1 | stretch: met |
| gain_min_5m (project's own row) (worst of freq = 5000000.0) | <= -12 dB | -20.6 | -23.1 | -18.2 | -23 | -18.3 | stretch: met |
| vos_out (project's own row) | -10 to 10 mV | 3.3e-09 | -5.46e-10 | -1.37e-09 | -1.88e-10 | -7.03e-10 | met |
| vos_out_sigma (project's own row) (sigma of 30 mismatch samples) | no limit (sigma, mV) | 19.7 | n/a | n/a | n/a | n/a | measured (stretch) |
| thd_vctrl (project's own row) (worst of vctrl = 1.5, 2.2, 2.9) | <= -40 dBc | -26 (miss) | n/a | n/a | n/a | n/a | stretch: missed |
| thd_model (project's own row) (worst of vctrl = 1.5, 2.2, 2.9) | <= 2 dB | 1.04 | n/a | n/a | n/a | n/a | stretch: met |
| pm_ctrl_b1 (project's own row) | >= 45 deg | 65.5 | 64.8 | 66.9 | 63.6 | 65.9 | met |
| pm_ctrl_b2 (project's own row) | >= 45 deg | 84.2 | 77.2 | 92.2 | 75.1 | 89.8 | met |
| model_lin_span (project's own row) | >= 30 dB | 36.5 | 36 | 36.9 | 35.8 | 37 | met |
| model_gain_5m (project's own row) | <= 0.5 dB | 0.0632 | 0.0603 | 0.0672 | 0.0612 | 0.0741 | stretch: met |
| step_up (project's own row) | no limit (value, us) | 0.095 | 0.135 | 0.155 | 0.081 | 0.095 | measured (stretch) |
| step_down (project's own row) | no limit (value, us) | 2.17 | 1.56 | 2.73 | 1.74 | 2.85 | measured (stretch) |
| step_glitch (project's own row) | no limit (value, mV) | 57.8 | 23.6 | 33 | 84.1 | 86.8 | measured (stretch) |
| overload_recovery (project's own row) | no limit (value, us) | 0.131 | 0.185 | 0.147 | 0.135 | 0.143 | measured (stretch) |
| ctrl_bw (project's own row) | >= 1 MHz | 0.232 (miss) | 0.391 (miss) | 0.18 (miss) | 0.314 (miss) | 0.155 (miss) | stretch: missed |
| tgc_agree (project's own row) | <= 0.5 dB | 0.052 | 0.0258 | 0.104 | 0.031 | 0.0993 | met |
| tgc_spread (project's own row) | no limit (value, dB) | 23.5 | 33.5 | 12.4 | 34.4 | 11.9 | measured (stretch) |
| lshift_delay (project's own row) | <= 10 ns | 0.875 | 1.33 | 1.29 | 0.641 | 0.828 | met |
| lshift_static (project's own row) | <= 10 nA | 0.102 | 0.0916 | 0.099 | 0.116 | 0.308 | met |
| dac_settle (project's own row) | <= 200 ns | 110 | 101 | 132 | 90.9 | 117 | met |
| dac_tau (project's own row) | <= 43 ns | 30.4 | n/a | n/a | n/a | n/a | met |
| dac_dnl (project's own row) | >= -1 LSB | -0.0242 | -0.0273 | -0.0245 | -0.0262 | -0.0233 | met |
| dac_inl (project's own row) | <= 2 LSB | 0.466 | 0.538 | 0.472 | 0.501 | 0.444 | met |
| dac_fs (project's own row) | -1 to 1 % | -0.221 | -0.261 | -0.235 | -0.219 | -0.197 | met |
| dac_current (project's own row) | <= 40 uA | 22.6 | 25.2 | 20.3 | 25.2 | 20.3 | met |
| dac_path (project's own row) | <= 0.05 LSB | 0.000759 | 0.000759 | 0.00114 | 0.000759 | 0.000759 | met |
| dac_dnl_mm (project's own row) (worst of 30 mismatch samples) | >= -1 LSB | -0.135 | n/a | n/a | n/a | n/a | met |
| dac_inl_mm (project's own row) (worst of 30 mismatch samples) | <= 2 LSB | 0.891 | n/a | n/a | n/a | n/a | met |
| chain_fire2 (project's own row) | <= 1 dB | 0.526 | 0.0957 | 1.93 (miss) | 0.186 | 2.69 (miss) | pending: project row (design review R23), missed at the hot corners on vga2 with the logic's power-down between the lines: 2.69 dB at ff_hot, 1.93 ss_hot (met at tt 0.53, ss_cold 0.10, ff_cold 0.19) (CI run (.ci/run, fresh clone, empty HOME) at d556da3, 2026-12-24); the chain's 1.5 us of power-down ends 2 us (W = 40 clocks) before the second fire, and ctrl's wake takes longer than that (the wake row above): the same cause, the same pending fix |
| vga2_tail_ratio (project's own row) | 0.98 to 1.02 x | 1 | 1 | 1 | 1 | 1 | met |
| vga2_gain_max (project's own row) | >= 24 dB | 28.7 | 26.4 | 29.7 | 27.4 | 30.5 | met |
| ch_match_max (project's own row) (worst of 30 mismatch samples) | <= 0.5 dB | 0.139 | n/a | n/a | n/a | n/a | met |
| ch_match_span (project's own row) (worst of 30 mismatch samples) | <= 1 dB | 0.364 | n/a | n/a | n/a | n/a | met |
| xtalk (project's own row) | <= -60 dB | -141 | -141 | -141 | -141 | -141 | met |
| power2 (project's own row) | <= 2.55 mW | 2.29 | n/a | n/a | n/a | n/a | met |
| pd_current (project's own row) | <= 1 uA | 0.000436 | n/a | n/a | n/a | n/a | met |
| pd_current_all (project's own row) | no limit (value, uA) | 0.000436 | 0.0107 | 0.000945 | 0.00653 | 0.0218 | measured (stretch) |
<!-- results:end -->

The table is written by `doc/results_table.py` (`make readme`) from the run's
`build/signoff/ocova/spec/values.csv`; "pending" rows are on `signoff/pending` with their
reason. The project's own rows are the design review's tests (R1, R2, R10, R12, R17, R18),
the second review's case 1 and ctrl's current budget. The stretch rows (lin_full,
lin_span_5m, thd_vctrl, psrr, vos_out_sigma) gate nothing and their misses are listed on
`signoff/pending`. The datasheet, `doc/datasheet.md`, gives every row with the supply ends, the mismatch spread, the curves, the area and the untrimmed offset, each with its run.

From the same run:
- Drawn core (`signoff run signoff/core.toml`: SIGNOFF PASS; DRC zero errors, LVS matched,
  the layout fault caught by LVS): inpair 2051 um^2 (wiring 167 fF), tiamirror 331 um^2
  (wiring 35 fF). Their pictures are `doc/layout_inpair.png` and `doc/layout_tiamirror.png`
  (`doc/plot_layout.py`, `make layout-png`).
- Start-up: time from the end of the 1 us supply ramp until both outputs stay within 20 mV
  of their final values, 0.006 to 0.33 us over the corners.
- Untrimmed output offset at maximum gain over the 30 fixed-seed mismatch samples at tt:
  sigma 22.1 mV, worst 51 mV (there is no trim). TIA mirror current I3 over the same
  samples: 7.55 uA mean, sigma 6.7 %, 6.45 to 8.89 uA (psrr bench logs).
- The gain law holds 35.3 dB within 1 dB of its line in every one of the 30 samples, and
  its maximum gain is 25.8 dB or more at every corner and supply (ss_cold, 3.0 V lowest).
- The model (`ocova/model.py`, built from block runs at each corner) agrees with the
  transistors within 0.047 to 0.067 dB at five control points (model_gain), and its 1 mV
  law holds 34.9 to 36.6 dB within 1 dB of its line (model_lin_span). The two planted
  circuit faults are caught: R_P with a dropped zero by model_lin_span (model_gain holds),
  a bleed resistor with transposed digits by vos_out.
- Not met (CI run at a121e1e; every item on `signoff/pending`): wake (3.40 to 4.77 us from
  pd's release against 2 us, no figure at ss_hot: ctrl's reference chain restarts from 0 V),
  chain_fire2 on vga2 with power-down between the lines (1.93 dB at ss_hot, 2.69 dB at ff_hot,
  the same cause), and the stretch rows above; THD at mid gain is the architecture's weak point
  (-26.0 dBc at vctrl 1.5 V, 400 mVppd out, tt), since MP then works in weak inversion. The
  model's level term (a describing function of the degeneration from a DC sweep of inpair)
  brings tgc_agree to 0.026 to 0.104 dB at every corner.

![gain law](doc/gain_law.png)

`doc/gain_law.png`: gain at 1 MHz against vctrl at the five corners (vdd of each corner),
from that run's gain tables (`doc/plot_gain.py`). `doc/ctrl_dc.png`: ctrl's DC sweep with the replicas'
window edges at the five corners, from that run's ctrl_dc logs (`doc/plot_ctrl.py`).

## Sign-off

This project needs **`signoff`**, the project's sign-off command (`signoff help`), on the
machine, with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy,
pytest and gdstk (matplotlib for the plots), and for the ramp logic Icarus Verilog
(iverilog, vvp), Yosys, OpenROAD and KLayout with the OpenROAD flow scripts in `$FLOW_HOME`
(platform ihp-sg13g2). `signoff run signoff/ocova.toml` runs every bench at the five corners of the
locked limits, the gain law also at vdd 3.0 and 3.6 V, and a 30-sample fixed-seed mismatch
run at tt for the rows that need it, on the extracted core, and holds each figure to the
specification; `signoff run signoff/core.toml` checks the drawn core (DRC, LVS, extraction,
one bench row on each drawn cell, the layout fault). **Only a last line of SIGNOFF PASS is signed off**; SIGNOFF OPEN means
that everything that failed is on `signoff/pending`, which CI prints.

## Commands

- `make`: builds the gm/ID tables from ngspice sweeps and runs every bench at the typical
  corner, leaving the table in `build/signoff/`.
- `make check`: the test command, what CI (`.ci/run`) runs: builds from source, runs
  pytest, `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.
  It fails on SIGNOFF FAIL or ERROR.
- `make gds`: the drawn core's GDS (`build/gds/`, never committed) from `layout/core.py`.
- `make sim BENCH=gain CORNER=tt`: one bench at one corner while designing.
- `make datasheet SPEC=... RUN="..."` (needs matplotlib): the docs' plots (`make plots`) and
  the results tables of this README and of `doc/datasheet.md` (`make readme`) from one
  signoff run's spec folder (default `build/signoff/ocova/spec`).
- `make tgc CORNER=tt`: the TGC replay at one corner (the `tgc` bench through `signoff sim`)
  and `doc/tgc.png` from that run.
- `make sweeps` (or one of `make sweep-thd`, `sweep-law-fine`, `sweep-law-freq`,
  `sweep-supply`, `sweep-mm`): the long sweeps CI leaves out, each writing its table with its
  date and command under `doc/sweeps/`, failed points recorded as failed.
- `make ramp-tb`, `make ramp-reset`: the ramp logic's self-checking bench (every clock of
  seeded random profiles, writes, commits, fires and resets against `ocova/ramp.py`) and
  its reset test, in Icarus, run folders under `build/`; each prints its figures.
- `make flow`: `flow/run.sh`, the ramp logic through the kit's stock OpenROAD flow to GDS in
  `build/flow` (about 3 minutes), and the slack, DRC and antenna figures read from its logs.
- `make ramp-plots RUN="..."` (after `make flow`; needs matplotlib and klayout):
  `doc/ramp_r26.png` and `doc/ramp_layout.png`.

## Two channels and power-down

`vga2` puts two channels on one bias cell (one reference diode on `ibias`, design review R22)
and one `ctrl`, whose replica reads channel A's inputs, so a large input on channel A moves
both channels' gain. `pd` (0 V awake, vdd off) turns off the tails, loads, CMFB, ctrl, bias and
the DAC; the ramp logic drives it through an eleventh level shifter, setting it after the
return to the start code and releasing it W clocks before the line period P ends. The figures
of the CI run are in the table above (rows vga2_tail_ratio, vga2_gain_max, ch_match_max,
ch_match_span, xtalk, power2, pd_current, pd_current_all, wake, chain_fire2) and in the
datasheet's section "Two channels and power-down". The wake from a long power-down misses its
2 us (ctrl's reference chain restarts from 0 V; see `signoff/pending` and the design failures).

## TGC ramp logic

`tgc_ramp` (ports `clk rst_n fire wr_en wr_addr[3:0] wr_data[15:0] code[9:0] ramping pd`)
holds a start code, four segments (length, slope) and a hold in a staging bank that a
commit copies into the active bank at the next fire (at once when idle); on each fire the
code ramps from the start code and returns to it after the hold (design review R23, R26).
Its port carries the code's coarse field code[9:5] in Gray code and the fine field
code[4:0] binary, so that a segment's clock turns one coarse bit of the two-step ramp DAC
at most.
`doc/ramp.md` gives the register map, the sequence clock by clock, the figures of its three
command benches (ramp_tb, ramp_reset, ramp_flow, each `no_corners`) with their run, the
routed block's area (37,217 um^2 of cells in a 329.2 um square die, the ramp_flow run at
7959875 on branch logic) and its layout. Its planted fault, the commit copied at once also in
mid-ramp, is caught by ramp_tb. The power-down output `pd` follows rule 8 of its header
(registers P and W at addresses 10 and 11).
