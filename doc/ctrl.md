# ctrl: the gain-control conditioner

ctrl maps vctrl (0 to 3.3 V, a gate-only input) onto vp, the gate of the triode PMOS
degeneration MP (falls with vctrl), and vn, the gate of the triode NMOS MN (rises with
vctrl). Every level of the law is referenced to replicas of the input pair and of MP and MN,
fed from the tail mirror's vbp and vbpc. This is the second form of the block, after design
review R12 (the law under mismatch) and R13 (maximum gain against the supply); the failures
that led to it are in "Design failures", section "ctrl rework for mismatch and supply", and
the fresh review of the change is in the "Design review table" (C1 to C9).

## How the law is built
1. **vs replica.** Two 1/40 copies of M1 (8 um, 0.5 um, M1's current density), each with its
   own cascoded 2.4 uA tail, gates on inp and inn only. Their sources are averaged into vsm by
   two 196 kohm rsil, so the signal current between them stays near 20 % of their bias and the
   average does not rectify (second review, case 1; the project's row vs_rectify).
2. **B1, the vs buffer.** vsm drives only gates. A two-stage buffer (PMOS-input OTA, NMOS
   mirror, NMOS common-source output with a 2.4 uA keep-alive, 1.7 pF Miller capacitor) makes
   vsb = vsm at low impedance. Every marker, the push stage and the vn generator return their
   currents into vsb.
3. **Replicas from vsb.** nr = vs + Vtn(VSB) (MN replica diode, the vn limiter's gate);
   pr = vs - VSG of four MP-half copies at 0.57 nA/um, deep weak inversion (the start of vp:
   about -25 dB, gain_min -25.7 dB at tt in the CI run at 3800a0c); pt = vs - |Vtp| (MP threshold marker, 0.1 uA/um, the sprint's reference).
   Each carries only its own bias current.
4. **B2, the start buffer.** pr drives only a gate. B2 (as B1, with a 4 uA cascoded PMOS
   source above its output device, a 1.7 pF Miller capacitor and a 70 kohm nulling resistor)
   makes prb = pr at low impedance. The law resistor R_P hangs from prb; a PMOS copy of the law
   current is fed into prb, so B2's output device carries only the sprint and push currents
   and their mismatch, never the replica.
5. **Law.** I1 = (vctrl - VGS_C1)/R_S1 from a gate-only NMOS with 500 kohm of rsil
   degeneration; (2/7) I1 is sunk at vp, so vp = prb - R_P (2/7) I1 with R_P = 210 kohm:
   0.12 V/V by value, a ratio of two rsil. Through MP's weak inversion that is 15 to 22 dB/V
   of gain (the spread is U_T; fitted slopes of the gain bench, same CI run).
6. **Sprint.** Once vp passes pt, where MP leaves weak inversion, a degenerated PMOS pair
   comparing vp with pt sinks half its excess current at vp (loop gain 0.5 R_P/(R_D + 2/gm),
   about 0.6, mostly a ratio of rsil, so never regenerative) and a third of it into vn, so MN
   enters there. Its knee follows MP's own threshold at every corner.
7. **Push.** A long NMOS with its source at vsb through 70 kohm turns on near vs + Vtn(VSB);
   its current above 0.45 uA is mirrored 1x into a sink at vp (capped at 2 uA, below B2's
   source) and 2x into vn (capped at 2.6 uA), so vp falls towards 0.3 V and vn goes to the rail
   once the pull-up exceeds the limiter. The push is referenced to vs, not to vdd, so full
   gain comes at vctrl = 3.3 V for vdd 3.0 to 3.6 V.
8. **vn generator.** vn = vsb + VGS of two MN-replica diodes (MN's L, 1/10 of its width)
   carrying the pull-up current through a limiter (gate nr); a 30 nA sink defines vn at low
   gain without a dead band.

## Loops
B1 and B2 are feedback amplifiers; benches/ctrl_loop.sp breaks each at its feedback gate
(probes VB1F, VB2F, 0 V in the netlist) at six vctrl settings, and the project's rows
pm_ctrl_b1 and pm_ctrl_b2 hold them to 45 degrees at every corner.

## Budget
About 20 uA at vctrl = 0 (tt, ctrl_dc log) and 38.0 uA at ff_cold, vctrl = 3.3 V (the
project's row ctrl_current, at most 40 uA), from the CI run at 3800a0c (.ci/run in a fresh
clone, 2026-12-23). Resistors: 98.7 mm of 0.5 um rsil (R_S1 35.7 mm, the averaging
pair 28 mm, R_P 15 mm, R_D 10 mm, the push's 5 mm, B2's nulling 5 mm), counted from the netlist:
ctrl is the largest block by area, and one ctrl can serve several channels.
