"""ocova.ramp: the model against a known answer, the comparison against wrong profiles, the
vector files, R26's direct check, the benches' failures. The Icarus tests run the real RTL."""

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
# (idle: at the next edge), fire, 4 segment clocks, 2 hold clocks, the return.
KNOWN = [
    (0, 0), (0, 0), (0, 0),                 # 0-2   reset, synchroniser
    (0, 0), (0, 0), (0, 0), (0, 0),         # 3-6   writes go to the staging bank
    (0, 0),                                 # 7     commit: armed
    (100, 0),                               # 8     idle: copied, code = start code
    (100, 1),                               # 9     fire (t = 0)
    (101, 1), (103, 1), (104, 1), (106, 1), # 10-13 101.5, 103, 104.5, 106
    (106, 1), (106, 1),                     # 14-15 hold
    (100, 0), (100, 0),                     # 16-17 return (t = T + H + 1 = 7), idle
]


def writes(p, fire_at_end=True, after=60):
    """Reset, the synchroniser's two clocks, p written and committed, the copy; then a fire
    and `after` clocks (clock 15 is the fire's)."""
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
    assert line == KNOWN[9:17]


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
    assert out[15:15 + len(line)] == line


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
    out = ramp.run(stim)
    assert out[fire1:fire2] == ramp.line(old)[:fire2 - fire1]
    assert out[fire2:fire2 + 122] == ramp.line(new)
    # a torn line (100 clocks at 0.5) would differ
    torn = Profile(100, [100, 0, 0, 0], [128, 0, 0, 0], 20)
    assert out[fire1:fire2] != ramp.line(torn)[:fire2 - fire1]


def test_r26_check_flags_a_torn_line():
    old = Profile(100, [400, 0, 0, 0], [128, 0, 0, 0], 20)
    new = Profile(100, [100, 0, 0, 0], [512, 0, 0, 0], 20)
    model = [(0, 0)] * 10 + ramp.line(old)[:200] + ramp.line(new) + [(100, 0)] * 5
    fire1, fire2 = 10, 210
    assert ramp.r26_checks(model, model, [(fire1, fire2, old, new)]) == set()
    torn = list(model)
    torn[fire1:fire2] = ramp.line(Profile(100, [100, 0, 0, 0], [128, 0, 0, 0], 20))[:200]
    assert ramp.r26_checks(torn, model, [(fire1, fire2, old, new)])


def test_reset_release_takes_two_edges():
    stim = writes(Profile(7, [2, 0, 0, 0], [256, 0, 0, 0], 0))
    fire = [Cycle(1, 1, 0, 0, 0)]
    # a fire on the first two edges after rst_n rises is ignored, on the third it counts
    assert ramp.run(stim[:1] + fire)[-1] == (0, 0)
    assert ramp.run(stim[:2] + fire)[-1] == (0, 0)
    assert ramp.run(stim[:3] + fire)[-1] == (0, 1)


def test_stimulus_must_start_with_reset():
    with pytest.raises(ValueError):
        ramp.run([Cycle(1, 0, 0, 0, 0)])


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
    text = (CASES / "ramp_dump.txt").read_text().replace("\n12 068 1\n", "\n12 0x8 1\n")
    (tmp_path / "d.txt").write_text(text)
    got = ramp.read_dump(tmp_path / "d.txt")
    assert got[12] == (None, 1)
    assert ramp.compare(KNOWN, got) == [12]


def test_unequal_lengths_raise():
    with pytest.raises(BenchError):
        ramp.compare(KNOWN, KNOWN[:-1])


# ---------------------------------------------------------------- ICARUS

def test_rtl_known_answer(tmp_path):
    dump = tmp_path / "d.txt"
    ramp.icarus(tmp_path, [ramp.TB], [f"+stim={CASES / 'ramp_stim.txt'}", f"+dump={dump}"],
                "t")
    assert ramp.read_dump(dump) == KNOWN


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
