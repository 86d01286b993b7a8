# The ramp DAC and the level shifter

The TGC ramp's two analog blocks (the architecture, "TGC ramp (phase 4)"): `lshift` takes
each code bit from the 1.2 V logic to vdd, and `rampdac` turns the ten bits into vctrl.
Both are hand-written SPICE on sg13_hv devices (spice/lshift.spice, spice/rampdac.spice),
schematics until phase 6 draws them. The benches are described in "Benches", section "The
TGC ramp's analog benches"; the failures met on the way are in "Design failures", sections
"TGC ramp: level shifter and ramp DAC" (the first, 1024-unit string) and "TGC ramp: rampdac
rebuilt as a two-step string".

## lshift (a y vddl vdd vss)

- **Input inverter on vddl** (XPI 2/0.4 um, XNI 0.5/0.45 um): the complement for the second
  pull-down. The HV PMOS gives only 5.5 uA/um at VSG = 1.08 V (ss_cold), so it is four times
  the NMOS's width.
- **Cross-coupled pair:** pull-downs XNA, XNB 4/0.45 um driven at VGS = vddl; PMOS XPA, XPB
  0.5/1 um. At ss_cold the HV NMOS gives 25 to 30 uA/um at VGS 1.08 V and the HV PMOS 141 uA/um
  at VSG 3.0 V and L = 0.4 um, so the PMOS takes L = 1 um and W = 0.5 um (about 30 uA) against
  the NMOS's 110 uA: the pull-down wins by almost four (the design review's "Held" paragraph
  asked for W_N/W_P about 3.5 at equal lengths).
- **Output buffer from yt** (0.5/1 um, then 1/2 um): each edge then passes one fast pull-down
  and one slow PMOS step, so rise and fall are within 0.3 ns of each other at every corner and
  the ten bits of a code change reach rampdac together (a shifter read from yb had 0.3 against
  1.3 ns, which sent the DAC's tree through far taps on every carry). A dummy gate load on yb
  matches the buffer's on yt.
- No static path: in either state one pull-down is on and the PMOS above it is off.

## rampdac (d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vout vdd vss; d0 is the LSB)

A two-step loaded resistor string (the architecture's change to "TGC ramp (phase 4)"): 404
MOS, 65 resistors and one MIM capacitor, against 1504 MOS and 1025 resistors in the 1024-unit
string it replaces.

```
 vref = N32 ─ coarse string: 32 rppd units R = 3.74 k (3 x 43 um), 119.6 k ─ N0 = vss
   d9..d5 = g(k) = k xor k/2 (Gray code, from tgc_ramp) ─► XI/XT ─► predecode (d6 d5: NAND2 +
             NOR2; d9 d8 d7: NOR3 j = 0,1,3,2,6, NAND3 j = 7,5,4, all at L = 0.6 um)
             ─► 32 one-hot lines, each a pass-gate AND (3 devices)
   lines 0..19, s_k high: NMOS 2 um    SB_k: N_k -> FB,  ST_k: N_k+1 -> FT
   lines 20..31, sb_k low: PMOS 4 um   (N20 = 1.69 V is the crossover; no transmission gates)
 FB = F0 ─ fine string: 32 rhigh units r = 15.5 k (0.5 x 4.7 um), R_f = 0.496 M ─ FT = F32
   d4..d0 ─► XI (n_k) / XT (t_k) ─► 5-level binary transmission-gate tree (0.5/0.5 um) on F0..F31 ─► vm
 vm ─ RS 25 k (rppd) ─ vout ─ CF 55 fF (MIM) ‖ vctrl's gates (37 fF)
```

Code 32k + f is F_f while coarse unit k is selected:
V = N_k + (f/32)(N_k+1 - N_k), less the loading and the switches' drop.

- **Coarse string.** 119.6 kohm: 22.6 uA at tt, 25.2 uA at the cold corners (rppd -10 %),
  20.3 uA at the hot ones, from vref alone (the decoder leaks nanoamperes). rppd, 3 x 43 um a
  unit: 0.135 % sigma in a scratch Monte Carlo of 150 units (the kit's mismatch model; 0.24 %
  at 2 x 28.5 um, 0.49 % at 1 x 14 um), +170 ppm/K and +-10 % over the corners. rsil would need
  about 640 um2 a unit for that matching (1.2 % over a square micron, 7 ohm/sq), rhigh about
  400 um2 (5 %); rppd needs 137 um2. A coarse unit's error e moves the coarse node above it by
  32 e LSB: the INL is a random walk of 32 such steps, 32 sqrt(8) sigma_e = 90 sigma_e LSB
  at mid-scale (0.12 LSB), and the worst of 30 samples lands about 0.5 LSB above the
  deterministic INL (0.92 against 0.46 LSB at tt). It changes a boundary step only by e itself
  (about 0.001 LSB), since the fine string spans the unit it sits on: the coarse matching sets
  the INL, not the DNL.
- **Fine string, R_f = 0.5 Mohm.** The loading, eps = R/(R + R_f + 2 R_sw) = 0.0074, shrinks
  each fine step by 0.7 % and grows each boundary step by about 32 eps: monotonic by
  construction, at most 0.24 LSB of INL. The fine string carries I_f = 0.17 uA; each end switch
  drops I_f R_sw (0.3 to 0.9 mV, 0.1 to 0.35 LSB), narrowing the fine span the same way. With
  R_f = 0.25 Mohm the deterministic INL doubled (0.80 LSB at tt), with 1 Mohm the tap's own
  resistance (R_f/4 at f = 16) would set tau alone. rhigh rather than rppd: 0.55 fF a unit
  against 3 fF, so the charge the fine string takes on each coarse step is smaller (504 to 520
  settled 20 ns sooner at tt in a scratch run); its 3 % unit mismatch acts on 1 LSB steps
  (0.03 LSB sigma), and its -2300 ppm/K against rppd's +170 moves eps by 13 % over -20 to 85 C
  (0.03 LSB).
- **End switches, one type a line.** At ss_cold and vdd 3.0 V the HV NMOS (gate at vdd) has
  1.7 k at 1.35 V and 3.6 k at 1.69 V for 2 um (ss_hot 2.7 k, 5.5 k), the HV PMOS (gate at 0,
  well at vdd) 4.1 k at 1.69 V and 2.4 k at 2.0 V for 4 um (ss_hot 4.6 k, 2.9 k): the two cross
  at N20 = 1.69 V, where neither exceeds 5.5 k, so no line needs both polarities and no
  transmission gate is used. At vdd 3.6 V the PMOS well's body effect raises its resistance
  (6.4 k at 1.69 V, ss_cold), which is why the INL is worst at ss_cold, 3.6 V (0.73 LSB).
  Larger switches drop less but inject more charge into the coarse nodes on each coarse step.
- **Decoder, break-before-make.** The coarse field arrives in Gray code (g = k xor k/2, from
  tgc_ramp; "TGC ramp: the logic"), so a ramp's step turns one coarse bit and moves the
  selection to the neighbouring unit only: with binary bits and 0.3 ns of skew between the
  level shifters, 511 to 512 passed through code 0 or 1023 for a moment (the fresh design
  review of this DAC, D4). Coarse line k is selected when j = g >> 2 and i = g & 3: the j
  predecode passed by a transmission gate that i enables, with a pull device that holds it off while i is not
  selected. Every predecode gate deselects through one device and selects through a stack, so
  a line turns off fast and on slowly: in scratch runs (511 to 512, 639 to 640 across the
  NMOS/PMOS crossover, 1023 to 0) the new line crosses vdd/2 0.23 ns (ff_cold) to 0.50 ns
  (ss_hot) after the old one, 0.35 to 0.63 ns on the return. The fine string floats that long,
  held by its own capacitance. The overlap that remains (below vdd/2 both switches still pass a
  little) moved at most 0.42 fC between two coarse nodes through FB (5.0 fC on the return),
  against the 12 fC the fine string takes from the coarse string on every coarse step anyway:
  harmless. The predecode gates have L = 0.6 um so the coarse lines move after the tree's
  levels have turned: at minimum length, at ff_hot, 511 to 512 dipped 21 LSB (see "Design
  failures"); 0.8 um fixed it too but cost the chain bench 4 % more iterations.
- **Fine tree, binary.** Driven straight from the input stage (n_k from XI, t_k from XT; the
  leaves' lines carry 32 gates), the least transmission gate everywhere (about 10 k a level at
  1.35 V, ss_hot): each of the tree's 31 ON gates hangs about 2 fF on the fine string. A Gray
  tree (one level a step) would need XOR drivers, 32 more MOS and two more logic stages, which
  cost time points in the chain bench; all leaves lie within one coarse unit (84 mV), so an
  idle branch holds at most 31 LSB against the new tap.
- **Output RC.** The RC's resistor is the tap's own (R_f f(32 - f)/1024, 124 k at f = 16, plus
  up to 30 k of coarse string) with the tree; CF 55 fF with vctrl's gates (37 fF at 1.35 V).
  RS (25 k, rppd) only keeps the tree's gate-edge spikes (up to 50 LSB at vm for a fraction of a
  nanosecond) off vctrl: RS times the output capacitance is 2.3 ns. tau on the worst tap (504
  to 528) is 30.4 ns at tt, 35.9 ns at ss_hot; the architecture allows 43 ns at tt.
- **Glitches** (scratch runs of the final netlist through the level shifters, five corners).
  511 to 512: the tree turns from F31 to F0 before the fine string moves up a unit,
  and the fine string's charge (about 12 fC) comes from the coarse nodes, which dip and recover
  through the string: vout dips 7.0 to 7.3 LSB, -194 to -281 LSB ns, and settles to 1/2 LSB of
  the new code in 51 to 79 ns. 504 to 520 first goes 3.8 to 4.1 LSB the wrong way, then settles
  as in the table below. The return 1023 to 0 (the fine string moves from unit 31 to unit 0,
  vout falls 2.7 V) settles to 1/2 LSB in 18 to 31 ns: the tap is F0 = vss through SB_0, and
  the chain bench's second fire, 3.5 us later, sees the start code's gain within 0.04 dB (tt).
- **Load on vref.** 31 R + R ‖ (R_f + 2 R_sw) moves with the code only through the end
  switches' resistance: measured, the current from vref spreads by 13 to 23 ppm (0.3 to 0.5 nA)
  over the codes (dac_sweep's log, five corners); the first-order (R/R_f)^2 dR_sw gives about
  4 ppm, the rest was not traced. The drop in vref's 100 ohm stays 2.0 to 2.5 mV.

### Error budget (LSB = 2.7 V/1024 = 2.64 mV, end-point line)

| source | DNL | INL | how it is held |
|---|---|---|---|
| loading of unit k by the fine string (eps = 0.0074) | -0.007 a fine step, +0.24 at a boundary | 0.24 | R_f/R = 133 |
| end switches' drop, I_f R_sw | about -0.01 a fine step, +0.2 to +0.8 at a boundary | 0.1 to 0.35 | 2 um NMOS, 4 um PMOS, crossover at 1.69 V |
| both, simulated (dac_sweep, 15 corner and supply points) | -0.020 to -0.037 | 0.38 to 0.73 | |
| coarse unit mismatch (0.135 % sigma) | about e (0.001) | 30-sample worst 0.92 with the above | rppd 3 x 43 um |
| fine unit mismatch (about 3 % sigma) | 30-sample worst -0.13 with the above | below 0.1 | rhigh 0.5 x 4.7 um |
| full scale: vref's 100 ohm and the top code | | | -0.08 to -0.11 % of vref |

The simulated DNL stays within -0.04 LSB at every corner and supply and -0.13 LSB over 30
samples, the INL within 0.73 LSB and 0.92 LSB: both far from their limits (-1, 2).

Devices to draw in phase 6: the 32 coarse units in one array with dummies at both ends and the
fine string beside it, the end switches along the array, RS and CF beside the tree's root. The
project's estimate (`python3 -m ocova.area --top rampdac --drawn inpair=2051.1,tiamirror=331.5`,
2026-12-24, at 659934c) is 5521 um2 for rampdac (resistors 4511 um2, of which the coarse string
4376 um2; 470 devices), against 8400 um2 for the 1024-unit string; one lshift stays 41 um2.

## Figures

All on the schematics, `signoff sim signoff/ocova.toml BENCH -j 3` for lshift, dac_step and
dac_sweep (five corners), with `--at vdd=3.0` and `--at vdd=3.6` (five corners each), and
`signoff sim signoff/ocova.toml dac_taps --samples 30 -j 3` (tt, 30 fixed-seed mismatch
samples), 2026-12-24, at 659934c on branch dac2, with binary coarse bits: the decoder for the
Gray-coded field (one line's predecoder inputs permuted, two predecoders' types swapped) came
after it, and the five corners of that design are in the CI run that the datasheet names
(section 9), the supply ends in `signoff sim` runs of main on 2026-12-24. The worst of vdd
3.0 and 3.6 V is over the five corners.

| row (figure) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | vdd 3.0 V, worst | vdd 3.6 V, worst |
|---|---|---|---|---|---|---|---|---|
| lshift_delay (lshift.t_delay_ns) | <= 10 ns | 0.87 | 1.33 | 1.29 | 0.64 | 0.83 | 1.33 (ss_cold) | 1.44 (ss_cold) |
| lshift_static (lshift.i_static_na) | <= 10 nA | 0.10 | 0.092 | 0.099 | 0.12 | 0.31 | 0.25 (ff_hot) | 0.31 (ff_hot) |
| dac_settle (dac_step.t_settle_ns) | <= 200 ns | 110.4 | 101.7 | 132.1 | 91.3 | 117.7 | 132.1 (ss_hot) | 121.3 (ss_hot) |
| dac_tau (dac_step.tau_ns) | <= 43 ns at tt | 30.4 | 27.6 | 35.9 | 25.0 | 32.2 | 31.2 (tt) | 29.7 (tt) |
| dac_dnl (dac_sweep.dnl_min_lsb) | >= -1 LSB | -0.024 | -0.027 | -0.024 | -0.026 | -0.023 | -0.027 (ss_cold) | -0.037 (ss_cold) |
| dac_inl (dac_sweep.inl_max_lsb) | <= 2 LSB | 0.46 | 0.54 | 0.47 | 0.50 | 0.44 | 0.54 (ss_cold) | 0.73 (ss_cold) |
| dac_fs (dac_sweep.fs_err_pct) | +-1 % | -0.092 | -0.104 | -0.085 | -0.101 | -0.083 | -0.104 (ss_cold) | -0.105 (ss_cold) |
| dac_current (dac_sweep.i_total_ua) | <= 40 uA | 22.6 | 25.2 | 20.3 | 25.2 | 20.3 | 25.2 (ss_cold) | 25.2 (ss_cold) |
| dac_path (dac_sweep.path_err_lsb) | <= 0.05 LSB | 0.0008 | 0.0008 | 0.0011 | 0.0008 | 0.0008 | 0.0011 (ss_hot) | 0.0008 (all) |
| dac_dnl_mm (dac_taps.dnl_min_lsb, 30 samples) | >= -1 LSB | -0.128 worst (-0.069 best) | | | | | | |
| dac_inl_mm (dac_taps.inl_max_lsb, 30 samples) | <= 2 LSB | 0.918 worst (0.396 best) | | | | | | |

tau at the corners other than tt is printed by the same run (the worst-tap step; the 504 to
520 step gives 22.2 to 31.8 ns); its row holds at tt only. The full-scale error is the 100 ohm
source's drop and the top code's loading; the current is the coarse string's.

doc/dac_step.png (doc/plot_dac.py, from the dac_step run above) shows vout after each edge at
the five corners: both edges of 504 to 520 first go about 4 LSB the wrong way (the coarse
string gives the fine string its charge) and then settle like one pole; 504 to 528 lands on the
worst tap.

![vout after the code steps 504 to 520, back, and 504 to 528, five corners](dac_step.png)

The chain bench (`signoff sim signoff/ocova.toml chain --corner tt`, then `--corner ss_cold`,
one ngspice thread, 2026-12-24, at 659934c), on a machine shared with other runs (load average
4 to 9 on 8 cores):

| corner | wall | CPU | gain_low_db | gain_high_db | fire2_err_db |
|---|---|---|---|---|---|
| tt, first run (load about 9) | 9 min 5 s | 8 min 14 s | -20.51 | 28.35 | 0.040 |
| tt, second run (load 4 to 9) | 8 min 4 s | 8 min 0 s | -20.51 | 28.35 | 0.040 |
| ss_cold | 8 min 10 s | 7 min 36 s | -23.02 | 26.09 | 0.0035 |

The goal of at most 8 CPU-minutes a corner is met at ss_cold and only just at tt (8 min 0 s
to 8 min 14 s, depending on the machine's load); the 1024-unit string took about 50 min. The
other three corners were not run for this change. Where the time goes (scratch copies of the
deck cut at 6 us, this DAC with minimum-length predecoders at ss_cold, an ideal behavioural DAC
at tt): the DAC adds about 3.9 ms to each Newton iteration (2.9 ms of device evaluation, 404 MOS
at about 7 us each, and 0.7 ms of factorisation) to the rest's 1.5 ms, and about 35 % more
iterations; in a DAC-only deck most of the extra time points come from the predecoders, whose
inputs arrive one inverter apart (n_k, then t_k), so that they glitch on coarse steps.

## What the benches cost, and what they leave out

Wall time at -j 3 (2026-12-24, at 659934c): lshift 2 s for five corners; dac_step about 20 s
for five corners; dac_sweep 2 to 3 min for five corners (about 65 s a corner); dac_taps about
11 s a sample, 1 min 58 s for the 30 samples at three at a time. The DAC with the ten shifters is about 3.6 ms a Newton
iteration, against 21 ms for the 1024-unit string (the same DAC-only deck of seven code steps).

dac_sweep reads every code from the fine string's nodes, not through the tree: vout is checked
against the node of its code in 33 holds, which turn every coarse line and every tree path once,
so a wrong tree path shows as a path error and a wrong coarse line as a fine string off its
unit. Both checks fail when they should (scratch edits of spice/rampdac.spice, reverted,
`signoff sim signoff/ocova.toml dac_sweep --corner tt`, 2026-12-24): with coarse line 5 enabled
by predecode line i = 2 instead of 1, the fine string sat 66 LSB from its coarse node at code
165 and the bench printed no figure; with leaves 9 and 10 swapped, vout was 0.99 LSB from its
tap at codes 297 and 330 and dac_path failed at 0.988 LSB. The decoding of fine codes other
than 33k mod 32 on a given coarse unit is not exercised with vout (every tree path is, on some
unit), and the glitch figures above come from scratch runs, not from a bench.
