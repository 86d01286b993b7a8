"""The TGC ramp's model (the architecture, "TGC ramp (phase 4)" and "Two channels, power-down,
the model's level term (phase 5)"; design review R23, R26), and its two command benches in Icarus: the self-checking bench (`python3 -m ocova.ramp tb`,
signoff's ramp_tb) and the reset test (`python3 -m ocova.ramp reset`, signoff's ramp_reset).

The model steps the ramp one clock at a time from a list of per-clock inputs, by the rules
below; the same rules stand word for word in rtl/tgc_ramp.sv. The RTL counts down the clocks
left in each phase; the model counts the clocks since the fire and compares them with the
segments' running sums, so the two are not one rule written twice. For pd (rule 8) the RTL
compares its saturating count with P - W in unsigned 17-bit sums, also at the return; the
model sets pd at the return from the line's own T+H+1 against P - W as signed integers.

Register map (wr_en = 1 at a rising edge of clk writes the staging bank):
  addr 0           start code, wr_data[9:0]
  addr 1, 3, 5, 7  length of segment 0..3 in clocks, wr_data[11:0] (0: segment skipped)
  addr 2, 4, 6, 8  slope of segment 0..3 in 1/256 code a clock, wr_data[11:0] (unsigned)
  addr 9           hold after the last segment in clocks, wr_data[15:0]
  addr 10          line period P in clocks, wr_data[15:0] (0: power-down off, pd never set)
  addr 11          wake lead W in clocks, wr_data[15:0]
  addr 12 to 14    reserved: writes ignored
  addr 15          commit: arms the copy staging -> active (data ignored)
"""

from __future__ import annotations

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from itertools import accumulate
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tgc_ramp.sv"
TB = ROOT / "rtl" / "tgc_ramp_tb.sv"
RESET_TB = ROOT / "rtl" / "tgc_ramp_reset_tb.sv"

# CLOCK BY CLOCK
# Every input is sampled at the rising edge of clk; "edge n" is the rising edge at which
# the inputs of clock n are sampled, and the outputs of clock n are those just after it.
# 1. Reset. rst_n = 0 clears at once (asynchronously) both banks, the armed flag, the ramp
#    and pd: code = 0, ramping = 0, pd = 0. rst_n passes through two flip-flops, so the
#    logic leaves reset two edges after rst_n rises: if rst_n is 1 at edges r and r+1 (0
#    before), edges r and r+1 still act as reset, and edge r+2 is the first whose inputs
#    count.
# 2. Writes. wr_en = 1 at edge n with wr_addr 0 to 11 writes the staging bank; the new value
#    is there after edge n. wr_addr 15 (commit) sets the armed flag after edge n. wr_addr
#    12 to 14 does nothing. Bits of wr_data above a register's width are ignored.
# 3. Copy. At edge n the staging bank, as it was before edge n, is copied into the active
#    bank if the armed flag was set before edge n and either fire = 1 at edge n or ramping
#    was 0 before edge n; the copy clears the armed flag, unless a commit at edge n sets it
#    again. So a commit while idle takes effect at the next edge, a commit during a ramp at
#    the next fire, and a commit on the same edge as a fire waits for the following fire.
# 4. Fire. fire = 1 at edge n (re)starts the ramp, also during a ramp or a hold: after
#    edge n, ramping = 1 and the accumulator holds the start code (8 fractional bits 0) of
#    the profile that the fire runs: the staging bank if it is copied at edge n, else the
#    active bank.
# 5. Ramp. With L0..L3 the segment lengths, S0..S3 the slopes, H the hold, of the active
#    bank, and t the count of edges since the fire (the fire's edge is t = 0): at the edge
#    with t in (L0+..+L(k-1), L0+..+Lk] the accumulator adds Sk, saturating at 1023 + 255/256
#    (no wrap); at the edges with t in (T, T+H], T = L0+L1+L2+L3, it holds; at the edge with
#    t = T+H+1 ramping falls to 0 and the accumulator returns to the active start code.
#    A segment of length 0 takes no clock. ramping is 1 on T+H+1 clocks, from the fire's.
# 6. Idle. With ramping = 0, code is the active bank's start code.
# 7. code is the accumulator's integer part b with its upper five bits in Gray code:
#    code[9:5] = b[9:5] ^ (b[9:5] >> 1), code[4:0] = b[4:0]. A segment's clock adds less
#    than 16 codes, so it changes at most one of code[9:5] (a fire or a return may change
#    several). code comes straight from flip-flops (no logic after them), loaded with the
#    encoded value the accumulator takes at the same edge.
# 8. Power-down. pd = 1 turns the analog blocks off. With P and W the line period and the
#    wake lead of the active bank as it was before edge n, and s the count of edges since
#    the last fire, at edge n (the fire's edge is s = 0; s saturates at 65535, so at the
#    return s < P - W just when T+H+1 < P - W): after an edge n without fire at which
#    ramping falls (rule 5, t = T+H+1), pd = 1 if P is not 0 and s < P - W, else pd = 0;
#    after an edge with fire = 1, pd = 0; after any other edge, pd = 0 if P = 0 or
#    s >= P - W, else pd keeps its value. P - W is a signed difference, so W >= P never
#    sets pd. Thus pd stays 0 from reset until the first fire's return; it rises at a return
#    that leaves at least one clock to sleep and falls after the edge with s = P - W, W
#    clocks before the next fire is due (s = P); if that fire comes late, pd stays 0 until
#    it comes; a fire while pd = 1 runs at once (its line meets a waking channel). A commit
#    while pd = 1 is copied at the next edge (rule 3); if the new P is 0 or the new P - W
#    is at most s, pd falls after the edge that follows the copy. pd comes straight from a
#    flip-flop.

FRAC = 8                                # fractional bits of the accumulator
ACC_MAX = (1024 << FRAC) - 1            # 1023 + 255/256
COMMIT = 15
SEED = 20261224                         # the bench's fixed seed
S_MAX = 0xFFFF                          # rule 8: the count since the fire saturates here
MIN_CYCLES = 300_000                    # clocks the bench drives (the row asks for 50,000)


class BenchError(RuntimeError):
    """A tool failed, or a vector file is missing, garbled or cut: no figure is printed."""


class Cycle(NamedTuple):
    """The inputs of one clock, sampled at its rising edge."""
    rst_n: int
    fire: int
    wr_en: int
    addr: int
    data: int


@dataclass
class Profile:
    start: int = 0
    length: list = field(default_factory=lambda: [0, 0, 0, 0])
    slope: list = field(default_factory=lambda: [0, 0, 0, 0])
    hold: int = 0
    period: int = 0                     # P, rule 8 (0: power-down off)
    wake: int = 0                       # W, rule 8

    def copy(self) -> "Profile":
        return Profile(self.start, list(self.length), list(self.slope), self.hold,
                       self.period, self.wake)

    def clocks(self) -> int:
        """T + H: the clocks of a line after its fire, before the return."""
        return sum(self.length) + self.hold

    def writes(self) -> list:
        """(addr, value) of the twelve registers, in address order."""
        w = [(0, self.start)]
        for k in range(4):
            w += [(1 + 2 * k, self.length[k]), (2 + 2 * k, self.slope[k])]
        return w + [(9, self.hold), (10, self.period), (11, self.wake)]


# ------------------------------------------------------------------------- THE MODEL

class Ramp:
    """tgc_ramp, clock by clock (the rules above). clock() takes one Cycle and gives the
    outputs just after its edge, (code, ramping, pd), the code as a binary number (port_code
    gives the port's bits, rule 7). The first clock must be a reset."""

    def __init__(self):
        self.sync = None                # the reset synchroniser; None: never reset
        self.events = {}                # what happened, for the bench's coverage list

    def _count(self, name):
        self.events[name] = self.events.get(name, 0) + 1

    def _clear(self):
        self.staging, self.active = Profile(), Profile()
        self.armed = False
        self.ramping = False
        self.t = 0                      # edges since the fire
        self.acc = 0                    # code with FRAC fractional bits
        self.s = None                   # rule 8: edges since the fire, saturating; None: no fire yet
        self.pd = False
        self.slept = False              # pd was 1 since the last fire (for the coverage list)

    def outputs(self):
        code = self.acc >> FRAC if self.ramping else self.active.start
        return code, int(self.ramping), int(self.pd)

    def write(self, addr, data):
        if addr == 0:
            self.staging.start = data & 0x3FF
        elif 1 <= addr <= 8 and addr % 2 == 1:
            self.staging.length[(addr - 1) // 2] = data & 0xFFF
        elif 2 <= addr <= 8:
            self.staging.slope[(addr - 2) // 2] = data & 0xFFF
        elif addr == 9:
            self.staging.hold = data & 0xFFFF
        elif addr == 10:
            self.staging.period = data & 0xFFFF
        elif addr == 11:
            self.staging.wake = data & 0xFFFF
        elif addr != COMMIT:
            self._count("reserved_writes")

    def step(self):
        """One edge of a running ramp without fire (rule 5)."""
        self.t += 1
        p = self.active
        ends = list(accumulate(p.length))           # L0, L0+L1, ...
        for k in range(4):
            if self.t <= ends[k]:
                if self.acc + p.slope[k] > ACC_MAX:
                    self._count("saturated_clocks")
                self.acc = min(self.acc + p.slope[k], ACC_MAX)
                return
        if self.t <= ends[3] + p.hold:
            return
        self.ramping = False
        self._count("returns")
        return True

    def clock(self, c: Cycle):
        if not c.rst_n:                             # rule 1
            if self.sync is not None and self.ramping:
                self._count("resets_in_ramp")
            if self.sync is not None and self.pd:
                self._count("resets_in_sleep")
            self._clear()
            self.sync = (0, 0)
            return self.outputs()
        if self.sync is None:
            raise ValueError("the stimulus must begin with a reset (rst_n = 0)")
        live = self.sync[1] == 1
        self.sync = (1, self.sync[0])
        if not live:
            if c.fire or c.wr_en:
                self._count("inputs_in_reset_release")
            return self.outputs()
        commit = bool(c.wr_en) and c.addr == COMMIT
        copy = self.armed and (bool(c.fire) or not self.ramping)   # rule 3
        before = self.staging.copy()
        bank = self.active                                          # before the edge (rule 8)
        if c.wr_en:                                                 # rule 2
            self.write(c.addr, c.data)
        if copy:
            self.active = before
            self._count("copies_at_fire" if c.fire else "copies_idle")
        if commit:
            self._count("commits_in_ramp" if self.ramping else "commits_idle")
            if c.fire:
                self._count("commits_with_fire")
        self.armed = commit or (self.armed and not copy)
        if copy and not c.fire and self.pd:
            self._count("copies_in_sleep")
        returned = False
        if c.fire:                                                  # rule 4
            self._count("fires_in_ramp" if self.ramping else "fires")
            if 0 in self.active.length:
                self._count("fires_with_skipped_segment")
            self.ramping = True
            self.t = 0
            self.acc = self.active.start << FRAC
        elif self.ramping:                                          # rule 5
            returned = bool(self.step())
        self.power_down(bool(c.fire), returned, bank)
        return self.outputs()

    def power_down(self, fire, returned, bank):
        """Rule 8 at one edge: bank is the active bank as it was before the edge."""
        P, W = bank.period, bank.wake
        if self.s is not None:
            self.s = min(self.s + 1, S_MAX)         # the count at this edge, but for a fire
        if fire:
            self._fire_events(P, W)
            self.s, self.pd, self.slept = 0, False, False
            return
        if returned:
            line = bank.clocks() + 1                # T+H+1: the return's edge
            self.pd = P != 0 and line < P - W
            self._count("sleeps" if self.pd else
                        "returns_pd_off" if P == 0 else
                        "returns_wake_over_period" if W > P else
                        "returns_no_time_to_sleep")
            if self.pd:
                self.slept = True
                if W == 0:
                    self._count("sleeps_wake_zero")
            if line > S_MAX and P - W > 0:
                self._count("returns_past_saturation")
        elif self.pd and (P == 0 or self.s >= P - W):
            self.pd = False
            self._count("wakes_at_lead" if self.s == P - W else "wakes_by_copy")

    def _fire_events(self, P, W):
        if self.pd:
            self._count("fires_in_sleep")
        elif self.slept and P and self.s == P:
            self._count("fires_on_time")
        elif self.slept and P and self.s > P:
            self._count("fires_late")


def run(cycles):
    """The model's outputs for every clock of a stimulus: [(code, ramping, pd), ...]."""
    m = Ramp()
    return [m.clock(c) for c in cycles]


def port_code(b):
    """Rule 7: the bits of the code port for the binary code b, the coarse field b[9:5] in
    Gray code g(x) = x ^ (x >> 1), the fine field b[4:0] as it is."""
    coarse, fine = b >> 5, b & 0x1F
    return (coarse ^ (coarse >> 1)) << 5 | fine


def on_port(outputs):
    """[(code, ramping, pd), ...] of the model as the RTL's ports carry them."""
    return [(port_code(c), r, pd) for c, r, pd in outputs]


def ramp_part(outputs):
    """[(code, ramping), ...]: the outputs without pd, as line() gives a line."""
    return [(c, r) for c, r, _ in outputs]


def pd_edges(outputs):
    """(rises, falls): the clocks after whose edge pd went 0 -> 1, and 1 -> 0."""
    pd = [o[2] for o in outputs]
    rises = [i for i in range(1, len(pd)) if pd[i] == 1 and pd[i - 1] == 0]
    falls = [i for i in range(1, len(pd)) if pd[i] == 0 and pd[i - 1] == 1]
    return rises, falls


def line(p: Profile):
    """One whole line in closed form, from the fire's clock (t = 0) to the return
    (t = T+H+1): the accumulator is the start plus every slope times the clocks of its
    segment spent so far, at most ACC_MAX (slopes are unsigned, so it never falls)."""
    out, total = [], 0
    per_clock = [s for k in range(4) for s in [p.slope[k]] * p.length[k]]
    per_clock += [0] * p.hold
    out.append((p.start, 1))
    for s in per_clock:
        total += s
        out.append((min((p.start << FRAC) + total, ACC_MAX) >> FRAC, 1))
    out.append((p.start, 0))
    return out


def compare(expected, got):
    """Clocks (indices) where the RTL's outputs differ from the expected ones; an unknown
    output (None) always differs. Lists of unequal length are a bench error. The two lists
    must carry the code alike: the RTL's dump is the port's bits, the model's on_port()."""
    if len(expected) != len(got):
        raise BenchError(f"{len(got)} clocks dumped, {len(expected)} expected")
    return [i for i, (e, g) in enumerate(zip(expected, got)) if e != g]


# ---------------------------------------------------------------- VECTOR FILES

STIM_HEAD = "# tgc_ramp stimulus: one clock a line: rst_n fire wr_en wr_addr(hex) wr_data(hex)"
DUMP_HEAD = "# tgc_ramp dump: one clock a line: clock code(hex) ramping pd, 1 ns after its rising edge"
STIM_LINE = re.compile(r"([01]) ([01]) ([01]) ([0-9a-f]) ([0-9a-f]{4})")
DUMP_LINE = re.compile(r"(\d+) ([0-9a-fA-FxXzZ]{3}) ([01xXzZ]) ([01xXzZ])")
END_LINE = re.compile(r"# end (\d+)")


def write_stimulus(path, cycles):
    with open(path, "w") as fh:
        fh.write(STIM_HEAD + "\n")
        for c in cycles:
            fh.write(f"{c.rst_n} {c.fire} {c.wr_en} {c.addr:x} {c.data:04x}\n")
        fh.write(f"# end {len(cycles)}\n")


def _lines(path, head):
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise BenchError(f"cannot read {path}: {exc}") from exc
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or lines[0] != head:
        raise BenchError(f"{path}: first line is not {head!r}")
    end = END_LINE.fullmatch(lines[-1]) if len(lines) > 1 else None
    if end is None:
        raise BenchError(f"{path}: no '# end N' last line (cut?)")
    body = lines[1:-1]
    if int(end.group(1)) != len(body):
        raise BenchError(f"{path}: end line says {end.group(1)} clocks, {len(body)} lines")
    return body


def read_stimulus(path):
    cycles = []
    for i, s in enumerate(_lines(path, STIM_HEAD)):
        m = STIM_LINE.fullmatch(s)
        if m is None:
            raise BenchError(f"{path}: clock {i} garbled: {s!r}")
        cycles.append(Cycle(int(m.group(1)), int(m.group(2)), int(m.group(3)),
                            int(m.group(4), 16), int(m.group(5), 16)))
    return cycles


def read_dump(path):
    """[(code or None, ramping or None, pd or None), ...], code as the port's bits (rule 7):
    None where any bit is x or z."""
    out = []
    for i, s in enumerate(_lines(path, DUMP_HEAD)):
        m = DUMP_LINE.fullmatch(s)
        if m is None or int(m.group(1)) != i:
            raise BenchError(f"{path}: clock {i} garbled: {s!r}")
        code = None if re.search("[xXzZ]", m.group(2)) else int(m.group(2), 16)
        ramp = None if m.group(3) in "xXzZ" else int(m.group(3))
        pd = None if m.group(4) in "xXzZ" else int(m.group(4))
        if code is not None and code > 1023:
            raise BenchError(f"{path}: clock {i}: code {code} is not 10 bits")
        out.append((code, ramp, pd))
    return out


# ---------------------------------------------------------------- THE STIMULUS

class Stimulus:
    """Builds a seeded random list of Cycles: profiles written in random order with junk in
    the unused bits, reserved writes and gaps, commits, fires (some in mid-ramp), resets;
    line periods and wake leads that sleep or not, fires on time, early and late."""

    def __init__(self, seed=SEED):
        self.rng = random.Random(seed)
        self.cycles = []
        self.r26 = []                   # (fire1, fire2, old, new) of each R26 case
        self.plan = Profile()           # what the last full write set, to size the waits

    def emit(self, rst_n=1, fire=0, wr_en=0, addr=None, data=None):
        r = self.rng
        if addr is None:
            addr = r.randrange(16)
        if data is None:
            data = r.randrange(1 << 16)
        self.cycles.append(Cycle(rst_n, fire, wr_en, addr, data))
        return len(self.cycles) - 1

    def idle(self, n):
        for _ in range(n):
            self.emit()

    def write(self, addr, value, fire=0):
        width = {0: 10, 9: 16}.get(addr, 12 if addr <= 8 else 16)
        junk = self.rng.randrange(1 << 16) & ~((1 << width) - 1) & 0xFFFF
        return self.emit(fire=fire, wr_en=1, addr=addr, data=(value & 0xFFFF) | junk)

    def commit(self, fire=0):
        return self.emit(fire=fire, wr_en=1, addr=COMMIT)

    def fire(self):
        return self.emit(fire=1)

    def reset(self, n):
        for _ in range(n):
            self.emit(rst_n=0, fire=self.rng.randrange(2), wr_en=self.rng.randrange(2))

    def profile(self, short=False):
        r = self.rng
        top = 40 if short else 400
        p = Profile()
        p.start = r.choice([0, r.randrange(64), r.randrange(1024), 1023 - r.randrange(8)])
        p.length = [r.choice([0, 1, 2, r.randrange(1, 16), r.randrange(1, top)])
                    for _ in range(4)]
        p.slope = [r.choice([0, 1, 128, 255, 256, 512, 4095, r.randrange(512),
                             r.randrange(4096)]) for _ in range(4)]
        p.hold = r.choice([0, 1, 2, r.randrange(1, 32), r.randrange(1, top)])
        self.power(p)
        return p

    def power(self, p, sleep=None):
        """P and W (rule 8) for p: power-down off, a period no longer than the ramp, a sleep
        of at least one clock, W over P, or any 16-bit pair."""
        r = self.rng
        n = p.clocks() + 1                          # the return's t
        p.wake = r.choice([0, 1, 2, 40, r.randrange(1, 100), r.randrange(1 << 16)])
        kind = sleep or r.choice(["off", "short", "sleep", "sleep", "sleep", "over", "any"])
        if kind == "sleep" and p.wake > 200:
            p.wake = r.choice([0, 1, 40, r.randrange(200)])
        if kind == "off":
            p.period = 0
        elif kind == "short":
            p.period = r.choice([1, n, n + p.wake, r.randrange(1, n + p.wake + 1)])
        elif kind == "sleep":
            p.period = n + p.wake + r.choice([1, 2, r.randrange(1, 30), r.randrange(1, 400)])
        elif kind == "over":
            p.period = r.randrange(max(p.wake, 1))
            p.wake = max(p.wake, p.period + 1)
        else:
            p.period, p.wake = r.randrange(1 << 16), r.randrange(1 << 16)
        p.period = min(p.period, 0xFFFF)
        p.wake = min(p.wake, 0xFFFF)

    def write_profile(self, p, regs=None):
        """Writes the listed registers of p (all by default) in random order, with reserved
        writes and idle gaps between some of them."""
        r = self.rng
        w = [x for x in p.writes() if regs is None or x[0] in regs]
        r.shuffle(w)
        for addr, value in w:
            if r.random() < 0.1:
                self.write(r.randrange(12, 15), r.randrange(1 << 16))
            if r.random() < 0.2:
                self.idle(r.randrange(1, 4))
            self.write(addr, value)

    # SCENES
    def scene_line(self):
        """A profile written and committed while idle, fired, run to its end or cut short."""
        p = self.profile()
        self.write_profile(p)
        self.commit()
        self.plan = p
        self.idle(self.rng.randrange(0, 4))
        self.fire()
        n = p.clocks()
        self.idle(self.rng.choice([n + 2 + self.rng.randrange(8), self.rng.randrange(n + 2)]))

    def scene_refire(self):
        """Fires in mid-ramp, and fire held for several clocks."""
        r = self.rng
        n = self.plan.clocks()
        for _ in range(r.randrange(1, 4)):
            self.fire()
            self.idle(r.randrange(n + 2))
        for _ in range(r.randrange(2, 6)):
            self.fire()
        self.idle(n + 3)

    def scene_write_in_ramp(self):
        """Writes during a ramp: without a commit the next fire runs the old profile; a
        commit in the ramp is copied at the next fire, or once the line has returned."""
        r = self.rng
        q = self.profile()
        self.fire()
        self.write_profile(q, regs=set(r.sample(range(12), r.randrange(1, 12))))
        if r.random() < 0.5:
            self.fire()
            self.idle(r.randrange(self.plan.clocks() + 2))
        self.write_profile(q)
        self.commit(fire=r.randrange(2))
        self.idle(r.randrange(0, 30))
        if r.random() < 0.5:
            self.fire()
        self.plan = q
        self.idle(max(self.plan.clocks(), q.clocks()) + 3)

    def scene_idle_commit(self):
        """A few registers written and committed while idle: the code moves the next clock."""
        r = self.rng
        q = self.profile(short=True)
        self.write_profile(q, regs=set(r.sample(range(12), r.randrange(1, 4))) | {0})
        self.commit()
        self.idle(r.randrange(1, 6))
        self.write_profile(q)
        self.commit()
        self.plan = q
        self.idle(r.randrange(1, 6))

    def scene_reset(self):
        """A reset at a random point of a ramp or after its return (in a sleep if the profile
        sleeps), with inputs during it and during release."""
        r = self.rng
        self.fire()
        if r.random() < 0.5:
            self.commit()
        n = self.plan.clocks()
        self.idle(r.choice([r.randrange(n + 2), n + 1 + r.randrange(1, 60)]))
        self.reset(r.randrange(1, 4))
        for _ in range(r.randrange(0, 3)):
            self.emit(fire=r.randrange(2), wr_en=r.randrange(2))
        self.plan = Profile()
        self.idle(r.randrange(0, 4))
        self.fire()
        self.idle(3)

    def scene_long(self):
        """A full-length segment and a long hold, the hold cut short by a fire."""
        r = self.rng
        p = Profile(r.randrange(64), [4095, 0, 0, r.randrange(1, 8)],
                    [r.choice([16, 64, 100]), 0, 0, 4095], 60000 + r.randrange(5535))
        self.write_profile(p)
        self.commit()
        self.fire()
        self.idle(sum(p.length) + r.randrange(50, 400))
        self.fire()
        self.idle(5)
        # a hold near full scale (every bit of the hold register and counter), to the end;
        # the return's t is past 65535, where rule 8's count has saturated: with P - W near
        # the top a count that wrapped instead would set pd at the return
        q = Profile(r.randrange(1024), [r.randrange(20, 40), 0, 0, 0], [4095, 0, 0, 0],
                    65535 - r.randrange(16), 65535 - r.randrange(100), r.randrange(50))
        self.write_profile(q)
        self.commit()
        self.fire()
        self.idle(q.clocks() + 3)
        self.plan = q

    def scene_lines(self):
        """Rule 8: lines fired one after another on a profile that sleeps between them, each
        fire on time (t = P), early (in the sleep, or in the wake lead) or late."""
        r = self.rng
        p = self.profile(short=r.random() < 0.5)
        self.power(p, sleep="sleep")
        self.write_profile(p)
        self.commit()
        self.plan = p
        self.idle(r.randrange(0, 4))
        for _ in range(r.randrange(2, 6)):
            self.fire()
            when = r.choice(["on time", "on time", "early", "lead", "late"])
            n, P, W = p.clocks() + 1, p.period, p.wake
            if when == "on time":
                gap = P
            elif when == "early":                   # while pd = 1
                gap = r.randrange(n + 1, max(P - W, n + 2))
            elif when == "lead":                    # after the wake, before t = P
                gap = r.randrange(P - W, P + 1)
            else:
                gap = P + r.choice([1, r.randrange(1, 50), r.randrange(1, 1000)])
            self.idle(gap - 1)
        self.idle(p.clocks() + 3)

    def scene_commit_in_sleep(self):
        """Rule 8 and rule 3: a profile committed while pd = 1 is copied at the next edge; a
        new P of 0, or a new P - W already passed, wakes the channel at the edge after."""
        r = self.rng
        p = self.profile(short=True)
        self.power(p, sleep="sleep")
        p.wake = r.randrange(10)
        p.period += r.randrange(40, 200)            # a sleep of 30 clocks at least
        self.write_profile(p)
        self.commit()
        self.idle(3)
        fire = self.fire()
        n = p.clocks() + 1
        self.idle(n + r.randrange(1, 10))           # into the sleep
        q = p.copy()
        s = len(self.cycles) - fire + 4             # the count where the copy lands, about
        q.period, q.wake = r.choice([(0, p.wake), (max(s - 5, 1), 0), (p.period, p.period),
                                     (p.period + 50, p.wake), (p.period, r.randrange(1 << 16)),
                                     (r.randrange(1, 1 << 16), r.randrange(300))])
        self.write_profile(q, regs={10, 11})
        self.commit()
        self.plan = q
        self.idle(p.period + r.randrange(60))
        self.fire()
        self.idle(q.clocks() + 3)

    def scene_r26(self, old=None, new=None, half=None):
        """Design review R26: half a profile written, fire, the rest written and committed,
        fire. The first line must run the old profile exactly, the second the new."""
        r = self.rng
        if old is None:                     # random: the start codes differ, so each
            old = self.r26_profile()        # line tells old from new from its fire on
            new = self.r26_profile()
            while new.start == old.start:
                new = self.r26_profile()
        self.write_profile(old)
        self.commit()
        self.fire()                         # copies old at once, runs it
        self.idle(old.clocks() + 3)         # ...to its return: idle, old active
        half = half if half is not None else set(r.sample(range(12), 6))
        self.write_profile(new, regs=half)
        fire1 = self.fire()
        self.write_profile(new, regs=set(range(12)) - half)
        self.commit()
        done = len(self.cycles) - fire1     # clocks of line 1 used by the writes
        if r.random() < 0.6 and old.clocks() + 1 > done:
            self.idle(r.randrange(old.clocks() + 1 - done))    # fire2 in line 1
        else:
            self.idle(old.clocks() + 1 - done + r.randrange(1, 20))  # after its return
        fire2 = self.fire()
        self.idle(new.clocks() + 3)
        self.r26.append((fire1, fire2, old, new))
        self.plan = new

    def r26_profile(self):
        r = self.rng
        while True:
            p = self.profile()
            if p.clocks() >= 60:
                return p

    def build(self, n_min=MIN_CYCLES):
        r = self.rng
        self.reset(3)
        self.idle(3)
        self.fire()                                 # a fire with every register 0
        self.idle(3)
        # the review's own case: a segment of 400 clocks at 0.5 code a clock changed to
        # 100 clocks at 2.0; the length written before the fire, the slope after
        a = Profile(100, [400, 0, 0, 0], [128, 0, 0, 0], 20)
        b = Profile(100, [100, 0, 0, 0], [512, 0, 0, 0], 20)
        self.scene_r26(a, b, half={0, 1})
        self.scene_long()
        scenes = [self.scene_line] * 4 + [self.scene_refire, self.scene_write_in_ramp,
                                          self.scene_idle_commit, self.scene_reset,
                                          self.scene_r26, self.scene_lines,
                                          self.scene_commit_in_sleep]
        while len(self.cycles) < n_min:
            r.choice(scenes)()
        self.idle(5)
        return self.cycles


# ---------------------------------------------------------------- ICARUS

def icarus(work, top_files, plusargs, name):
    """Compiles rtl/tgc_ramp.sv with a bench in `work` and runs it; any failure raises."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    vvp = Path(work) / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(RTL), *map(str, top_files)]
    p = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    (Path(work) / f"{name}_iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed ({p.returncode}): {p.stderr.strip()[-2000:]}")
    cmd = ["vvp", "-n", str(vvp), *plusargs]
    p = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    (Path(work) / f"{name}_vvp.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", p.stdout + p.stderr):
        raise BenchError(f"vvp failed ({p.returncode}): {(p.stdout + p.stderr).strip()[-2000:]}")
    return p.stdout


def workdir(arg):
    d = arg or os.environ.get("SIGNOFF_DIR")
    if not d:
        raise BenchError("no run folder: set SIGNOFF_DIR (signoff does) or give --dir")
    d = Path(d).resolve()
    if d == ROOT or ROOT in d.parents and "build" not in d.relative_to(ROOT).parts:
        raise BenchError(f"{d}: the run folder must be outside the repository or under build/")
    d.mkdir(parents=True, exist_ok=True)
    return d


# ---------------------------------------------------------------- THE BENCHES

# what the random stimulus must have done at least once, or the bench is too weak
COVERAGE = ["fires", "fires_in_ramp", "fires_with_skipped_segment", "copies_at_fire",
            "copies_idle", "commits_in_ramp", "commits_idle", "commits_with_fire",
            "saturated_clocks", "returns", "resets_in_ramp", "inputs_in_reset_release",
            "reserved_writes",
            # rule 8
            "sleeps", "sleeps_wake_zero", "returns_pd_off", "returns_wake_over_period",
            "returns_no_time_to_sleep", "returns_past_saturation", "wakes_at_lead",
            "fires_in_sleep", "fires_on_time", "fires_late", "copies_in_sleep", "wakes_by_copy",
            "resets_in_sleep"]


def r26_checks(dump, model, r26):
    """Design review R26, directly: each case's first line (from fire 1 to fire 2, or to its
    return) against the old profile's line in closed form, and its second line against the
    new one's, code and ramping (pd is compared every clock with the rest of the trace).
    dump is the RTL's (port bits), model the model's own outputs (binary code). Returns the
    RTL's failing clocks; a model that disagrees is a bench error."""
    bad = set()
    for fire1, fire2, old, new in r26:
        want1 = line(old)[:fire2 - fire1]
        want2 = line(new)
        if want1 == line(new)[:len(want1)]:
            raise BenchError(f"R26 case at clock {fire1}: old and new lines are alike")
        for start, want in ((fire1, want1), (fire2, want2)):
            span = slice(start, start + len(want))
            if ramp_part(model[span]) != want:
                raise BenchError(f"R26 case at clock {start}: the model's line differs from "
                                 f"the profile's closed form")
            port = [(port_code(c), r) for c, r in want]
            bad |= {start + i for i, (w, g) in enumerate(zip(port, dump[span]))
                    if w != g[:2]}
    return bad


def coarse_crossings(cycles, outputs):
    """The coarse fields b[9:5] that a segment's clock (ramping before and after, no fire)
    entered from the one below; the bench wants all of 1..31, so that each turn of each bit
    of code[9:5] that a ramp makes is compared."""
    out = set()
    for c, (b0, r0, _), (b1, r1, _) in zip(cycles[1:], outputs, outputs[1:]):
        if c.rst_n and not c.fire and r0 and r1 and b1 >> 5 == (b0 >> 5) + 1:
            out.add(b1 >> 5)
    return out


def port_text(out):
    """(code, ramping, pd) as the port's bits: coarse_fine ramping pd."""
    code, r, pd = out
    bits = "x" if code is None else f"{code >> 5:05b}_{code & 0x1F:05b}"
    return f"{bits} {'x' if r is None else r} {'x' if pd is None else pd}"


def bench_tb(args):
    d = workdir(args.dir)
    st = Stimulus(args.seed)
    cycles = st.build(args.cycles)
    stim = d / "ramp_stim.txt"
    write_stimulus(stim, cycles)
    cycles = read_stimulus(stim)                # what the RTL reads, read back
    m = Ramp()
    expected = [m.clock(c) for c in cycles]
    weak = [k for k in COVERAGE if m.events.get(k, 0) == 0]
    if weak:
        raise BenchError(f"the stimulus never did: {', '.join(weak)}")
    crossed = coarse_crossings(cycles, expected)
    if len(crossed) < 31:
        missing = sorted(set(range(1, 32)) - crossed)
        raise BenchError(f"no segment's clock crossed up into coarse field {missing}")
    dump = d / "ramp_dump.txt"
    if dump.exists():
        dump.unlink()
    icarus(d, [TB], [f"+stim={stim}", f"+dump={dump}"], "ramp_tb")
    got = read_dump(dump)
    want = on_port(expected)
    bad = set(compare(want, got)) | r26_checks(got, expected, st.r26)
    print(f"ramp_tb: seed {args.seed}, {len(cycles)} clocks, {len(st.r26)} R26 cases "
          f"(first: fire at clock {st.r26[0][0]}, second fire at {st.r26[0][1]})")
    print("ramp_tb: events: " + ", ".join(f"{k} {m.events.get(k, 0)}" for k in COVERAGE))
    print(f"ramp_tb: segment clocks crossed {len(crossed)} of the 31 coarse boundaries up "
          f"(each turns one bit of code[9:5])")
    rises, falls = pd_edges(expected)
    print(f"ramp_tb: pd in the model's trace: {sum(o[2] for o in expected)} clocks at 1, "
          f"{len(rises)} rises, {len(falls)} falls")
    for i in sorted(bad)[:10]:
        print(f"ramp_tb: mismatch at clock {i} (code ramping pd): RTL {port_text(got[i])}, "
              f"model {port_text(want[i])} (binary code {expected[i][0]})")
    print(f"mismatches = {len(bad)}")
    print(f"cycles = {len(cycles)}")
    return 0


RESET_LINE = re.compile(r"(before|assert|reset|release|ramp|async) ([01xXzZ]{10}) ([01xXzZ]) "
                        r"([01xXzZ])")
PHASES_AFTER = ("assert", "reset", "release", "ramp", "async")


def read_reset_dump(path):
    """[(phase, code bits, ramping bit, pd bit), ...] and the async verdict; raises if
    garbled or cut."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as exc:
        raise BenchError(f"cannot read {path}: {exc}") from exc
    if lines and lines[-1] == "":
        lines.pop()
    end = END_LINE.fullmatch(lines[-1]) if lines else None
    if end is None:
        raise BenchError(f"{path}: no '# end N' last line (cut?)")
    body, verdict = lines[:-1], None
    if body and body[-1] in ("async ok", "async fail"):
        verdict = body.pop()
    samples = []
    for s in body:
        m = RESET_LINE.fullmatch(s)
        if m is None:
            raise BenchError(f"{path}: garbled line {s!r}")
        samples.append(m.groups())
    if int(end.group(1)) != len(samples) or verdict is None:
        raise BenchError(f"{path}: {len(samples)} samples, end line says {end.group(1)}, "
                         f"async verdict {verdict}")
    return samples, verdict


def unknown_bits(sample):
    """Bits of a reset-test sample (phase, code, ramping, pd) that are not 0 or 1."""
    return sum(ch not in "01" for ch in sample[1] + sample[2] + sample[3])


def bench_reset(args):
    d = workdir(args.dir)
    dump = d / "ramp_reset_dump.txt"
    if dump.exists():
        dump.unlink()
    icarus(d, [RESET_TB], [f"+dump={dump}"], "ramp_reset")
    samples, verdict = read_reset_dump(dump)
    phases = [s[0] for s in samples]
    for ph in ("before",) + PHASES_AFTER:
        if ph not in phases:
            raise BenchError(f"the reset test has no '{ph}' sample")
    unknown = unknown_bits
    before = sum(unknown(s) for s in samples if s[0] == "before")
    after = [s for s in samples if s[0] in PHASES_AFTER]
    n_x = sum(unknown(s) for s in after)
    print(f"ramp_reset: {len(after)} samples from reset on, 12 bits each; before reset, "
          f"{before} unknown bits in {len(samples) - len(after)} samples")
    for s in [s for s in after if unknown(s)][:10]:
        print(f"ramp_reset: unknown output: {' '.join(s)}")
    last_ramp = [s for s in samples if s[0] == "ramp"][-1]
    if last_ramp[2] != "1" or set(last_ramp[1]) <= {"0"}:
        raise BenchError(f"the asynchronous check did not start in a ramp: {last_ramp}")
    slept = sum(s[3] == "1" for s in samples if s[0] == "ramp")
    if not slept:
        raise BenchError("pd was never 1 in the profile's run (rule 8 not exercised)")
    if verdict != "async ok":
        raise BenchError("reset did not clear code, ramping and pd between edges "
                         "(not asynchronous)")
    print(f"ramp_reset: pd was 1 on {slept} samples of the profile's run (between its lines)")
    print("ramp_reset: rst_n falling between edges in mid-ramp cleared code, ramping and pd "
          "at once")
    print(f"x_outputs = {n_x}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ocova.ramp",
                                 description="the TGC ramp's command benches in Icarus")
    ap.add_argument("bench", choices=["tb", "reset"])
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--cycles", type=int, default=MIN_CYCLES)
    args = ap.parse_args(argv)
    try:
        return bench_tb(args) if args.bench == "tb" else bench_reset(args)
    except (BenchError, ValueError, OSError) as exc:
        print(f"ramp {args.bench}: error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
