# Design failures

Each failure met while designing OCOVA: what failed, the cause, the fix. Newest last.
Figures come from the design runs of 2026-12-23 (scratch ngspice decks at the named corner,
not kept in the repository) unless an entry names a `signoff sim` or `signoff run`.

## MP with its n-well at vdd could not degenerate the pair
- **Failed:** MP (sg13_hv_pmos, W/L = 40, n-well at vdd as the architecture first drew it)
  gave 8 uS between sa and sb at vp = 0.3 V and 0.3 mS at vp = 0 (tt, source and drain at
  1.47 V); the row needs G_deg >= 3.3 mS at maximum gain.
- **Cause:** body effect: with the well at vdd, VSB = 1.8 V raised |Vtp| to about 1.2 V, so
  vp = 0.3 V left MP at its threshold.
- **Fix:** MP is two series halves whose drains meet in the middle, each in its own n-well
  tied to its outer source (sa or sb), so VSB = 0. With W/L = 240 per half the pair gives
  3.1 mS at vp = 0.3 V (tt) and 2.8 mS at ss -20 C.

## The HV PMOS input pair cannot reach gm1 = 1.6 mS at a sane size
- **Failed:** the plan's gm1 >= 1.6 mS at 90 uA (gm/ID ~ 18) needed W = 640 um at L = 0.5 um
  (0.7 pF of gate, 27 C); at W = 320 um gm1 is 1.33 mS (gm/ID 14.8).
- **Cause:** the sg13_hv_pmos reaches gm/ID ~ 25 only deep in weak inversion at 27 C; at
  90 uA a device of usable size sits in moderate inversion.
- **Fix:** W = 320 um, L = 0.5 um (gm1 = 1.34 mS at tt, 1.15 mS at ss_hot). The maximum
  gain still closes: 28.5 dB at tt and 26.4 dB at ss_cold, with MN/MP driven to full
  gate drive by ideal sources in a scratch run before ctrl existed (that run is not a
  sign-off figure).

## The CMFB's y-side input devices left saturation at ss_hot
- **Failed:** at ss, 3.0 V, 85 C the DDA device XMA sat at VSD = 0.13 V against its 0.17 V
  saturation voltage; the CMFB loop gain fell from 300 to 27.
- **Cause:** the degenerated bleeds need vcmfb = 1.33 V there, while the DDA inputs
  (W = 4 um, L = 1 um, VSG = 0.76 V at 1.2 uA) put their sources at only 1.47 V.
- **Fix (first):** DDA inputs W = 2 um, L = 2 um (VSG ~ 0.95 V): the sources rose to
  1.66 V; loop gain 200 at ss_hot.
- **Failed again at ff_hot** (op bench, `signoff sim ... op --corner ff_hot`): XMA and XMB
  53 mV into triode, output common mode 15.8 mV from vcmref (the design review's bound is
  10 mV). Cause: fast, hot PMOS have a small VSG, so the DDA sources sat too low for
  vcmfb = 1.23 V.
- **Fix:** DDA inputs W = 1 um, L = 3 um (VSG ~ 1.1 V) and bleeds W/L = 15 (vcmfb 80 mV
  lower): worst margin 154 mV and common-mode error 6.7 mV, both at ff_hot.

## Bench faults met while writing the benches
- Probe sources defined without an `ac` value ignored `alter ...[acmag]`, so the first
  loop runs injected nothing: every probe and the supply source now carry `ac 0`.
- ngspice's `if` cannot compare words (`if $cfg = a` is always false): the loop cases are
  numbered.
- A running minimum that starts at a large number printed that number when every measure
  failed: each bench now counts its measured points and prints no figure unless all are in.

## ctrl: the gain law (from the ctrl block's design runs, scratch benches with Z_T = 24 kohm)
- **Sprint referenced through two resistors to the replica sources:** the average of vs fell
  11.2 mV at +-100 mV per gate: the 2 x 14 kohm path (and a joined limiter) between the two
  replica sources rectified, as in the second review's case 1. Fix: one resistor to the
  midpoint, separate limiters per side.
- **Law compressed early at the cold corners, top fell short:** cold spans ended near +12 dB
  and the maximum gain was 24 to 26.9 dB. Cause: a fixed-slope control gives steep weak-
  inversion and flat strong-inversion steps, and a vs-referenced sprint starts late at
  ss_cold. Fix: steeper law (0.10 V/V), replica start 3 dB lower, a push stage referenced
  to vdd, and MN driven from a copy that follows MP's conductance.
- **Replica vs about 30 mV low:** the replica drains sat at vss (larger VSD and DIBL than
  M1). Fix: an NMOS diode holds them at 0.83 V, near x.
- **Replica vs lifted by 11 to 59 mV:** marker and sprint currents flowed into vs through the
  averaging resistors. Fix: a balanced marker chain and an NMOS copy that takes the sprint
  current back out of the midpoint.
- **Mirror ratios off by up to 30 % with sub-micron sinks:** narrow-width effects. Fix: one
  finger width per mirror, ratios by finger count, small currents set by L.
- **ctrl supply current reached 52.5 uA at ff_cold** (budget 40 uA): the MN sense path and
  law mirrors ran uncapped. Fix: a cap on the MN drive copy, an NMOS ratio in the law sink,
  70 kohm on the sprint stage (worst now 32.9 uA).
- **MN came in as a jump mid-law when driven from the sprint current:** a current-mode
  replica with a W ratio of 20 took G_N from 10 nA to 1 uA of drive within one step. Fix:
  MN's drive comes from a sensor of MP's conductance, so MN enters at a set gain level.

## Operating point fell back to a transient one at ss_cold, vctrl = 0
- **Failed:** gain and loop benches at ss_cold: gmin and source stepping failed and ngspice
  took a transient operating point (signoff's note "converged only by ngspice's transient
  fallback").
- **Cause:** ctrl's weak-inversion nodes carry nanoamperes with vctrl = 0 at -20 C; the
  Newton iteration from the initial guess does not settle.
- **Fix:** `rshunt = 1e12` in the simulation options (1 Tohm from every node to ground,
  3 pA at 3 V): the ctrl operating point converges directly; vp moves by 20 uV.
## ctrl rework for mismatch and supply (design review R12, R13)
Figures from scratch runs of ctrl alone (ctrl_dc's fixture, xa = xb = 0.85 V) and of the
whole VGA's gain deck at 0.1 V steps, 2026-12-23, unless an entry names a signoff run.
- **Replica nodes moved with the law even without mismatch:** in the first cut at tt the
  replica midpoint vsm fell 117 mV and the start of vp, pr, 186 mV between vctrl 0 and
  3.3 V (signoff sim ctrl_dc --corner tt). Cause: the law, sprint, marker and MN-drive
  currents all flowed into vsm, sra, srb and pr. Fix: vsm and pr drive gates only; two
  buffers, B1 (vsb = vsm) and B2 (prb = pr), carry every current of the law. With them vsm
  and pr move by less than 1 mV over the sweep.
- **A one-stage OTA is no low-impedance stage:** a five-transistor OTA in unity gain has an
  output resistance of about 1/gm, 17 kohm at a 4 uA tail, so 2.7 uA of law current would
  have moved prb by about 45 mV (14 dB of gain). Fix: two-stage buffers (OTA and a common-
  source output with a Miller capacitor).
- **No DC operating point with an NMOS-input start buffer:** with B2 as an NMOS-input OTA
  driving a PMOS output stage, ngspice's Newton, gmin and source stepping all failed at
  ss_cold and ff_cold, vctrl = 0, and its transient fallback left a false state (prb 0.15 V
  below pr, B2's output stage off). Either buffer alone converged. Fix: B2 takes B1's form
  (PMOS-input OTA, NMOS common-source output, a cascoded PMOS source as its ceiling); all
  five corners then converge directly.
- **The first vs-referenced push snapped:** a push referenced to vs through a PMOS diode
  turned on too late at ss_cold (never within 3.3 V) and, with MP copies sensing vp as MN's
  drive, regenerated at tt (vn from 0.05 to 2.3 V and vsb collapsing from 1.47 to 1.17 V
  within 0.1 V of vctrl; the MP copies drew unlimited current from vsb). Fix: the MP-copy
  sensor is removed; the push is a copy of the sprint's vctrl-driven current above a set
  threshold, referenced to vs + Vtn and not to vdd.
- **Sprint onset did not follow MP's strong-inversion entry:** with the sprint referenced
  to vs + Vtn, the law compressed from +8 dB at the cold corners (sprint late, slope 13 dB/V
  against 22) and steepened at the hot ones (sprint early, 26 dB/V against 17). Fix: the
  sprint is a degenerated PMOS pair comparing vp itself with the pt marker (vs - |Vtp|),
  sinking half its excess current at vp: a loop gain of about 0.6 set mostly by the ratio
  R_P / R_D of two rsil, so it adds slope exactly where MP leaves weak inversion at every
  corner and never regenerates.
- **A current-mode sprint from I1 could not fit every corner:** knees as fixed fractions of
  the law current I1 put the push below MP's strong-inversion entry at ss_cold (entry at
  I1 = 5.2 uA, push needed by 4.5 uA to act at ss_hot). Not kept.
- **ctrl's current reached 44.8 uA at ff_cold** (budget 40 uA). Fix: the vs replica at 1/40 of
  M1 (2.4 uA a side), R_S1 500 kohm and R_P 210 kohm (the same 0.12 V/V slope at 30 % less
  law current), B2's ceiling 3.6 uA: 36 uA at ff_cold.
- **Push onset too steep at ss_hot** (signoff sim of every bench at the five corners on the
  extracted core, 2026-12-23): the project's law_slope row read 2.11 (limit 2): the first
  point of the push, 1.63 dB in 50 mV at vctrl 2.9 V, still lay inside the linear run.
  Cause: the push's 3x sink at vp, amplified by the sprint pair once vp passes pt. Fix: 2x;
  ss_hot 1.69 and the maximum gain at ss_cold 26.0 dB (scratch gain deck, 50 mV steps);
  then 1x after the crossings run below.

## Crossings outside the locked corners (issue "corners and mismatch", item 4)
Run once by hand, not in CI: `signoff sim build/crossings.toml ...` with a configuration
written under build/ (not committed) holding five crossings of the specification's ranges:
ss, -20 C, 3.6 V, rsil bcs; ff, 85 C, 3.0 V, rsil wcs; ss, 85 C, 3.0 V, rsil bcs; ff, -20 C,
3.6 V, rsil wcs; ss, -20 C, 3.0 V, rsil wcs; inpair and tiamirror extracted, 2026-12-23.
Benches: gain, ctrl_dc, ctrl_loop, op, ac, startup, loop (each block's shortest bench: ctrl's
DC sweep and loops, the CMFB's operating point, the TIA and CMFB loops, the whole VGA's gain,
bandwidth and start-up).
- **Failed:** law_slope 2.50 at ss, 85 C, 3.0 V, rsil bcs (the project's R1 row, limit 2): the
  push's first 50 mV step, 1.9 dB, still fell inside the linear run. Cause: with low rsil at
  85 C the push current rises fastest. A longer push degeneration (140 kohm) mended it there
  but moved the same fault to ss_hot (2.25). Fix: the push sinks 1x at vp: 1.68 at that
  crossing (rerun of gain and ctrl_loop), 1.26 at ss_hot (scratch deck).
- Everything else held at every crossing (first run, before that fix): gain_max 26.7 to
  30.2 dB, gain_min -23.6 dB worst, lin_span 32.4 dB worst (ff, 85 C, 3.0 V), bw 12.9 MHz
  worst, pm_tia 100 deg and pm_cmfb 82.6 deg worst, B1 58.1 and B2 79.1 deg worst, DDA
  margin 159 mV worst, output common mode within 6.6 mV of vcmref, start-up 0.33 us worst,
  ctrl current 35.7 uA worst. After the fix: gain_max 26.6 dB worst (ss, 85 C, bcs).
The crossings are not rows: the locked corners pair each rsil corner with the MOS corner
the specification's owner chose; this run is the record that the design holds between them.

## Drawn core

From the drawn core's runs of 2026-12-23 (`signoff run signoff/core.toml --only drc,lvs`
and `signoff extract signoff/core.toml`, KLayout deck on one thread).

### LVS refused both schematics
- **Failed:** lvs, "the schematic holds ideal elements": CWSA, CWSB, CWXA, CWXB in inpair,
  CWYA, CWYB in tiamirror.
- **Cause:** the wiring-load estimates that stood in for the layout until it was drawn.
- **Fix:** removed; the extracted capacitance takes their place.

### MN's gate pads under the Metal1 area
- **Failed:** M1.d (minimum Metal1 area 0.09 um2), 8 places on MN's gate contacts.
- **Cause:** a pad of 0.29 x 0.31 um (0.0899 um2) that no wire joins, only Via1.
- **Fix:** pads 0.29 x 0.34 um.

### Latch-up: M1's fingers too long for one n-tap
- **Failed:** LU.a (P+Activ in NWell at most 20 um from an n-tap), at the channel end of
  all four quarters of M1.
- **Cause:** fingers of 20 um with the n-tap only at the source end: the far end of the
  Activ lay 20.6 um from it.
- **Fix:** n-tap strips along both sides of each quarter, tied to its source bar. The well
  grew 0.72 um each side, so the column gap went from 3.2 to 4.6 um to keep the two wells
  1.8 um apart (NW.b1).

### Metal1 notch at the source bar
- **Failed:** M1.b, 0.05 um between the end of a quarter's source bar and the Metal1 of its
  new side n-tap.
- **Cause:** the bar stopped at the Activ edge; the side tap's Metal1 began 0.05 um beyond.
- **Fix:** the bar runs over the side tap.

### The channel loaded a and b unequally
- **Failed:** not a check, a symmetry: the first extraction gave inp-xa 9.37 fF against
  inn-xb 7.67 fF, and sa-xa 18.7 fF against sb-xb 16.6 fF.
- **Cause:** the quarters' tracks between the rows were each as long as their vias needed;
  the b tracks (inn, xb) came out shorter and sb had none.
- **Fix:** each pair of tracks (sa/sb, xa/xb, inp/inn) runs the same length: 9.35 against
  9.39 fF and 18.73 against 18.77 fF.

## The model's off-state floor taken with MP's gate at vdd (model bench, tt, 2026-12-23)
- **What failed:** the first model read 1.15 dB high at vctrl = 0 at 1 MHz and 4.9 dB high at
  5 MHz, with 15° of phase error (`signoff sim signoff/ocova.toml model --corner tt`).
- **Cause:** r_tail and C_s came from inpair's .ac with MN's gate at 0 and MP's at vdd. MP's
  well is tied to its source (sa or sb), so its gate-to-well capacitance is part of C_s, and
  it depends on vp: with the gate at vdd the well under it is in accumulation; at vp ≈ 1.08 V,
  where ctrl holds it at vctrl = 0, it is in depletion, and C_s is 120 fF lower. The drain
  currents of inpair at ctrl's vctrl = 0 levels equalled the whole VGA's to four digits; only
  the model's off state was taken at the wrong levels.
- **Fix:** the off state is taken at ctrl's own vctrl = 0 levels (vn0, vp0 from the ctrl run),
  and each sweep holds the other gate there. Model against transistors is now 0.047 to
  0.067 dB at 1 MHz and 0.060 to 0.073 dB at 5 MHz over the five corners
  (`signoff sim signoff/ocova.toml model`, all corners, 2026-12-23).

## TGC replay: transistors above the model on the ramp (tgc bench, every corner, 2026-12-23)
- **What failed:** the project's row tgc_agree (three echoes after 50 us, transistors against
  the model, at most 0.5 dB) reads 0.51 to 1.53 dB, the transistors always above the model
  (`signoff sim signoff/ocova.toml tgc`, each corner).
- **Cause:** two parts, from scratch runs of the same stretch. ctrl's vp leads its DC law on
  the ramp by about 1 mV (+0.2 dB at any level: the control path's bandwidth, see the stretch
  row ctrl_bw); the rest is the gain growing with signal level at mid gain, where MP works in
  weak inversion (design review R10): +0.23 dB at 20 mVppd out, +0.73 dB at 100 mVppd, +2.2 dB
  at 200 mVppd at tt. The model is small-signal. Near the surface the first echoes need about
  0.9 Vppd at the input for 100 mVppd out, which the pair cannot take linearly at low gain.
- **Fix:** none in this issue. The row stays binding and on the pending list with its figures;
  it is the same architectural limit as the mid-gain THD (stretch row thd_vctrl).

## Ramp logic: hold repair stopped at the clock tree (first flow run, 2026-12-23)
- **What failed:** the first run of `flow/run.sh` stopped in CTS with RSZ-0060 (maximum
  buffer count reached) after inserting 272 hold buffers: 294 endpoints missed hold, the
  worst by 0.126 ns against the 0.1 ns HOLD_SLACK_MARGIN, nearly every flip-flop whose D
  comes back through a mux from its own Q (the banks' load-enable loops).
- **Cause:** the SDC's 0.25 ns clock uncertainty applied to hold as well as setup, so every
  short register-to-register path needed 0.25 ns of extra delay.
- **Fix:** uncertainty 0.25 ns for setup and 0.05 ns for hold (hold compares one edge with
  itself). The flow then closed with 158 repair buffers and 0.126 ns of hold slack at the
  fast corner (doc/ramp.md).

## Ramp logic: the report step's slack per corner (second flow run, 2026-12-23)
- **What failed:** the flow's final report step stopped in flow/report_corners.tcl: invalid
  command name "sta::find_corner".
- **Cause:** this OpenROAD (26Q2) names OpenSTA's corners scenes; `report_worst_slack`
  takes no -corner either.
- **Fix:** `sta::find_scene` and `sta::worst_slack_scene`; ocova/ramp_flow.py holds the worse
  corner against the flow's own worst slack, so a wrong reading cannot pass unseen.

## Ramp logic: the Icarus bench's stimulus reader (ramp_tb, 2026-12-23)
- **What failed:** the first ramp_tb run stopped at clock 0, calling a good line garbled;
  then a stimulus file with a bad hex digit (01g0) ran without complaint.
- **Cause:** Icarus 13's `$isunknown` gives 1 on known bits; `$sscanf` with %h stops quietly
  at the first bad digit and still counts the field.
- **Fix:** the bench formats the values it read back with `$sformatf` and requires the line
  to read back exactly (tests/test_ramp.py runs the garbled and cut files through it).

## Ramp logic: the random stimulus left the hold register's top bits untried (2026-12-23)
- **What failed:** a mutant of the RTL that kept only 12 bits of the hold gave 0 mismatches
  in ramp_tb (a scratch run on a patched copy under build/).
- **Cause:** every hold longer than 4095 clocks was cut short by a fire, so no line ran a
  long hold to its end.
- **Fix:** the stimulus runs one line with a hold of 65520 or more clocks to its return, and
  the bench drives 150,101 clocks (more than the 50,000 of the row, so the random scenes
  still cover every kind of event the bench requires). A mutant keeping 15 bits of the hold
  then gave 32768 mismatches, one that ends the hold when the counter's top bit is set
  65668 (scratch runs, 2026-12-23).

## ctrl: full gain by vctrl 2.6 V (design review R21; scratch runs of the gain law, 2026-12-23)
Scratch decks: the gain bench's law on a 0.1 V grid (0.05 V from 1.8 to 2.75 V) on signoff's
own corner headers and netlists, ctrl replaced by each trial; not kept in the repository.
- **What failed first:** R_P 273 k with the push's resistor returned into prb (its input
  device still 8 um long): 21.1 dB at vctrl 2.6 V at ss_hot, 3.0 V, and ctrl drew 43.5 uA at
  ff_cold, 3.6 V (budget 40).
- **Cause:** the long input device still put the push's onset at 2.45 V at ss_hot; the push
  current I2, referenced 0.45 V lower, grew by some 5 uA at vctrl 3.3 V, twice over (diode and
  copy), while the sinks it feeds are capped at 2 and 1.3 uA.
- **Second try:** input device 1 um by 4 um, I2 capped at three bias units: 26.1 dB at
  2.6 V worst, but 41.5 uA at ff_cold and a push of some 100 dB/V. Cause: three units cap I2
  at 3.8 uA, more than the sinks use; the wide device's large K made the onset a step.
- **Third try (committed, then reviewed):** input device 0.5 um by 4 um with 98 k of source
  resistance, I2 held to two units: 26.1 dB at 2.6 V worst (ss_cold, 3.0 V), 38.96 uA at
  ff_cold. The fresh review of the change (design review table, T1) showed the push still a
  near-step: 91 to 113 dB/V on the gain bench's grid, 0.31 to 0.42 dB a DAC code, a slope
  ratio of 2.60 at 5 MHz at tt; the vp push, the sprint and vn's entry all started within
  some 20 mV of vctrl, and R_P = 273 k had raised the sprint's loop gain to about 0.8.
- **Fix:** a steeper law so the push has less to do, and a gentler push started earlier:
  R_P 350 k with R_D 264 k (sprint loop gain back to 0.6), the push's source resistance
  196 k and its threshold 0.22 uA; B2's keep-alive 3 uA (T2). Scratch runs of the same
  harness at the five corners: 0.12 to 0.16 dB a code on the 50 mV grid, 5 MHz slope ratio
  1.09 to 1.38, gain at 2.6 V at least 26.2 dB, ctrl at most 38.0 uA.

## TGC ramp: level shifter and ramp DAC (phase 4)
Scratch decks of 2026-12-23 at the named corner unless an entry names a `signoff sim` run.

### A 1024-code sweep of the DAC does not fit in CI
- **Failed:** a DC sweep over all 1024 codes through the level shifters (the brief's first
  plan for dac_sweep) ran for 25 minutes at tt without finishing; 16 codes of it took 776 s and
  37 427 Newton iterations (DAC alone, ideal inputs). A transient walk costs 3.5 to 10 s a code
  (100 timepoints in the 2 ns after each edge): about 1 to 3 hours for 1024 codes.
- **Cause:** the DAC is about 17 500 equations (six internal nodes per PSP device, five per
  rsil), 18 to 30 ms a Newton iteration. In DC, each code that flips the decoder's gates makes
  Newton (no voltage limiting in the OSDI PSP) throw the switch gates far off, the string
  nodes follow, and ngspice falls back to gmin or source stepping at nearly every point.
- **Fix:** dac_sweep walks five codes (341, 682, 1023, 511, 512) through the shifters, which
  turn every bit both ways and end on the mid-scale carry, and reads the 1024 taps of the string
  with every switch and the decoder attached; at each code vout and all 32 group buses must sit
  on their taps within 0.05 LSB (the decoding check, row dac_path). DNL and INL come from the
  taps, the full scale from vout at 1023. The mismatch run reads the taps alone (dac_taps).

### Skewed level shifter edges sent the tree through group 31 on the 504 to 520 step
- **Failed:** first cut, dac_step at tt: vout settled in 302 ns (limit 200); the mux output
  went to 2.0 V (+127 LSB) for about 1 ns and the string's midpoint rose 24 LSB.
- **Cause:** the shifter took its output from yb: a rising input pulls yb down at once
  (0.3 ns) but a falling one waits for the weak PMOS to pull yb up after the vddl inverter
  (1.3 ns at tt, 2.0 ns at ss_cold). d9 rose a nanosecond before d8 to d4 fell, so the code
  passed near 1016.
- **Fix:** the output buffer hangs on yt, so each edge passes one fast pull-down and one slow
  step: 0.87 and 0.73 ns at tt, 1.01 and 1.33 ns at ss_cold.

### The binary tree's idle half dumped far taps' charge into the string
- **Failed:** with even edges, the 504 to 520 step still settled in about 150 ns at tt with
  vout 4.5 LSB over and the string bulging by tens of LSB, recovering in 20 ns (tt) to 60 ns
  (ss_hot).
- **Cause:** in a binary tree the half not selected follows the same low bits: at code 504
  (group 15) the upper half's nodes sat at group 31 (2.68 V). When d9 turned the root to that
  half, its nodes (about 60 fC at 1.3 V) shared their charge with group 16's bus and vout.
- **Fix:** the tree runs on Gray bits (g = d xor the next bit up; the leaf at Gray position p
  is group gray^-1(p)): one level turns per group step, and the half it turns to already sits
  at the mirror of the present code about their boundary, the next group when a ramp crosses
  it. With smaller tap and tree switches and a 0.17 pF rather than 0.5 pF output capacitor
  (rppd 100 kohm rather than rsil), dac_step settles in 92 ns at tt and 120 ns at ss_hot.

### Two delay inverters put the tree on the inverted group bits
- **Failed:** dac_step's operating point at code 504 gave vout = 1.412 V (tap 536).
- **Cause:** two inverters added before the tree drivers to align them with the fine select
  lines made four inversions from d<k> to the line named d<k>b.
- **Fix:** one delay stage (later replaced by the XOR of the Gray tree); the benches stop on
  it, since dac_step wants a 16 LSB step and dac_sweep every tap on its code.

### The operating point: source stepping failed with the shifters in place
- **Failed:** with `option gminsteps=0` (source stepping, 190 iterations for the DAC alone)
  dac_step's operating point failed at tt ("source stepping failed", then "Transient op
  failed, timestep too small"); with the default dynamic gmin stepping it takes 800 to 1000
  iterations (20 to 27 s) and is right at every corner.
- **Cause:** not found; the whole chain with ten latches does not converge from source
  stepping's first steps at tt (it did at ss_hot).
- **Fix:** dac_step and dac_sweep keep ngspice's default; dac_taps (no shifters, no latches,
  inputs at fixed levels) uses source stepping, 195 iterations.

### Half-scale steps had not settled to 0.05 LSB in 450 ns at ss_hot
- **Failed:** dac_sweep at ss_hot with 450 ns holds (`signoff sim signoff/ocova.toml
  dac_sweep -j 3`, 2026-12-23, at a4c9c77): vout 0.091 LSB from its tap at code 511, 0.064 at
  682, so no figure.
- **Cause:** the string itself recovers from a half-scale step (vout's capacitor charged
  through it) with about 55 to 63 ns at ss_hot, slower than the output RC (36 ns).
- **Fix:** holds of 600 ns after the three large steps: 0.0057 LSB at ss_hot. A ramp's
  16-code steps are not affected (dac_step); a return to the start code is a large step, and
  the logic's hold time is microseconds.

## Chain bench: a digital clock into d_cosim (scratch run of benches/chain.sp at tt, 2026-12-23)
- **What failed:** with the 20 MHz clock from a digital oscillator (d_osc) straight into the
  logic, to spare the analog solver the clock's 600 edges, the run stopped at 2.48 us with
  "time reversal ... in Icarus Shim VPI" at every clock edge after the first fire.
- **Cause:** Icarus had advanced to a clock edge when ngspice rejected the analog time point
  before it (the DAC switching) and stepped back; the co-simulation cannot go back in time.
- **Fix:** the clock stays an analog source read by an adc_bridge, so the logic's clock
  edges are analog break points that ngspice never steps back over.

## Ramp logic: binary coarse bits through skewed level shifters passed through far codes (design review of the two-step ramp DAC, 2026-12-24)
- **What failed:** with the ramp DAC rebuilt as a two-step string (d9..d5 pick one of 32
  coarse units through one-hot lines, d4..d0 a tap of the fine string), the fresh design
  review of that change found that a ramp step carrying into the coarse field, such as
  511 -> 512 (01111 11111 -> 10000 00000), passes for a moment through code 0 or 1023: in
  the review's runs vout fell 97 LSB (about 250 mV) for about 50 ns at tt, and with the
  coarse line c31 overlapping c15, vref was shorted to mid-string (302 uA, a 28 mV dip).
- **Cause:** `tgc_ramp` gave the code in plain binary, so a carry turned up to ten bits at
  once, and the level shifters' rising and falling edges differ by up to 0.3 ns: the bits
  reached the DAC at different times, and the one-hot coarse decoder selected far units in
  between.
- **Fix:** `tgc_ramp` Gray-codes the coarse field of its port (code[9:5] = g(b[9:5]),
  g(x) = x ^ (x >> 1); code[4:0] = b[4:0]), registered from the accumulator's next value, so
  the code still comes straight from flip-flops. A segment's clock adds less than 16 codes,
  so it turns one coarse bit at most and the coarse selection only steps to a neighbour.
  ramp_tb compares the encoded code every clock (`signoff sim signoff/ocova.toml ramp_tb
  --corner tt` at 9f5d316, 2026-12-24: 0 mismatches in 150101 clocks, all 31 coarse
  boundaries crossed). Left to the DAC: the fine field still turns up to five bits at a
  carry, so for the skew's duration the DAC may see a code within one coarse unit of the
  step (480 or 543 on 511 -> 512); fires and returns still jump several coarse bits.
- **Met on the way:** with the new port and this branch's binary rampdac, the chain bench's
  top code reads as 543 at the DAC: gain_high_db = 0.84 against at least 24 (`signoff sim
  signoff/ocova.toml chain --corner tt` at 8dfdcfc, 2026-12-24). The port change and the
  two-step DAC that decodes d9..d5 as Gray code must land together (signoff/pending says so
  until then).

## TGC ramp: rampdac rebuilt as a two-step string (2026-12-24)
Scratch decks at the named corner unless an entry names a `signoff sim` run.

### The 1024-switch string made the chain bench about 50 minutes a corner
- **Failed:** the chain bench (logic through d_cosim, ten level shifters, rampdac, the VGA,
  14.8 us) took about 50 min a corner in ngspice, 97 % of it in the DAC; CI has 30 min for
  everything, five chain corners in parallel.
- **Cause:** one switch a tap: 1024 tap switches and 1504 MOS, about 19 ms a Newton iteration
  for the DAC alone (21 ms against 3.6 ms for the new DAC, shifters included, in the same
  DAC-only deck of seven code steps).
- **Fix:** a two-step loaded string (32 coarse units, a 32-unit fine string on one-hot end
  switches, a binary transmission-gate tree): 404 MOS. `signoff sim signoff/ocova.toml chain`
  took 8 min 0 s to 8 min 14 s of CPU at tt and 7 min 36 s at ss_cold (one ngspice thread, the
  machine shared with other runs): the 8-minute goal is met only just at tt.

### The first two-step cut settled in 227 ns
- **Failed:** rppd fine string of 0.5 Mohm, tree of 0.5/1, 1/2 and 2/4 um gates, 50 kohm and
  0.19 pF at the output: 504 to 520 settled in 227 ns at tt (limit 200 at every corner).
- **Cause:** the tree's 31 ON gates (every node keeps one child on) and the rppd units hang
  about 270 fF on the 0.5 Mohm string; with the output capacitor the worst tap's time constant
  was about 55 ns, and a coarse step's disturbance of the coarse string recovers as slowly.
- **Fix:** fine string in rhigh (0.55 fF a unit against 3 fF), least-size gates in the tree,
  CF 55 fF, RS 25 kohm: 110 ns at tt, 131 ns at ss_hot.

### A fine string of 0.25 Mohm doubled the INL
- **Failed:** R_f = 0.25 Mohm settled 20 % sooner, but the deterministic INL rose from 0.46 to
  0.80 LSB at tt (0.87 at ss_hot), before any mismatch.
- **Cause:** the loading (eps = R/R_f) and the end switches' drop (I_f R_sw) both double; each
  narrows every coarse unit's fine span.
- **Fix:** R_f stays at 0.5 Mohm; speed came from the capacitance instead (above).

### The first two-step cut still took 10.7 minutes in the chain
- **Failed:** with 526 MOS (Gray tree with XOR drivers, one-hot lines from NOR and NAND gates,
  transmission-gate end switches between 1.43 and 1.94 V) `signoff sim ... chain --corner tt`
  took 10 min 43 s.
- **Cause:** each MOS costs about 8 us of every Newton iteration, whether it switches or not,
  and each separate logic stage adds time points at every code step: in a DAC-only deck the
  DAC's logic alone added 58 time points a code step to the level shifters' 70.
- **Fix:** a binary tree enabled straight from the input stage, coarse lines as pass-gate ANDs
  (3 devices a line), one switch type per line (NMOS to 1.69 V, PMOS above): 404 MOS, 7.5 min
  at tt in a scratch copy of the deck; 8.0 to 8.2 CPU-minutes with the final predecode (below).

### 511 to 512 dipped 21 LSB at ff_hot
- **Failed:** with minimum-length predecode gates, vout dipped 21 LSB (area -600 LSB ns) on
  511 to 512 at ff_hot, against 7 LSB at the other corners; 504 to 520 went 8 LSB the wrong way.
- **Cause:** at ff_hot the coarse lines moved while the tree's level lines were still
  switching: their gate edges landed on the fine string while it floated between two coarse
  units (FB fell to 0.97 V), and the charge went into the coarse string on reconnection.
- **Fix:** the four predecode cells at L = 0.6 um: the coarse lines move after the tree has
  turned; the dip is 7.0 to 7.3 LSB at every corner (area -194 to -281 LSB ns). L = 0.8 um
  fixed it as well, but the chain bench then took 4 % more iterations and 8 min 27 s of CPU at
  ss_cold.

## Chain bench: no fire at ff_hot after a transient operating point (CI run of the two-step DAC, 2026-12-24)
- **What failed:** in a CI run (`.ci/run` in a fresh clone at fb8ebf0) the chain bench gave no
  figure at ff_hot: `ramping` never rose, the code stayed 0 for the whole 12.76 us, and the
  post script refused the run ("fires at [] us"). The other four corners ran as before.
- **Cause:** at ff_hot the operating point did not converge (dynamic and true gmin stepping
  and source stepping all failed) with the DAC's 0.5 Mohm fine string on vctrl and ctrl's
  nanoampere branches at code 0, and ngspice fell back on its transient operating point;
  after it the co-simulated logic saw no fire. The same deck with vctrl held at 0 V by a
  source, or with the DAC alone, converged at once (scratch runs of the failed deck).
- **Fix:** the chain deck sets gmin to 1e-15 S; its operating point then converges by the
  first method at ff_hot. The bridges also drive 0 V, not vddl/2, for an unknown bit, so the
  level shifters never start half-way.

## Chain bench: the clock's edges cost a third of the run (CI run at fb8ebf0, 2026-12-24)
- **What failed:** the chain bench took about 13.5 minutes a corner in CI, the longest run of
  the suite, and the whole CI about 29 minutes, near its 30-minute bound.
- **Cause:** the 20 MHz clock, an analog pulse with 0.3 ns edges read by a bridge, cost about
  20 time points a clock even with the logic idle (300 points every 0.5 us against the tone's
  50); the code-0 window and the hold at the top were longer than their measurements need.
- **Fix:** 2 ns clock edges (the clock drives only the bridge into the logic; its crossings
  stay at 10 ns + k 50 ns), the first fire at clock 26 instead of 42 (the writes end at
  0.81 us, the code-0 window is the 1 us before the fire) and a hold of 50 clocks instead of
  100 (the high window is its last 2 us): 11.46 us in all instead of 14.76.

## Ramp logic: a commit in the power-down sleep left pd set through the next fire (rule 8 as planned, 2026-12-24)
- **What failed:** the planned power-down rule cleared pd only at the edge with t = P - W (or
  at a fire). A commit while idle is copied at the next edge (rule 3), and the sleep between
  lines is idle, so a new P or W written between lines lands while pd = 1. When the new P is
  0 (power-down off) or the new P - W is at or below the count already reached, that edge
  never comes: pd stayed 1 until the next fire, whose line met a channel only starting its
  2 us wake (design review R23). In a scratch run (the planned rule in a copy of the RTL at
  7959875 against the model of the rule as built, ramp_tb's seeded stimulus, 2026-12-24),
  45 of the stimulus's 94 copies in the sleep left pd at 1 up to the next fire, 6964 clocks
  in all.
- **Cause:** an equality on a count that the active bank's P - W can jump past; the plan
  took P and W as fixed while pd = 1.
- **Fix:** rule 8 clears pd after any edge at which P = 0 or the count is at least P - W (of
  the active bank before that edge). While P and W stay put that is the plan's edge; after a
  commit in the sleep that cuts P - W to the count or below, it is the edge after the copy.
  ramp_tb's stimulus commits in the sleep (94 copies, 45 wakes by a copy, `signoff sim
  signoff/ocova.toml ramp_tb --corner tt` at 7959875: 0 mismatches), and tests/test_ramp.py
  keeps the planned rule as a wrong RTL that the comparison must flag.

## Wake from power-down: the gain takes 4 us, against 2 us (scratch runs at tt, 2026-12-24)
- **What failed:** after pd is released (vga2 with the DAC at code 0, the wake bench's deck),
  both outputs are within 20 mV of final after 1.12 us, but the 5 MHz gain stays more than
  1 dB from final for 3.96 us (4.75 us at code 512): `signoff sim signoff/ocova.toml wake
  --corner tt` at 1d5688f.
- **Cause:** ctrl's reference chain restarts from 0 V. Its replica average vsm charges through
  the averaging rsil (196 k each, about 1.7 pF of their own), then B1 slews vsb 1.47 V at about
  0.7 V/us (1.2 uA of tail into 1.7 pF of Miller capacitance), then B2 slews prb, and vp follows
  through R_P (350 k into both channels' MP gates). Until vp is within about 0.1 V of its level,
  MP conducts and the gain at the start code sits several dB high.
- **Attempts** (each a scratch copy of ctrl in the wake deck, code 0, tt; the gain's last exit
  from 1 dB after release): (1) a one-shot wk after release, NOR(pd, pdb through 1 Mohm into
  1 pF), adding a bias unit to the replica tails, B1's and B2's tails and pull-ups: 3.37 us
  (B1 rang and slewed again when wk ended); (2) with it, NMOS switches joining vsm to the
  replica sources, vsb to vsm, prb to pr and vp to prb while wk: 3.35 us (wk ended before
  the bias was up); (3) wk's delay 2 Mohm: 2.65 us (vsb 1.29 V of 1.47 at wk's end, the
  Miller capacitor short of its voltage; B1 slewed the rest); (4) the buffers' first-stage
  outputs tied to their mirror diodes while wk, and no tail boost in B1 and B2: 3.02 to 3.82
  us (with the boost into the joined node the replica level rose 0.25 V above vs and vp
  overshot). None reached 2 us; ctrl is kept as it was (pd cuts I1 and pulls vn down), and the
  row stays pending with the figures of the wake bench.
- **Fix (not made):** the chain must be fast from cold, not only in small signal: B1 and B2
  with a slew boost that ends only when their input error is small (not on a timer), and the
  averaging pair's resistance or capacitance lowered; a change of ctrl's topology for the
  architecture's reviewer (phase 6b draws ctrl).
- **Second round (2026-12-24): the cause was mostly rsil's own capacitance.** The r3_cmc model
  puts half of a resistor's area and edge capacitance at each end: R_P (25 mm of rsil) held
  about 1.2 pF on vp besides both channels' MP gates, the averaging pair 1.3 pF on vsm. Scratch
  copies of ctrl in signoff's wake deck (tt, one code, 6 us; the gain's last exit from 1 dB after
  release): (5) R_S1, R_P, R_D, R_S2 and the averaging pair in rppd, same values (260 ohm/sq,
  0.5 um wide): code 0 2.24 us, code 512 2.48 us (from 3.72 and 4.68 in the same scratch deck);
  B1 then slewed vsb at 0.7 V/us and was the limit. (6) with a slew boost in B1 and B2 (a
  detector pair on each buffer's inputs; past ~40 mV of error its excess, mirrored, adds to the
  buffer's tail and to its output's pull-up): 1.74 / 2.19 us; pr rose above vsb (B2's input
  device and the boosted tail kicked it; only 0.275 uA pulls pr down) and the sprint fired on a
  kicked pt, pushing vn to 2.2 V. (7) pr and pt with 1 pF and 0.5 pF to vss, so that they come
  up from below through their diodes: 1.53 / 1.77 us. (8) 0.5 pF on vsm, fixed pull-up boost
  6x to 10x, weaker idle pull-ups on the boost mirror: 1.75 / 2.04 us: with a fixed ratio of
  pull-up to tail boost, b1o either collapsed (vsb overshot 130 mV, B1's first stage then took
  0.3 us to bring b1o back) or XB1O took the excess and vsb sagged 140 mV when the boost ended.
  (9) the fixed pull-up boost replaced by a class-AB pull-up (a follower whose gate rises only
  when b1o falls below XB1O's keep-alive level), 0.2 pF on vsm, pt's marker to the sprint through
  500 kohm and 0.5 pF: code 512 1.64 us; (10) B2's follower 2 um instead of 8: 1.75 us (worse,
  reverted); (11) the detectors' dead zone at 2x instead of 3x (~25 mV): code 512 1.57 us at tt,
  1.86 us at ss_hot. This is the design kept.
- **A failure on the way:** with the boost, the power-down operating point of the wake deck did
  not converge at ff_cold (`signoff sim signoff/ocova.toml wake --corner ff_cold` at acc75d4:
  "Transient op failed, timestep too small", no figure), while tt, ss_cold, ss_hot and ff_hot
  measured 1.567, 1.673, 1.857 and 1.525 us. Bisected in the scratch deck (op with pd set): the
  rppd change alone converged, each later step failed to, and which capacitor was present
  decided it (no reason found in the devices: the capacitors are open at DC). **Fix:** ctrl
  holds b1h and b2h (the class-AB followers' gates) and vsb and prb (the replica hub and R_P's
  top) at vss while pd is set, as it already held vn: the scratch op then converges at all five
  corners without gmin or source stepping.
- **Still open:** the wake is met at every corner measured, with less margin than the 1.5 us
  aimed at. What remains is vp's own settling through R_P (350 k) into both channels' MP gates,
  about 0.2 us of time constant that no change inside ctrl reaches without more law current,
  and the bias chain, which takes about 0.5 us after release before ctrl has its currents.
- **Two stretch rows moved the wrong way with rppd (not fixed):** at ss_cold, lin_span_5m 29.91 dB
  (was 30.9, limit 30) and ctrl_bw 0.058 MHz (was 0.391; 0.43 to 0.53 MHz at the other corners,
  better than before): `signoff sim signoff/ocova.toml gain --corner ss_cold` and `ctrl_ac
  --corner ss_cold` at acc75d4, 2026-12-24. Likely cause, not yet checked: rsil's bcs spread and
  -20 C drop no longer scale the law's rsil-times-bias products (the sprint's knee, the push's
  threshold) the way they did; every locked gain row still holds at every corner.
- **Figures with the power-down holds** (`signoff sim signoff/ocova.toml wake --corner C` at
  ef61ca1, 2026-12-24): 1.557 us at tt, 1.851 at ss_hot, 1.439 at ff_cold (ss_cold and ff_hot
  not rerun: 1.673 and 1.525 us at acc75d4); pd_current 0.0069 uA at tt.
- **Where it is:** not landed; the netlist change is doc/proposals/ctrl_wake.patch (branch
  ctrlwake at ef61ca1), under its own fresh review.
## TGC replay: the small-signal model read under the transistors at mid gain (CI run at cbb9ae4; model's level term, 2026-12-24)
- **What failed:** the project's row tgc_agree (three echoes after 50 us, transistors against
  the model, at most 0.5 dB) was missed at three corners of the CI run at cbb9ae4: 1.43 dB at
  ff_cold, 1.30 ss_cold, 0.55 tt, the transistors above the model.
- **Cause:** the model was small-signal. At 100 mVppd out at mid gain nearly all of v_id falls
  across MN and MP in weak inversion, whose current follows sinh(v/2U_T): at the echo's level
  its describing function stands above its slope (the model's level term on echo 20: +1.45 dB
  at ff_cold, +1.31 ss_cold, +0.50 tt), and its third harmonic (15 MHz, -27 dBc of the
  degeneration's current on echo 20 at ff_cold) lies inside the envelope band (1 to 20 MHz)
  and rides on the echo's peak, about +0.3 dB of that. With the envelope band cut to 1 to
  10 MHz, the transistors of the ff_cold tgc run at ccfa577 read +1.14, +0.92 and +0.66 dB
  above the small-signal model on the three echoes against +1.15, +0.93 and +0.68 dB from the
  describing function alone (a scratch reading of that run's records).
- **Fix:** the model's level term (the architecture, "Two channels, power-down, the model's
  level term (phase 5)"): a DC sweep of inpair with its tails at 67 control points
  (benches/model/deg.sp), its describing function and harmonics (ocova/level.py), solved with
  2/gm1 and Z_T (ocova/model.py); the replay carries the fundamental's change with level and
  the harmonics up to 30 MHz (ocova/tgc.py). tgc_agree is 0.052 dB at tt, 0.026 ss_cold,
  0.031 ff_cold (`signoff sim signoff/ocova.toml tgc --corner C` at be63a22), 0.104 ss_hot
  and 0.099 ff_hot (at 6436e87, which adds only a plot script), 2026-12-24; the small-signal
  model alone reads 0.55, 1.30, 1.43, 0.28 and 0.25 dB under the same runs. The design is not
  changed: the same term lifts the record's first echoes 12 to 20 dB at tt (the model's
  spread 23.5 dB against 3.0 small-signal); a scratch run of the tgc bench with its stretch at
  5 us (tt, be63a22) puts the transistors within 0.26 to 0.46 dB of the model there, where the
  small-signal model is 11.8 to 15.3 dB under them.

## Model's THD row: no figure on its first run (thd bench's post script, 2026-12-24)
- **What failed:** the first `signoff sim signoff/ocova.toml thd --corner tt --samples 0
  --at vctrl=1.5` with the post script's model gave thd_dbc but no thd_model_err_db: the
  model's first block run stopped with "Could not find include file .../header.spice".
- **Cause:** a post script is given SIGNOFF_HEADER, but the file it names is written for
  command benches only; a deck bench's run folder holds its deck (run.sp) with the header
  inline.
- **Fix:** the post script takes the header from run.sp (its lines before
  `.include cells.spice`) where the named file is not there (ocova/thd.py, run_header); the
  next run gave thd_model_err_db = 1.04 at vctrl 1.5 V.

## Two channels with power-down in CI: three items failed (CI run at d556da3, 2026-12-24)
- **What failed:** pd_current was refused ("it seems not to be printed in uA") at 0.00044 uA;
  wake gave no figure at ss_hot; chain_fire2 missed at ss_hot (1.93 dB) and ff_hot (2.69 dB).
- **Cause:** the power-down current is leakage, a few hundred pA at tt, far below what signoff
  expects of a row in uA; at ss_hot the gain at code 512 was still 0.18 dB from final 10 us after
  pd's release (the wake bench prints no figure unless the last 2.6 us are steady within
  0.1 dB); the chain on vga2 now has 1.5 us of power-down between its lines, and ctrl's wake
  (section above) is longer than the 2 us of lead that W = 40 clocks gives it at the hot corners.
- **Fix:** the pd bench's figure is taken as printed (`as_printed`), the value is real; wake and
  chain_fire2 stay pending with these figures until ctrl's wake is reworked (branch ctrlwake,
  under review).
