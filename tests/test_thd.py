"""ocova.thd: THD of a known wave, and the swing it must have (design review R10); the
model's THD beside it at a vctrl point, and its comparison figure."""

import os
import re
import shutil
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


def run(tmp_path, **extra):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), **extra)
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


def test_no_model_figure_outside_a_vctrl_point(tmp_path):
    write_wave(tmp_path / "thd_wave.txt", 0.2, -50.0)
    res = run(tmp_path)
    assert res.returncode == 0
    assert "thd_model_" not in res.stdout and "at a vctrl point only" in res.stdout


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_failed_model_runs_give_no_model_figure(tmp_path):
    # an empty netlist: the model's block runs fail, so no model figure, and the
    # transistors' figure stands on its own
    write_wave(tmp_path / "thd_wave.txt", 0.2, -50.0)
    (tmp_path / "h.spice").write_text("* empty header\n.param vdd=3.3\n")
    (tmp_path / "n.spice").write_text("* no cells\n")
    res = run(tmp_path, SIGNOFF_VCTRL="1.5", SIGNOFF_SEED="", SIGNOFF_CORNER="tt",
              SIGNOFF_HEADER=str(tmp_path / "h.spice"), SIGNOFF_NETLIST=str(tmp_path / "n.spice"))
    assert figure(res.stdout) == pytest.approx(-50.0, abs=0.05)
    assert "thd_model_" not in res.stdout
    assert "error" in res.stderr


class PointStandIn:
    def __init__(self, thd):
        self.thd = thd

    def thd_at_output(self, vctrl, f, out_vppd):
        assert f == 2e6 and out_vppd == 0.4
        return self.thd, 0.15


@pytest.mark.parametrize("model, tran, err", [
    (-24.92, -25.96, 1.04),     # both above the floor: their difference
    (-98.6, -76.84, 0.0),       # both under -60 dBc: alike
    (-50.0, -76.84, 10.0),      # the model above the floor, the transistors under it
    (-70.0, -30.0, 30.0),
])
def test_model_comparison_figure(monkeypatch, capsys, tmp_path, model, tran, err):
    from ocova import model as mdl
    from ocova import thd
    monkeypatch.setattr(mdl, "thd_point", lambda *a, **k: PointStandIn(model))
    (tmp_path / "h.spice").write_text("* header\n")
    for k, v in dict(SIGNOFF_VCTRL="1.5", SIGNOFF_SEED="", SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                     SIGNOFF_NETLIST="n", SIGNOFF_DIR=str(tmp_path)).items():
        monkeypatch.setenv(k, v)
    thd.model_thd(tran)
    out = capsys.readouterr().out
    figs = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert float(figs["thd_model_dbc"]) == pytest.approx(model, abs=0.005)
    assert float(figs["thd_model_err_db"]) == pytest.approx(err, abs=0.005)


def test_header_from_the_runs_deck(tmp_path):
    from ocova import thd
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models.lib mos_tt\n.temp 27\n"
                                     ".param vdd=3.3\n.include cells.spice\nXDUT a b vga\n")
    h = thd.run_header(tmp_path, tmp_path / "model", str(tmp_path / "gone.spice"))
    text = Path(h).read_text()
    assert ".lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n" in text
    assert "cells.spice" not in text and "XDUT" not in text and "run at tt" not in text
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models.lib mos_tt\n")
    with pytest.raises(ValueError):
        thd.run_header(tmp_path, tmp_path / "model", "")
