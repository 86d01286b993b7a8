# TGC ramp: the logic

`tgc_ramp` (`rtl/tgc_ramp.sv`) turns a written gain profile into the 10-bit code that the
ramp DAC puts on `vctrl` (the architecture, section "TGC ramp (phase 4)"), and drives the
power-down pin `pd` of the analog blocks between lines (the architecture, section "Two
channels, power-down, the model's level term (phase 5)"; design review R23). It is
synthesisable SystemVerilog on the kit's 1.2 V standard cells (sg13g2_stdcell) at 20 MHz,
with a `timescale` so that it also runs inside ngspice through d_cosim with Icarus.

Ports: `clk rst_n fire wr_en wr_addr[3:0] wr_data[15:0] code[9:0] ramping pd`. `code`
carries the code with its coarse field in Gray code (below); every register of the map
holds plain binary numbers. `pd` (the last port) is 1 while the analog blocks are to be off;
it goes to them through a level shifter.

## Register map

A write is `wr_en = 1` at a rising edge of `clk`; it goes to the staging bank.

| addr | register | bits of wr_data | unit |
|---|---|---|---|
| 0 | start code | [9:0] | code |
| 1, 3, 5, 7 | length of segment 0, 1, 2, 3 (0: segment skipped) | [11:0] | clocks (up to 205 us) |
| 2, 4, 6, 8 | slope of segment 0, 1, 2, 3 (unsigned) | [11:0] | 1/256 code a clock (up to 16 codes a clock) |
| 9 | hold after the last segment | [15:0] | clocks (up to 3.3 ms) |
| 10 | line period P (0: power-down off, pd never set) | [15:0] | clocks (up to 3.3 ms) |
| 11 | wake lead W: pd falls W clocks before the next fire is due | [15:0] | clocks |
| 12 to 14 | reserved; writes ignored | | |
| 15 | commit: arms the copy staging -> active (data ignored) | | |

Bits of `wr_data` above a register's width are ignored. P and W are copied into the active
bank with the rest of the profile, by the same commit rule (below).

## The code port: coarse field in Gray code

With b the code as a number (the accumulator's integer part, 0 to 1023), the port carries

    code[9:5] = g(b[9:5]),  g(x) = x ^ (x >> 1) over five bits   (coarse field, Gray)
    code[4:0] = b[4:0]                                           (fine field, binary)

| b | b[9:5] b[4:0] | code[9:5] code[4:0] |
|---|---|---|
| 0 | 00000 00000 | 00000 00000 |
| 100 | 00011 00100 | 00010 00100 |
| 511 | 01111 11111 | 01000 11111 |
| 512 | 10000 00000 | 11000 00000 |
| 1023 | 11111 11111 | 10000 11111 |

Why: the ramp DAC is being rebuilt as a two-step string whose upper bits d9..d5 pick one of
32 coarse units through one-hot lines and whose lower bits d4..d0 pick a tap of a fine
string. The fresh design review of that change found that with binary bits and level
shifters whose rise and fall differ by up to 0.3 ns, a carry such as 511 -> 512 passes for
a moment through code 0 or 1023 (in the review's runs vout fell 97 LSB, about 250 mV, for
about 50 ns at tt, and with c31 overlapping c15 vref was shorted to mid-string, 302 uA). A
segment's clock adds less than 16 codes, so it moves the coarse field by one unit at most,
and in Gray code that is one bit: the coarse selection only ever steps to a neighbouring
unit. The fine field still turns up to five bits at a carry, so during the shifters' skew
the DAC may see, for a moment, a code within one coarse unit of the step (480 or 543 on
511 -> 512); that transient belongs to the DAC's fine tree. A fire or a return jumps to the
start code and may turn several coarse bits, as any large step does.

The encoded value is registered (`code_q`, loaded with the encoded value the accumulator
takes at the same edge), so `code` still comes straight from flip-flops; the accumulator
stays binary. Reset gives all bits 0 (code 0 is 0 in both encodings). The routed netlist
drives each bit of `code` from its flip-flop through the one `sg13g2_buf_1` that the flow
puts on every output port (the final netlist of the ramp_flow run below). Whatever reads `code`
decodes the coarse field: `ocova/ramp.py` encodes the model's code with `port_code()` before
the comparison, `ocova/chain.py` decodes the shifted bits cb0..cb9 of the chain bench
(`binary_code()`), `doc/plot_ramp.py` plots the decoded code.

## From fire to the return

The rules, clock by clock, stand word for word in the comments of `rtl/tgc_ramp.sv` and of
`ocova/ramp.py` (a test holds the two equal). In short, with edge n the rising edge that
samples clock n's inputs, and the outputs of clock n those just after it:

- **Fire** at edge n (also during a ramp or a hold): ramping = 1 and code = the start code
  from clock n on (t = 0). The fire runs the active bank, or the staging bank if an armed
  copy happens at that edge.
- **Segments:** at each edge t = 1 .. L0 the accumulator (code with 8 fractional bits)
  adds S0, then S1 for L1 edges, and so on; a segment of length 0 takes no clock. The code
  is the accumulator's integer part, saturating at 1023 (no wrap).
- **Hold:** H more edges with the code unchanged.
- **Return** (design review R23): at edge t = T + H + 1 (T = L0 + L1 + L2 + L3) ramping
  falls and the code returns to the start code. ramping is high on T + H + 1 clocks.
- **Commit** (design review R26): a write to address 15 arms the copy staging -> active. The
  copy happens at the next fire, or at the next edge when idle; a commit on the same edge as
  a fire waits for the following fire. A profile written across a fire never runs half old
  and half new.
- **Reset:** `rst_n = 0` clears both banks, the ramp and pd at once (code 0, minimum gain,
  ramping 0, pd 0: awake). Its release passes two flip-flops: the first two edges with `rst_n = 1` still
  act as reset, the third is the first whose inputs count.
- `code` is the accumulator's integer part with its coarse field in Gray code (rule 7,
  above), straight from flip-flops, with no logic between them and the level shifters.
- **Power-down** (rule 8, next section): pd rises at a return that leaves time to sleep
  and falls W clocks before the next fire is due, or at a fire.

Example (the known-answer case of `tests/test_ramp.py`): start 100, one segment of 4 clocks
at 384/256, hold 2: after the fire the codes are 100, 101, 103, 104, 106, 106, 106, then 100
with ramping low; on the port, 0x044, 0x045, 0x047, 0x048, 0x04a, 0x04a, 0x04a, then 0x044
(coarse field 00011 -> 00010).

![R26](ramp_r26.png)

`doc/ramp_r26.png` (`doc/plot_ramp.py`, from the ramp_tb run below at 7959875, the port's
code decoded back to a number): design review R26's own case in the RTL. The old profile (400 clocks at 0.5 code a clock) is active; the new
start code and length (100 clocks) are written, then a fire, then the new slope (2.0 codes
a clock) and the commit during that line, then a second fire. The first line runs the old
profile exactly; the second, the new one. The dotted lines are the torn lines the review
names (50 codes instead of 200, or 800).

## Power-down (rule 8)

The analog blocks take up to 2 us to wake (the architecture, "Two channels, power-down, the
model's level term (phase 5)"), so the logic sets pd only after the code has returned to the
start code and releases it a programmable time before the next line (design review R23).
With P and W of the active bank (as it was before the edge) and s the count of edges since
the last fire (the fire's edge is s = 0; 16 bits, saturating at 65535):

- after the edge at which ramping falls (t = T + H + 1), pd = 1 if P is not 0 and
  T + H + 1 < P - W (at least one clock to sleep), else pd = 0;
- after a fire's edge, pd = 0: a fire while pd = 1 runs at once, and its line meets a waking
  channel (the user's choice of P);
- after any other edge, pd = 0 if P = 0 or s >= P - W, else pd keeps its value. When P and
  W do not change in the sleep, that is the edge with s = P - W, W clocks before the next
  fire is due at s = P; a late fire finds pd = 0 from P - W until it comes.

P - W is a signed difference: W >= P never sets pd, nor does P = 0 or a period no longer
than the line and W. Reset gives pd = 0, and pd stays 0 until the first fire's return. pd
comes from a flip-flop with no logic after it (`pd_q`), like `code`.

| clock from the fire (t) | 0 | 1 .. 6 | 7 | 8 | 9 | 10, 11 | 12 |
|---|---|---|---|---|---|---|---|
| | fire | ramp, hold | return | | t = P - W | | next fire (t = P) |
| ramping | 1 | 1 | 0 | 0 | 0 | 0 | 1 |
| pd | 0 | 0 | 1 | 1 | 0 | 0 | 0 |

The table is the known-answer line above (start 100, 4 clocks at 384/256, hold 2) with
P = 12 and W = 3, as `tests/test_ramp.py` holds it in the model and in the RTL in Icarus.

**A change from the planned rule.** The plan cleared pd only at the edge with s = P - W (or
at a fire). A commit while idle is copied at the next edge (rule 3), and the sleep between
lines is idle, so a new P or W written between lines lands while pd = 1. If the new P is 0
or the new P - W is at or below the count already reached, the edge s = P - W never comes
and pd stays 1 until the next fire, whose line then meets a channel only starting its 2 us
wake. Rule 8 clears pd at any edge with P = 0 or s >= P - W: the same edge as the plan's
while P and W stay put, and the edge after the copy when a commit in the sleep cuts P - W
to the count or below. A scratch run (the planned rule in a copy of the RTL at 7959875,
against the model of rule 8 on ramp_tb's seeded stimulus, 2026-12-24): 45 of the
stimulus's 94 copies in the sleep left pd at 1 up to the next fire, 6964 clocks in all.
`tests/test_ramp.py` keeps the planned rule as one of five wrong pd RTLs that the comparison
must flag; design failures has the note.

**The chain bench's profile** (`ocova/chain.py`, which writes `benches/chain.vec`) writes
P = 193, the clocks from the first fire (clock 26) to the second (clock 219), and W = 40
(2 us). pd rises after the return at clock 149 (7.46 us, t = 123 < P - W = 153) and falls
after clock 179 (8.96 us), 40 clocks before the second fire; a test in `tests/test_chain.py`
runs the vectors through the model and finds those two edges. The writes now end with the
commit at clock 20 (1.01 us), still before the code-0 window's end at the first fire. The
deck (`benches/chain.sp`) is not changed here: its d_cosim instance still lists the eleven
outputs up to `ramping`, and reading pd as the last output (level-shifted to the analog
blocks) is the team's edit; the chain bench was not run on this change.

## Checks

Each is a command bench with `no_corners` in `signoff/ocova.toml`; the figures below come
from `signoff sim signoff/ocova.toml BENCH --corner tt` at commit 7959875 (branch logic, the
power-down output pd), 2026-12-24: ramp_flow in the background (2 cores) with ramp_tb and
then ramp_reset beside it.

| bench | what | figures |
|---|---|---|
| ramp_tb (`python3 -m ocova.ramp tb`) | seeded random stimulus (seed 20261224): profiles written in random order with junk in the unused bits, reserved writes (addresses 12 to 14), gaps, commits idle and in mid-ramp and with a fire, fires in mid-ramp and held high, resets in mid-ramp and in the sleep with inputs during the release, a full 4095-clock segment, a hold of 65520 or more clocks run to its end (its return past the count's saturation, with P - W near 65535), and 39 R26 cases (the review's own first); for rule 8, line periods and wake leads of every kind (P = 0, W > P, W = 0, P no longer than the line, sleeps of one clock and more, any 16-bit pair), lines fired on time, in the sleep, in the wake lead and late, and commits in the sleep that change P and W; `rtl/tgc_ramp_tb.sv` applies it in Icarus and dumps code, ramping and pd every clock; `ocova/ramp.py` gives the expected trace, its code encoded as the port carries it (`port_code()`, coarse field in Gray code), compared every clock with the dumped bits, pd with them; each R26 case's two lines are also held against the old and new profiles' lines in closed form; the segment clocks must cross every one of the 31 coarse boundaries upward (they did: 31 of 31) | mismatches = 0, cycles = 301585 (rows ramp_bench, ramp_bench_cycles: met); pd 1 on 14165 clocks, 380 rises, 379 falls; of the rule 8 events in the bench's log: sleeps 380 (69 with W = 0), returns with P = 0 126, with W > P 66, with no time to sleep 44, past the count's saturation 2; wakes at P - W 220, by a commit in the sleep 45 (of 94 copies in the sleep); fires in the sleep 110, on time 41, late 127; resets in the sleep 4 |
| ramp_reset (`python3 -m ocova.ramp reset`) | `rtl/tgc_ramp_reset_tb.sv`: every input and the clock unknown, then the clock running with every other input unknown, reset asserted between edges with the inputs still unknown, inputs known and reset released, a profile (with P = 60, W = 10) run to its return and into its sleep, and a reset between edges in mid-ramp that must clear code, ramping and pd at once; pd must have been 1 in the profile's run | x_outputs = 0 over 69 samples of 12 bits (row ramp_reset: met); pd was 1 on 15 of them; before reset all 60 output bits sampled were unknown |
| ramp_flow (`python3 -m ocova.ramp_flow`) | `flow/run.sh`: the kit's stock OpenROAD flow, RTL to GDS (below) | setup_slack_slow_ns = 34.6854, hold_slack_slow_ns = 0.3456, setup_slack_fast_ns = 37.7764, hold_slack_fast_ns = 0.1119, drc_violations = 0, antenna_violations = 0 (rows ramp_setup_slow, ramp_hold_slow, ramp_setup_fast, ramp_hold_fast, ramp_drc, ramp_antenna: met) |

The stimulus grew from 150,000 to 300,000 clocks (MIN_CYCLES): with the review's case and
the long scene taking about 70,000 clocks, and one scene after it waiting out that profile's
65,535-clock hold, 150,000 clocks left too few scenes to fire a line on time after a sleep
or to reset in one (the bench refused: "the stimulus never did: fires_on_time,
resets_in_sleep"). The bench takes about 10 s.

A bench whose tool fails, or whose dump or report is missing or cut, exits non-zero and
prints no figure. The random stimulus must have done each kind of event at least once (the
list is in the bench's log), and its segments must have crossed every coarse boundary, or
the bench fails.

The encoding has its own tests in `tests/test_ramp.py`: the known values of the table above;
one-to-one over the 1024 codes; a step of one code turns exactly one of code[9:5] at each of
the 31 boundaries and none inside a unit, and no step of up to 15 codes turns more than one;
the RTL in Icarus on a line from 0 to 1023 at one code a clock, every clock against the
model and 0b01000_11111, 0b11000_00000, 0b10000_11111 at 511, 512, 1023; and four wrong
encodings (binary coarse, Gray over all ten bits, Gray shifted the wrong way, the fields
swapped) that the comparison must flag, the binary one also as a copy of the RTL in Icarus
(980 of the line's clocks flagged).

Rule 8 has its own tests there too: the table above clock by clock, in the model and in the
RTL in Icarus; the pd edges at their exact clocks for P = 0 (with W = 3 and W = 0), W > P,
W = P, P shorter than the line, no clock left to sleep, one clock of sleep, W = 0, a fire in
the sleep, a late fire, a fire in the ramp and P = 65535; every P from 0 to 19 against every
W from 0 to 13 (pd rises just when T + H + 1 < P - W, and falls at P - W); a return at
t = 65561 with P - W = 65535 (no sleep: the count has saturated); commits in the sleep
(P set to 0, W raised past the count, P cut to the count: pd falls after the edge after the
copy; P lengthened: at the new P - W), in the model and three of them in the RTL; reset in
the sleep; pd traces one clock late at a rise or a fall, or never set, flagged by the
comparison; and five wrong pd RTLs in Icarus, each flagged on one stimulus that has every
case (a count that wraps, the planned fall at s = P - W only, a fire that leaves pd set,
P - W read from the staging bank, pd one clock late). `tests/test_chain.py` runs the chain's
vectors through the model (pd after clocks 149 and 179).

**The logic fault** (`tests/faults/ramp_commit_at_once.patch`, aimed at ramp_bench): the
commit copied into the active bank at once, also in mid-ramp. Regenerated on the RTL with
pd (its context moved 20 lines, so it applied with an offset before; now at its line).
`python3 -m ocova.ramp tb` on a copy of 7959875 (`git archive`, then `patch -p1` with the
patch), 2026-12-24: mismatches = 10011 in 301585 clocks, the first at clock 477 in the
review's own case (first fire at clock 456). signoff's faults check was not rerun on this
change; on the RTL before the Gray-coded port it caught the fault (`signoff run --only
faults` on a configuration holding only ramp_tb and this fault, 2026-12-23: "caught by
spec:ramp_bench: 6287 clocks").

## The flow

`flow/run.sh [RUN_FOLDER]` runs `make -f $FLOW_HOME/Makefile` with `flow/config.mk` into the
run folder (`build/flow` for `make flow`; signoff's run folder for ramp_flow), 3 cores
unless NUM_CORES says otherwise (the ramp_flow run above: NUM_CORES=2, about 4.5 minutes).
Its settings: SystemVerilog through read_slang; CORNERS = slow fast (the
platform's 1.08 V 125 C and 1.32 V -40 C Liberty), HOLD_SLACK_MARGIN 0.1 ns; clock-tree
clusters of 8 and buffers every 100 um (the Liberty's fanout limit of 8); tracks of 0.48
by 0.42 um on Metal1 to Metal5 and a routing layer adjustment of 0.3; fill cells without
decaps. `flow/constraint.sdc`: a 50 ns clock, 0.25 ns setup and 0.05 ns hold uncertainty,
inputs at most 10 ns and at least 1 ns after the edge (driven by sg13g2_buf_2), outputs due
10 ns before the edge into 20 fF, and `set_timing_derate` -late 1.05, -early 0.95 on every
cell and net. `flow/report_corners.tcl` runs after the flow's final report (parasitics
extracted from the routed layout) and prints the worst setup and hold slack at each
corner, the reset pins' recovery and removal included; ocova/ramp_flow.py holds the worse
of the two against the flow's own worst slack (within 1 ps). Without the derate the same
layout has 0.015 to 0.024 ns more hold slack and 0.09 to 0.23 ns more setup slack (a
scratch OpenSTA session on the final database of a `make flow` run of the RTL before the
Gray-coded port, 2026-12-23; not repeated).

From the ramp_flow run above at 7959875 (the flow's cell type report, 6_report.log): 1889
cells (370 flip-flops, 1171 gates of two or more inputs, 83 inverters, 62 clock buffers and
2 clock inverters, 201 timing-repair buffers), 37,217 um^2 of cells, 44 % of an 85,502 um^2
core, a die of 329.2 x 329.2 um (108,396 um^2; the power ring takes the margin). Before pd
(the run at 9f5d316): 1367 cells, 289 flip-flops, 28,764 um^2 of cells, a die of 289.1 x
289.1 um (83,582 um^2). So rule 8 adds 522 cells (+38 %), 81 flip-flops (P and W in both
banks, 64; the 16-bit count; pd) and 8,453 um^2 of cells (+29 %); the die grows by 24,814
um^2 (+30 %) at the same 40 % core utilisation. pd comes from its flip-flop (`pd$_DFF_PN0_`)
through the one `sg13g2_buf_1` that the flow puts on every output port, like each bit of
`code` (the run's final netlist). Worst setup slack 34.7 ns at the slow corner, on a path
from the fire input (10 ns of input delay) into the phase counter (cnt[10]); the hold slack
is the binding one, 0.112 ns at the fast corner (wake_s[10] to wake_a[10], the staging to
active copy of the new W register; before pd it was start_s to start_a, 0.131 ns).

`make drc` in the run folder (the flow's KLayout deck, sg13g2_minimal, on the ramp_flow run
at 9f5d316, before pd, 2026-12-24; not repeated on the block with pd) reported 14 items,
each a chip-level density or coverage rule (Activ, Metal1 to Metal5, TopMetal1 and 2) over
the whole block; no width, spacing or enclosure rule.
The metal and active fill belongs to the chip's top level; it is no row here.

![layout](ramp_layout.png)

`doc/ramp_layout.png` (`doc/plot_ramp_layout.py` with `-rd gds=` the GDS of the ramp_flow run
at 7959875): Activ, poly, Metal1 to Metal5 and the TopMetal power ring of the routed block.

## The chain

The chain bench (`benches/chain.sp`: this RTL through d_cosim in Icarus, the ten level
shifters, rampdac and the VGA as transistors, at every corner; rows chain_gain_low,
chain_gain_high, chain_fire2) is described in "Benches". Its post script decodes the Gray
coarse field of the shifted bits (1023 is 10000 11111). With a binary DAC the same bits read
as code 543: on branch gray at 8dfdcfc (`signoff sim signoff/ocova.toml chain --corner tt`,
2026-12-24, about 50 minutes) gain_high_db was 0.84 dB with vctrl at 1.430 V; the two-step
DAC that decodes d9..d5 as Gray code landed with this change. With it: gain_low_db = -20.51,
gain_high_db = 28.35, fire2_err_db = 0.040 at tt, and -23.02, 26.09, 0.004 at ss_cold
(`signoff sim signoff/ocova.toml chain --corner tt` and `--corner ss_cold` on branch dac3,
2026-12-24); every corner is in the CI run that the datasheet names. Those runs are from
before pd; the chain's vectors now also write P = 193 and W = 40 (Power-down, above).

## Not here

The reset test runs on the RTL only, as the specification asks; no gate-level simulation of
the routed netlist is made. The chain bench was not run with pd: its deck must first take pd
as the d_cosim instance's last output and level-shift it to the analog blocks (the team's
edit of `benches/chain.sp`); the wake itself (gain and output common mode back 2 us after
release) is the analog blocks' check, not the logic's.
