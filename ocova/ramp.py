"""The TGC ramp's model (the architecture, "TGC ramp (phase 4)"; design review R23, R26), and
its two command benches in Icarus: the self-checking bench (`python3 -m ocova.ramp tb`,
signoff's ramp_tb) and the reset test (`python3 -m ocova.ramp reset`, signoff's ramp_reset).

The model steps the ramp one clock at a time from a list of per-clock inputs, by the rules
below; the same rules stand word for word in rtl/tgc_ramp.sv. The RTL counts down the clocks
left in each phase; the model counts the clocks since the fire and compares them with the
segments' running sums, so the two are not one rule written twice.

Register map (wr_en = 1 at a rising edge of clk writes the staging bank):
  addr 0           start code, wr_data[9:0]
  addr 1, 3, 5, 7  length of segment 0..3 in clocks, wr_data[11:0] (0: segment skipped)
  addr 2, 4, 6, 8  slope of segment 0..3 in 1/256 code a clock, wr_data[11:0] (unsigned)
  addr 9           hold after the last segment in clocks, wr_data[15:0]
  addr 10 to 14    reserved: writes ignored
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
# 1. Reset. rst_n = 0 clears at once (asynchronously) both banks, the armed flag and the
#    ramp: code = 0, ramping = 0. rst_n passes through two flip-flops, so the logic leaves
#    reset two edges after rst_n rises: if rst_n is 1 at edges r and r+1 (0 before), edges
#    r and r+1 still act as reset, and edge r+2 is the first whose inputs count.
# 2. Writes. wr_en = 1 at edge n with wr_addr 0 to 9 writes the staging bank; the new value
#    is there after edge n. wr_addr 15 (commit) sets the armed flag after edge n. wr_addr
#    10 to 14 does nothing. Bits of wr_data above a register's width are ignored.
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

FRAC = 8                                # fractional bits of the accumulator
ACC_MAX = (1024 << FRAC) - 1            # 1023 + 255/256
COMMIT = 15
SEED = 20261224                         # the bench's fixed seed
MIN_CYCLES = 150_000                    # clocks the bench drives (the row asks for 50,000)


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

    def copy(self) -> "Profile":
        return Profile(self.start, list(self.length), list(self.slope), self.hold)

    def clocks(self) -> int:
        """T + H: the clocks of a line after its fire, before the return."""
        return sum(self.length) + self.hold

    def writes(self) -> list:
        """(addr, value) of the ten registers, in address order."""
        w = [(0, self.start)]
        for k in range(4):
            w += [(1 + 2 * k, self.length[k]), (2 + 2 * k, self.slope[k])]
        return w + [(9, self.hold)]


# ------------------------------------------------------------------------- THE MODEL

class Ramp:
    """tgc_ramp, clock by clock (the rules above). clock() takes one Cycle and gives the
    outputs just after its edge, (code, ramping), the code as a binary number (port_code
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

    def outputs(self):
        code = self.acc >> FRAC if self.ramping else self.active.start
        return code, int(self.ramping)

    def write(self, addr, data):
        if addr == 0:
            self.staging.start = data & 0x3FF
        elif 1 <= addr <= 8 and addr % 2 == 1:
            self.staging.length[(addr - 1) // 2] = data & 0xFFF
        elif 2 <= addr <= 8:
            self.staging.slope[(addr - 2) // 2] = data & 0xFFF
        elif addr == 9:
            self.staging.hold = data & 0xFFFF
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

    def clock(self, c: Cycle):
        if not c.rst_n:                             # rule 1
            if self.sync is not None and self.ramping:
                self._count("resets_in_ramp")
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
        if c.fire:                                                  # rule 4
            self._count("fires_in_ramp" if self.ramping else "fires")
            if 0 in self.active.length:
                self._count("fires_with_skipped_segment")
            self.ramping = True
            self.t = 0
            self.acc = self.active.start << FRAC
        elif self.ramping:                                          # rule 5
            self.step()
        return self.outputs()


def run(cycles):
    """The model's outputs for every clock of a stimulus: [(code, ramping), ...]."""
    m = Ramp()
    return [m.clock(c) for c in cycles]


def port_code(b):
    """Rule 7: the bits of the code port for the binary code b, the coarse field b[9:5] in
    Gray code g(x) = x ^ (x >> 1), the fine field b[4:0] as it is."""
    coarse, fine = b >> 5, b & 0x1F
    return (coarse ^ (coarse >> 1)) << 5 | fine


def on_port(outputs):
    """[(code, ramping), ...] of the model as the RTL's ports carry them."""
    return [(port_code(c), r) for c, r in outputs]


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
DUMP_HEAD = "# tgc_ramp dump: one clock a line: clock code(hex) ramping, 1 ns after its rising edge"
STIM_LINE = re.compile(r"([01]) ([01]) ([01]) ([0-9a-f]) ([0-9a-f]{4})")
DUMP_LINE = re.compile(r"(\d+) ([0-9a-fA-FxXzZ]{3}) ([01xXzZ])")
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
    """[(code or None, ramping or None), ...], code as the port's bits (rule 7): None where
    any bit is x or z."""
    out = []
    for i, s in enumerate(_lines(path, DUMP_HEAD)):
        m = DUMP_LINE.fullmatch(s)
        if m is None or int(m.group(1)) != i:
            raise BenchError(f"{path}: clock {i} garbled: {s!r}")
        code = None if re.search("[xXzZ]", m.group(2)) else int(m.group(2), 16)
        ramp = None if m.group(3) in "xXzZ" else int(m.group(3))
        if code is not None and code > 1023:
            raise BenchError(f"{path}: clock {i}: code {code} is not 10 bits")
        out.append((code, ramp))
    return out


# ---------------------------------------------------------------- THE STIMULUS

class Stimulus:
    """Builds a seeded random list of Cycles: profiles written in random order with junk in
    the unused bits, reserved writes and gaps, commits, fires (some in mid-ramp), resets."""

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
        return p

    def write_profile(self, p, regs=None):
        """Writes the listed registers of p (all by default) in random order, with reserved
        writes and idle gaps between some of them."""
        r = self.rng
        w = [x for x in p.writes() if regs is None or x[0] in regs]
        r.shuffle(w)
        for addr, value in w:
            if r.random() < 0.1:
                self.write(r.randrange(10, 15), r.randrange(1 << 16))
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
        self.write_profile(q, regs=set(r.sample(range(10), r.randrange(1, 10))))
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
        self.write_profile(q, regs=set(r.sample(range(10), r.randrange(1, 4))) | {0})
        self.commit()
        self.idle(r.randrange(1, 6))
        self.write_profile(q)
        self.commit()
        self.plan = q
        self.idle(r.randrange(1, 6))

    def scene_reset(self):
        """A reset at a random point of a ramp, with inputs during it and during release."""
        r = self.rng
        self.fire()
        if r.random() < 0.5:
            self.commit()
        self.idle(r.randrange(self.plan.clocks() + 2))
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
        # a hold near full scale (every bit of the hold register and counter), to the end
        q = Profile(r.randrange(1024), [r.randrange(1, 20), 0, 0, 0], [4095, 0, 0, 0],
                    65535 - r.randrange(16))
        self.write_profile(q)
        self.commit()
        self.fire()
        self.idle(q.clocks() + 3)
        self.plan = q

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
        half = half if half is not None else set(r.sample(range(10), 5))
        self.write_profile(new, regs=half)
        fire1 = self.fire()
        self.write_profile(new, regs=set(range(10)) - half)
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
                                          self.scene_r26]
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
            "reserved_writes"]


def r26_checks(dump, model, r26):
    """Design review R26, directly: each case's first line (from fire 1 to fire 2, or to its
    return) against the old profile's line in closed form, and its second line against the
    new one's. dump is the RTL's (port bits), model the model's own outputs (binary code).
    Returns the RTL's failing clocks; a model that disagrees is a bench error."""
    bad = set()
    for fire1, fire2, old, new in r26:
        want1 = line(old)[:fire2 - fire1]
        want2 = line(new)
        if want1 == line(new)[:len(want1)]:
            raise BenchError(f"R26 case at clock {fire1}: old and new lines are alike")
        for start, want in ((fire1, want1), (fire2, want2)):
            span = slice(start, start + len(want))
            if model[span] != want:
                raise BenchError(f"R26 case at clock {start}: the model's line differs from "
                                 f"the profile's closed form")
            bad |= {start + i for i, (w, g) in enumerate(zip(on_port(want), dump[span]))
                    if w != g}
    return bad


def coarse_crossings(cycles, outputs):
    """The coarse fields b[9:5] that a segment's clock (ramping before and after, no fire)
    entered from the one below; the bench wants all of 1..31, so that each turn of each bit
    of code[9:5] that a ramp makes is compared."""
    out = set()
    for c, (b0, r0), (b1, r1) in zip(cycles[1:], outputs, outputs[1:]):
        if c.rst_n and not c.fire and r0 and r1 and b1 >> 5 == (b0 >> 5) + 1:
            out.add(b1 >> 5)
    return out


def port_text(out):
    """(code, ramping) as the port's bits, coarse_fine ramping."""
    code, r = out
    bits = "x" if code is None else f"{code >> 5:05b}_{code & 0x1F:05b}"
    return f"{bits} {'x' if r is None else r}"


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
    for i in sorted(bad)[:10]:
        print(f"ramp_tb: mismatch at clock {i}: RTL {port_text(got[i])}, model "
              f"{port_text(want[i])} (binary code {expected[i][0]})")
    print(f"mismatches = {len(bad)}")
    print(f"cycles = {len(cycles)}")
    return 0


RESET_LINE = re.compile(r"(before|assert|reset|release|ramp|async) ([01xXzZ]{10}) ([01xXzZ])")
PHASES_AFTER = ("assert", "reset", "release", "ramp", "async")


def read_reset_dump(path):
    """[(phase, code bits, ramping bit), ...] and the async verdict; raises if garbled or cut."""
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
    unknown = lambda s: sum(ch not in "01" for ch in s[1] + s[2])
    before = sum(unknown(s) for s in samples if s[0] == "before")
    after = [s for s in samples if s[0] in PHASES_AFTER]
    n_x = sum(unknown(s) for s in after)
    print(f"ramp_reset: {len(after)} samples from reset on, 11 bits each; before reset, "
          f"{before} unknown bits in {len(samples) - len(after)} samples")
    for s in [s for s in after if unknown(s)][:10]:
        print(f"ramp_reset: unknown output: {' '.join(s)}")
    last_ramp = [s for s in samples if s[0] == "ramp"][-1]
    if last_ramp[2] != "1" or set(last_ramp[1]) <= {"0"}:
        raise BenchError(f"the asynchronous check did not start in a ramp: {last_ramp}")
    if verdict != "async ok":
        raise BenchError("reset did not clear code and ramping between edges (not asynchronous)")
    print("ramp_reset: rst_n falling between edges in mid-ramp cleared code and ramping at once")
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
