"""ocova.sweeps: failed points are recorded as failed, never skipped or filled in.

signoff is not run here: a fake runner lays out what `signoff sim` leaves (spec/values.csv,
a folder of logs for each run, its printed lines) and hands it to the sweep.
"""

import itertools
import shutil
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from ocova import sweeps
from ocova.sweeps import Call, Failed, Where


# ---------------------------------------------------------------- FAKE SIGNOFF

def folder_name(w):
    if w.sample is not None:
        return f"{w.corner}_sample_{w.sample}"
    return "_".join([w.corner] + [f"{k}_{v!r}" for k, v in w.at])


def where_words(w):
    if w.sample is not None:
        return f"{w.corner} sample {w.sample}"
    return " ".join([w.corner] + [f"{k}={v!r}" for k, v in w.at])


def points(call):
    if call.samples:
        return [Where(c, (), s) for c in call.corners for s in range(1, call.samples + 1)]
    combos = list(itertools.product(*call.at.values())) if call.at else [()]
    return [Where.make(c, dict(zip(call.at, vals))) for c in call.corners for vals in combos]


class FakeSignoff:
    """What signoff sim would leave. rows: {row: value or function(where)}; fail: {where:
    (printed reason, run.log lines)} for runs that print no figure; crash: no values.csv at
    all and a non-zero exit; logs: {name: text} for every run folder."""

    def __init__(self, tmp, rows, fail=None, crash=False, logs=None, blank=None, printed=None,
                 statistics=None):
        self.tmp, self.rows, self.fail = Path(tmp), rows, fail or {}
        self.crash, self.logs, self.blank = crash, logs or {}, blank or set()
        self.printed, self.statistics = printed or {}, statistics or []
        self.calls = []

    def __call__(self, call, store):
        self.calls.append(call.text())
        spec = self.tmp / "signoff" / call.bench / "spec"
        if spec.exists():
            shutil.rmtree(spec)
        spec.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"]
        out = []
        for w in points(call):
            run = spec / call.bench / folder_name(w)
            run.mkdir(parents=True, exist_ok=True)
            (run / "run.sp").write_text("* fake deck\n")
            log = [f"{k}" for k in self.logs.get("run.log", "").splitlines()]
            if w in self.fail:
                printed, loglines = self.fail[w]
                out.append(f"{call.bench} {where_words(w)}: {printed}")
                (run / "run.log").write_text("\n".join(log + loglines) + "\n")
                continue
            log += [f"{k} = {v}" for k, v in self.printed.items()]
            (run / "run.log").write_text("\n".join(log) + "\n")
            figs = []
            for row, val in self.rows.items():
                x = val(w) if callable(val) else val
                if (row, w) in self.blank:
                    lines.append(f"{row},{where_words(w)},,dB,schematic")
                    continue
                lines.append(f"{row},{where_words(w)},{x},dB,schematic")
                figs.append(f"{row}={x}")
            out.append(f"{call.bench} {where_words(w)}: " + ", ".join(figs))
        lines += self.statistics
        out.append("Not a sign-off. Schematic of tailmirror, cmfb, ctrl; runs in somewhere")
        if self.crash:
            call.rc, call.output = 1, "Traceback (most recent call last):\nboom\n"
        else:
            (spec / "values.csv").write_text("\n".join(lines) + "\n")
            (spec / "table.md").write_text("| Row |\n")
            call.rc, call.output = 0, "\n".join(out) + "\n"
        store = Path(store)
        store.mkdir(parents=True, exist_ok=True)
        call.collect(spec, store)
        return call


def thd_logs(vin):
    return {"run.log": f"input {vin} V peak differential: 0.4 Vppd out"}


# ---------------------------------------------------------------- PLACES

def test_where_reads_signoffs_words_and_folders():
    corners = sweeps.CORNERS
    assert Where.parse("tt vctrl=0.3") == Where.make("tt", {"vctrl": 0.3})
    assert Where.parse("ss_cold freq=5000000.0") == Where.make("ss_cold", {"freq": 5e6})
    assert Where.parse("tt sample 7") == Where("tt", (), 7)
    assert Where.parse("ff_hot") == Where("ff_hot")
    assert Where.from_folder("ss_cold_vctrl_0.0", corners) == Where.make("ss_cold", {"vctrl": 0})
    assert Where.from_folder("tt_sample_23", corners) == Where("tt", (), 23)
    assert Where.from_folder("ff_hot_vdd_3.6", corners) == Where.make("ff_hot", {"vdd": 3.6})
    assert Where.from_folder("ss_cold", corners) == Where("ss_cold")
    assert Where.from_folder("nonsense_x", corners) is None
    with pytest.raises(ValueError):
        Where.parse("tt vctrl")


def test_read_values_refuses_a_file_without_its_columns(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("name,value\nthd,-50\n")
    with pytest.raises(ValueError):
        sweeps.read_values(p)
    p.write_text("row,where,value\nthd,tt vctrl,-50\n")
    with pytest.raises(ValueError):
        sweeps.read_values(p)


def test_read_values_keeps_statistics_apart(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text('row,where,value,unit,netlist\npsrr,tt sample 3,80.5,dB,schematic\n'
                 'vos_out_sigma,"tt, sigma of 30 samples",22.05,mV,schematic\n'
                 'thd,tt vctrl=0.3,,dBc,schematic\n')
    vals, stats = sweeps.read_values(p)
    assert vals[("psrr", Where("tt", (), 3))] == (80.5, "schematic")
    assert np.isnan(vals[("thd", Where.make("tt", {"vctrl": 0.3}))][0])
    assert stats == {("vos_out_sigma", "tt, sigma of 30 samples"): 22.05}


# ---------------------------------------------------------------- FAILED POINTS

def test_a_failed_run_is_recorded_as_failed(tmp_path):
    bad = Where.make("ss_hot", {"vctrl": 0.9})
    fake = FakeSignoff(tmp_path, {"thd": -60.0, "thd_vctrl": -60.0}, logs=thd_logs(0.05),
                       fail={bad: ("ngspice: Error: timestep too small; see run.log",
                                   ["thd: output not brought within 1 % of 400 mVppd in 6 runs"])})
    path, failed = sweeps.run_sweep("thd", "`test`", fake, tmp_path / "doc", tmp_path / "store")
    text = path.read_text()
    assert failed
    assert "- Status: FAILED" in text
    assert "timestep too small" in text and "not brought within 1 %" in text
    assert "thd at ss_hot vctrl=0.9" in text
    # every other point keeps its figure
    assert text.count("| -60 |") + text.count("| -60 ") >= 11
    assert "59 of 60" in text


def test_a_values_file_with_a_missing_figure_fails(tmp_path):
    gap = Where.make("ff_cold", {"freq": 5e6, "vdd": 3.6})
    rows = {r: 30.0 for _, r, _, _ in sweeps.GAIN_FIGS}
    fake = FakeSignoff(tmp_path, rows, blank={("lin_span", gap)})
    path, failed = sweeps.run_sweep("law-freq", "`test`", fake, tmp_path / "doc",
                                    tmp_path / "store")
    text = path.read_text()
    assert failed
    assert "FAILED" in text.split("## Worst case")[0]
    assert "row lin_span not printed" in text
    assert "9 of 10" in text


def test_a_crash_fails_every_point_and_names_it(tmp_path):
    fake = FakeSignoff(tmp_path, {"thd": -60.0}, crash=True)
    path, failed = sweeps.run_sweep("thd", "`test`", fake, tmp_path / "doc", tmp_path / "store")
    text = path.read_text()
    assert failed
    assert "signoff sim exited 1" in text and "no values.csv" in text
    assert "0 of 60" in text
    assert "exit 1" in text


def test_a_clean_sweep_passes_and_heads_its_file(tmp_path):
    rows = {"thd": lambda w: -40.0 - dict(w.at)["vctrl"], "thd_vctrl": -50.0}
    fake = FakeSignoff(tmp_path, rows, logs=thd_logs(0.04))
    path, failed = sweeps.run_sweep("thd", "`make sweep-thd`", fake, tmp_path / "doc",
                                    tmp_path / "store")
    text = path.read_text()
    assert not failed
    head = text.split("\n\n")[1]
    for key in ("- Date:", "- Commit:", "- Command: `make sweep-thd`", "- Corners: tt (tt",
                "- Netlist: inpair and tiamirror extracted", "Schematic of cmfb, ctrl, tailmirror"):
        assert key in head
    assert "signoff sim signoff/ocova.toml thd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot " \
           "-j 2 --samples 0 --at vctrl=0,0.3,0.6" in text
    assert "Status: every point measured" in text
    # worst THD is the highest: vctrl 0 at the first corner by name
    assert "| thd.thd_dbc | dBc | ff_cold vctrl=0 | -40 | 60 of 60 |" in text


def test_main_exits_nonzero_after_writing_every_table(tmp_path, monkeypatch):
    bad = Where("tt", (), 4)
    rows = {r: 1.0 for _, _, r, _, _ in sweeps.MM if r}
    fake = FakeSignoff(tmp_path, rows, fail={bad: ("ngspice: Error: singular matrix", [])},
                       printed={"vos_out_mv": -2.5},
                       statistics=['vos_out_sigma,"tt, sigma of 30 samples",22.0,mV,schematic'])
    monkeypatch.setenv("SWEEPS_TARGET", "sweep-mm")
    rc = sweeps.main(["mm"], fake, tmp_path / "doc", tmp_path / "store")
    assert rc == 1
    text = (tmp_path / "doc" / "mm.md").read_text()
    assert "`make sweep-mm` (runs `python3 -m ocova.sweeps mm`)" in text
    assert "singular matrix" in text
    assert "29 of 30" in text
    assert "| psrr.vos_out_mv | mV | tt sample 1 | -2.5 | 29 of 30 |" in text
    assert "vos_out_sigma tt, sigma of 30 samples: 22" in text
    assert fake.calls[0].endswith("--corner tt -j 2 --samples 30")


def test_mismatch_statistics():
    mean, sigma, n = sweeps.stats([1.0, 2.0, 3.0, Failed("x")])
    assert (mean, n) == (2.0, 3) and sigma == pytest.approx(1.0)
    pts = {Where("tt", (), 1): -3.0, Where("tt", (), 2): 2.0, Where("tt", (), 3): Failed("x")}
    for order in (pts, dict(reversed(list(pts.items())))):
        w, v, failed = sweeps.worst_of(order, "abs")
        assert (w.sample, v, failed) == (1, -3.0, 1)


# ---------------------------------------------------------------- THE FINE LAW AND THE MODEL

V = np.arange(3301) / 1000
G = -26 + 16 * V


def fine_runner(tmp_path, table=True):
    base = FakeSignoff(tmp_path, {})

    def runner(call, store):
        base(call, store)
        run = Path(store) / "runs" / "tt"
        if call.bench == "gain_fine" and table:
            with open(run / "gain_fine_law.txt", "w") as fh:
                fh.write("vctrl gain_db phase_deg\n")
                for v, g in zip(V, G):
                    fh.write(f"{v:g} {g:.6g} -1.0\n")
            (run / "run.log").write_text("gain_max_db = 26.8\ngain_min_db = -26\n"
                                         "gain_range_db = 52.8\n")
            (run / "post.log").write_text("lin_span_db = 52.8\nlin_err_full_db = 0.0\n"
                                          "slope_ratio = 1.0\n")
        if call.bench == "model":
            (run / "model.json").write_text("{}")
        return call
    return runner


def test_law_fine_without_the_model_records_the_model_as_failed(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "ocova.model", None)
    path, failed = sweeps.run_sweep("law-fine", "`test`", fine_runner(tmp_path),
                                    tmp_path / "doc", tmp_path / "store")
    text = path.read_text()
    assert failed
    assert "ocova.model cannot be imported" in text
    assert "| lin_span_db (dB) | 52.8 |" in text


def test_law_fine_compares_with_the_model(tmp_path, monkeypatch):
    class Model:
        @classmethod
        def load(cls, path):
            assert Path(path).name == "model.json"
            return cls()

        def gain(self, v, f):
            # 0.2 dB above the transistors, except 0.7 dB at 2 V
            g = G + 0.2 + 0.5 * (np.abs(np.asarray(v) - 2.0) < 1e-9)
            return 10 ** (g / 20) * np.exp(-1j * 0.1)

    fake = types.ModuleType("ocova.model")
    fake.Model = Model
    monkeypatch.setitem(sys.modules, "ocova.model", fake)
    path, failed = sweeps.run_sweep("law-fine", "`test`", fine_runner(tmp_path),
                                    tmp_path / "doc", tmp_path / "store")
    text = path.read_text()
    assert not failed, text
    assert "0.700 dB at vctrl = 2.000 V" in text
    assert "signoff sim signoff/ocova.toml model --corner tt -j 2" in text


def test_law_fine_with_a_short_table_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "ocova.model", None)
    path, failed = sweeps.run_sweep("law-fine", "`test`", fine_runner(tmp_path, table=False),
                                    tmp_path / "doc", tmp_path / "store")
    assert failed
    assert "gain_fine_law.txt" in path.read_text()


def test_supply_sweep_pins_thd_at_maximum_gain_and_power_at_tt(tmp_path):
    rows = {row: 1.0 for _, figs, _ in sweeps.SUPPLY for _, row, _, _ in figs}
    fake = FakeSignoff(tmp_path, rows)
    path, failed = sweeps.run_sweep("supply", "`test`", fake, tmp_path / "doc",
                                    tmp_path / "store")
    text = path.read_text()
    assert not failed, text
    assert any(c.endswith("thd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0 "
                          "--at vctrl=3.3 --at vdd=3,3.6") for c in fake.calls)
    assert any(c.endswith("power --corner tt -j 2 --samples 0 --at vdd=3,3.6")
               for c in fake.calls)
    assert "| ss_hot | 3.6 | 1 | 1 | 1 | 1 | 1 | 1 | - |" in text
    assert "| power.p_mw | mW | tt vdd=3 | 1 | 2 of 2 |" in text
