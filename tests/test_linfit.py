"""ocova.linfit: figures of the dB-linear gain law, the worst-case pick, the command line.

Gain tables for the command line are in tests/cases/, made by a real ngspice run of
tests/cases/gain_law.sp (tests/cases/make_table_cases.py).
"""

import itertools
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ocova import linfit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eEinfa]+\s*$", re.M)

# A known dB-linear curve: gain = 20*log10(A0*exp(k*v)), -13 dB at 0 V, +25 dB at 3.3 V.
V = np.linspace(0.0, 3.3, 34)
SLOPE = 38.0 / 3.3                                   # dB/V
A0 = 10 ** (-13 / 20)
K = SLOPE * math.log(10) / 20                        # 1/V


def expo(v, k=K, a0=A0):
    return 20 * np.log10(a0 * np.exp(k * v))


G = expo(V)


# ---------------------------------------------------------------- the known exponential curve

def test_exponential_curve_passes_the_law():
    a, b = linfit.fit_line(V, G)
    assert b == pytest.approx(SLOPE, rel=1e-12) and a == pytest.approx(-13, abs=1e-12)
    res = linfit.check_law(V, G, SLOPE)
    assert res.ok and bool(res) and res.failures == ()
    assert res.slope == pytest.approx(SLOPE, rel=1e-12)
    assert res.max_err_db < 1e-9


def test_factor_two_slope_fails():
    for g in (expo(V, 2 * K), expo(V, K / 2)):
        res = linfit.check_law(V, g, SLOPE)
        assert not res.ok
        assert any("times the law's" in f for f in res.failures)
    # the law check is not just a sign test: the factor-2 curve is perfectly dB-linear
    assert linfit.check_law(V, expo(V, 2 * K), 2 * SLOPE).ok


def test_reversed_control_sign_fails():
    reversed_sign = expo(3.3 - V)                    # same range, gain falls with vctrl
    res = linfit.check_law(V, reversed_sign, SLOPE)
    assert not res.ok
    assert any("reversed sign" in f for f in res.failures)
    assert res.slope == pytest.approx(-SLOPE, rel=1e-12)
    assert not linfit.check_law(V, expo(V, -K), SLOPE).ok
    # the law itself must rise
    with pytest.raises(ValueError):
        linfit.check_law(V, reversed_sign, -SLOPE)
    # the slope ratio refuses a falling run instead of giving a number
    with pytest.raises(ValueError, match="does not rise"):
        linfit.slope_ratio(V, reversed_sign, (0, V.size - 1))


def test_law_check_sees_a_bent_curve():
    bent = G + 3.0 * np.sin(math.pi * V / 3.3)       # right mean slope, 3 dB bow
    res = linfit.check_law(V, bent, SLOPE)
    assert not res.ok and any("worst error" in f for f in res.failures)


def test_lin_span_of_the_exponential_is_its_whole_span():
    s = linfit.lin_span_db(V, G)
    assert (s.start, s.end) == (0, V.size - 1)
    assert s.span_db == pytest.approx(G[-1] - G[0]) == pytest.approx(38.0)
    assert s.slope == pytest.approx(SLOPE, rel=1e-12)
    assert linfit.slope_ratio(V, G, s) == pytest.approx(1.0, abs=1e-9)


def test_a_kink_gives_a_smaller_span():
    kink = np.where(V < 1.5, G, expo(1.5) + 2.0 * (V - 1.5))   # flattens to 2 dB/V at 1.5 V
    s = linfit.lin_span_db(V, kink)
    assert s.span_db < 25.0
    assert s.span_db >= expo(1.5) - expo(0.0) - 1e-9            # at least the straight part
    assert s.start == 0 and V[s.end] < 2.0
    # check by brute force: the span is the widest linear run of at least 3 points
    best = 0.0
    for i in range(V.size):
        for j in range(i + 2, V.size):
            a, b = np.polyfit(V[i:j + 1], kink[i:j + 1], 1)[::-1]
            if np.max(np.abs(kink[i:j + 1] - a - b * V[i:j + 1])) <= 1.0:
                best = max(best, np.ptp(kink[i:j + 1]))
    assert s.span_db == pytest.approx(best, abs=1e-9)


def test_lin_span_tolerance_is_inclusive_and_used():
    zig = G + np.where(np.arange(V.size) % 2, 0.5, -0.5)    # +-0.5 dB about the line
    assert linfit.lin_span_db(V, zig, tol=1.0).span_db == pytest.approx(np.ptp(zig))
    with pytest.raises(ValueError, match="no run of 3 or more points"):
        linfit.lin_span_db(V, zig, tol=0.3)
    # residuals of exactly +-0.5 dB from the line: linear at tol = 0.5, not at 0.49
    v = np.array([0.0, 1.0, 2.0, 3.0])
    g = 10 * v + np.array([0.5, -0.5, -0.5, 0.5])
    assert linfit.lin_span_db(v, g, tol=0.5)[1:3] == (0, 3)
    s = linfit.lin_span_db(v, g, tol=0.49)
    assert s.end - s.start == 2 and s.span_db < np.ptp(g)


def test_slope_ratio_sees_a_step_inside_a_linear_run():
    # review R1: a step that stays within 1 dB of the line still makes a steep local slope
    v = np.linspace(0, 3.3, 331)
    g = expo(v) + np.where(v > 1.65, 0.9, 0.0) - 0.45
    s = linfit.lin_span_db(v, g)
    assert s.span_db > 30
    assert linfit.slope_ratio(v, g, s) > 2
    assert linfit.slope_ratio(v, expo(v), (10, 300)) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(ValueError):
        linfit.slope_ratio(v, g, (5, 400))


def test_lin_err_full_follows_its_definition():
    # gain from -13 dB: the run starts at the first point above -12 dB and ends at the first
    # point above +24 dB, both included
    v = np.linspace(-0.5, 3.8, 44)                     # -18.8 to +30.8 dB
    bow = expo(v) + 0.3 * np.sin(math.pi * v / 3.3)
    r = linfit.lin_err_full(v, bow)
    i0 = int(np.argmax(bow > -12))
    i1 = int(np.argmax(bow > 24))
    assert bow[i0 - 1] <= -12 < bow[i0] and bow[i1 - 1] <= 24 < bow[i1]
    assert (r.start, r.end) == (i0, i1)
    a, b = np.polyfit(v[i0:i1 + 1], bow[i0:i1 + 1], 1)[::-1]
    want = np.max(np.abs(bow[i0:i1 + 1] - a - b * v[i0:i1 + 1]))
    assert r.err_db == pytest.approx(want, rel=1e-9) and r.err_db > 0.05
    assert linfit.lin_err_full_db(v, bow) == r.err_db
    # the points outside the run do not count: spoil them and the figure stays
    spoiled = bow.copy()
    spoiled[:i0] -= 5.0
    spoiled[i1 + 1:] += 5.0
    assert linfit.lin_err_full_db(v, spoiled) == pytest.approx(r.err_db, rel=1e-12)
    assert linfit.lin_err_full_db(V, G) < 1e-9
    # a curve that starts above lo starts at its first point
    assert linfit.lin_err_full(V, G + 5).start == 0


def test_lin_err_full_needs_the_gain_to_exceed_hi():
    with pytest.raises(ValueError, match="never exceeds 24"):
        linfit.lin_err_full_db(V, G - 1.5)                 # peaks at 23.5 dB
    with pytest.raises(ValueError, match="never exceeds"):
        linfit.lin_err_full_db(V, np.minimum(G, 24.0))     # 24 dB is reached, not exceeded


def test_bad_curves_are_refused():
    with pytest.raises(ValueError, match="strictly increasing"):
        linfit.lin_span_db(V[::-1], G)
    g = G.copy()
    g[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        linfit.lin_span_db(V, g)
    with pytest.raises(ValueError):
        linfit.fit_line(V[:5], G[:4])


# ---------------------------------------------------------------- the worst-case pick

GAINS = {"tt": 26.4, "ss_cold": 24.3, "ss_hot": 25.1, "ff_cold": 27.9, "ff_hot": 24.3001}


def test_worst_pick_fed_in_both_orders():
    vals = list(GAINS.values())
    for sense, want in (("min", 24.3), ("max", 27.9)):
        assert linfit.worst(vals, sense) == want
        assert linfit.worst(vals[::-1], sense) == want
        for perm in itertools.permutations(vals):
            assert linfit.worst(perm, sense) == want
    items = list(GAINS.items())
    assert linfit.worst_item(dict(items), "min") == ("ss_cold", 24.3)
    assert linfit.worst_item(dict(items[::-1]), "min") == ("ss_cold", 24.3)
    assert linfit.worst_item(dict(items[::-1]), "max") == ("ff_cold", 27.9)


def test_worst_pick_with_ties():
    tied = {"ss_cold": 24.3, "ff_hot": 24.3, "tt": 26.0}
    fwd = linfit.worst_item(tied, "min")
    rev = linfit.worst_item(dict(reversed(list(tied.items()))), "min")
    assert fwd == rev == ("ff_hot", 24.3)                    # the key that sorts first
    # signed zeros compare equal; the pick must not depend on which came first
    for sense, want_sign in (("min", -1.0), ("max", 1.0)):
        a = linfit.worst([0.0, -0.0, 1.0 if sense == "min" else -1.0], sense)
        b = linfit.worst([-0.0, 0.0, 1.0 if sense == "min" else -1.0], sense)
        assert a == b == 0.0 and math.copysign(1, a) == math.copysign(1, b) == want_sign
    rng = random.Random(7)
    vals = [1.0, 2.0, 2.0, 3.0, 3.0, -1.5, -1.5]
    for _ in range(50):
        rng.shuffle(vals)
        assert linfit.worst(vals, "min") == -1.5 and linfit.worst(vals, "max") == 3.0


def test_worst_pick_with_nan_raises():
    for vals in ([1.0, float("nan"), 0.5], [float("nan"), 1.0, 0.5], [0.5, 1.0, float("nan")]):
        for sense in ("min", "max"):
            with pytest.raises(ValueError, match="NaN"):
                linfit.worst(vals, sense)
    with pytest.raises(ValueError, match="NaN"):
        linfit.worst(np.array([1.0, np.nan]), "min")
    with pytest.raises(ValueError, match="NaN"):
        linfit.worst_item({"tt": 1.0, "ss": float("nan")}, "max")


def test_worst_pick_refuses_bad_input():
    with pytest.raises(ValueError):
        linfit.worst([], "min")
    with pytest.raises(ValueError):
        linfit.worst([1.0, 2.0], "worst")
    with pytest.raises(ValueError):
        linfit.worst([1.0, "2.0"], "min")
    assert linfit.worst(np.array([3.0, -np.inf, 2.0]), "min") == -np.inf


# ---------------------------------------------------------------- the command line

def run_cli(*args, cwd=ROOT, signoff_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    env["PYTHONPATH"] = str(ROOT) + os.pathsep + env.get("PYTHONPATH", "")
    return subprocess.run([sys.executable, "-m", "ocova.linfit", *map(str, args)], cwd=cwd,
                          env=env, capture_output=True, text=True)


def figures(stdout):
    return {m.group(0).split("=")[0].strip(): float(m.group(0).split("=")[1])
            for m in FIGURE.finditer(stdout)}


def test_cli_on_a_good_table_prints_the_figures():
    p = run_cli(CASES / "gain_good.txt")
    assert p.returncode == 0, p.stderr
    figs = figures(p.stdout)
    assert set(figs) == {"lin_span_db", "lin_err_full_db", "slope_ratio"}
    assert figs["lin_span_db"] == pytest.approx(38.0, abs=1e-3)
    assert figs["lin_err_full_db"] < 1e-3
    assert figs["slope_ratio"] == pytest.approx(1.0, abs=1e-3)
    # the slope and the run's ends are printed as words, not as figures
    words = [ln for ln in p.stdout.splitlines() if not FIGURE.match(ln)]
    assert any("11.52 dB/V" in ln and "0 V to 3.3 V" in ln for ln in words)
    assert all("=" not in ln for ln in words)


def test_cli_reads_relative_to_signoff_dir(tmp_path):
    (tmp_path / "gain.txt").write_bytes((CASES / "gain_good.txt").read_bytes())
    p = run_cli("gain.txt", signoff_dir=tmp_path)
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["lin_span_db"] == pytest.approx(38.0, abs=1e-3)
    p = run_cli("gain.txt")                                   # not in the working directory
    assert p.returncode != 0 and not FIGURE.search(p.stdout)


def test_cli_on_a_truncated_table_prints_no_figure():
    p = run_cli(CASES / "gain_cut.txt")
    assert p.returncode != 0
    assert not FIGURE.search(p.stdout)
    assert "cut off" in p.stderr


def good_rows():
    lines = (CASES / "gain_good.txt").read_text().splitlines()
    return lines[0], lines[1:]


def _bad_tables():
    head, rows = good_rows()
    nan_row = rows[5].split()
    nan_row[1] = "nan"
    word_row = rows[5].split()
    word_row[1] = "12dB"
    falling = [f"{float(r.split()[0]):.3f} {25 - 11.5 * float(r.split()[0]):.4f} 0"
               for r in rows]
    return {
        "missing column": ["vctrl gain phase_deg"] + rows,
        "short row": [head] + rows[:5] + [" ".join(rows[5].split()[:2])] + rows[6:],
        "non-numeric": [head] + rows[:5] + [" ".join(word_row)] + rows[6:],
        "nan": [head] + rows[:5] + [" ".join(nan_row)] + rows[6:],
        "four points": [head] + rows[:4],
        "header only": [head],
        "not increasing": [head] + rows[:6] + rows[5:],
        "no header": rows,
        "reversed sign": ["vctrl gain_db phase_deg"] + falling,
    }


@pytest.mark.parametrize("case", list(_bad_tables()))
def test_cli_bad_tables_exit_nonzero_with_no_figure(tmp_path, case):
    f = tmp_path / "gain.txt"
    f.write_text("\n".join(_bad_tables()[case]) + "\n")
    p = run_cli(f)
    assert p.returncode != 0, (case, p.stdout)
    assert not FIGURE.search(p.stdout), (case, p.stdout)
    assert "linfit: error" in p.stderr


def test_cli_missing_and_unreadable_files(tmp_path):
    p = run_cli(tmp_path / "nowhere.txt")
    assert p.returncode != 0 and p.stdout == ""
    (tmp_path / "bin.txt").write_bytes(b"\xff\xfe\x00binary\n")
    p = run_cli(tmp_path / "bin.txt")
    assert p.returncode != 0 and p.stdout == ""
    p = run_cli(tmp_path)                                      # a folder
    assert p.returncode != 0 and p.stdout == ""


def test_cli_without_the_full_range_prints_no_lin_err_full(tmp_path):
    head, rows = good_rows()
    low = [f"{r.split()[0]} {float(r.split()[1]) - 2.0:.8e} 0" for r in rows]   # peaks at 23 dB
    f = tmp_path / "gain.txt"
    f.write_text("\n".join([head] + low) + "\n")
    p = run_cli(f)
    assert p.returncode == 0, p.stderr
    figs = figures(p.stdout)
    assert set(figs) == {"lin_span_db", "slope_ratio"}
    assert "lin_err_full_db not formed" in p.stdout


def test_cli_with_no_linear_run_prints_a_nil_span(tmp_path):
    head, rows = good_rows()
    zig = [f"{r.split()[0]} {float(r.split()[1]) + (2.0 if k % 2 else -2.0):.8e} 0"
           for k, r in enumerate(rows)]                     # +-2 dB about the line
    f = tmp_path / "gain.txt"
    f.write_text("\n".join([head] + zig) + "\n")
    p = run_cli(f)
    assert p.returncode == 0, p.stderr
    figs = figures(p.stdout)
    assert figs["lin_span_db"] == 0.0 and "slope_ratio" not in figs
    assert figs["lin_err_full_db"] > 1.5


def _lin_span_brute(v, g, tol=1.0, min_points=3):
    """Every run fitted and checked: the definition, written out."""
    best = None
    for i in range(len(v)):
        for j in range(i + min_points - 1, len(v)):
            vv, gg = v[i:j + 1], g[i:j + 1]
            b, a = np.polyfit(vv, gg, 1)
            if np.max(np.abs(gg - (a + b * vv))) <= tol + 1e-9:
                key = (gg.max() - gg.min(), j - i + 1, -i)
                if best is None or key > best[0]:
                    best = (key, i, j)
    return best


def test_lin_span_matches_the_definition_on_random_laws():
    rng = np.random.default_rng(7)
    for _ in range(150):
        v = np.unique(rng.uniform(0, 3.3, rng.integers(5, 40)))
        g = np.cumsum(rng.normal(1, 1.5, v.size)) + rng.normal(0, 0.5, v.size)
        ref = _lin_span_brute(v, g)
        try:
            got = linfit.lin_span_db(v, g)
        except linfit.NoLinearRun:
            assert ref is None
            continue
        assert ref is not None
        assert (got.start, got.end) == (ref[1], ref[2])
        assert got.span_db == pytest.approx(ref[0][0], abs=1e-9)
