"""ocova.thd: THD of a known wave, and the swing it must have (design review R10)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
F0 = 2e6


def write_wave(path, peak, h2_dbc, h3_dbc=None, t0=1.8e-6, t1=6e-6, step=0.5e-9):
    """A differential output of fundamental peak `peak` with harmonics at the given dBc."""
    t = np.arange(t0, t1 + step / 2, step)
    w = 2 * np.pi * F0
    v = peak * np.sin(w * t) + peak * 10 ** (h2_dbc / 20) * np.cos(2 * w * t)
    if h3_dbc is not None:
        v += peak * 10 ** (h3_dbc / 20) * np.sin(3 * w * t + 0.3)
    with open(path, "w") as fh:
        fh.write("time vod\n")
        for a, b in zip(t, v):
            fh.write(f"{a:.10e} {b:.10e}\n")


def run(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "ocova.thd", "thd_wave.txt"], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def figure(out):
    m = re.search(r"^thd_dbc = (\S+)$", out, re.M)
    return float(m.group(1)) if m else None


def test_known_harmonics_at_400_mvppd(tmp_path):
    write_wave(tmp_path / "thd_wave.txt", 0.2, -50.0, -56.0)
    res = run(tmp_path)
    assert res.returncode == 0, res.stderr
    want = 10 * np.log10(10 ** (-5.0) + 10 ** (-5.6))
    assert figure(res.stdout) == pytest.approx(want, abs=0.05)
    assert "output swing seen: 400.0 mVppd" in res.stdout


@pytest.mark.parametrize("peak", [0.15, 0.21, 0.7])
def test_wrong_swing_gives_no_figure(tmp_path, peak):
    write_wave(tmp_path / "thd_wave.txt", peak, -50.0)
    res = run(tmp_path)
    assert res.returncode != 0
    assert figure(res.stdout) is None
    assert "output swing seen" in res.stdout


def test_missing_or_short_wave_gives_no_figure(tmp_path):
    res = run(tmp_path)
    assert res.returncode != 0 and figure(res.stdout) is None
    write_wave(tmp_path / "thd_wave.txt", 0.2, -50.0, t0=4e-6)
    res = run(tmp_path)
    assert res.returncode != 0 and figure(res.stdout) is None
