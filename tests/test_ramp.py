"""ocova.ramp: the model against a known answer, the comparison against wrong profiles, the
vector files, R26's direct check, power-down (rule 8), the benches' failures. The Icarus tests
run the real RTL."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ocova import ramp
from ocova.ramp import BenchError, Cycle, Profile

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=", re.M)

# tests/cases/ramp_stim.txt, clock by clock: reset, two clocks of the synchroniser, start
# code 100, segment 0 of 4 clocks at 384/256 = 1.5 codes a clock, hold 2, commit, the copy
# (idle: at the next edge), fire, 4 segment clocks, 2 hold clocks, the return; (code,
# ramping, pd), the line period 0 (power-down off), so pd stays 0.
KNOWN = [
    (0, 0, 0), (0, 0, 0), (0, 0, 0),                    # 0-2   reset, synchroniser
    (0, 0, 0), (0, 0, 0), (0, 0, 0), (0, 0, 0),         # 3-6   writes to the staging bank
    (0, 0, 0),                                          # 7     commit: armed
    (100, 0, 0),                                        # 8     idle: copied
    (100, 1, 0),                                        # 9     fire (t = 0)
    (101, 1, 0), (103, 1, 0), (104, 1, 0), (106, 1, 0), # 10-13 101.5, 103, 104.5, 106
    (106, 1, 0), (106, 1, 0),                           # 14-15 hold
    (100, 0, 0), (100, 0, 0),                           # 16-17 return (t = 7), idle
]

FIRE = 17                       # the fire's clock in writes(): 3 of reset, 12 writes, 2


def writes(p, fire_at_end=True, after=60):
    """Reset, the synchroniser's two clocks, p's twelve registers written and committed, the
    copy; then a fire and `after` clocks (clock FIRE = 17 is the fire's)."""
    c = [Cycle(0, 0, 0, 0, 0), Cycle(1, 0, 0, 0, 0), Cycle(1, 0, 0, 0, 0)]
    c += [Cycle(1, 0, 1, a, v) for a, v in p.writes()]
    c += [Cycle(1, 0, 1, 15, 0), Cycle(1, 0, 0, 0, 0)]
    if fire_at_end:
        c += [Cycle(1, 1, 0, 0, 0)] + [Cycle(1, 0, 0, 0, 0)] * after
    return c


TWO_SEG = Profile(200, [30, 0, 12, 0], [100, 0, 700, 0], 5)


# ---------------------------------------------------------------- THE MODEL

def test_known_answer():
    stim = ramp.read_stimulus(CASES / "ramp_stim.txt")
    assert ramp.run(stim) == KNOWN


def test_known_answer_closed_form():
    line = ramp.line(Profile(100, [4, 0, 0, 0], [384, 0, 0, 0], 2))
    assert line == ramp.ramp_part(KNOWN[9:17])


@pytest.mark.parametrize("name,wrong", [
    ("factor-2 slope", Profile(200, [30, 0, 12, 0], [200, 0, 700, 0], 5)),
    ("swapped segments", Profile(200, [12, 0, 30, 0], [700, 0, 100, 0], 5)),
    ("segment length off by one", Profile(200, [31, 0, 12, 0], [100, 0, 700, 0], 5)),
    ("hold off by one", Profile(200, [30, 0, 12, 0], [100, 0, 700, 0], 6)),
])
def test_wrong_profile_fails(name, wrong):
    stim = writes(TWO_SEG)
    expected = ramp.run(stim)
    got = ramp.run(writes(wrong))
    assert ramp.compare(expected, got), name


def test_saturates_without_wrap():
    line = ramp.line(Profile(1000, [10, 0, 0, 0], [4095, 0, 0, 0], 0))
    codes = [c for c, _ in line]
    assert max(codes) == 1023 and codes[-2] == 1023
    assert codes[1:-1] == sorted(codes[1:-1])
    out = ramp.run(writes(Profile(1000, [10, 0, 0, 0], [4095, 0, 0, 0], 0)))
    assert ramp.ramp_part(out[FIRE:FIRE + len(line)]) == line


def test_zero_length_segment_takes_no_clock():
    a = ramp.run(writes(Profile(5, [0, 3, 0, 2], [0, 256, 0, 512], 0)))
    b = ramp.run(writes(Profile(5, [3, 2, 0, 0], [256, 512, 0, 0], 0)))
    assert a == b


def test_commit_waits_for_the_fire_in_a_ramp():
    """R26 in the model: writes and a commit during a ramp leave the running line alone,
    and the next fire runs the new profile."""
    old = Profile(100, [400, 0, 0, 0], [128, 0, 0, 0], 20)
    new = Profile(100, [100, 0, 0, 0], [512, 0, 0, 0], 20)
    stim = writes(old, fire_at_end=False)
    stim += [Cycle(1, 0, 1, 1, 100)]                        # half of new
    fire1 = len(stim)
    stim += [Cycle(1, 1, 0, 0, 0)]
    stim += [Cycle(1, 0, 1, 2, 512), Cycle(1, 0, 1, 15, 0)] # the rest, commit
    stim += [Cycle(1, 0, 0, 0, 0)] * 300
    fire2 = len(stim)
    stim += [Cycle(1, 1, 0, 0, 0)] + [Cycle(1, 0, 0, 0, 0)] * 130
    out = ramp.ramp_part(ramp.run(stim))
    assert out[fire1:fire2] == ramp.line(old)[:fire2 - fire1]
    assert out[fire2:fire2 + 122] == ramp.line(new)
    # a torn line (100 clocks at 0.5) would differ
    torn = Profile(100, [100, 0, 0, 0], [128, 0, 0, 0], 20)
    assert out[fire1:fire2] != ramp.line(torn)[:fire2 - fire1]


def awake(line):
    """A line of (code, ramping) with pd = 0 on every clock."""
    return [(c, r, 0) for c, r in line]


def test_r26_check_flags_a_torn_line():
    old = Profile(100, [400, 0, 0, 0], [128, 0, 0, 0], 20)
    new = Profile(100, [100, 0, 0, 0], [512, 0, 0, 0], 20)
    model = awake([(0, 0)] * 10 + ramp.line(old)[:200] + ramp.line(new) + [(100, 0)] * 5)
    fire1, fire2 = 10, 210
    dump = ramp.on_port(model)                  # the RTL's dump carries the port's bits
    assert ramp.r26_checks(dump, model, [(fire1, fire2, old, new)]) == set()
    assert ramp.r26_checks(model, model, [(fire1, fire2, old, new)])  # binary coarse bits
    torn = list(model)
    torn[fire1:fire2] = awake(ramp.line(Profile(100, [100, 0, 0, 0], [128, 0, 0, 0], 20))[:200])
    assert ramp.r26_checks(ramp.on_port(torn), model, [(fire1, fire2, old, new)])
    # a model whose line differs from the closed form is a bench error
    with pytest.raises(BenchError):
        ramp.r26_checks(dump, torn, [(fire1, fire2, old, new)])


def test_reset_release_takes_two_edges():
    stim = writes(Profile(7, [2, 0, 0, 0], [256, 0, 0, 0], 0))
    fire = [Cycle(1, 1, 0, 0, 0)]
    # a fire on the first two edges after rst_n rises is ignored, on the third it counts
    assert ramp.run(stim[:1] + fire)[-1] == (0, 0, 0)
    assert ramp.run(stim[:2] + fire)[-1] == (0, 0, 0)
    assert ramp.run(stim[:3] + fire)[-1] == (0, 1, 0)


def test_stimulus_must_start_with_reset():
    with pytest.raises(ValueError):
        ramp.run([Cycle(1, 0, 0, 0, 0)])


# ---------------------------------------------------------------- THE CODE PORT (RULE 7)

@pytest.mark.parametrize("b,bits", [
    (0, 0b00000_00000),
    (31, 0b00000_11111),
    (32, 0b00001_00000),
    (64, 0b00011_00000),                    # coarse 00010 -> 00011
    (100, 0b00010_00100),                   # coarse 00011 -> 00010
    (511, 0b01000_11111),                   # coarse 01111 -> 01000
    (512, 0b11000_00000),                   # coarse 10000 -> 11000
    (992, 0b10000_00000),                   # coarse 11111 -> 10000
    (1023, 0b10000_11111),
])
def test_port_code_known_values(b, bits):
    assert ramp.port_code(b) == bits


def test_port_code_is_one_to_one():
    assert sorted(ramp.port_code(b) for b in range(1024)) == list(range(1024))


def coarse_turns(a, b):
    """How many of code[9:5] differ between the port codes of binary codes a and b."""
    return bin((ramp.port_code(a) ^ ramp.port_code(b)) >> 5).count("1")


def test_a_step_of_one_code_turns_one_coarse_bit_at_most():
    turns = [coarse_turns(b, b + 1) for b in range(1023)]
    assert max(turns) == 1
    # exactly one at each of the 31 boundaries, none inside a coarse unit
    assert [b + 1 for b, n in enumerate(turns) if n] == list(range(32, 1024, 32))


def test_a_segment_clock_turns_one_coarse_bit_at_most():
    """Up to the largest slope (4095/256 < 16 codes a clock), in the model's lines."""
    for slope in (1, 255, 256, 2048, 4095):
        codes = [c for c, _ in ramp.line(Profile(3, [300, 0, 0, 0], [slope, 0, 0, 0], 0))]
        seg = codes[:-1]                                # the return is a jump
        assert max(coarse_turns(a, b) for a, b in zip(seg, seg[1:])) <= 1, slope
    assert max(coarse_turns(b, min(b + d, 1023)) for b in range(1024) for d in range(16)) == 1


WRONG_ENCODINGS = {
    "binary coarse": lambda b: b,
    "Gray over all ten bits": lambda b: b ^ (b >> 1),
    "Gray shifted the wrong way": lambda b: ((b >> 5) ^ (b >> 4)) << 5 & 0x3E0 | b & 0x1F,
    "coarse and fine swapped": lambda b: (b & 0x1F) << 5 | (b >> 5) ^ (b >> 6),
}


@pytest.mark.parametrize("name", WRONG_ENCODINGS)
def test_wrong_encoding_fails_the_comparison(name):
    out = ramp.run(writes(TWO_SEG)) + ramp.run(writes(FULL_SCALE, after=1050))
    wrong = [(WRONG_ENCODINGS[name](c), r, pd) for c, r, pd in out]
    assert ramp.compare(ramp.on_port(out), ramp.on_port(out)) == []
    assert ramp.compare(ramp.on_port(out), wrong), name


def test_coarse_crossings_count_segment_clocks_only():
    # a segment from 20 at 4 codes a clock crosses 32 and 64; the fire from start 20 does not
    p = Profile(20, [15, 0, 0, 0], [1024, 0, 0, 0], 0)
    stim = writes(p)
    assert ramp.coarse_crossings(stim, ramp.run(stim)) == {1, 2}
    # a fire that jumps from coarse 0 to start 40 (coarse 1) in mid-ramp is no crossing
    q = Profile(40, [0, 0, 0, 0], [0, 0, 0, 0], 10)
    stim = writes(Profile(30, [0, 0, 0, 0], [0, 0, 0, 0], 30), after=3)
    stim += [Cycle(1, 0, 1, a, v) for a, v in q.writes()] + [Cycle(1, 0, 1, 15, 0)]
    stim += [Cycle(1, 1, 0, 0, 0)] + [Cycle(1, 0, 0, 0, 0)] * 3
    out = ramp.run(stim)
    assert out[-4] == (40, 1, 0) and out[-5] == (30, 1, 0)
    assert ramp.coarse_crossings(stim, out) == set()


def test_rules_identical_in_rtl_and_model():
    def block(path, prefix):
        lines = Path(path).read_text().split("\n")
        i = lines.index(prefix + "CLOCK BY CLOCK")
        out = []
        for s in lines[i:]:
            if not s.startswith(prefix.rstrip()):
                break
            out.append(s[len(prefix):] if s.startswith(prefix) else "")
        return out
    rtl = block(ROOT / "rtl" / "tgc_ramp.sv", "// ")
    model = block(ROOT / "ocova" / "ramp.py", "# ")
    assert len(rtl) > 20 and rtl == model


# ---------------------------------------------------------------- POWER-DOWN (RULE 8)

IDLE = Cycle(1, 0, 0, 0, 0)
FIRE_C = Cycle(1, 1, 0, 0, 0)


def lines(p, gaps, after=30):
    """writes(p), then a fire at clock FIRE and one more fire gaps[k] clocks after each
    fire (at t = gaps[k]), then `after` idle clocks."""
    stim = writes(p, fire_at_end=False) + [FIRE_C]
    for g in gaps:
        stim += [IDLE] * (g - 1) + [FIRE_C]
    return stim + [IDLE] * after


def edges(stim):
    """pd's rises and falls in the model, as clocks from the first fire (t of that line)."""
    rises, falls = ramp.pd_edges(ramp.run(stim))
    return [i - FIRE for i in rises], [i - FIRE for i in falls]


# start 100, 4 clocks at 1.5 codes, hold 2 (the return at t = T+H+1 = 7, as KNOWN), a line
# period of 12 clocks with a wake lead of 3: pd = 1 after the edges t = 7 and 8, 0 after
# t = 9 = P - W, the next fire due at t = 12
SLEEPER = Profile(100, [4, 0, 0, 0], [384, 0, 0, 0], 2, 12, 3)
# the pd column from the first fire (t = 0) over two lines fired on time, 12 clocks apart
SLEEPER_PD = [0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0,      # line 1: t = 0 .. 11
              0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0]      # line 2 (t = 12 is its fire)


def test_pd_known_sequence():
    out = ramp.run(lines(SLEEPER, [12], after=11))
    assert [pd for _, _, pd in out[FIRE:]] == SLEEPER_PD
    assert [pd for _, _, pd in out[:FIRE]] == [0] * FIRE          # reset to the first fire
    # ramping and code are those of KNOWN's line on each fire
    assert ramp.ramp_part(out[FIRE:FIRE + 8]) == ramp.ramp_part(KNOWN[9:17])
    assert ramp.ramp_part(out[FIRE + 12:FIRE + 20]) == ramp.ramp_part(KNOWN[9:17])
    assert edges(lines(SLEEPER, [12], after=11)) == ([7, 19], [9, 21])


@pytest.mark.parametrize("name,period,wake,gaps,want", [
    # name, P, W, the fires after the first (t), (rises, falls) as t from the first fire
    ("power-down off", 0, 3, [12], ([], [])),
    ("power-down off, W = 0", 0, 0, [12], ([], [])),
    ("W over P", 5, 6, [12], ([], [])),
    ("W = P", 12, 12, [12], ([], [])),
    ("P shorter than the ramp", 5, 0, [5, 5], ([], [])),
    ("no clock left to sleep", 10, 3, [10], ([], [])),        # T+H+1 = P - W
    ("one clock of sleep", 11, 3, [11], ([7, 18], [8, 19])),
    ("W = 0: awake at the fire", 12, 0, [12], ([7, 19], [12, 24])),
    ("a fire in the sleep", 30, 3, [15], ([7, 22], [15, 42])),
    ("a late fire", 12, 3, [40], ([7, 47], [9, 49])),
    ("a fire in the ramp", 30, 3, [4], ([11], [31])),          # second line from t = 4
    ("the longest period", 65535, 0, [], ([7], [65535])),
])
def test_pd_edges(name, period, wake, gaps, want):
    p = Profile(100, [4, 0, 0, 0], [384, 0, 0, 0], 2, period, wake)
    assert edges(lines(p, gaps, after=65540 if period == 65535 else 60)) == want, name


def test_pd_rises_only_when_time_is_left():
    """Over P and W: pd rises at the return exactly when T+H+1 < P - W, for one clock or
    more, and falls W clocks before the next fire's due time."""
    for period in range(0, 20):
        for wake in range(0, 14):
            p = Profile(100, [4, 0, 0, 0], [384, 0, 0, 0], 2, period, wake)
            rises, falls = edges(lines(p, [period + 5], after=5))
            if 7 < period - wake:
                assert rises[:1] == [7] and falls[:1] == [period - wake], (period, wake)
            else:
                assert rises == [] and falls == [], (period, wake)


def test_pd_count_saturates():
    """A line whose return is at t = 65561: the count since the fire has saturated at 65535,
    so against P - W = 65535 there is no time to sleep (a 16-bit count that wrapped would
    read 25 and set pd)."""
    p = Profile(0, [30, 0, 0, 0], [0, 0, 0, 0], 65530, 65535, 0)
    out = ramp.run(lines(p, [], after=65570))
    assert out[FIRE + 65561][1] == 0 and out[FIRE + 65560][1] == 1    # the return
    assert not any(pd for _, _, pd in out)


def commit_in_sleep(regs, after=100):
    """SLEEPER with P = 40: asleep from t = 7; the registers written at t = 10, 11 and the
    commit at t = 12, copied at the idle edge t = 13."""
    p = Profile(100, [4, 0, 0, 0], [384, 0, 0, 0], 2, 40, 3)
    stim = writes(p, fire_at_end=False) + [FIRE_C] + [IDLE] * 9
    stim += [Cycle(1, 0, 1, a, v) for a, v in regs]
    stim += [Cycle(1, 0, 1, 15, 0)] + [IDLE] * (after - len(regs))
    return stim


@pytest.mark.parametrize("name,regs,fall", [
    ("P set to 0", [(10, 0), (10, 0)], 14),
    ("W raised past the count", [(11, 35), (11, 35)], 14),      # P - W = 5 < t
    ("P cut to the count", [(10, 12), (11, 0)], 14),            # P - W = 12 = t at the copy
    ("P lengthened", [(10, 60), (11, 3)], 57),
    ("P and W unchanged", [(10, 40), (11, 3)], 37),
])
def test_pd_after_a_commit_in_the_sleep(name, regs, fall):
    """Rule 8: a commit while pd = 1 is copied at the next edge (t = 13); a new P of 0 or a
    new P - W at most the count releases pd after the edge that follows (t = 14)."""
    assert edges(commit_in_sleep(regs)) == ([7], [fall]), name


def test_pd_cleared_by_reset_at_once():
    stim = lines(SLEEPER, [], after=0) + [IDLE] * 7
    out = ramp.run(stim)
    assert out[-1][2] == 1                                      # t = 8: asleep
    out = ramp.run(stim + [Cycle(0, 0, 0, 0, 0)])
    assert out[-1] == (0, 0, 0)


def test_pd_wrong_traces_fail_the_comparison():
    """The comparison flags a pd edge one clock early or late, or a pd left out."""
    stim = lines(SLEEPER, [12, 30], after=20)
    model = ramp.on_port(ramp.run(stim))
    rises, falls = ramp.pd_edges(ramp.run(stim))
    assert ramp.compare(model, model) == []
    late_rise = list(model)
    late_rise[rises[0]] = late_rise[rises[0]][:2] + (0,)
    late_fall = list(model)
    late_fall[falls[0]] = late_fall[falls[0]][:2] + (1,)
    never = [(c, r, 0) for c, r, _ in model]
    assert ramp.compare(model, late_rise) == [rises[0]]
    assert ramp.compare(model, late_fall) == [falls[0]]
    assert len(ramp.compare(model, never)) == sum(pd for _, _, pd in model) == 2 + 2 + 2


# ---------------------------------------------------------------- VECTOR FILES

def test_stimulus_round_trip(tmp_path):
    stim = ramp.Stimulus(1).build(2000)
    ramp.write_stimulus(tmp_path / "s.txt", stim)
    assert ramp.read_stimulus(tmp_path / "s.txt") == stim


@pytest.mark.parametrize("name", ["ramp_stim_garbled.txt", "ramp_stim_cut.txt"])
def test_bad_stimulus_raises(name):
    with pytest.raises(BenchError):
        ramp.read_stimulus(CASES / name)


@pytest.mark.parametrize("name", ["ramp_dump_garbled.txt", "ramp_dump_cut.txt"])
def test_bad_dump_raises(name):
    with pytest.raises(BenchError):
        ramp.read_dump(CASES / name)


def test_missing_dump_raises(tmp_path):
    with pytest.raises(BenchError):
        ramp.read_dump(tmp_path / "none.txt")


def test_unknown_output_is_a_mismatch(tmp_path):
    text = (CASES / "ramp_dump.txt").read_text()
    assert "\n12 048 1 0\n" in text               # 104 = 00011_01000 -> 00010_01000
    (tmp_path / "d.txt").write_text(text.replace("\n12 048 1 0\n", "\n12 0x8 1 0\n"))
    got = ramp.read_dump(tmp_path / "d.txt")
    assert got[12] == (None, 1, 0)
    assert ramp.compare(ramp.on_port(KNOWN), got) == [12]


def test_unknown_pd_is_a_mismatch(tmp_path):
    text = (CASES / "ramp_dump.txt").read_text()
    (tmp_path / "d.txt").write_text(text.replace("\n12 048 1 0\n", "\n12 048 1 x\n"))
    got = ramp.read_dump(tmp_path / "d.txt")
    assert got[12] == (0x048, 1, None)
    assert ramp.compare(ramp.on_port(KNOWN), got) == [12]


def test_dump_without_pd_raises(tmp_path):
    """The dump format before rule 8 (clock code ramping) is garbled now."""
    lines = (CASES / "ramp_dump.txt").read_text().split("\n")
    old = [lines[0]] + [s.rsplit(" ", 1)[0] if s[:1].isdigit() else s for s in lines[1:]]
    (tmp_path / "d.txt").write_text("\n".join(old))
    with pytest.raises(BenchError):
        ramp.read_dump(tmp_path / "d.txt")


def test_unequal_lengths_raise():
    with pytest.raises(BenchError):
        ramp.compare(KNOWN, KNOWN[:-1])


# ---------------------------------------------------------------- ICARUS

def test_rtl_known_answer(tmp_path):
    dump = tmp_path / "d.txt"
    ramp.icarus(tmp_path, [ramp.TB], [f"+stim={CASES / 'ramp_stim.txt'}", f"+dump={dump}"],
                "t")
    assert ramp.read_dump(dump) == ramp.on_port(KNOWN)


# a line from code 0 at one code a clock to the top and 20 clocks held there: every code
# and every coarse boundary once, in the RTL
FULL_SCALE = Profile(0, [1040, 0, 0, 0], [256, 0, 0, 0], 3)


def full_scale_dump(tmp_path, rtl=None):
    stim = writes(FULL_SCALE, after=1050)
    ramp.write_stimulus(tmp_path / "s.txt", stim)
    if rtl is not None:
        ramp.RTL = rtl                          # restored by the caller's monkeypatch
    ramp.icarus(tmp_path, [ramp.TB], [f"+stim={tmp_path / 's.txt'}",
                                      f"+dump={tmp_path / 'd.txt'}"], "t")
    return stim, ramp.read_dump(tmp_path / "d.txt")


def test_rtl_full_scale_ramp_is_gray_coded(tmp_path):
    stim, got = full_scale_dump(tmp_path)
    model = ramp.run(stim)
    assert ramp.compare(ramp.on_port(model), got) == []
    # clock FIRE is the fire's (code 0); clock FIRE + b holds binary code b
    assert got[FIRE + 511] == (0b01000_11111, 1, 0)
    assert got[FIRE + 512] == (0b11000_00000, 1, 0)
    assert got[FIRE + 1023] == (0b10000_11111, 1, 0)
    assert got[FIRE + 1040] == (0b10000_11111, 1, 0)      # saturated, still ramping
    # each clock of the segment turns at most one bit of code[9:5]
    seg = [c for c, _, _ in got[FIRE:FIRE + 1041]]
    turns = [bin((a ^ b) >> 5).count("1") for a, b in zip(seg, seg[1:])]
    assert max(turns) == 1 and turns.count(1) == 31


def test_binary_coarse_rtl_fails_the_comparison(tmp_path, monkeypatch):
    """The RTL with its coarse field left binary: the comparison must fail."""
    text = ramp.RTL.read_text()
    gray = "port_code = {b[9:5] ^ (b[9:5] >> 1), b[4:0]};"
    assert text.count(gray) == 1
    wrong = tmp_path / "tgc_ramp.sv"
    wrong.write_text(text.replace(gray, "port_code = b;"))
    monkeypatch.setattr(ramp, "RTL", ramp.RTL)
    stim, got = full_scale_dump(tmp_path, rtl=wrong)
    bad = ramp.compare(ramp.on_port(ramp.run(stim)), got)
    # the encodings agree while b[9:5] is 0 or 1; they differ on codes 64 to 1023, once
    # each, and on the 17 saturated and 3 hold clocks at 1023
    assert len(bad) == (1024 - 64) + 17 + 3


@pytest.mark.parametrize("name", ["ramp_stim_garbled.txt", "ramp_stim_cut.txt"])
def test_rtl_bench_stops_on_bad_stimulus(tmp_path, name):
    dump = tmp_path / "d.txt"
    with pytest.raises(BenchError):
        ramp.icarus(tmp_path, [ramp.TB], [f"+stim={CASES / name}", f"+dump={dump}"], "t")
    with pytest.raises(BenchError):
        ramp.read_dump(dump)


def test_bench_without_icarus_prints_no_figure(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    for bench in ("tb", "reset"):
        p = subprocess.run([sys.executable, "-m", "ocova.ramp", bench], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        assert p.returncode != 0
        assert "iverilog not found" in p.stderr
        assert not FIGURE.search(p.stdout)


def test_bench_refuses_a_folder_in_the_repository():
    p = subprocess.run([sys.executable, "-m", "ocova.ramp", "tb", "--dir", str(ROOT / "rtl")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and not FIGURE.search(p.stdout)


# ---------------------------------------------------------------- POWER-DOWN IN ICARUS

def rtl_dump(tmp_path, stim, rtl=None):
    """stim through the RTL (rtl: a changed copy) in Icarus: the dump, port bits."""
    ramp.write_stimulus(tmp_path / "s.txt", stim)
    if rtl is not None:
        ramp.RTL = rtl                          # restored by the caller's monkeypatch
    ramp.icarus(tmp_path, [ramp.TB], [f"+stim={tmp_path / 's.txt'}",
                                      f"+dump={tmp_path / 'd.txt'}"], "t")
    return ramp.read_dump(tmp_path / "d.txt")


def pd_cases():
    """One stimulus with every case of rule 8 that the mutants below need: SLEEPER's lines
    fired on time (t = 12), in the sleep (t = 8) and late (t = 15), a commit in the sleep
    that releases pd (P - W cut below the count), and a line whose return is past the
    count's saturation."""
    stim = lines(SLEEPER, [12, 8, 15], after=20)
    stim += commit_in_sleep([(11, 35), (11, 35)])[3:]          # no second reset
    p = Profile(0, [30, 0, 0, 0], [0, 0, 0, 0], 65530, 65535, 0)
    stim += [Cycle(1, 0, 1, a, v) for a, v in p.writes()] + [Cycle(1, 0, 1, 15, 0), IDLE]
    return stim + [FIRE_C] + [IDLE] * 65570


def test_rtl_pd_known_sequence(tmp_path):
    stim = lines(SLEEPER, [12], after=11)
    got = rtl_dump(tmp_path, stim)
    assert got == ramp.on_port(ramp.run(stim))
    assert [pd for _, _, pd in got[FIRE:]] == SLEEPER_PD
    assert ramp.pd_edges(got) == ([FIRE + 7, FIRE + 19], [FIRE + 9, FIRE + 21])


@pytest.mark.parametrize("name,regs,fall", [
    ("P set to 0", [(10, 0), (10, 0)], 14),
    ("W raised past the count", [(11, 35), (11, 35)], 14),
    ("P lengthened", [(10, 60), (11, 3)], 57),
])
def test_rtl_pd_after_a_commit_in_the_sleep(tmp_path, name, regs, fall):
    stim = commit_in_sleep(regs)
    got = rtl_dump(tmp_path, stim)
    assert got == ramp.on_port(ramp.run(stim)), name
    assert ramp.pd_edges(got) == ([FIRE + 7], [FIRE + fall]), name


def test_rtl_pd_cases_agree_with_the_model(tmp_path):
    stim = pd_cases()
    model = ramp.run(stim)
    assert sum(pd for _, _, pd in model) > 0
    assert ramp.compare(ramp.on_port(model), rtl_dump(tmp_path, stim)) == []


# wrong pd logic in a copy of the RTL, each of which the comparison with the model must flag
PD_MUTANTS = {
    "the count wraps instead of saturating":
        ("since + {15'd0, since != 16'hffff}", "since + 16'd1"),
    "pd falls only at the edge with s = P - W":
        ("      pd_q  <= !fire && (ret || pd_q) && !due;",
         "      pd_q  <= !fire && (ret ? !due : pd_q && "
         "({1'b0, since_d} + {1'b0, wake_a} != {1'b0, period_a}));"),
    "a fire leaves pd set":
        ("      pd_q  <= !fire && (ret || pd_q) && !due;",
         "      pd_q  <= (ret || pd_q) && !due;"),
    "P - W read from the staging bank":
        ("{1'b0, wake_a} >= {1'b0, period_a}", "{1'b0, wake_s} >= {1'b0, period_s}"),
    "pd falls one clock late (s > P - W)":
        ("{1'b0, wake_a} >= {1'b0, period_a}", "{1'b0, wake_a} > {1'b0, period_a}"),
}


@pytest.mark.parametrize("name", PD_MUTANTS)
def test_wrong_pd_rtl_fails_the_comparison(tmp_path, monkeypatch, name):
    old, new = PD_MUTANTS[name]
    text = ramp.RTL.read_text()
    assert text.count(old) == 1
    wrong = tmp_path / "tgc_ramp.sv"
    wrong.write_text(text.replace(old, new))
    monkeypatch.setattr(ramp, "RTL", ramp.RTL)
    stim = pd_cases()
    bad = ramp.compare(ramp.on_port(ramp.run(stim)), rtl_dump(tmp_path, stim, rtl=wrong))
    assert bad, name


# ---------------------------------------------------------------- THE RESET TEST

RESET_DUMP = """before xxxxxxxxxx x x
assert 0000000000 0 0
reset 0000000000 0 0
release 0000000000 0 0
ramp 0000001010 0 0
ramp 0000001010 1 0
ramp 0000001010 0 1
async 0000000000 0 0
async ok
# end 8
"""


def test_reset_dump_reads_pd(tmp_path):
    (tmp_path / "r.txt").write_text(RESET_DUMP)
    samples, verdict = ramp.read_reset_dump(tmp_path / "r.txt")
    assert verdict == "async ok" and samples[6] == ("ramp", "0000001010", "0", "1")
    assert [ramp.unknown_bits(x) for x in samples] == [12, 0, 0, 0, 0, 0, 0, 0]
    assert ramp.unknown_bits(("ramp", "0000001010", "0", "x")) == 1
    assert ramp.unknown_bits(("ramp", "0000001010", "0", "z")) == 1


def test_reset_dump_without_pd_raises(tmp_path):
    old = "\n".join(s.rsplit(" ", 1)[0] if s[:1].islower() and s != "async ok" else s
                    for s in RESET_DUMP.split("\n"))
    (tmp_path / "r.txt").write_text(old)
    with pytest.raises(BenchError):
        ramp.read_reset_dump(tmp_path / "r.txt")


def test_reset_bench_on_the_rtl(tmp_path, capsys):
    assert ramp.main(["reset", "--dir", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    assert "x_outputs = 0" in out and "pd was 1 on 15 samples" in out
