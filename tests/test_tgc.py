"""ocova.tgc: the echo record, the matched ramp, the replay's spread and its level term, a
failed transistor run.

The model here is a stand-in with the model's three methods, an exactly dB-linear gain law,
flat in frequency, with no level term (LinearModel) or a known one (ExpandingModel); the
transistor run's failures use the raw-file cases of tests/cases/.
"""

import json
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ocova import tgc

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eEinfa]+\s*$", re.M)


class LinearModel:
    """gain_db = g0 + slope * vctrl at every frequency."""

    corner = "stand-in"

    def __init__(self, g0=-20.0, slope=17.6):
        self.g0, self.slope = g0, slope

    def gain(self, vctrl, f):
        v = np.asarray(vctrl, dtype=float)
        return 10 ** ((self.g0 + self.slope * v) / 20) + 0j

    def level_terms(self, vctrl, f, x, kmax):
        """No change with level, no harmonics."""
        x = np.asarray(x, dtype=float)
        return np.ones(x.shape, dtype=complex), np.zeros(x.shape + (kmax + 1,), dtype=complex)

    def save(self, path):
        with open(path, "w") as fh:
            json.dump({"g0": self.g0, "slope": self.slope}, fh)


class ExpandingModel(LinearModel):
    """The fundamental's gain grows as 1 + (x/X1)^2 and a third harmonic of H3 (x/X1)^2 of
    the fundamental rides on it, in phase."""

    def __init__(self, x1=0.05, h3=0.05, **kw):
        super().__init__(**kw)
        self.x1, self.h3 = x1, h3

    def level_terms(self, vctrl, f, x, kmax):
        x = np.asarray(x, dtype=float)
        r = (x / self.x1) ** 2
        c1 = 1 + r + 0j
        out = np.zeros(x.shape + (kmax + 1,), dtype=complex)
        out[..., 3] = self.h3 * r * np.abs(self.gain(vctrl, f)) * c1 * x
        return c1, out


def tone_db(x, fs, f):
    """|X(f)| in dB, one DFT bin at exactly f."""
    t = np.arange(x.size) / fs
    return 20 * np.log10(abs(np.sum(x * np.exp(-2j * np.pi * f * t))))


# ---------------------------------------------------------------- THE RECORD

def test_round_trip_to_depth():
    assert tgc.Z_RECORD == pytest.approx(0.077, rel=1e-12)
    assert tgc.attenuation_db(5e6, tgc.Z_RECORD) == pytest.approx(38.5, abs=1e-9)


def test_record_attenuation_over_77_mm():
    # one echo from 1 mm, one from 1 mm + 7.7 cm, each alone; compared at 5 MHz
    z1 = 1e-3
    near = tgc.echo_record([z1], t_len=110e-6)
    far = tgc.echo_record([z1 + tgc.Z_RECORD], t_len=110e-6)
    loss = tone_db(near.x, near.fs, 5e6) - tone_db(far.x, far.fs, 5e6)
    assert loss == pytest.approx(38.5, abs=0.01)


def test_echo_envelope_falls_about_38_db():
    # less than 38.5 dB: the spectrum slides down to where tissue takes less
    loss = tgc.echo_loss_db(tgc.Z_RECORD)
    assert 36.5 < loss < 38.5
    assert tgc.echo_loss_db(0.0) == pytest.approx(0.0, abs=1e-9)


def test_scatterers_seeded_apart_and_inside():
    d = tgc.scatterer_depths()
    assert np.array_equal(d, tgc.scatterer_depths())
    assert not np.array_equal(d, tgc.scatterer_depths(seed=1))
    t = 2 * d / tgc.C_TISSUE
    assert t.size == tgc.N_ECHO
    assert np.diff(t).min() >= 1.7e-6 - 1e-12
    assert t.min() > 0.5e-6 and t.max() < tgc.T_RECORD - 0.5e-6


def test_record_sampled_for_5_mhz():
    rec = tgc.echo_record(tgc.scatterer_depths())
    assert rec.fs >= 8 * tgc.F0
    assert rec.t[-1] == pytest.approx(tgc.T_RECORD, rel=1e-3)
    # equal reflectors: first and last echo peaks differ by the depth's loss
    _, pk = tgc.echo_peaks(tgc.envelope(rec.x, rec.fs), rec.t, rec.arrivals)
    d = rec.depths
    expect = tgc.echo_loss_db(d[-1]) - tgc.echo_loss_db(d[0])
    assert 20 * np.log10(pk[0] / pk[-1]) == pytest.approx(expect, abs=0.1)


# ---------------------------------------------------------------- RAMP AND REPLAY

def test_matched_ramp_flattens_the_record():
    m = LinearModel()
    rep = tgc.tgc_replay(m)
    assert rep.law.span.slope == pytest.approx(17.6, rel=1e-9)
    rise = (rep.ramp.v_end - rep.ramp.v_start) * 17.6
    assert rise == pytest.approx(tgc.echo_loss_db(tgc.Z_RECORD), rel=1e-9)
    assert 0 <= rep.ramp.v_start < rep.ramp.v_end <= tgc.VCTRL_MAX
    spread = rep.spread_db
    assert spread < 0.5
    assert tgc.spread_db(rep.raw_peaks) > 35
    # compensated output at the level asked for
    out_mvppd = 2e3 * rep.out_peaks
    assert np.all(np.abs(out_mvppd / tgc.OUT_MVPPD - 1) < 0.1)


@pytest.mark.parametrize("name, v_start, v_end, least", [
    ("reversed", 2.7, 0.6, 30.0),          # gain falls as the echoes fall
    ("double slope", 0.0, 2 * 37.12 / 17.6, 20.0),
    ("half slope", 1.0, 1.0 + 37.12 / 17.6 / 2, 10.0),
    ("flat", 1.5, 1.5, 30.0),
])
def test_wrong_ramp_spreads(name, v_start, v_end, least):
    rep = tgc.tgc_replay(LinearModel(), ramp=tgc.Ramp(v_start, v_end))
    assert rep.spread_db > least, name


def test_falling_law_has_no_ramp():
    law = tgc.model_law(LinearModel(g0=20.0, slope=-17.6))
    with pytest.raises(ValueError):
        tgc.matched_ramp(law, 37.0)


def test_replay_follows_a_step_of_gain():
    # a constant tone through a gain that steps from -6 dB to 0 dB half-way
    fs = tgc.FS
    t = np.arange(int(20e-6 * fs)) / fs
    x = np.cos(2 * np.pi * tgc.F0 * t)
    vc = np.where(t < 10e-6, 0.0, 1.0)
    y = tgc.replay(x, fs, vc, LinearModel(g0=-6.0, slope=6.0))
    env = tgc.envelope(y, fs)
    assert env[(t > 3e-6) & (t < 8e-6)] == pytest.approx(10 ** (-6 / 20), rel=5e-3)
    assert env[(t > 12e-6) & (t < 17e-6)] == pytest.approx(1.0, rel=5e-3)


def test_level_term_on_a_tone():
    # a steady 5 MHz tone of amplitude X through the expanding stand-in at a fixed gain: the
    # fundamental grows by 1 + (X/X1)^2 and the third harmonic stands at H3 (X/X1)^2 of it
    fs = tgc.FS
    t = np.arange(int(20e-6 * fs)) / fs
    m = ExpandingModel(x1=0.05, h3=0.05)
    vc = np.full(t.size, 1.0)
    g = abs(m.gain(1.0, tgc.F0))
    for x in (0.005, 0.025, 0.05):
        tone = x * np.cos(2 * np.pi * tgc.F0 * t)
        y = tgc.level_replay(tone, fs, vc, m, tgc.replay(tone, fs, vc, m))
        mid = slice(1000, 3000)             # 10 us: whole periods of 5 and 15 MHz
        n = 2000
        r = (x / 0.05) ** 2
        f1 = 10 ** (tone_db(y[mid], fs, tgc.F0) / 20) * 2 / n
        f3 = 10 ** (tone_db(y[mid], fs, 3 * tgc.F0) / 20) * 2 / n
        assert f1 == pytest.approx(g * x * (1 + r), rel=2e-3)
        assert f3 == pytest.approx(0.05 * r * g * x * (1 + r), rel=2e-3)
    # with no level term the replay is the small-signal one, sample for sample
    lin = LinearModel()
    tone = 0.05 * np.cos(2 * np.pi * tgc.F0 * t)
    y0 = tgc.replay(tone, fs, vc, lin)
    assert np.max(np.abs(tgc.level_replay(tone, fs, vc, lin, y0) - y0)) < 1e-12 * np.max(np.abs(y0))


def test_replay_uses_the_level_term():
    # the record's earliest echoes are the largest at the input: the expanding stand-in lifts
    # them the most, and the compensated record spreads by what it adds
    lin = tgc.tgc_replay(LinearModel())
    exp = tgc.tgc_replay(ExpandingModel(x1=0.2, h3=0.0))
    assert np.allclose(exp.lin_peaks, lin.out_peaks, rtol=1e-9)
    lift = 20 * np.log10(exp.out_peaks / exp.lin_peaks)
    assert lift[0] > 3 and lift[-1] < 0.05
    assert np.all(np.diff(lift[:10]) < 0)
    assert exp.spread_db > lin.spread_db + 3


# ---------------------------------------------------------------- A FAILED TRANSISTOR RUN

def test_missing_tran_file_fails(tmp_path):
    with pytest.raises(tgc.TranError):
        tgc.read_tran(tmp_path / "tgc_tran.raw", 1e-6)


@pytest.mark.parametrize("case", ["rc_binary_cut.raw", "rc_binary_short.raw",
                                  "rc_ascii_cut.raw"])
def test_cut_off_tran_file_fails(case):
    with pytest.raises(tgc.TranError):
        tgc.read_tran(CASES / case, 1e-3)


def _tran_raw(path, t, outp, outn):
    """A binary ngspice transient raw file with v(outp) and v(outn)."""
    head = ("Title: tgc test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: 3\nNo. Points: {t.size}\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(outp)\tvoltage\n\t2\tv(outn)\tvoltage\nBinary:\n")
    data = np.column_stack([t, outp, outn]).astype("<f8")
    with open(path, "wb") as fh:
        fh.write(head.encode() + data.tobytes())


def test_tran_ending_early_fails(tmp_path):
    t = np.linspace(0, 5e-6, 501)
    _tran_raw(tmp_path / "ok.raw", t, 0.85 + 0 * t, 0.85 + 0 * t)
    tt, vod = tgc.read_tran(tmp_path / "ok.raw", 5e-6)
    assert tt.size == 501 and np.all(vod == 0)
    with pytest.raises(tgc.TranError):
        tgc.read_tran(tmp_path / "ok.raw", 8e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_ngspice_error_fails(tmp_path):
    (tmp_path / "tgc_setup.inc").write_text("* kit missing\n.include /nonexistent/kit.spice\n")
    with pytest.raises(tgc.TranError):
        tgc.run_ngspice(str(tmp_path))


def _no_figure(text):
    return not FIGURE.search(text)


def test_bench_prints_no_figure_on_cut_tran(tmp_path, monkeypatch, capsys):
    def cut_run(workdir):
        shutil.copy(CASES / "rc_binary_cut.raw", os.path.join(workdir, "tgc_tran.raw"))

    monkeypatch.setattr(tgc, "run_ngspice", cut_run)
    rc = tgc.bench(str(tmp_path), "h.spice", "n.spice", "tt",
                   run_blocks=lambda *a, **k: LinearModel())
    out = capsys.readouterr().out
    assert rc != 0
    assert _no_figure(out)


def test_bench_prints_no_figure_on_failed_blocks(tmp_path, capsys):
    def failed(*a, **k):
        raise RuntimeError("ngspice failed on the inpair block run")

    rc = tgc.bench(str(tmp_path), "h.spice", "n.spice", "tt", run_blocks=failed)
    assert rc != 0
    assert _no_figure(capsys.readouterr().out)


def _fake_transistors(m, level=True):
    """A stand-in's own replay of the stretch, written as the transistor run's raw file."""
    def fake_run(workdir):
        rep = tgc.tgc_replay(m)
        st = tgc.pick_stretch(rep.record)
        rec = rep.record
        x, vc = rec.x[st.i0:st.i1], rep.vctrl[st.i0:st.i1]
        y = tgc.replay(x, rec.fs, vc, m)
        if level:
            y = tgc.level_replay(x, rec.fs, vc, m, y)
        t = rec.t[st.i0:st.i1] - rec.t[st.i0]
        _tran_raw(os.path.join(workdir, "tgc_tran.raw"), t, 0.85 + y / 2, 0.85 - y / 2)
    return fake_run


def test_bench_prints_both_figures_when_all_ran(tmp_path, monkeypatch, capsys):
    # the "transistors" here are the stand-in itself, written as a raw file
    monkeypatch.setattr(tgc, "run_ngspice", _fake_transistors(LinearModel()))
    rc = tgc.bench(str(tmp_path), "h.spice", "n.spice", "tt",
                   run_blocks=lambda *a, **k: LinearModel())
    out = capsys.readouterr().out
    assert rc == 0
    figs = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert set(figs) == {"tgc_agree_db", "tgc_spread_db"}
    assert float(figs["tgc_agree_db"]) < 0.01
    assert float(figs["tgc_spread_db"]) < 0.5
    info = json.loads((tmp_path / "tgc_run.json").read_text())
    assert info["corner"] == "tt"


def _agree(out):
    return float(dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))["tgc_agree_db"])


def test_bench_compares_with_the_level_term(tmp_path, monkeypatch, capsys):
    # transistors that expand with level (the stand-in with its level term): the bench's
    # model has the same term and agrees; the same record against a model without it does not
    m = ExpandingModel(x1=0.06, h3=0.03)
    monkeypatch.setattr(tgc, "run_ngspice", _fake_transistors(m))
    assert tgc.bench(str(tmp_path / "a"), "h.spice", "n.spice", "tt",
                     run_blocks=lambda *a, **k: m) == 0
    out = capsys.readouterr().out
    assert _agree(out) < 0.01
    assert re.search(r"level term \+0\.[3-9]", out)
    assert tgc.bench(str(tmp_path / "b"), "h.spice", "n.spice", "tt",
                     run_blocks=lambda *a, **k: LinearModel()) == 0
    assert _agree(capsys.readouterr().out) > 0.3


def test_main_needs_signoff(monkeypatch):
    for k in ("DIR", "HEADER", "NETLIST", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{k}", raising=False)
    assert tgc.main([]) != 0
