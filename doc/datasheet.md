# OCOVA datasheet

An engineering note for a chip team that places OCOVA: what the circuit is, how to connect
it, and what it does over corners, supply and mismatch, each figure with the run that made
it. It is a design in IHP SG13G2 `sg13_hv` devices (3.3 V MOS, rsil, MIM); the input pair
with its degeneration (`inpair`) and the TIA mirrors (`tiamirror`) are drawn and every figure
below simulates their extracted netlists (capacitance only); `bias`, `tailmirror`, `cmfb` and `ctrl`
are schematics, as are the TGC ramp's level shifters (`lshift`) and DAC (`rampdac`); the
ramp's logic (`tgc_ramp`) is routed by the kit's OpenROAD flow (section 9).

## 1. The design

OCOVA is a one-stage, fully differential, dB-linear variable-gain amplifier for the
time-gain-compensation stage of an ultrasound receiver. The topology is the single-stage VGA
cell of "dB-Linear Variable Gain Amplifier Design in 0.18 µm Process with Optimization"
(Lahiani et al., 2017), section "Circuit design of the proposed VGA cell": a PMOS input pair
whose sources are joined by a complementary pair of triode MOSFETs, MN and MP, and two
current-mirror transimpedance stages. The gain is

    A(vctrl) = 2 Z_T / (2/gm1 + Z_deg(vctrl)),
    1/Z_deg  = G_N(vn) + G_P(vp) + 1/(2 r_tail) + j w C_s/2

(the architecture, "Signal path"). gm1 = 1.34 mS at 90 uA a side (tt), Z_T about 22 kohm
(the TIA's Rf of 29 kohm with a 1:8 mirror), both from the model bench of the CI run at cbb9ae4.
The control conditioner `ctrl` maps the pin
vctrl (0 to 3.3 V) onto vp, which falls from about 1.1 V and takes MP through weak inversion
(the exponential part of the law), and vn, which goes to the rail near the top of the range
so that MN completes full drive. Every level of the law is referenced to replicas of the
input pair's source node and of MN and MP, fed from the same bias, so the law follows the
input common mode, process and temperature ("ctrl: the gain-control conditioner").

Blocks: `bias` (the reference diode on ibias and the vbp, vbpc diodes, one for every channel),
`tailmirror` (two cascoded 90 uA tails), `inpair` (M1a/M1b 320/0.5 um
in a 2x2 common centroid, MN 20/0.5 um, MP two 120/0.5 um halves in their own source-tied
wells), `tiamirror` (M3 diode and eight M4 units a side, interdigitated with dummies), the
level `tia` (Rf 29 kohm rsil with 80 fF across it, fixed 60 uA cascoded loads, NMOS bleeds
driven by the CMFB), `cmfb` (a differential-difference pair against a replica of x) and
`ctrl`. The block notes are "Blocks" and "ctrl: the gain-control conditioner"; the design
review table and the design failures record what was found and changed on the way.

## 2. Pins and operating conditions

| pin | direction | what it is |
|---|---|---|
| inp, inn | in | differential input; common mode 0.8 V (the only one simulated), fed by the LNA through 200 ohm a side; gates of the input pair and of ctrl's replicas, no DC current |
| outp, outn | out | differential output; outp = ya is in phase with inp; common mode held by the CMFB at the TIA input level (0.688 V at tt, start-up log of the CI run at cbb9ae4); characterised into 1 pF differential |
| vctrl | in | gain control, 0 to 3.3 V, gain rises with vctrl; a gate-only input (no DC current); characterised from a 10 kohm source |
| ibias | in | 10 uA reference current into the pin (an NMOS diode to vss, about 0.85 V); characterised from a source of 1 Mohm ‖ 1 pF |
| vdd, vss | supply | 3.0 to 3.6 V; vss is the substrate |
| pd | in | power-down, vdd-level logic (0 V awake, vdd off), from the ramp logic through a level shifter; a gate-only input (section 10) |

`vga2`, the two-channel top, has the same pins with channel B's inp2, inn2, outp2, outn2 beside
channel A's (section 10).

| condition | min | typ | max | note |
|---|---|---|---|---|
| supply vdd | 3.0 V | 3.3 V | 3.6 V | every gain-law row holds at 3.0, 3.3 and 3.6 V at every corner |
| temperature | -20 C | 27 C | 85 C | corners ss_cold, ff_cold at -20 C; ss_hot, ff_hot at 85 C |
| input common mode | | 0.8 V | | the only level simulated |
| load | | 1 pF differential | | |
| bias current | | 10 uA | | every ratio is set for 10 uA through 1 Mohm ‖ 1 pF |
| vctrl | 0 V | | 3.3 V | 3.3 V is full gain at every supply |
| vddl (TGC ramp logic and level shifters' inputs) | 1.08 V | 1.2 V | 1.32 V | the ramp's pins are in section 9 |
| vref (ramp DAC) | | 2.7 V | | from a buffered reference; the DAC draws 20 to 25 uA from it |

Corners (the specification's, each MOS corner with the rsil and capacitor corner worst for
its rows): tt (3.3 V, 27 C); ss_cold (ss, 3.0 V, -20 C, rsil bcs); ss_hot (ss, 3.0 V, 85 C,
rsil wcs); ff_cold (ff, 3.6 V, -20 C, rsil bcs); ff_hot (ff, 3.6 V, 85 C, rsil wcs); vddl
1.08 V at the slow corners and 1.32 V at the fast ones.

## 3. Bias and control interfaces

**Bias.** One 10 uA reference current into `ibias`, which is an NMOS diode (W/L = 6/2 um)
at about 0.85 V (tt). Every ratio in the design is set for the bench's source: 10 uA in
parallel with 1 Mohm ‖ 1 pF, so the diode takes about 9.15 uA and each PMOS bias unit carries
about 9.5 uA. A source with a different shunt resistance moves every current by the same
ratio; a stiffer reference (no 1 Mohm) gives about 9 % more current everywhere.

**Control.** `vctrl` is a gate-only input (the law's input device and the push stage's),
so it draws no DC current; the characterisation drives it from a 10 kohm source, and in the
TGC chain the ramp DAC drives it (section 9). 0 V is minimum gain; the gain reaches +24 dB by
vctrl = 2.6 V at every corner, at vdd 3.0, 3.3 and 3.6 V and over the 30 mismatch samples
(the project's rows gain_2v6 and gain_2v6_mm: 26.23 dB worst at ss_cold, 3.0 V, and 28.24 dB
worst of the samples), within the DAC's top code of 2.697 V less its tolerances (design
review R21, R24); 3.3 V is maximum gain at every supply from 3.0 to 3.6 V (the push stage is
referenced to the input pair's source level, not to vdd: design review R13). vn rises from
about 0 V to 3.25 V and vp falls from 1.08 V to 0.12 V over 0 to 3.3 V (tt, ctrl_dc log of
the CI run at cbb9ae4). The law is dB-linear over 34.9 to 36.9 dB of gain (section 5); the gain above
that span, up to maximum gain, comes where the push stage completes MN's drive (from +24 to
-12 dB the law is within 1.6 to 2.7 dB of one line: the stretch row lin_full).

Bandwidth from the pin (through its 10 kohm) into vn and vp, from the ctrl_ac bench (the
stretch row ctrl_bw, the CI run at cbb9ae4): over vctrl 0.9 to 2.1 V vp's -3 dB bandwidth is 2.1 to
5.3 MHz at tt with +3.1 to +3.6 dB of peaking (0.70 MHz at 0.6 V); where the push takes
over (vctrl 2.4 to 2.7 V) it falls to 0.23 MHz at tt, 0.16 to 0.39 MHz over the corners.
The architecture's budget of 1 MHz is therefore missed at every corner at that point of the
range; a TGC ramp of 100 us is far slower, and the DAC's own steps are smoothed by its RC.
A 10 ns step of the pin from 0 to 3.3 V puts a spike of 61 to 105 mV, about 20 ns long, on
the outputs (section 8); the DAC moves vctrl by one code (2.6 mV) a step.

One ctrl serves several channels in principle (its outputs drive gates only); that use is
not characterised here.

## 4. Specification rows at each corner

Every row of the specification and the project's own rows, at each corner, from the CI run at cbb9ae4
(`.ci/run` in a fresh clone of main with an empty HOME, 2026-12-24; the drawn core
extracted). Rows marked "worst of vdd" hold at 3.0, 3.3 and 3.6 V at each corner and
show the worst; "_mm" rows and the rows marked with mismatch samples show the worst of the 30
fixed-seed samples at tt. Generated by `doc/results_table.py` (`make readme`).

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

### At the ends of the supply range

CI holds the gain-law rows at vdd 3.0, 3.3 and 3.6 V at every corner (the table above shows
the worst); across the three supplies each corner's maximum gain moves by at most 0.9 dB, and
the lowest is 25.8 dB (ss_cold, 3.0 V). The other rows CI takes at each corner's own supply
only (design review R20); at 3.0 and 3.6 V they come from `make sweep-supply`
([doc/sweeps/supply.md](sweeps/supply.md), 2026-12-23, commit 560a8be, the same circuit as
the CI run): worst over the five corners and both supplies,

| row | limit | worst at vdd 3.0 / 3.6 V | where |
|---|---|---|---|
| bw | >= 10 MHz | 12.46 MHz | ss_hot, 3.0 V |
| noise | <= 15 nV/rtHz | 7.57 nV/rtHz | ss_hot, 3.0 V |
| thd (maximum gain) | <= -40 dBc | -72.1 dBc | ff_cold, 3.6 V |
| pm_tia | >= 45 deg | 99.2 deg | ff_cold, 3.0 V |
| pm_cmfb | >= 45 deg | 82.5 deg | ff_hot, 3.6 V |
| startup | <= 5 us | 0.33 us | ss_hot, 3.0 V |
| power (tt) | <= 1.5 mW | 1.33 mW | tt, 3.6 V (1.09 mW at 3.0 V) |

### Mismatch spread

Over the 30 fixed-seed mismatch samples at tt (the CI run at cbb9ae4, the _mm rows and the psrr and
vos_out_sigma rows): maximum gain 28.71 dB mean, sigma 0.11 dB, worst 28.43 dB; gain at
vctrl 2.6 V 28.57 dB mean, worst 28.24 dB; minimum gain -25.79 dB mean, sigma 0.61 dB, worst
-24.49 dB; linear span 36.5 dB mean, worst 34.54 dB; PSRR worst 79.9 dB; THD at maximum gain
worst -72.0 dBc. The per-sample tables of [doc/sweeps/mm.md](sweeps/mm.md) (`make sweep-mm`,
commit 29e1dd6) are from before ctrl's rework for R21 and were not repeated; the TIA mirror
current I3 there (7.55 uA mean, sigma 6.7 %, design review R6) does not depend on ctrl.

## 5. Curves

![gain law, model and transistors](gain_model.png)

Gain at 1 MHz against vctrl at the five corners: the model in 1 mV steps (lines) and the
transistors in 50 mV steps (points), from the CI run at cbb9ae4 (`doc/plot_model.py`). The model is the
specification's: A = 2 Z_T/(2/gm1 + Z_deg), every parameter from block runs of ctrl, inpair
with the tail mirror, and the TIA level at the same corner on the same extracted netlist
(`ocova/model.py`). Model against transistors at vctrl 0, 0.825, 1.65, 2.475 and 3.3 V (the
row model_gain, at most 0.5 dB): 0.058 dB at tt, 0.050 ss_cold, 0.064 ss_hot, 0.054 ff_cold,
0.068 ff_hot; at 5 MHz 0.060 to 0.074 dB. Its parameters at tt: gm1 1.34 mS, r_tail
0.45 Mohm, C_s 121 fF, Z_T 22.0 kohm at 1 MHz and 21.2 kohm at 5 MHz.

**The model's level term** (the architecture, "Two channels, power-down, the model's level
term (phase 5)"; design review R10). MN and MP in weak inversion follow sinh(v/2U_T), so the
degeneration's conductance rises with the signal across it. A DC sweep of inpair with its
tails (`benches/model/deg.sp`: sa and sb forced to vs ± v/2, v from −1 to +1 V in 5 mV, at
67 control points from 0 to 3.3 V in 50 mV steps with ctrl's vn and vp) gives the
degeneration's current i_deg(v). For v = V cos θ its first Fourier coefficient over V is the
describing function N(V), and at that level

    Y_deg(vctrl, f, V) = G_deg(vctrl) N(V)/N(0) + j w C_s/2,   X = |V| |1 + (2/gm1) Y_deg|

for an input of amplitude X; A = 2 Z_T/(2/gm1 + 1/Y_deg), and the higher harmonics of the
same solution, through 2/gm1 and Z_T at k f, give THD (`ocova/model.py`, `ocova/level.py`).
At tt N(V)/N(0) is 1.066 at 50 mV and 1.29 at 100 mV across the degeneration up to
vctrl = 0.9 V, 1.046 and 1.19 at 1.5 V, and within 1 % of 1 above 2.2 V, where MN and MP
reach strong inversion; the sweep's slope at v = 0 lies within 0.15 to 0.45 % of the .ac
runs' G_deg at every control point (the model checks 3 %). From the model bench at tt
(`signoff sim signoff/ocova.toml model --corner tt`, commit 7ac5e66, 2026-12-24), which took
2 min 30 s against 2 min 10 s at ccfa577 without the sweep (the sweep itself 25 s on one
core); model_gain, model_gain_5m and model_lin_span are unchanged (0.0583 dB, 0.0632 dB,
36.48 dB).

![linearity error](lin_err.png)

Error from the model's best-fit line over its widest 1 dB span, same run: the model's
full-resolution linear span is 36.5 dB at tt, 36.0 ss_cold, 36.9 ss_hot, 35.8 ff_cold,
37.0 ff_hot (the project's row model_lin_span, at least 30 dB, design review R19), with a
slope of 24.2 (ss_hot) to 36.0 dB/V (ff_cold). The span runs from about -27 to -22 dB up to
+9 to +15 dB of gain, over vctrl from about 0.44 to 0.64 V up to 1.58 to 2.15 V (the model
bench's log); above it the push stage takes the gain to +24 dB by 2.6 V at every corner, so
the error over the whole span from -12 to +24 dB (the stretch row lin_full) is 1.6 to 2.7 dB.
For a TGC ramp this means: the profile's four segments bend where the law does (section 9).
At 5 MHz the linear span is 30.8 to 33.1 dB (the project's stretch row lin_span_5m, met at
every corner).

The full-linearity record on the transistors in 1 mV steps at tt, against the model, is
`make sweep-law-fine` ([doc/sweeps/law_fine.md](sweeps/law_fine.md), 2026-12-23, commit
59acc6c, before ctrl's rework for R21; not repeated since): lin_span 36.59 dB on the
transistors in 1 mV steps against 36.61 dB by the model, and the largest
model-against-transistor difference over the 3301 points 0.057 dB.

![THD against vctrl](thd_vctrl.png)

THD at 400 mVppd out, 2 MHz, against vctrl at the five corners (`make sweep-thd`,
[doc/sweeps/thd.md](sweeps/thd.md), 2026-12-23, commit 09f65f3, `doc/plot_thd.py`; before
ctrl's rework for R21, not repeated since, so the vctrl axis of that sweep is the old law's):
at mid gain, where MP works in weak inversion with a large swing across it, THD was far above
-40 dBc. From the CI run at cbb9ae4 at tt (the stretch row thd_vctrl): -26.0 dBc at vctrl 1.5 V, -76.8 dBc
at 2.2 V and -76.5 dBc at 2.9 V; at maximum gain THD is -72.1 dBc or better at every corner
and supply and -72.0 dBc or better over the mismatch samples. This is the architecture's weak
point (design review R10): keep the signal small at mid gain.

![largest input for -40 dBc, from the model](thd40.png)

**Largest input for −40 dBc against gain**, from the model's level term (section 5, "The
model's level term"): at 2 MHz, the input below which THD (harmonics 2 to 10) stays under
−40 dBc, at the DC sweep's control points. Left, at the five corners from the model of each
tgc run (`python3 -m ocova.model --thd40 model.json`; tt, ss_cold and ff_cold at be63a22,
ss_hot and ff_hot at 6436e87, 2026-12-24), where its output is at most 400 mVppd (the THD
row's swing: above it the output stage, which the model does not hold, decides); right, the
model's THD at 400 mVppd out against the transistors' (`doc/plot_thd40.py` made the picture
from those models and the sweep below). At tt (the model bench, commit 7ac5e66, its
`model_thd40.txt`), with the transistors' THD at 400 mVppd out at the same vctrl from
`signoff sim signoff/ocova.toml thd --corner tt --samples 0 -j 1 --at vctrl=0,0.3,...,3.3`
(commit 6436e87, 2026-12-24, 19 min; each run's post script forms the model's figure beside
it):

| vctrl (V) | gain, 2 MHz (dB) | largest input for −40 dBc (mVppd) | its output (mVppd) | THD at 400 mVppd out, model (dBc) | transistors (dBc) |
|---|---|---|---|---|---|
| 0 | −24.6 | 77.1 | 4.7 | −8.4 | −9.1 |
| 0.3 | −24.6 | 77.1 | 4.7 | −8.4 | −9.1 |
| 0.6 | −22.9 | 74.7 | 5.5 | −8.9 | −9.6 |
| 0.9 | −15.3 | 72.3 | 12.7 | −11.2 | −11.9 |
| 1.2 | −6.0 | 76.1 | 39.3 | −15.6 | −16.4 |
| 1.5 | +3.2 | 90.9 | 135 | −24.9 | −26.0 |
| 1.8 | +11.0 | (over 400 mVppd out) | | −43.7 | −46.0 |
| 2.1 | +16.6 | (over 400 mVppd out) | | −68.7 | −94.5 |
| 2.4 | +27.2 | (over 400 mVppd out) | | −119.8 | −77.9 |
| 2.7 to 3.3 | +28.7 to +28.8 | (over 400 mVppd out) | | under −160 | −76.5 |

Over vctrl 0 to 1.8 V the model reads 0.7 to 2.2 dB more THD than the transistors, so its
largest input errs low, by about half that in dB (the degeneration's THD grows as the square
of the level). From vctrl 2.1 V up the transistors' THD (−76 to −95 dBc) is the pair's and
the TIA's, not the degeneration's, and the model does not hold it; there the degeneration
keeps THD under −40 dBc past 400 mVppd out. At the other corners the largest input for
−40 dBc is 59 to 67 mVppd at the cold corners and 89 to 100 mVppd at the hot ones over
vctrl 0 to 1.2 V (gain −27 to −3 dB), and rises above that with gain. The project's stretch
row thd_model holds the model against the transistors at vctrl 1.5, 2.2 and 2.9 V at tt
(the runs of thd_vctrl): |max(model, −60) − max(transistors, −60)| at most 2 dB; 1.04 dB at
1.5 V (−24.92 against −25.96 dBc) and 0 at 2.2 and 2.9 V (−98.6 and −167.2 against −76.8
and −76.5 dBc), `signoff sim signoff/ocova.toml thd --corner tt --samples 0 --at vctrl=V`
at be63a22, 2026-12-24. The model's input for 400 mVppd out at 1.5 V is 229.2 mVppd, the
transistors' 228.5 mVppd (that run's log). Not a row, the sweep above also reads 2.24 dB at
1.8 V, where both lie near the bound (−43.7 against −46.0 dBc).

![input-referred noise](noise.png)

Input-referred noise density against frequency at maximum gain, tt, from the noise bench of
the CI run at cbb9ae4 (`doc/plot_noise.py`): 5.99 nV/rtHz at 1 MHz (5.13 ff_cold to 7.16 ss_hot).

![TGC replay](tgc.png)

The TGC replay at tt (the tgc bench of the CI run at cbb9ae4, `ocova/tgc.py`, `doc/plot_tgc.py`;
the picture is that run's, before the level term): a
synthetic record of 40 equal point scatterers over 100 us of round trip (7.7 cm at
1540 m/s), a 5 MHz three-cycle pulse and 0.5 dB/cm/MHz of tissue attenuation; the raw echoes
spread 36.2 dB; vctrl rises linearly over 100 us along the model's 5 MHz small-signal line,
and the first echo gives 100 mVppd out at the ramp's start by the small-signal gain. The
replay now carries the model's level term: at each sample the echo's level (the input's
analytic envelope) sets the fundamental's gain by the describing function, and the harmonics
of the same solution up to 30 MHz ride on it (the 15 MHz third lies inside the 1 to 20 MHz
envelope band). Three echoes after 50 us also run on the transistors: they read within 0.03
to 0.10 dB of the model (the project's row tgc_agree, at most 0.5 dB: 0.052 dB at tt, 0.026
ss_cold, 0.031 ff_cold, `signoff sim signoff/ocova.toml tgc --corner C` at commit be63a22;
0.104 ss_hot, 0.099 ff_hot at 6436e87, which adds only a plot script; 2026-12-24). The
small-signal model alone reads 0.55, 1.30, 1.43, 0.28 and 0.25 dB under the same transistor
runs (the CI run at cbb9ae4 read the same): the level term gives +0.50 dB on the first of the
three echoes at tt, +1.31 at ss_cold, +1.45 at ff_cold, +0.18 at ss_hot and +0.16 at ff_hot.

The same term changes what the ramp does to the whole record. The spread of the compensated
echo peaks by the model (the stretch row tgc_spread) is 23.5 dB at tt, 33.5 ss_cold, 12.4
ss_hot, 34.4 ff_cold and 11.9 ff_hot with the level term, against 3.0, 3.1, 2.6, 2.8 and
2.2 dB small-signal (same runs): the first echoes need 0.65 to 1.27 Vppd at the input at
about −20 dB of gain, far past the largest input for −40 dBc there (about 60 mVppd at the
cold corners to 100 mVppd at the hot ones, below): at tt the first echo comes out 20.5 dB
above its small-signal level (the tgc run's log). A scratch run of the tgc
bench with its transistor stretch moved to 5 us (echoes 2 to 4, tt, be63a22, not a sign-off
row) reads the transistors within 0.26 to 0.46 dB of the model with its level term, where
the level term is +12.0 to +15.8 dB. At 100 mVppd out, a ramp matched to the small-signal
law therefore does not flatten the near field: the near-field echoes must stay small at the
input, or the ramp must start higher.

## 6. Area

| cell | area | source |
|---|---|---|
| inpair (drawn) | 2051 um^2 | `signoff run signoff/core.toml`, the CI run at cbb9ae4 |
| tiamirror (drawn) | 331 um^2 | same |
| tailmirror | about 1670 um^2 | estimate |
| tia level (Rf, Cf, loads, bleeds) | about 5600 um^2 | estimate |
| cmfb | about 1290 um^2 | estimate |
| ctrl | about 91700 um^2, of which 86000 um^2 is its 126.5 mm of 0.5 um rsil | estimate |
| bias | about 200 um^2 | estimate |
| **whole VGA** | **about 102700 um^2 (0.103 mm^2)** | estimate, wiring between blocks, pads and guard rings not counted |
| **vga2 (two channels, one bias and one ctrl)** | **about 113500 um^2 (0.113 mm^2)** | estimate, as above: the second channel adds about 10800 um^2 |
| rampdac | about 5550 um^2 (470 devices; its resistors 4510 um^2) | estimate |
| lshift | about 41 um^2 each, ten of them | estimate |
| tgc_ramp (routed) | 28,764 um^2 of cells, a die of 289.1 x 289.1 um | the ramp_flow run of the CI run at cbb9ae4 |

The estimate is `python3 -m ocova.area --top CELL` on the block files (2026-12-24, with the
drawn areas of that run): each MOS device's active fingers as `layout/core.py` draws them,
times an overhead factor fitted to the two drawn cells (NMOS 1.76, PMOS 2.50); each rsil,
rppd or rhigh resistor at its length times W + 0.18 um; each MIM capacitor with 0.6 um of
enclosure. ctrl's resistors are 84 % of the VGA's area: where several channels share one
ctrl, its area is paid once.

## 7. Output offset (untrimmed)

There is no trim. Without mismatch the DC output offset outp - outn at maximum gain is zero
by symmetry at every corner (the project's row vos_out, at most ±10 mV; below 1e-8 mV in the
the CI run at cbb9ae4). Over the 30 fixed-seed mismatch samples at tt (vctrl = 3.3 V): sigma 22.4 mV
(the stretch row vos_out_sigma, same run), mean -9.0 mV, worst 52.9 mV (sample 1; the psrr
bench's sample logs). Referred to the input at 28.7 dB that is a sigma of 0.82 mV. A systematic slip in the signal path, such as one bleed
resistor's length with two digits transposed, moves it by about 96 mV at tt (the planted fault
caught by vos_out, design review R18).

## 8. Start-up, control steps and overload

Figures of the CI run at cbb9ae4, every corner (stretch rows without bound, gate nothing):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| start-up after a 1 us supply ramp, outputs within 20 mV (row startup, at most 5 us) | 0.14 us | 0.26 us | 0.33 us | 0.006 us | 0.11 us |
| vctrl 0 to 3.3 V, 5 MHz tone's envelope within 1 dB (step_up) | 0.087 us | 0.085 us | 0.135 us | 0.079 us | 0.093 us |
| vctrl 3.3 to 0 V, envelope within 1 dB (step_down) | 2.17 us | 1.57 us | 2.73 us | 1.74 us | 2.85 us |
| output excursion during a 10 ns vctrl step (step_glitch) | 85 mV | 65 mV | 61 mV | 105 mV | 99 mV |
| overload recovery at maximum gain (overload_recovery) | 0.13 us | 0.19 us | 0.15 us | 0.14 us | 0.14 us |

The step down is slower than before ctrl's rework for R21 (0.57 to 1.06 us in the CI run at
871eb27): the law's resistors are larger. The ramp logic returns to the start code a
programmable hold after the last segment, so a line leaves at least this long between the
return and the next fire (design review R23; the chain bench leaves 3.5 us, section 9).

The step bench drives vctrl through its 10 kohm with a 10 ns edge; the one-period envelope
window limits the step and recovery times' resolution to about 0.1 us. Before ctrl's rework
for R21 (step log of the CI run at 871eb27, tt, not repeated since) vn settled to within
2 mV 0.60 us after the up step and 2.3 us after the down step, vp 1.4 us and 1.1 us, while the gain is within 1 dB much sooner because vn drives MN to full at once.
The step glitch is a common-mode spike of about 20 ns while vp falls fast; it scales with the
edge (151 mV at 10 ns, 33 mV at 100 ns, 3 mV at 1 us at tt, scratch runs of the step bench,
2026-12-23, before the rework; 85 mV at 10 ns now), so a vctrl edge of 1 us or slower over the full 3.3 V (3.3 V/us) keeps it near 3 mV. The
overload burst at maximum gain is 15 periods of 5 MHz at ten times the input for 400 mVppd
out (77.6 mV peak differential at tt, 3.24 Vppd out with the outputs clipping at 0.06 and
1.73 V); the output is back within 1 dB and 20 mV of its small-signal response 0.13 us after
the burst.

## 9. The TGC ramp: logic, level shifters and DAC

```
 fire, clk ─┐  tgc_ramp (1.2 V logic)   code[9:0]   lshift x10      rampdac           vctrl
 reg write ─┴► start code, 4 segments ─────────────► 1.2 V → vdd ──► 10-bit, 0..vref ──► vga
```

Each line's gain profile comes from logic: `tgc_ramp` (synthesisable SystemVerilog on the
kit's 1.2 V standard cells, 20 MHz) computes a 10-bit code every clock, ten level shifters
(`lshift`) take it from the 1.2 V supply `vddl` to vdd, and `rampdac` turns it into vctrl.
The block notes are "TGC ramp: the logic" and "The ramp DAC and the level shifter".

**Pins.** `clk` (20 MHz), `rst_n` (asynchronous assert, synchronous release: code 0, idle),
`fire` (a line starts at the clock edge that samples it high; a fire during a ramp restarts
it), `wr_en`, `wr_addr[3:0]`, `wr_data[15:0]` (one write a clock), `ramping` (high from the
fire to the return), `vddl` (1.2 V; 1.08 V at the slow corners, 1.32 V at the fast ones),
`vref` (2.7 V from a buffered reference; the DAC's load on it is independent of the code).

**Register map.** A write goes to a staging bank; address 15 arms the copy into the active
bank at the next fire (at once when idle), so a profile written across a fire never runs
half old and half new (design review R26).

| addr | register | bits of wr_data | unit |
|---|---|---|---|
| 0 | start code | [9:0] | code |
| 1, 3, 5, 7 | length of segment 0, 1, 2, 3 (0: skipped) | [11:0] | clocks (up to 205 us) |
| 2, 4, 6, 8 | slope of segment 0, 1, 2, 3 (unsigned) | [11:0] | 1/256 code a clock (up to 16 codes a clock) |
| 9 | hold after the last segment | [15:0] | clocks (up to 3.3 ms) |
| 10 | line period P (0: power-down off) | [15:0] | clocks (up to 3.3 ms) |
| 11 | wake lead W | [15:0] | clocks |
| 12 to 14 | reserved; writes ignored | | |
| 15 | commit: arms the copy staging -> active (data ignored) | | |

**From fire to the return.** With the fire sampled at edge 0: the code is the start code
from that clock on; at edges 1 to L0 the accumulator (the code with 8 fractional bits) adds
S0, then S1 for L1 edges, and so on (a segment of length 0 takes no clock; the code
saturates at 1023); then H edges of hold; at edge T + H + 1 (T = L0 + L1 + L2 + L3)
`ramping` falls and the code returns to the start code (design review R23), so the gain has
settled at the start code before the next fire. Idle, the code sits at the start code.
`code[9:5]` carries the coarse field in Gray code (`code[4:0]` binary), so a ramp's clock
moves the DAC's coarse selection to a neighbouring unit only.

A fire during a ramp or a hold restarts the line from the start code. Reset gives code 0
(minimum gain) and idle; the first two clock edges after its release still act as reset.

**Logic.** 20 MHz on the kit's 1.2 V standard cells through its stock OpenROAD flow
(`flow/run.sh`, a 5 % derate at the slow 1.08 V, 125 C and fast 1.32 V, -40 C Liberty
corners): 1367 cells (289 flip-flops), 28,764 um^2 of cells in a 289.1 um square die; worst setup slack 35.54 ns (slow) and 38.12 ns (fast), worst hold slack 0.391 ns (slow) and 0.131 ns (fast, the binding one); no DRC or antenna violation after routing (ramp_flow). The self-checking bench compares every clock's code and `ramping` with the
ramp's model (`ocova/ramp.py`) over 150,101 clocks of seeded random profiles, writes,
commits, fires and resets, among them design review R26's own case: 0 mismatches;
after reset no output bit is unknown (x_outputs = 0). Figures: the CI run at cbb9ae4.

**Level shifter** (`lshift`, one a bit): a cross-coupled pair of HV devices with a vddl input
inverter; no static path. Worst delay 1.33 ns (ss_cold, vddl 1.08 V) (row lshift_delay, at most 10 ns), worst static
current 0.31 nA (ff_hot) (row lshift_static, leakage only).

**DAC** (`rampdac`): a two-step loaded resistor string. 32 rppd coarse units (3.74 kohm each,
119.6 kohm in all) from vss to vref; a fine string of 32 rhigh units (R_f = 0.5 Mohm) switched
across coarse unit k by two one-hot end switches; the fine tap through a 5-level
transmission-gate tree, 25 kohm and 55 fF into vctrl. Code 0 is 0 V and code 1023 is 1023/1024
of vref (2.6974 V at 2.7 V). 470 devices, about 5550 um^2 (estimate, section 6). Its load on
vref is the string alone, whatever the code. Worst figures over the corners (and vdd 3.0 and
3.6 V where the rows run there) in the CI run at cbb9ae4:

| figure | worst | where | row and limit |
|---|---|---|---|
| settling of the 504 to 520 step and back to 1/2 LSB | 131.5 ns | ss_hot | dac_settle, at most 200 ns (R25) |
| output time constant, worst tap | 30.4 ns | tt | dac_tau, at most 43 ns at tt |
| DNL (monotonic) | -0.027 LSB | ss_cold | dac_dnl, at least -1 LSB |
| INL, end-point | 0.54 LSB | ss_cold | dac_inl, at most 2 LSB |
| INL at vdd 3.0 and 3.6 V | 0.73 LSB | ss_cold, 3.6 V | dac_inl (signoff sim dac_sweep --at vdd=3.0,3.6, 2026-12-24) |
| full-scale error | -0.104 % of vref | ss_cold | dac_fs, within 1 % |
| current from vdd and vref | 25.2 uA | ff_cold | dac_current, at most 40 uA |
| vout against its tap (decoding, output path) | 0.0011 LSB | ss_hot | dac_path, at most 0.05 LSB |
| DNL over 30 mismatch samples | -0.128 LSB | tt, sample 15 | dac_dnl_mm, at least -1 LSB |
| INL over 30 mismatch samples | 0.92 LSB | tt, sample 25 | dac_inl_mm, at most 2 LSB |

Monotonic by construction (every fine step shrinks and every coarse boundary step grows by
the fine string's loading); the DNL and INL are read over all 1024 codes from the fine
string's nodes on each coarse unit with the decoder and every switch in place, and vout is
held against its tap at 33 codes (dac_path). A carry into the coarse field turns one coarse
bit only (Gray code): on 511 to 512 vout dips 7.4 to 7.9 LSB and settles to 1/2 LSB in 52 to
77 ns (scratch runs of the final netlist through the level shifters, five corners; "The ramp
DAC and the level shifter").

**The whole chain** (`benches/chain.sp`: the RTL in Icarus through d_cosim with a 20 MHz clock
and the write port driven with real edges, ten level shifters, rampdac and the VGA, all
transistors, a 5 MHz tone): code 0, a ramp of 16 codes a clock to 1023, a hold there, the
return to the start code and a second fire 3.5 us later. At each corner (gain_low_db, gain_high_db, fire2_err_db; rows chain_gain_low at most -12 dB,
chain_gain_high at least +24 dB, chain_fire2 at most 1 dB, the CI run at cbb9ae4):

| corner | gain at code 0 | gain at code 1023 after the ramp | 0.2 us after the second fire, against code 0 |
|---|---|---|---|
| tt | -20.52 dB | 28.34 dB | 0.047 dB |
| ss_cold (vdd 3.0 V) | -23.03 dB | 26.08 dB | 0.011 dB |
| ss_hot (vdd 3.0 V) | -18.14 dB | 28.68 dB | 0.119 dB |
| ff_cold | -23.00 dB | 27.18 dB | 0.023 dB |
| ff_hot | -18.22 dB | 29.68 dB | 0.198 dB |

The top code reaches full gain with margin at the slow corner and the low supply (design
review R24), and 3.5 us after the return the start code's gain is back within 0.2 dB
(R23). The chain takes 8 to 11 minutes a corner in ngspice (the RTL co-simulated in Icarus).

**Gain per code.** Over the model's 1 mV law at 1 MHz (the model bench of the CI run at cbb9ae4,
`doc/code_step.py`), the codes at k vref/1024:

| corner | median step, vctrl 0.7 to 1.8 V (dB) | largest step (dB) | gain at code 0 (dB) | gain at code 1023 (dB) |
|---|---|---|---|---|
| tt | 0.080 | 0.192 at code 834 (2.199 V) | -25.7 | 28.7 |
| ss_cold | 0.091 | 0.163 at code 818 (2.157 V) | -28.3 | 26.3 |
| ss_hot | 0.066 | 0.188 at code 866 (2.283 V) | -24.0 | 29.5 |
| ff_cold | 0.093 | 0.185 at code 773 (2.038 V) | -27.6 | 27.4 |
| ff_hot | 0.068 | 0.189 at code 820 (2.162 V) | -23.5 | 30.4 |

The median step is 0.07 to 0.09 dB a code over the linear part of the law (2.6 mV against
its 24 to 36 dB/V) and the largest 0.16 to 0.19 dB, near the top of the linear span where the
push stage begins; the profile's four segments can slow the ramp there.

## 10. Two channels and power-down

**The two-channel top.** `vga2` is two channels (each `tailmirror`, `inpair`, `tia`, `cmfb`) on
one `bias` cell and one `ctrl`; ctrl's input-pair replica reads channel A's inputs, and vn and
vp drive both channels' MN and MP gates, so the two channels have the same small-signal gain.
The replica reads channel A alone, so a large input on channel A (the level term) also moves
channel B's gain, and channel B's own input does not reach ctrl. With one reference diode on
`ibias` every current is what one channel has (design review R22). Figures of the CI run at
a121e1e:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| vga2_tail_ratio: each channel's tail current over a one-channel vga's | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| vga2_gain_max: the weaker channel, 1 MHz, vctrl 3.3 V | >= 24 dB | 28.75 | 26.41 | 29.72 | 27.39 | 30.49 |
| xtalk: victim over aggressor at 5 MHz, worse of vctrl 3.3 and 0 V | <= -60 dB | -141.1 | -140.6 | -141.2 | -141.2 | -141.3 |
| ch_match_max: \|A - B\| at vctrl 3.3 V, worst of 30 samples | <= 0.5 dB | 0.139 | | | | |
| ch_match_span: \|A - B\| over vctrl 0.8 to 2.2 V, worst of 30 samples | <= 1 dB | 0.364 | | | | |
| power2: vga2 with the DAC and level shifters, worst of codes 0, 512, 1023 | <= 2.55 mW | 2.289 | | | | |

Crosstalk: xtalk is linear crosstalk with a small aggressor input; a large input on channel A
moves channel B's gain through ctrl, as above. The aggressor (channel A) at 400 mVppd out at
maximum gain and 5 MHz; the victim's input at 0.8 V through 200 ohm; the same input at
vctrl = 0 for the victim at minimum gain (one ctrl sets both channels, so "aggressor at
maximum, victim at minimum" cannot be set on one part: design review P2). vdd and vss reach
both channels through a shared 1 ohm each. Without mismatch the channels are symmetric and the
figure is the residue of ctrl's replica on channel A; the fresh review of phase 5 found -93 dB
worst in a linear (.ac) run on 13 mismatch samples at tt, its own scratch run, and a real part
adds substrate coupling, which no netlist here holds. The power budget of 2.55 mW is the
architecture's one-channel budget with the second channel's tails, loads and CMFB (325 uA) and
the DAC's 40 uA limit: 765 uA at 3.3 V. The second channel's MN and MP gates slow the law from
vctrl into vp by 30 to 36 % where the push acts (137 to 170 kHz against 197 to 268 kHz at tt,
the fresh review's .ac runs), so ctrl_bw, measured on one channel, reads high for vga2.

**Power-down.** pd = vdd: the bias cell pulls ibias to vss and vbp, vbpc to vdd (every PMOS
mirror off), cmfb holds the bleed gates at vss, ctrl cuts its control input's current and holds
vn at vss, and rampdac cuts its string from vref (vout then falls to 0 V). The ramp logic sets
pd after the return to the start code and releases it W clocks before the line period P ends
(rule 8 of the logic, section 9). The bias source's 10 uA keeps flowing into the pin (held at a
few mV) unless the system gates it too. Figures of the same run:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| pd_current (tt) and pd_current_all: vdd and vref together, pd set 40 to 50 us | <= 1 uA at tt | 0.0004 | 0.0107 | 0.0009 | 0.0065 | 0.0218 |
| wake: from pd's release until both gains are within 1 dB and every output within 20 mV of final, worst of start codes 0 and 512 | <= 2 us | 4.75 (miss) | 4.28 (miss) | no figure (miss) | 3.40 (miss) | 4.77 (miss) |
| chain_fire2 (on vga2, with 1.5 us of power-down between the lines) | <= 1 dB | 0.53 | 0.10 | 1.93 (miss) | 0.19 | 2.69 (miss) |

The outputs are within 20 mV of their level 1.1 to 1.3 us after release at every corner; the
gain is not: ctrl's reference chain restarts from 0 V (the averaging rsil's own capacitance,
then B1 and B2 slewing at about 0.7 V/us, then vp through R_P into both channels' MP gates),
and until vp is back MP conducts and the gain at the start code reads several dB high. At
ss_hot the gain at code 512 was still 0.18 dB from its final value 10 us after release, so the
bench gave no figure. A line must therefore leave about 5 us between pd's release and its fire
(W of 100 clocks at 20 MHz) until ctrl is reworked; the chain bench's W of 40 clocks is too
short at the hot corners. The design failures record four attempts and a fifth design (on a
branch, not landed: rppd law resistors, slew boosts and class-AB pull-ups in B1 and B2, 1.44 to
1.86 us at the corners in its own runs, which changes the brief's rsil loads of ctrl and
awaits its review).

## 11. What is not met

Plainly, with the figures of the CI run at a121e1e (every item is on `signoff/pending`):
- **lin_full** (stretch, at most 1 dB from +24 to -12 dB): 1.6 to 2.7 dB (ss_hot, 3.0 V worst).
  The law is dB-linear over 34.9 to 36.9 dB (lin_span, met) but its top lies above that span,
  where the push stage completes MN's drive.
- **thd_vctrl** (project stretch row, R10): -26.0 dBc at vctrl 1.5 V at 400 mVppd out (tt);
  met at 2.2 V (-76.8 dBc) and 2.9 V (-76.5 dBc). At mid gain MP works in weak inversion with
  a large swing across it: keep the signal small there.
- **wake** (project row, at most 2 us from pd's release): 3.40 to 4.77 us, no figure at
  ss_hot (section 10).
- **chain_fire2** (project row, design review R23, at most 1 dB): 1.93 dB at ss_hot and 2.69 dB
  at ff_hot on vga2 with the logic's power-down between the lines; the wake's cause (section 10).
- **ctrl_bw** (stretch, the architecture's 1 MHz budget): 0.16 to 0.39 MHz at every corner
  where the push takes over (vctrl about 2.4 V at tt; section 3).
- tailmirror, cmfb, ctrl, lshift and rampdac are not drawn: their figures are schematic, with
  no wiring capacitance of their own.
