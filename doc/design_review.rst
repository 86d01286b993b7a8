Design review table
===================

Each finding of the design reviews of OCOVA: the review of the plan (R1 to R11), of the first
cut (R12 to R16), of the revised plan (R17 to R20), the second review's case 1 (S1), the
fresh review of the reworked control conditioner (C1 to C9, run by a reviewer given only the
specification, the architecture and the change; its decks were kept outside the repository),
the review of the TGC ramp's plan (R21 to R26), the fresh review of phase 5 (P1 to P5: the
shared bias, vga2 and power-down, by a reviewer given only the specification, the architecture
and the change, with scratch ngspice runs of its own outside the repository), the fresh review of ctrl's change for R21 (T1
to T3) and the fresh review of the two-step ramp DAC (D1 to D5; a reviewer given only the
specification, the architecture and the change, with ngspice runs of its own outside the
repository), and L1 (a session's scratch runs on vga2 at tt, outside the repository). Results
name their run: "CI at 3800a0c" is ``.ci/run`` in a fresh clone of main
at 3800a0c with an empty HOME on 2026-12-23, with inpair and tiamirror extracted from their
layouts; the same holds for the other commits named.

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
     - model bench: rows model_gain, model_lin_span (at least 30 dB); the planted fault law_resistor_dropped_zero
     - held: model_lin_span 35.84 dB worst (ff_cold), model_gain 0.068 dB worst, CI at cbb9ae4; with the fault (R_P 35 k) the model's span is 18.7 dB and signoff's faults check catches it (signoff/pending: model, ocova:spec:model_gain)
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
     - held: vos_out within 3e-9 mV at every corner; sigma 22.1 mV over 30 samples, CI at 3800a0c; the planted fault bleed_resistor_transposed is caught by vos_out in signoff's faults check
   * - R19
     - model_gain cannot catch a fault in a block the model reads
     - law resistor halved: model and transistors move together
     - medium
     - Model's full-resolution span as a binding project row
     - model bench: rows model_gain, model_lin_span (at least 30 dB); the planted fault law_resistor_dropped_zero
     - held: model_lin_span 35.84 dB worst (ff_cold), model_gain 0.068 dB worst, CI at cbb9ae4; with the fault (R_P 35 k) the model's span is 18.7 dB and signoff's faults check catches it
   * - R20
     - Datasheet would quote figures no run makes
     - bw, noise, THD, loops, start-up, power at one supply only
     - low
     - Those columns from a make sweeps run the datasheet names
     - datasheet; make sweeps (doc/sweeps/)
     - held: the datasheet's THD, law and supply figures name their make sweeps runs; the CI figures name the CI run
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
   * - R21
     - Full gain needs a control voltage above the supply
     - CI at fdf9fc4, vdd 3.0 V: +24 dB only at vctrl 3.05 V (tt), 3.15 V (ss_hot), 3.20 V (ss_cold)
     - high
     - ctrl's law steeper and earlier: R_P 350 k (0.2 V/V), R_D 264 k, the push through 196 k into prb with a 0.22 uA threshold, B2's keep-alive 3 uA ("ctrl: the gain-control conditioner", "Full gain by 2.6 V")
     - project rows gain_2v6 (vdd 3.0, 3.3, 3.6 V, every corner) and gain_2v6_mm (30 samples); the chain rows
     - held: gain_2v6 26.23 dB worst (ss_cold, 3.0 V), gain_2v6_mm 28.24 dB worst; gain_min -23.46 dB worst (ff_hot, 3.6 V) and every locked row held over 0 to 3.3 V, CI at cbb9ae4
   * - R22
     - A second tailmirror halves every current
     - two channels on one ibias: tails 87 to 44 uA, gain_max about 22 dB at ss_cold
     - high
     - A shared bias cell (reference diode, vbp and vbpc diodes; pd devices); tailmirror keeps the two tails; vga is bias, one channel and ctrl; vga2 two channels on one bias and one ctrl
     - op2 bench: each vga2 channel's tail current against a one-channel vga's in the same deck (row vga2_tail_ratio, 0.98 to 1.02) and the weaker channel's gain_max (row vga2_gain_max), every corner
     - held: vga2_tail_ratio 1.000 at every corner; vga2_gain_max 26.41 dB worst (ss_cold, 3.0 V), CI at a121e1e
   * - R23
     - Every line starts at maximum gain
     - the top code held until the next fire: step_down 0.57 to 1.06 us (CI at fdf9fc4)
     - high
     - tgc_ramp returns to the start code a programmable hold after the last segment ("TGC ramp: the logic")
     - chain bench, project row chain_fire2 (gain 0.2 us after a second fire within 1 dB of the start code's), every corner; ramp_tb compares the return clock by clock
     - missed on vga2 with power-down: chain_fire2 0.10 to 0.53 dB at tt and the cold corners, 1.93 dB (ss_hot) and 2.69 dB (ff_hot), CI at a121e1e; the chain now runs vga2 and sets pd from the return until 2 us before the second fire, and ctrl's wake (P1) takes longer at the hot corners; pending. On one channel without power-down it held (0.011 to 0.198 dB, CI at cbb9ae4)
   * - R24
     - The DAC's full-scale tolerance eats the top of the law
     - top code 2.670 V at the budget's 1 % low: 23.0 to 23.3 dB
     - high
     - +24 dB by vctrl 2.6 V (with R21)
     - gain_2v6 rows; chain_gain_high at ss_cold (vdd 3.0 V), the DAC's own top code through the level shifters
     - held: chain_gain_high 26.09 dB at ss_cold (vdd 3.0 V), 27.18 to 29.68 dB elsewhere; dac_fs -0.104 % worst, CI at cbb9ae4
   * - R25
     - An RC of one clock cannot settle a 16-code step in 100 ns
     - tau 50 ns: 173 ns to 1/2 LSB, 233 ns at ss_hot
     - medium
     - Output RC with tau <= 43 ns at tt, the tap's own resistance included
     - dac_step bench: rows dac_settle (every corner), dac_tau (tt)
     - held: dac_settle 91 to 131.5 ns (ss_hot worst), dac_tau 30.4 ns at tt, CI at cbb9ae4
   * - R26
     - Shadow registers tear a profile written across a fire
     - 400 clocks at 0.5 code a clock against 100 at 2.0: 800 or 50 codes
     - high
     - A staging bank and a commit write that arms the copy at the next fire
     - ramp_tb: 38 R26 cases (the review's own first), each line against the old and new profiles; the planted fault ramp_commit_at_once
     - held: ramp_bench 0 mismatches over 150101 clocks, the 38 R26 cases among them; the planted fault is caught (6287 mismatches), CI at cbb9ae4
   * - D1
     - The 16-code step misses 200 ns with the fine string as proposed (review of the two-step DAC)
     - R_f 0.5 Mohm: 504 to 520 in 223 to 288 ns with rppd, 166 to 224 ns with rhigh (the coarse string's Thevenin resistance, the fine string's own capacitance, the whole fine string moving 84 mV at a boundary)
     - high
     - Fine string of rhigh (0.55 fF a unit), end switches 2 um NMOS and 4 um PMOS, RS/CF sized on the worst tap
     - dac_step: rows dac_settle (every corner; the 504 to 528 edge onto the worst tap is part of it) and dac_tau
     - held: dac_settle 131.5 ns worst (ss_hot) with the 504 to 528 edge in it, CI at cbb9ae4
   * - D2
     - NMOS below 1.6 V and PMOS above cannot pass mid-range nodes at ss_cold
     - 1 um PMOS at 1.6 V about 26 kohm: 1.6 LSB of drop, INL +2.06 LSB at ss_cold
     - high
     - End switches 2 um NMOS up to N20 = 1.69 V and 4 um PMOS above: at most 3.6 and 4.1 kohm at 1.69 V (ss_cold, 3.0 V), 0.35 LSB of drop
     - dac_sweep at every corner and at vdd 3.0 and 3.6 V: dac_inl, dac_dnl, and the fine string's ends against their coarse nodes
     - held: dac_inl 0.54 LSB worst at the corners, 0.73 LSB at ss_cold, 3.6 V (signoff sim dac_sweep --at vdd=3.0,3.6, 2026-12-24); dac_path 0.0011 LSB, CI at cbb9ae4
   * - D3
     - The mismatch rule was backwards: INL, not DNL, rests on the coarse units
     - sigma 1.5 % (rhigh 2 x 5.3 um): 18 of 30 samples over 2 LSB of INL
     - medium
     - Coarse units rppd 3 x 43 um (0.14 % sigma); signoff's samples load the resistors' mismatch sections (res_typ_mismatch), so the sample run draws every unit
     - dac_taps, 30 samples: dac_inl_mm, dac_dnl_mm
     - held: dac_inl_mm 0.92 LSB, dac_dnl_mm -0.128 LSB worst of 30 samples, CI at cbb9ae4
   * - D4
     - Binary coarse bits through skewed level shifters pass through far codes
     - 511 to 512 with 0.3 ns of skew: 97 LSB dip for 50 ns; c31 on with c15: 302 uA from vref
     - medium
     - tgc_ramp sends the coarse field in Gray code (one coarse bit a ramp step); the decoder selects line k on g = k xor k/2; break-before-make in the line drivers, predecoders at L = 0.8 um so the lines move after the fine tree
     - ramp_tb (the encoding, every clock), tests of the encoding; dac_sweep's decoding check; the chain rows
     - held: ramp_bench checks the encoding every clock; the chain rows met at every corner; 511 to 512 dips 7.4 to 7.9 LSB and settles in 52 to 77 ns (scratch runs through the level shifters, five corners, 2026-12-24)
   * - D5
     - 504 to 520 is not the worst 16-code step
     - 511 to 527 and 767 to 783 ends on the mid tap of the fine string: 260 ns against 224 ns (ss_hot, the review's sizes)
     - low
     - dac_step also steps 504 to 528, onto fine code 16 (the worst tap, R_f/4) across the same boundary; dac_tau is read on that edge
     - dac_step at every corner
     - held: dac_tau is the larger of the two edges, 30.4 ns at tt; dac_settle as D1, CI at cbb9ae4
   * - T1
     - The push was still a near-step (fresh review of the ctrl change for R21)
     - first cut: 91 to 113 dB/V on the gain grid, 0.31 to 0.42 dB a DAC code; slope ratio 2.60 at 5 MHz (tt)
     - high
     - A steeper law (R_P 350 k with R_D 264 k) so the push has less to do; the push through 196 k with a 0.22 uA threshold, started earlier
     - law_slope, lin_span, lin_span_5m at every corner and supply; the model's gain step per code (datasheet, "The TGC ramp")
     - held: law_slope 1.073 worst, lin_span 34.93 dB worst, lin_span_5m 30.81 dB worst (met at every corner, stretch); by the model 0.066 to 0.093 dB a code (median, vctrl 0.7 to 1.8 V), 0.192 dB the largest step, CI at cbb9ae4
   * - T2
     - ctrl current over its budget on one sample
     - first cut: 40.03 uA on one ff_cold mismatch sample (budget 40)
     - medium
     - B2's keep-alive 3 uA; the push's I2 held to two bias units
     - ctrl_dc: row ctrl_current at every corner
     - held: ctrl_current 38.01 uA worst (ff_cold), CI at cbb9ae4
   * - T3
     - Stale comments beside ctrl's devices
     - sizes' reasons quoting the old R_P and law
     - low
     - Comments rewritten with the change
     - reading the netlist
     - held
   * - P1
     - The gain does not recover within 2 us after power-down (fresh review of phase 5: two channels, power-down)
     - every corner below maximum gain, vga2: +35 to +46 dB at 2 us (vctrl 0), 2.5 to 5.2 us to within 1 dB (the reviewer's scratch runs)
     - high
     - Not fixed on main: four attempts (a timed boost and node shorts, best 2.65 us at tt) are in the design failures; a fifth design on branch ctrlwake (rppd law resistors, slew boosts on the error, class-AB pull-ups) gives 1.44 to 1.86 us in its own runs but replaces the brief's rsil loads of ctrl and moved lin_span_5m and ctrl_bw at ss_cold the wrong way; it is under its own fresh review
     - wake bench (row wake, at most 2 us, start codes 0 and 512, every corner) and chain_fire2
     - missed: wake 3.40 to 4.77 us, no figure at ss_hot; outputs within 20 mV in 1.1 to 1.3 us, CI at a121e1e; pending
   * - P2
     - The crosstalk row's "victim at minimum gain" cannot be set on vga2
     - one ctrl drives both channels' gates: only both-maximum and both-minimum exist; 400 mVppd out at minimum gain needs about 1.6 Vppd in
     - low
     - The bench drives the aggressor at 400 mVppd out at maximum gain and keeps that input at vctrl 0 (victim and aggressor at minimum gain); stated in the row and the datasheet
     - xtalk bench, every corner (1 ohm of shared supply and ground)
     - held: xtalk -140.6 dB worst, CI at a121e1e; the reviewer's linear run on 13 mismatch samples found -93 dB worst (tt, its scratch run; not a CI row)
   * - P3
     - Nodes float in power-down
     - vp and prb 0.04 to 0.14 V, vsb 0.06 to 0.45 V, sa and sb 0.6 to 0.7 V, the cascode nodes between two off PMOS near vdd: set by leakage only (the reviewer's power-down DC solutions)
     - medium
     - Not fixed on main: the pd bench prints every node's power-down level (all within about 0.1 V of vss or vdd at tt, 50 us after pd); vp's own pull-down is part of the ctrlwake design (with vsb and prb); the wake bench starts from the power-down operating point, so its figure includes these levels
     - pd bench (levels in its log), wake bench (loop states at the end: B1, B2, both CMFBs)
     - no loop came back in a wrong state at any corner (wake logs, CI at a121e1e); the levels are printed, not judged
   * - P4
     - The second channel's gates slow the law by 30 to 36 %
     - tt, vctrl 2.3 to 2.6 V: 137 to 170 kHz (vga2) against 197 to 268 kHz (vga), vctrl into vp
     - low
     - None: recorded in the datasheet (section 10); ctrl_bw is a stretch row on one channel
     - ctrl_ac on vga (stretch); the reviewer's .ac runs on vga2
     - measured only in the review's scratch runs
   * - P5
     - The bias source's 10 uA is not counted in power-down; the DAC switch's drop was mis-stated
     - ibias held at 7 mV takes the bench's 10 uA into vss; XSPD drops 3.5 mV (155 ohm) at tt, 4.2 mV at ss_cold, not 3 mV
     - low
     - The datasheet says the system gates the bias source; the switch's comment gives the measured drop
     - dac_sweep: dac_fs at every corner and supply
     - held: dac_fs -0.28 % worst (ss_cold, 3.6 V; signoff sim dac_sweep --at vdd=3.6, 2026-12-24); chain_gain_high 26.07 dB worst (ss_cold), CI at a121e1e
   * - L1
     - A large input on channel A moves channel B's gain
     - tt, 0.6 Vppd on A, vctrl 0.9 to 2.2 V: B +2.9 to +1.4 dB
     - medium
     - None: ctrl's replica reads A alone; datasheet, section 10
     - no CI row
     - stated
   * - W1
     - B2's class-AB pull-up fires and chatters on an ordinary vctrl step down (fresh review of the ctrlwake proposal, doc/proposals/ctrl_wake.patch; not landed)
     - ff_cold, vctrl 2.6 to 0 V in 20 ns through 10 kohm: b2h to 2.0 V, four crossings of 1 V, up to 10.8 uA; prb -72 then +173 mV about pr (the reviewer's scratch runs)
     - medium
     - Proposed: b2h biased in its active region with a dominant pole or source degeneration on XB2U, or a lower trip point so it acts only from pd
     - a vctrl step at ff_cold on the proposal (no CI row)
     - open: the proposal is not on main
   * - W2
     - rppd moves the law's products of resistance and bias current
     - ss_cold vctrl 2.6 to 3.2 V: vp -66 to -81 mV; ss_hot +28 to +54 mV; gain proxy up to +0.34 dB at ss_cold 2.0 to 2.1 V (fits lin_span_5m 30.9 to 29.9 dB); rsil cannot reach rppd's capacitance (same aF/um^2, 37x the length)
     - medium
     - Proposed: the sprint's offset and the push's caps as V/R currents in rppd, or R_D and R_S2 re-centred; the specification's owner decides rsil against rppd (the brief says rsil loads)
     - gain at every corner on the proposal
     - open
   * - W3
     - vctrl to vp is slower in the linear part of the law
     - tt vctrl 1.0 to 2.1 V: 0.50 to 0.78 MHz against 2.0 to 3.8 MHz; vn's onset moves to 2.1 V at ss_cold (35 kHz there), likely the ctrl_bw 0.058 MHz
     - low
     - None proposed beyond W2; about 0.1 dB of lag on a 36 dB per 100 us ramp
     - ctrl_ac on the proposal
     - open
   * - W4
     - vp carries three times more of the input's second harmonic (rsil's capacitance no longer holds it)
     - tt, 5 MHz, 400 mVppd in: 5.5 mV at 10 MHz on vp (vctrl 1.2 V) against 1.9 mV
     - low
     - Proposed: crosstalk with channel A as aggressor at low gain; a small MIM on vp if it fails
     - xtalk on the proposal
     - open
   * - W5
     - vsm and the detector nodes are left to leakage in power-down
     - vsm 0.72 V at tt, 0.08 V at ss_cold; b1eg, b2eg 2.5 to 3.5 V
     - low
     - Proposed: a pd switch on vsm; the wake bench at ss_cold and at vctrl 2.4 to 2.6 V (2.6 to 3.5 us there to 4 mV of vp)
     - wake on the proposal
     - open. Held in the same review: no misfire of the detectors at rest over 30 samples (ss_cold, ff_hot), none from a 1.6 Vppd input, vs rectification -8 mV against -142 mV, no added noise at rest
