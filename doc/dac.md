# The ramp DAC and the level shifter

The TGC ramp's two analog blocks (the architecture, "TGC ramp (phase 4)"): `lshift` takes
each code bit from the 1.2 V logic to vdd, and `rampdac` turns the ten bits into vctrl.
Both are hand-written SPICE on sg13_hv devices (spice/lshift.spice, spice/rampdac.spice),
schematics until phase 6 draws them. The benches are described in "Benches", section "The
TGC ramp's analog benches"; the failures met on the way are in "Design failures", section
"TGC ramp: level shifter and ramp DAC".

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

```
 vref ─ string of 1024 rsil units (119 ohm, 0.5 x 7.5 um) ─ vss          tap k = k/1024 vref
          │ 32 groups of 32 taps; each group's taps go to its bus gb<g> through one switch
          │ (NMOS 0.5 um in groups 0 to 19, below 1.69 V; PMOS 1 um in groups 20 to 31)
 fine:  d4..d0 ─► predecoders (2 + 3 bits) ─► 32 one-hot lines fs<f> / fb<f>, shared by all groups
 groups: d9..d5 ─► Gray bits g<k> = d<k> xor d<k+1> ─► 5-level transmission-gate tree ─► vm
 vm ─ RF 100 k (rppd) ─ vout ─ CF 0.17 pF (MIM) ‖ vctrl's gates
```

- **String.** A plain string: code 0 is vss, the top code is 1023/1024 of vref (2.6974 V).
  Its load on vref is the string alone, 122 kohm, whatever the code (22 uA at tt, 29 uA at the
  cold bcs corners where rsil is 0.73 times its typical value): the reference's source
  impedance is no INL. Unit 0.5 x 7.5 um, 0.77 % sigma (the kit's mismatch model; a hundred
  units in a scratch run): the INL over 30 samples stays below 0.4 LSB. Monotonic by
  construction.
- **Switches.** One switch a tap (1024), the least a string can have; 1504 MOS in all (tree,
  decoder and drivers 480). The fine switches are as small as the path allows: 6.4 kohm
  (NMOS 0.5 um at 1.35 V) and 22 kohm (PMOS 1 um at 1.69 V) at ss_cold, since every group bus
  moves on each fine step and draws its charge from the string. The NMOS/PMOS split at 1.69 V
  is where the HV NMOS with its gate at 3.0 V passes about 7 kohm um and the PMOS 22 kohm um.
  The tree's transmission gates grow toward the root (0.5, 1, 1, 2, 2 um of NMOS, PMOS twice).
- **Gray-coded tree.** Each tree node always has one child on, so nothing floats. With the
  group bits in Gray code, a step of one group turns one tree level only, and the half it
  turns to already sits at the mirror of the present code about their boundary, the next
  group when a ramp crosses it; a binary tree's idle half sat at the far end of the string
  (group 31 at code 504) and shared that charge with the string on every carry.
- **Delays.** Group bits pass an input inverter, a true copy, the XOR and two drivers; fine
  bits an input inverter, a true copy, a predecoder NAND and inverter, the final NAND (fb) and
  inverter (fs): both reach the switches after four to six stages.
- **Output RC.** RF is rppd (260 ohm/sq, +-10 %, 170 ppm/K): compact, little capacitance of
  its own and far steadier over the corners than rsil. The time constant on the 504 to 520 step,
  the mid-scale tap's own 30 kohm and the switches included, is 27 ns at tt and 36 ns at ss_hot
  (the architecture wants at most 43 ns at tt).
- **Load.** vout drives only gates (ctrl's vctrl input), so no DC current flows from the tap:
  the output equals the tap, checked at every corner (dac_sweep's path figure, under
  0.006 LSB).

Devices to draw in phase 6: the 1024 units in one array with dummies at both ends, RF and CF
beside the tree's root. The project's estimate (`python3 -m ocova.area --top rampdac
--drawn inpair=2051.1,tiamirror=331.5`, 2026-12-23, at 2a64cbd) is 8400 um2 for rampdac
(string 5350 um2, 2530 devices) and 41 um2 for one lshift, before wiring.

## Figures

All on the schematics. Runs: `signoff sim signoff/ocova.toml BENCH -j 3` for lshift, dac_step
and dac_sweep (five corners), `signoff sim signoff/ocova.toml dac_taps --corner tt -j 3` (30
fixed-seed mismatch samples), 2026-12-23, at cd9f5e0; the supply ends with `--at vdd=3.0` and
`--at vdd=3.6` at every corner, 2026-12-23, at 2717cd5 (the same circuits and benches, before
dac_step's waveform line and a comment in rampdac). At 2a64cbd (rampdac's cells with fixed
sizes in place of width parameters, the same devices) dac_step and dac_sweep at tt and the 30
samples of dac_taps gave the same figures to the last digit printed.

| row (figure) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | vdd 3.0 V, worst | vdd 3.6 V, worst |
|---|---|---|---|---|---|---|---|---|
| lshift_delay (lshift.t_delay_ns) | <= 10 ns | 0.87 | 1.33 | 1.29 | 0.64 | 0.83 | 1.33 (ss_cold) | 1.44 (ss_cold) |
| lshift_static (lshift.i_static_na) | <= 10 nA | 0.10 | 0.092 | 0.099 | 0.12 | 0.31 | 0.25 (ff_hot) | 0.31 (ff_hot) |
| dac_settle (dac_step.t_settle_ns) | <= 200 ns | 91.5 | 105.7 | 120.4 | 80.2 | 108.0 | 130.7 (ff_hot) | 112.0 (ss_hot) |
| dac_tau (dac_step.tau_ns) | <= 43 ns at tt | 27.1 | 32.3 | 35.7 | 24.0 | 23.0 | 28.1 (tt) | 26.8 (tt) |
| dac_dnl (dac_sweep.dnl_min_lsb) | >= -1 LSB | -6.7e-5 | -5.2e-5 | -8.3e-5 | -5.1e-5 | -8.3e-5 | -8.9e-5 (ff_hot) | -8.3e-5 (ss_hot) |
| dac_inl (dac_sweep.inl_max_lsb) | <= 2 LSB | 0.026 | 0.020 | 0.032 | 0.020 | 0.031 | 0.033 (ff_hot) | 0.032 (ss_hot) |
| dac_fs (dac_sweep.fs_err_pct) | +-1 % | -0.082 | -0.109 | -0.062 | -0.109 | -0.062 | -0.109 (ss_cold) | -0.109 (ss_cold) |
| dac_current (dac_sweep.i_total_ua) | <= 40 uA | 22.2 | 29.4 | 16.8 | 29.4 | 16.8 | 29.4 (ff_cold) | 29.4 (ff_cold) |
| dac_path (dac_sweep.path_err_lsb) | <= 0.05 LSB | 0.0008 | 0.0008 | 0.0057 | 0.0008 | 0.0011 | 0.0057 (ss_hot) | 0.0038 (ss_hot) |
| dac_dnl_mm (dac_taps.dnl_min_lsb, 30 samples) | >= -1 LSB | -0.035 worst (-0.021 best) | | | | | | |
| dac_inl_mm (dac_taps.inl_max_lsb, 30 samples) | <= 2 LSB | 0.363 worst (0.143 best, sigma 0.061) | | | | | | |

tau at the corners other than tt is printed by the same run; its row holds at tt only. The
full-scale error is the 100 ohm source's drop (22 to 29 uA, 0.06 to 0.08 % of vref) and the
string's top tap; the current is the string's (the decoder leaks 10 to 18 nA).

doc/dac_step.png (doc/plot_dac.py, from the dac_step run above) shows vout after each edge of
the 504 to 520 step at the five corners: the rising step settles like one pole; on the falling
one ff_hot undershoots by about 1 LSB (the string's own recovery) and is the slowest after
ss_hot.

![vout after the code steps 504 to 520 and back, five corners](dac_step.png)

## What the benches cost, and what they leave out

Wall time of one run (`signoff sim ... -j 3`, three runs at once, 2026-12-23, at cd9f5e0):
lshift 1 s a corner; dac_step 91 to 95 s; dac_sweep 129 to 151 s; dac_taps 12.8 s a sample
on average (19 s the longest), 2 min 14 s for the 30 samples at three at a time. Alone, one run
takes about 60 s (dac_step), 90 s (dac_sweep) and 10 s (a dac_taps sample). In all: about
26 CPU-minutes, about 3.2 minutes of wall time on 8 cores if signoff keeps them busy; the
longest single run is dac_sweep's at about 2.5 minutes. Each DAC run starts with a 20 to 27 s
operating point (dynamic gmin stepping; see "Design failures").

The DAC is about 17 500 equations to ngspice (PSP and rsil bring internal nodes), 18 to
30 ms a Newton iteration, and each code change costs about 100 timepoints in the two
nanoseconds after the edge. A walk through all 1024 codes would take one to three hours a
corner (a DC sweep fails to converge at almost every code), so no bench runs it: dac_sweep
reads the DNL and INL from the string's 1024 taps with the decoder and every switch
attached, and proves the decoding at five codes that turn every bit both ways (vout and all
32 group buses on their taps within 0.05 LSB). The fine select lines are exercised at fine
codes 21, 10, 31 and 0 only, and the groups 10, 21, 31, 15 and 16; a wrong line among the
others would go unseen by CI. The check does fail when a line is wrong: with the final NAND
gates of fine codes 10 and 11 given each other's predecoder input (a scratch edit of
spice/rampdac.spice, reverted, `signoff sim signoff/ocova.toml dac_sweep --corner tt`,
2026-12-23), code 682 came out 0.999 LSB off its tap and every group bus one tap off, and the
bench printed no figure.
