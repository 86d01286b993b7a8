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
