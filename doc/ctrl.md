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
   degeneration; (2/7) I1 is sunk at vp, so vp = prb - R_P (2/7) I1 with R_P = 350 kohm:
   0.2 V/V by value, a ratio of two rsil. It was 210 kohm (0.12 V/V) until the law had to
   reach full gain within the ramp DAC's full scale (design review R21, R24; section "Full gain
   by 2.6 V" below).
6. **Sprint.** Once vp passes pt, where MP leaves weak inversion, a degenerated PMOS pair
   comparing vp with pt sinks half its excess current at vp (loop gain 0.5 R_P/(R_D + 2/gm),
   about 0.6 with R_D = 264 kohm scaled with R_P, mostly a ratio of rsil, so never
   regenerative) and a third of it into vn, so MN
   enters there. Its knee follows MP's own threshold at every corner.
7. **Push.** A long NMOS (0.5 um, 4 um) with its source at prb through 196 kohm turns on
   near prb + Vtn(VSB); its current I2, held to about 2.5 uA by two bias units in series with
   the diode and its copy, is mirrored 1x into a sink at vp above a 0.22 uA threshold (capped
   at 2 uA; vp's own headroom stops it near 1 uA) and 2x into vn (capped at 2.6 uA), so vp
   falls towards 0.2 to 0.35 V and vn goes to the rail once the pull-up exceeds the limiter.
   The push is referenced to the replicas (prb = vs less MP's weak-inversion VSG), not to vdd,
   so full gain comes at the same vctrl for vdd 3.0 to 3.6 V (R13). B2 sinks I2 at prb.
8. **vn generator.** vn = vsb + VGS of two MN-replica diodes (MN's L, 1/10 of its width)
   carrying the pull-up current through a limiter (gate nr); a 30 nA sink defines vn at low
   gain without a dead band.

## Full gain by 2.6 V (design review R21, R24)
Until this change the push was referenced to vsb and turned on near vs + Vtn(VSB), about
2.75 V: +24 dB needed vctrl 3.05 V (tt) to 3.2 V (ss_cold) at vdd = 3.0 V, above the supply,
and the gain at 2.6 V was 7.4 dB (ss_hot) to 14.3 dB (gain tables of `signoff sim
signoff/ocova.toml gain --samples 0` at the commit before the change, 2026-12-23). The change
keeps every stage and alters sizes and one return node:
- R_P 210 -> 350 kohm (0.2 V/V) and R_D 140 -> 264 kohm with it (the sprint's loop gain stays
  near 0.6): the linear law reaches +11 to +18 dB by vctrl 2.0 V;
- the push's source resistor returns into prb (about 0.45 V below vsb) instead of vsb, through
  196 kohm, its input device is 4 um long instead of 8 and its threshold 0.22 uA instead of
  0.45: the push starts about 0.6 V earlier and gently, where the law flattens;
- I2 is held to two bias units (XD2S, XD2PS), and B2's keep-alive is 3 uA instead of 4 (I2 now
  returns into prb): ctrl stays within its 40 uA.
The first cut of the change turned the push on as a near-step (0.3 to 0.42 dB a DAC code, a
5 MHz slope ratio of 2.6); the fresh review of the change found it ("Design review table",
T1 to T3; "Design failures"). Figures of the change as it stands are in the design review
table, row R21, and in the datasheet.

## Loops
B1 and B2 are feedback amplifiers; benches/ctrl_loop.sp breaks each at its feedback gate
(probes VB1F, VB2F, 0 V in the netlist) at six vctrl settings, and the project's rows
pm_ctrl_b1 and pm_ctrl_b2 hold them to 45 degrees at every corner.

## Budget
About 19 uA at vctrl = 0 (tt, ctrl_dc log) and 38.01 uA at ff_cold, vctrl = 3.3 V (the
project's row ctrl_current, at most 40 uA; `signoff sim signoff/ocova.toml ctrl_dc`,
2026-12-23, after the change for R21). Resistors: 126.5 mm of 0.5 um rsil (R_S1 35.7 mm, the averaging
pair 28 mm, R_P 25 mm, R_D 18.8 mm, the push's 14 mm, B2's nulling 5 mm), counted from the netlist:
ctrl is the largest block by area, and one ctrl can serve several channels.
