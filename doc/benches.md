# Benches

One paragraph a bench of the sign-off configuration: what it measures, how, and what it
prints. Figures quoted here name their run. The control conditioner's own benches (ctrl_dc,
rectify) are described with that block's work.

## Fixture

Every deck includes the shared fixture (the architecture, Bench fixture) and defines the
source `vin` (DC 0) and `.param vctrl`. The supply comes from {vdd} as a flat PWL, which the
start-up bench replaces by its ramp; ibias takes 10 uA through 1 Mohm ‖ 1 pF; vctrl comes
from its parameter through 10 kohm; ideal baluns put v(vin) differentially on 0.8 V, and each
input is fed from them through 200 ohm, the LNA's output impedance (design review R15), made
noiseless in .noise (`noisy=0`) since the noise row is the VGA's own; 1 pF sits between outp
and outn. Gains are taken from vin, so the source impedance's loading of the input pair and
of ctrl's replica gates is in every figure. No bench of the sign-off configuration names a
device inside inpair or tiamirror, whose extracted devices signoff renumbers (design review
R16): currents come from 0 V probes in the levels above, VI1A and VI1B in vga (M1a's and
M1b's drain current into x) and VI3A and VI3B in tia (I3 into tiamirror's M3 diodes), besides
the loop probes VPA, VPB, IPA, IPB (tia) and VPC, IPC (cmfb). Devices of cmfb, ctrl and
tailmirror stay schematic and may be probed by name.

## gain

Differential gain (outp − outn)/vin at one frequency, `.param freq` (1 MHz unless a row or
`--at freq=...` sets it), from single-point .ac runs at vctrl 0 to 3.3 V in 50 mV steps,
written to gain_law.txt (vctrl, gain_db, phase_deg). It prints gain_max_db (3.3 V),
gain_min_db (0 V) and gain_range_db only when all 67 points ran and the phase of outp − outn
at maximum gain lies within ±30° of the input's (design review R7); that sign check is always
made at 1 MHz, whatever freq is, since at 5 MHz the bandwidth alone turns the phase by some
20°. The post script (ocova.linfit) prints lin_span_db, lin_err_full_db and slope_ratio
(design review R1) from the table. The stretch rows lin_span_5m and gain_min_5m run it at
5 MHz at every corner (design review R17).

## ac

Bandwidth at vctrl = 3.3 V: .ac from 10 kHz to 1 GHz, bw_mhz where the gain falls 3 dB below
its 1 MHz value, no figure if it does not within the sweep. For design review R4 it logs gm1
and gm3 from two runs at 10 kHz, first the input and then an AC current into xa alone
(through the TIA's IPA): M1a's drain current (VI1A) against vgs = v(inp) − v(sa) and
vds = v(xa) − v(sa) in both runs gives gm1 and gds1 apart, and gm3 is the conductance of the
M3a diode (gm + gds), I3a's AC current over v(xa). At tt this gm1 is 1.3405 mS, equal to the
schematic device's own gm to five digits, and the diode's conductance 0.1255 mS against a
device gm of 0.1231 mS (signoff sim ac, tt, 2026-12-23, before and after the probes).

## noise

.noise of v(outp, outn) referred to vin, one point at 1 MHz, vctrl = 3.3 V: vn_nv in
nV/rtHz. The 200 ohm source resistors are noiseless; the bias and control source impedances
make their noise. The deck writes every generator's density to noise_contrib.raw, from which
the post script (ocova.noise_share) logs each device's share (design review R11); it prints
no figure. For the datasheet a second .noise, 10 kHz to 100 MHz at 5 points a decade, follows
in the same run and goes to noise_spectrum.txt (frequency, input- and output-referred density
in V/rtHz); doc/plot_noise.py draws doc/noise.png from a named run folder. Its 1 MHz point
equals vn_nv: 6.09 nV/rtHz at tt, rising to 22.9 nV/rtHz at 10 kHz (flicker) and flat near
5.8 nV/rtHz from 5 to 30 MHz (signoff sim noise at tt, 2026-12-23).

## thd

THD at 400 mVppd differential out and 2 MHz, at `.param vctrl` (3.3 V, maximum gain, unless
set). The first input amplitude is 0.2 V over the small-signal gain at 2 MHz; each run is a
6 us transient (12 periods) whose fundamental over the last 8 periods sets the next amplitude,
by a secant on log swing against log input, until the swing is within 1 % of 400 mVppd (at
most 6 runs). The small-signal scaling alone is not enough below maximum gain: at vctrl =
1.5 V it gave 1448 mVppd, the weak-inversion degeneration expanding the gain by 3.6 times
(design review R10; signoff sim thd, tt, 2026-12-23). The last wave goes to thd_wave.txt; the
post script (ocova.thd) prints the swing it saw and thd_dbc (harmonics 2 to 10 from an FFT over
the 8 periods), and no figure if the swing is more than 2 % off 400 mVppd. The stretch row
thd_vctrl runs it at vctrl 1.5, 2.2 and 2.9 V at tt.

## loop

Tian's double injection, Middlebrook's combination T = (Tv·Ti − 1)/(Tv + Ti + 2), at vctrl 0,
0.55, 1.10, 1.65, 2.20, 2.75 and 3.30 V. The TIA loop is broken at the feedback wire from
Rf ‖ Cf into x, its only path, in four cases: side a alone, side b alone, both in anti-phase
(differential) and both in phase (common mode). The CMFB loop is broken at the DDA output into
vcmfb. The margin is 180° plus the phase of T where |T| last falls through 1; a case whose |T|
never reaches 1 counts as measured and sets no margin. It logs T0 at 10 kHz and each crossover
(design review R4, R5) and prints pm_tia_deg (worst of 28 cases) and pm_cmfb_deg (worst of 7)
only when every case was measured.

## psrr

At vctrl = 3.3 V. The DC operating point gives vos_out_mv = V(outp) − V(outn), judged by the
binding row vos_out without mismatch and by the stretch row vos_out_sigma over the 30
fixed-seed samples (design review R18), and logs I3a and I3b from the probes, V(xa) − V(vcmref)
and the output common mode against vcmref (design review R6). Two single-point .ac runs at
1 MHz, the input and then vdd at unit AC, give psrr_db = 20 log10(|A_dm| / |A_supply|),
input-referred; the row's 50 mVpp on vdd is small-signal here. Without mismatch the circuit is
symmetric, so offset and PSRR are set by numerical noise (vos_out_mv about 1e-9 mV, psrr_db
about 180 dB at tt): the bench lists vos_out_mv as printed, and only the samples say anything
about PSRR.

## startup

At vctrl = 3.3 V the flat supply is replaced by a ramp from 0 to vdd in 1 us (design review
R14), and a 60 us transient runs. The final values are the outputs at 60 us, which must agree
with those at 50 us within 1 mV, else no figure. t_settle_us is the time from the ramp's end
to the last crossing of the 20 mV band around the final values by either output, 0 if both
are inside the band before the ramp ends. At tt the outputs sink to about 20 mV while vdd
passes 1.6 to 2.9 V and come up only after the ramp: 0.14 us (signoff sim startup, tt,
2026-12-23).

## power

A 20 us transient at each of vctrl 0, 1.65 and 3.3 V, supply current and vdd averaged over the
last 5 us: p_mw is the worst of the three, printed only when all three were measured. It logs
V(ibias) and the reference current 10 uA − V(ibias)/1 Mohm (design review R3).

## op

Operating point at vctrl 3.3 and 0 V (design review R2): the saturation margin |VDS| − |VDSAT|
of every DDA device in cmfb (inputs, references, tail cascodes, NMOS mirror), worst as
dda_sat_mv, and the output common mode against vcmref, worst as ycm_err_mv, both printed only
when both operating points were read. It logs V(vcmfb), V(sa), M1a's drain current and I3a
from the probes.

## step

The vctrl step response, a datasheet figure (stretch rows step_up, step_down, step_glitch,
no bound). vctrl steps 0 to 3.3 V at 1 us and back at 9 us, 10 ns edges through the fixture's
10 kohm, and the deck runs two 17 us transients. The first has no input: step_glitch_mv is the
largest excursion of the output common mode or of outp − outn from its level before each
step, at full time resolution; it also logs the same excursions as one-period (200 ns) means,
the time vn and vp take to stay within 2 mV of their final values, and the largest moves of
ctrl's buffered levels vsb and prb. The second carries a 4 mV peak differential tone at 5 MHz
(about 200 mVppd out at maximum gain, half the THD row's swing); its envelope is a sliding
one-period I/Q demodulation of outp − outn on a 2 ns grid, placed at the window's centre.
t_up_us and t_down_us are the times from each step until that envelope stays within 1 dB of
its final value (the mean of the last microsecond before the next step or the end), printed
only if both steps' envelopes drift less than 0.1 dB over the last 2 us. The one-period window
limits resolution to about 0.1 us. Figures at tt, ss_hot and ff_cold (`signoff sim
signoff/ocova.toml step --corner C -j 2`, 2026-12-23): t_up_us 0.083, 0.087, 0.077; t_down_us
0.83, 0.96, 0.64; step_glitch_mv 151, 117, 173. The gain reaches maximum as soon as vn does (vn
is within 0.1 V of its top 70 ns after the edge) and falls as vn decays towards MN's
threshold, in about 1 us. The glitch is a common-mode spike of about 20 ns on the up step. It
peaks while vp falls (about 0.6 V within 20 ns, before vn has moved), so it is read as vp's
edge through MP's gate capacitance into sa and sb, carried by the input pair into x as common
mode; one-period means keep 8 to 11 mV of it, and the down step gives 4 to 6 mV. It scales with the edge: at tt,
151 mV for a 10 ns edge, 33 mV for 100 ns and 3 mV for 1 us (scratch runs of this deck's
first transient with slower edges, 2026-12-23). Without mismatch the differential DC
excursion stays below 0.03 mV by symmetry.

## overload

Overload recovery at maximum gain (vctrl = 3.3 V), a datasheet figure (stretch row
overload_recovery, no bound). A single-point .ac at 5 MHz sets the input for 400 mVppd out at
this corner; the transient then carries a 5 MHz tone of one tenth of that input (40 mVppd out),
a burst of 15 periods (1 to 4 us) at ten times that input, switched at zero crossings, and the
small tone again up to 14 us. The log states the overdrive (input peak, the 4 Vppd the
burst would give if linear) and the burst's output swing: 3.24 Vppd at tt, with outp
between 0.064 and 1.73 V. The small-signal response is taken before the burst: the one-period
envelope (as in step) and each output's one-period mean; the run must end within 0.1 dB and
2 mV of it, else no figure. t_recover_us is the time from the burst's end until the envelope
stays within 1 dB of the small-signal amplitude and each output within 20 mV of its
small-signal DC, whichever is later. At tt, ss_hot and ff_cold (`signoff sim
signoff/ocova.toml overload --corner C -j 2`, 2026-12-23): 0.131, 0.147 and 0.135 us, about
the one-period window's resolution, so recovery takes at most about one period of 5 MHz.


## tgc

The specification's TGC replay, a command bench (`python3 -m ocova.tgc`). It builds the model
at its corner from its own block runs (the model's run_blocks on the corner's header and
netlist; model.json in the run folder). The echo record: 40 equal point scatterers, one per
2.5 us of round trip with a seeded jitter of ±0.4 us (echoes at least 1.7 us apart, so none
overlap), c = 1540 m/s, so 100 us reaches 7.7 cm; each echo is a 5 MHz cosine under a Gaussian
envelope (sigma 0.25 us: 3 cycles and 1.5 MHz wide at −6 dB), delayed to its round trip and
attenuated in frequency by 0.5 dB/cm/MHz over the two-way path, sampled at 200 MHz. At 5 MHz
the 7.7 cm cost 38.5 dB; the echo's envelope falls 37.12 dB, since its spectrum slides down to
where tissue takes less, and that fall is what the ramp must make up. The ramp: the model's
gain at 5 MHz over vctrl 0 to 3.3 V in the gain bench's 50 mV steps, its widest linear run and
fitted slope by ocova.linfit (as lin_span_db); vctrl rises linearly over 100 us by 37.12 dB over
that slope, centred on the middle of the linear run. The replay is a short-time
frequency-domain product: Hann frames of 2 us every 1 us, each multiplied in frequency by
A(vctrl at the frame's centre, f) and added back. One frequency would not do, since the pulse
spans 3 to 7 MHz, where the output pole and the C_s floor tilt A; the gain moves only 0.4 dB in
a frame. The input is scaled so that the compensated output is 100 mVppd (an echo from depth 0
then takes 0.75 to 1.3 Vppd at the input): the low end of a sensible output, since the
weak-inversion degeneration expands the gain at mid gain (design review R10). tgc_spread_db is
the spread (max − min) of the compensated echo peaks (the envelope is the analytic signal over 1
to 20 MHz; each peak is taken within ±0.6 us of its arrival), a datasheet figure; an exactly
dB-linear gain, flat in frequency, leaves 0.4 dB, the record's own floor from that spectral
slide. The transistor stretch is the three echoes after 50 us (mid record and mid gain, 49.85 to
57.59 us): vin is a PWL of the record's samples and vctrl a PWL of the ramp's ends through the
fixture's 10 kohm (benches/tgc.sp; the code writes tgc_setup.inc in the run folder), a 7.7 us
transient of the whole VGA at 1 ns steps from its operating point. The model replays the same
stretch, and tgc_agree_db is the largest difference of the echo peaks in dB, held to 0.5 dB,
the specification's model agreement, at every corner (about 100 s a corner). The bench exits
non-zero and prints no figure when a block run, ngspice, or the transient's raw file (missing,
cut off, or ending early) fails. It writes tgc_record.txt, tgc_echoes.txt, tgc_stretch.txt and
tgc_run.json (corner, date, commit, netlist), from which `make tgc` draws doc/tgc.png.

Figures (`signoff sim signoff/ocova.toml tgc --corner C -j 2`, 2026-12-23, at 6185b9f with the
bench as committed): tgc_agree_db 0.73 dB at tt, 0.51 ss_hot, 1.53 ff_cold, 1.42 ss_cold,
0.54 ff_hot, missed at every corner, the transistors always above the model; tgc_spread_db
3.10 dB at tt, 11.48 ss_hot, 2.91 ff_cold, 3.10 ss_cold, 12.40 ff_hot. At the hot corners the
linear run at 5 MHz is only 25 to 26 dB (the stretch row lin_span_5m), so the 37 dB ramp runs
into the push at its top (3.23 V at ss_hot). The excess gain of the transistors has two parts
(scratch runs of the same stretch, 2026-12-23): ctrl's vp leads its DC law on the ramp (by
1.1 mV at tt, 0.65 mV at ff_cold), about +0.2 dB at any level; and the rest is large-signal
expansion, since with vctrl held flat at ff_cold the echoes at the ramp's input level read
+1.33 dB against the model and +0.04 dB at a fifth of it. At tt with the ramp the difference is
+0.23, +0.34, +0.73 and +2.17 dB for 20, 50, 100 and 200 mVppd out; at 100 mVppd out it is
+18 dB on the first echoes (3 us, vctrl 0.8 V, about 0.9 Vppd in), +4.7 dB at 25 us, +0.19 dB
at 75 us and +0.16 dB at 90 us, against the whole VGA's own .ac law. The model's compensated
record is thus optimistic in the near field: the transistors cannot take the near echoes at the
low-gain end of this ramp linearly.

## The TGC ramp's analog benches (lshift, dac_step, dac_sweep, dac_taps)

Their fixture is benches/dac_fixture.inc (the architecture, TGC ramp): vdd from {vdd}, vddl
from the corner's {vddl}, the DAC's own vdd through a 0 V probe (VIDAC), vref 2.7 V through
100 ohm (a buffered reference), ten lshift instances in front of rampdac, each fed through
200 ohm from a 1.2 V logic source that the deck writes (0.3 ns edges), and vout loaded by the
gates of ctrl's two control NMOS (w=4u l=1u and w=0.5u l=8u) with channel and body at ground,
so that above threshold their whole gate capacitance loads vout. Figures and their runs are in
"The ramp DAC and the level shifter".

- **lshift:** one shifter alone (its own vdd and vddl), input through 200 ohm with 0.3 ns
  edges, 20 fF on y (rampdac's input inverter and wire). Delay from the input at vddl/2 to y at
  vdd/2, both edges, worst printed as t_delay_ns; the current of vdd and vddl together averaged
  in each settled state (13 ns windows), worst as i_static_na. No figure unless y sits at its
  rail in each window and both edges were measured.
- **dac_step:** code 504 to 520 at 100 ns, back at 450 ns, and 504 to 528 at 800 ns, through
  the shifters (all across the coarse boundary 15/16; 528 is fine code 16, the largest tap
  resistance, at mid-scale). Settling time of the first two edges from the edge's midpoint at
  the shifter's input to the last crossing of the final level ± 1/2 LSB (2.7 V/1024), both
  bands checked when vout went past them, worse edge printed as t_settle_ns; tau_ns is the
  larger of the 504 to 520 and the 504 to 528 steps' (last crossings of 1/e and 1/e^3 of each
  step). No figure unless the steps are 16 and 24 ± 0.5 LSB and the return within 0.1 LSB of
  the start. Writes dac_step_wave.txt (doc/plot_dac.py).
- **dac_sweep:** codes 33k (k = 0 from the operating point, then 1 to 31, one every 400 ns
  from 200 ns) and the return from 1023 to 0 (held 390 ns), through the shifters: every coarse
  line and every path of the fine tree once, every bit both ways. In each hold's last 40 ns it
  reads the fine string's 32 nodes (f0 = FB to f31), so code 32k + f is node f with coarse unit
  k selected (coarse unit 0 read after the return), and prints the worst DNL (dnl_min_lsb) and
  worst |INL| (inl_max_lsb) over all 1024 codes against their end-point line; vout against the
  node of its code (fine code k) in all 33 holds, the worst as path_err_lsb; the full-scale
  error fs_err_pct from vout at 1023 against 1023/1024 of 2.7 V; and i_total_ua, the worst of
  I(VIDAC) - I(VREF) over the holds. No figure if the fine string's ends (FB, FT) sit more than
  1 LSB from their coarse unit's nodes in any hold, or if any level was not measured.
- **dac_taps:** rampdac alone, vref through 100 ohm, the fine bits at 0 and the coarse code
  k = d9..d5 from one swept source through five behavioural bit sources (0 or vdd): a DC
  sweep of k from 0 to 31 gives the fine string's 32 nodes on each coarse unit (all 1024
  codes), and dnl_min_lsb and inl_max_lsb as in dac_sweep, with the same check of FB and FT
  against their coarse nodes. Its rows are the 30-sample mismatch rows.
