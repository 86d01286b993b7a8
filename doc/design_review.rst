Design review table
===================

Each finding of the design reviews of OCOVA: the review of the plan (R1 to R11), of the first
cut (R12 to R16), of the revised plan (R17 to R20), the second review's case 1 (S1), and the
fresh review of the reworked control conditioner (C1 to C9, run by a reviewer given only the
specification, the architecture and the change; its decks were kept outside the repository).
Results name their run: "CI at 3800a0c" is ``.ci/run`` in a fresh clone of main at 3800a0c
with an empty HOME on 2026-12-23, with inpair and tiamirror extracted from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 4 14 18 6 22 18 24

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result now
   * - R1
     - Control law collapses into a step
     - tt, vctrl 1.58 to 1.70 V: rail-to-rail CS stages cross MN's and MP's windows within ~40 mV
     - high
     - Low-gain, rsil-degenerated law referenced to buffered replicas (vp = prb - R_P (2/7) I1, 0.12 V/V); sprint and push add slope only past set levels ("ctrl: the gain-control conditioner")
     - ctrl_dc bench; gain post slope_ratio, row law_slope (<= 2)
     - held: law_slope 1.05 to 1.26 (ss_hot) at the five corners, CI at 3800a0c; linear span 32.4 dB (ff_hot, 3.0 V) to 36.6 dB. Near the top the push adds 10 to 15 dB within 0.1 to 0.2 V (above the span; why the stretch row lin_full misses)
   * - R2
     - CMFB output cannot reach the PMOS load gates
     - tt, DC: DDA output 0.85 to 1.7 V against 2.1 to 2.4 V needed
     - high
     - Fixed cascoded PMOS loads; vcmfb drives the NMOS bleeds at x
     - op bench: rows dda_sat (>= 0 mV), ycm_err (<= 10 mV)
     - held: V(vcmfb) 1.14 V at tt; DDA margin 154 mV worst (ff_hot), output common mode within 6.7 mV of vcmref (ff_hot), CI at 3800a0c
   * - R3
     - Bias pin shunt puts power over 1.5 mW
     - tt: PMOS-diode pin at 2.4 V steals 2.4 uA through 1 Mohm
     - medium
     - ibias is an NMOS diode; ratios set for 9.2 uA
     - power bench prints V(ibias), reference current, p_mw
     - held: V(ibias) 0.846 V, reference 9.15 uA, p_mw 1.20 mW (tt, worst of vctrl 0, 1.65, 3.3 V), CI at 3800a0c
   * - R4
     - Maximum-gain budget did not close; TIA loop gain at most alpha
     - plan numbers: 25.3 to 26.8 dB at tt
     - high
     - alpha = 8, I3 = 7.5 uA, Rf 29 kohm; gm1 1.34 mS (1.6 mS needs a 640 um pair: "Design failures")
     - gain_max at every corner and supply; ac bench logs gm1, gm3 through 0 V probes; loop bench T0
     - held with gm1 below plan: gm1 1.34 mS, gm3 0.126 mS, differential T0 4.56 (tt); gain_max 25.8 dB worst (ss_cold, 3.0 V); bw 12.5 MHz (ss_hot), CI at 3800a0c
   * - R5
     - TIA loops underdamped in common mode
     - ff_cold, common mode: 30 to 40 deg on paper
     - high
     - Cf 80 fF across each Rf; CMFB crossover well below the TIA's
     - loop bench: each side alone, differential, common mode, 7 vctrl points, every corner; CMFB loop
     - held: pm_tia 99.3 deg worst (ff_cold), pm_cmfb 82.5 deg worst (ff_hot); CMFB crossover 2.9 MHz against a TIA common-mode crossover of 137 MHz (tt), CI at 3800a0c. The common-mode current-step test is not built
   * - R6
     - I3 as the difference of two large currents
     - 30 samples at tt: sigma(I3) 20 to 25 % on paper
     - high
     - Loads fixed, CMFB sets the bleeds; vcmref a diode unit of M3 at I_L/alpha
     - psrr bench over 30 samples logs I3a, I3b (0 V probes)
     - held: I3 7.55 uA mean, sigma 6.6 %, 6.45 to 8.89 uA over 30 samples at tt; untrimmed offset sigma 22.1 mV, worst 51 mV, CI at 3800a0c
   * - R7
     - Gain sign inverted
     - any corner: outp = yb gives negative gain
     - high
     - outp = ya, outn = yb
     - gain bench prints no figure unless outp - outn is within 30 deg of the input at 1 MHz, maximum gain
     - held: every gain run printed its figures (the check passed at every corner, supply and sample), CI at 3800a0c
   * - R8
     - Model had no off-state floor
     - vctrl = 0: model < -80 dB against -30 dB
     - medium
     - Model's degeneration admittance includes 1/(2 r_tail) and j w C_s/2
     - model bench (next issue)
     - not built: the model is the next issue's work (signoff/pending: model, ocova:spec:model_gain)
   * - R9
     - Corners paired MOS and rsil one way only
     - ss, bcs, -20 C, 3.0 V: lowest Rf with weakest MP
     - medium
     - ss_cold takes rsil bcs, ff_hot rsil wcs (locked corners)
     - gain_max at ss_cold; lin_span at ff_hot
     - held: gain_max 25.8 dB at ss_cold (3.0 V), lin_span 32.4 dB at ff_hot (3.0 V), CI at 3800a0c
   * - R10
     - Weak-inversion degeneration distorts at mid gain
     - tt, 0 dB, 400 mVppd out: ~+-190 mV across MN/MP
     - medium
     - None yet: MP works in weak inversion below about +10 dB by design of the law; segmenting MP in series would need N^2 of its area for the same conductance. Weighed in the rework, not mended
     - project stretch row thd_vctrl (vctrl 1.5, 2.2, 2.9 V at tt, input scaled to 400 mVppd out)
     - not held: -15.3 dBc at 1.5 V, -30.1 dBc at 2.2 V, -83.6 dBc at 2.9 V (tt), CI at 3800a0c; the datasheet's curve against vctrl is the next issue's
   * - R11
     - Bleed flicker noise
     - 1 MHz noise at maximum gain
     - medium
     - Bleeds 240 um^2 of gate, 2 kohm degeneration
     - noise bench post script logs each device's share
     - held: noise 6.09 nV/rtHz at tt, 7.57 worst (ss_hot); each bleed 2.6 % and its resistor 4.5 % of the output noise power at tt, CI at 3800a0c. ngspice reports the OSDI flicker generators as 0, so flicker is not split out
   * - R12
     - Control law breaks under mismatch
     - tt, 30 samples, first cut: lin_span 12.6 to 49.8 dB, 11 under 30 dB
     - high
     - ctrl reworked: replica levels reach the law through two two-stage buffers (vsb, prb); the law current is supplied by the start buffer and fed forward, never balanced on a replica; law and sprint mirrors enlarged ("ctrl: the gain-control conditioner")
     - locked rows gain_max_mm, gain_min_mm, lin_span_mm (30 samples, tt); project rows pm_ctrl_b1, pm_ctrl_b2 (buffers' loops)
     - held: lin_span_mm 35.3 dB worst (sample 13), gain_max_mm 28.2 dB, gain_min_mm -24.5 dB; buffer margins 57.8 deg (B1) and 78.1 deg (B2) worst, ff_cold, CI at 3800a0c
   * - R13
     - Maximum gain falls with the supply
     - ss, 3.6 V, -20 C: 22.8 dB (push referenced to vdd)
     - high
     - Push referenced to vs + Vtn through a current threshold, not to vdd
     - locked gain-law rows at vdd 3.0, 3.3, 3.6 V at every corner
     - held: gain_max 25.8 dB (ss_cold, 3.0 V) to 30.4 dB; at each corner the three supplies lie within 0.9 dB, CI at 3800a0c
   * - R14
     - Start-up figure cannot show a start-up
     - every corner: 10 us ramp longer than the 5 us row
     - medium
     - 1 us ramp, time counted from its end
     - startup row
     - held: 0.006 to 0.33 us (ss_hot worst), CI at 3800a0c
   * - R15
     - Benches drive inputs from zero impedance
     - every bench
     - medium
     - Fixture feeds each input through 200 ohm, noiseless in .noise
     - every row
     - held: every row of the run uses the fixture, CI at 3800a0c
   * - R16
     - Benches probe devices by schematic name
     - drawn core: extracted devices renumbered
     - high
     - 0 V probes in the levels above (vga: VI1A/VI1B; tia: VI3A/VI3B); no probe of a drawn cell's device
     - the whole configuration on the extracted core
     - held: every bench ran on the extracted inpair and tiamirror without an ngspice error, CI at 3800a0c
   * - R17
     - Gain law judged at 1 MHz only
     - first cut at 5 MHz: lin_span 26.2 dB (ss_hot), gain_min -18 dB (ff_hot)
     - medium
     - Frequency parameter on the gain deck; law started from a deeper replica level. C_s not lowered
     - project stretch rows lin_span_5m, gain_min_5m at every corner
     - partly held: gain_min_5m -18.2 dB worst (met); lin_span_5m 25.1 dB (ff_hot) and 26.4 dB (ss_hot) missed, 30.8 to 31.3 dB elsewhere, CI at 3800a0c
   * - R18
     - An asymmetric slip passes every row
     - tt, one M4 unit removed: only the offset moves, ~37 mV
     - medium
     - Binding project row on the output offset without mismatch; stretch sigma row
     - rows vos_out (+-10 mV), vos_out_sigma (30 samples)
     - held: vos_out within 3e-9 mV at every corner; sigma 22.1 mV over 30 samples, CI at 3800a0c. The planted fault aimed at it is the next issue's
   * - R19
     - model_gain cannot catch a fault in a block the model reads
     - law resistor halved: model and transistors move together
     - medium
     - Model's full-resolution span as a binding project row
     - model bench (next issue)
     - not built: the model is the next issue's work
   * - R20
     - Datasheet would quote figures no run makes
     - bw, noise, THD, loops, start-up, power at one supply only
     - low
     - Those columns from a make sweeps run the datasheet names
     - datasheet (next issue)
     - not built: the datasheet and make sweeps are the next issue's work
   * - S1
     - Replica input pair rectifies the signal (second review, case 1)
     - 0 dB, 400 mVppd out: joined replica sources shift vs by ~35 mV on paper
     - medium
     - Separate replica tails; vs from the midpoint of two 196 kohm rsil, the signal current between them ~20 % of the replicas' bias
     - project row vs_rectify (+-2 mV), rectify bench
     - held: -1.40 to -1.53 mV (ss_cold worst), CI at 3800a0c. A 1/80 replica with 98 kohm gave -3.9 mV and was not kept ("Design failures")
   * - C1
     - B1 had about 15 deg of margin (review of the ctrl change)
     - tt, vctrl 0 to 2.3 V: 15.4 deg, 76 % overshoot on a 10 mV step
     - high
     - Output keep-alive 0.6 to 2.4 uA, Miller capacitor 0.6 to 1.7 pF
     - ctrl_loop bench, row pm_ctrl_b1
     - held: 57.8 deg worst (ff_cold), CI at 3800a0c
   * - C2
     - B2 lost its margin and oscillated near its ceiling
     - ss_hot, 3.0 V, vctrl 3.3 V: -10 deg, vp ringing 0.21 to 0.41 V
     - high
     - Law current fed forward into prb (XD1F), push into vp capped below B2's 4 uA source, 1.7 pF Miller capacitor with a 70 kohm nulling resistor
     - ctrl_loop bench, row pm_ctrl_b2
     - held: 78.1 deg worst (ff_cold), CI at 3800a0c. No transient ring test is kept
   * - C3
     - Full drive held by a few per cent of current margin
     - ss_hot nominal: vp stopped at 0.33 V; 11 of 15 seeds short at ss_hot
     - high
     - Full drive no longer needs B2 to collapse: sprint (vp against pt) and a capped push bring vp to 0.3 to 0.5 V, MN to the rail
     - gain_max at every corner and supply; gain_max_mm
     - held: gain_max 25.8 dB worst, gain_max_mm 28.2 dB worst, CI at 3800a0c. G_deg at full drive is not printed by the VGA benches
   * - C4
     - Law's minimum-size mirrors scattered the gain
     - tt, 30 seeds: sigma 4.0 dB at vctrl 1.65 V, 3 spans under 30 dB
     - high
     - Law mirrors 8u/2u and 4u/4u units (16 um^2), sprint pair 16u/2u, its tails and threshold 4u/4u, buffer inputs 16u/2u
     - lin_span_mm, gain_min_mm
     - held: lin_span_mm 35.3 to 37.3 dB; gain_min_mm -27.3 to -24.5 dB, CI at 3800a0c
   * - C5
     - vctrl-to-vp bandwidth under 1 MHz, peaking
     - tt, vctrl 2.9 V: 0.58 MHz; +7.2 dB at 1 MHz at mid range
     - medium
     - None: R_S1's distributed capacitance (35.7 mm of rsil) causes the peaking; the push region is slow. An architecture budget, not a locked row
     - scratch .ac of ctrl (not a kept bench)
     - not held: 3 to 10 MHz over the law with +9 to +10 dB of peaking, 0.32 to 0.93 MHz at vctrl 2.9 to 3.1 V (tt, ff_cold, ss_hot, 2026-12-23); on signoff/pending as ctrl-bw
   * - C6
     - Law kinks where vn steps
     - tt: 68 dB/V against 19.8 at vctrl 2.95 to 3.0 V
     - medium
     - vn's 0.63 uA dead band removed (30 nA sink): MN enters with the sprint; the push into vp cut from 3x to 1x for a gentle onset
     - law_slope, lin_span, stretch lin_full
     - partly held: law_slope <= 1.26, lin_span >= 32.4 dB; the push still adds 5 to 10 dB at the top (lin_full 2.4 to 6.2 dB, stretch), CI at 3800a0c
   * - C7
     - Two devices out of saturation at 3.0 V
     - ss_cold: XPNR2 VDS 0.10 V against 0.23 V; XC1 at vctrl 3.3 V
     - low
     - Marker source without a cascode; XD1 made of wide 8u/2u units (lower VSG) and I1 lowered (R_S1 500 kohm)
     - not rechecked device by device
     - argued only: not re-simulated at the operating point after the change
   * - C8
     - Distortion at mid gain is the architecture's
     - 0 dB, 400 mVppd out: -16.9 dBc through MN/MP
     - medium
     - As R10
     - thd_vctrl stretch row
     - as R10, CI at 3800a0c
   * - C9
     - Minor: idle marker, comment
     - pt marker drew current for nothing; header said 3/7
     - low
     - pt now drives the sprint pair; comments corrected
     - reading the netlist
     - held
