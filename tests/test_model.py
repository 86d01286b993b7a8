"""The gain-control model's arithmetic (ocova/model.py): known parameter sets, and block runs
that are missing, cut off or garbled."""

import math
import os

import numpy as np
import pytest

from ocova import model as mdl
from ocova.model import Model, ModelError

F = 1e6
W = 2 * math.pi * F
VDD = 3.3


def make_model(g_n=0.0, g_p=0.0, gm1=1.34e-3, r_tail=100e6, c_s=0.0, zt=24e3):
    """A model with flat conductance tables and a flat Z_T."""
    v = np.linspace(0, 3.3, 34)
    grid = np.linspace(0, VDD, 34)
    f = np.array([1e5, 1e6, 1e7, 1e8])
    return Model(corner="test", f0=F, vctrl=v, vn=v.copy(), vp=VDD - v, gm1=gm1,
                 vn_grid=grid, g_n_tab=np.full(34, g_n), vp_grid=grid,
                 g_p_tab=np.full(34, g_p), r_tail=r_tail, c_s=c_s, zt_f=f,
                 zt=np.full(4, zt, dtype=complex))


def test_full_degeneration_gives_gm1_times_zt():
    # G_N + G_P >> gm1/2: Z_deg -> 0 and A = 2 Z_T / (2/gm1) = gm1 Z_T
    m = make_model(g_n=50.0, g_p=50.0)
    a = m.gain(np.array([1.0, 3.3]), F)
    assert np.allclose(a, 1.34e-3 * 24e3, rtol=1e-4)


def test_off_state_tail_resistance():
    # MN and MP off, no C_s: Z_deg = 2 r_tail
    m = make_model(r_tail=1e6)
    a = m.gain(np.array([0.0]), F)[0]
    assert a == pytest.approx(2 * 24e3 / (2 / 1.34e-3 + 2e6), rel=1e-9)


def test_off_state_source_capacitance():
    # 1/Z_deg = j w C_s/2 alone
    m = make_model(r_tail=1e18, c_s=0.25e-12)
    a = m.gain(np.array([0.0]), F)[0]
    want = 2 * 24e3 / (2 / 1.34e-3 + 1 / (1j * W * 0.25e-12 / 2))
    assert a == pytest.approx(want, rel=1e-6)
    assert abs(a) == pytest.approx(24e3 * W * 0.25e-12, rel=0.01)   # ~ Z_T w C_s, 0.25 pF floor


def test_conductances_add():
    # G_N and G_P in parallel between sa and sb: 1/Z_deg = G_N + G_P (+ 1/(2 r_tail))
    m = make_model(g_n=1e-4, g_p=3e-4, r_tail=1e18)
    a = m.gain(np.array([2.0]), F)[0]
    assert a == pytest.approx(2 * 24e3 / (2 / 1.34e-3 + 1 / 4e-4), rel=1e-6)
    # a factor 2 on either term, or a dropped one, is far outside that
    for wrong in (2 * 24e3 / (2 / 1.34e-3 + 1 / 1e-4), 2 * 24e3 / (2 / 1.34e-3 + 1 / 8e-4),
                  2 * 24e3 / (1 / 1.34e-3 + 1 / 4e-4)):
        assert abs(a - wrong) > 0.05 * abs(a)


def test_save_load_round_trip(tmp_path):
    m = make_model(g_n=1e-4, c_s=0.2e-12, r_tail=5e6)
    m.save(tmp_path / "m.json")
    m2 = Model.load(tmp_path / "m.json")
    v = np.linspace(0, 3.3, 7)
    assert np.allclose(m.gain(v, F), m2.gain(v, F), rtol=1e-12)


def test_garbled_model_file_fails(tmp_path):
    p = tmp_path / "m.json"
    p.write_text('{"corner": "tt"')
    with pytest.raises(ModelError):
        Model.load(p)
    p.write_text('{"corner": "tt"}')
    with pytest.raises(ModelError):
        Model.load(p)


def test_unphysical_parameters_fail():
    with pytest.raises(ModelError):
        make_model(gm1=-1e-3).check()


# ----------------------------------------------------------------------------- block runs

GM1 = 1.3e-3
R_TAIL = 2e6
C_S = 0.24e-12
VN0, VP0 = 0.0, 1.1


def g_n_true(vn):
    return 1e-7 * (np.exp(np.asarray(vn) / 0.12) - 1)


def g_p_true(vp):
    return 1e-7 * (np.exp((VP0 - np.asarray(vp)) / 0.12) - 1)


def z_t_true(f):
    return 24e3 / (1 + 1j * np.asarray(f) / 60e6)


def i_d(y):
    return 2 / (2 / GM1 + 1 / y)


def write_runs(folder):
    """Block runs as the decks write them, from known parameters."""
    y_off = 1 / (2 * R_TAIL) + 1j * W * C_S / 2
    v = np.round(np.arange(3301) * 1e-3, 4)
    with open(folder / "ctrl_law.txt", "w") as fh:
        fh.write(" v-sweep vctrl vn vp\n")
        for x in v:
            vn = min(3.3, 2 * x)
            vp = VP0 if x < 1.65 else VP0 - (x - 1.65) * 0.6
            fh.write(f" {x:.6e} {x:.6e} {vn:.8e} {vp:.8e}\n")
    grid = np.round(np.arange(661) * 0.005, 4)
    for name, col, g in (("pair_vn.txt", "vn", g_n_true(grid)),
                         ("pair_vp.txt", "vp", g_p_true(grid))):
        ids = i_d(y_off + g)
        with open(folder / name, "w") as fh:
            fh.write(f"{col} id_re id_im\n")
            for x, i in zip(grid, ids):
                fh.write(f"{x:g} {i.real:.9e} {i.imag:.9e}\n")
    i0 = i_d(y_off)
    (folder / "pair_off.txt").write_text(f"id_re id_im\n{i0.real:.9e} {i0.imag:.9e}\n")
    (folder / "pair_short.txt").write_text(f"id_re id_im\n{GM1:.9e} 0\n")
    (folder / "pair_op.txt").write_text("vs_v\n1.47\n")
    (folder / "tia_op.txt").write_text("vx_v vy_v\n0.69 0.69\n")
    f = 10 ** np.arange(5, 8.31, 0.05)
    z = z_t_true(f)
    with open(folder / "tia_zt.txt", "w") as fh:
        fh.write(" frequency zt_re zt_im\n")
        for a, b in zip(f, z):
            fh.write(f" {a:.9e} {b.real:.9e} {b.imag:.9e}\n")


@pytest.fixture
def runs(tmp_path):
    write_runs(tmp_path)
    return tmp_path


def test_parameters_recovered_from_runs(runs):
    m = mdl.from_runs(runs, "test", vdd=3.3)
    assert m.gm1 == pytest.approx(GM1, rel=1e-6)
    assert m.r_tail == pytest.approx(R_TAIL, rel=1e-4)
    assert m.c_s == pytest.approx(C_S, rel=1e-5)
    assert m.g_n(2.0) == pytest.approx(float(g_n_true(2.0)), rel=1e-3)
    assert m.g_p(0.5) == pytest.approx(float(g_p_true(0.5)), rel=1e-3)


def test_gain_from_runs_matches_the_equation(runs):
    m = mdl.from_runs(runs, "test", vdd=3.3)
    v = np.array([0.0, 0.4, 0.9, 1.3, 2.0, 2.8, 3.3])
    vn = np.minimum(3.3, 2 * v)
    vp = np.where(v < 1.65, VP0, VP0 - (v - 1.65) * 0.6)
    for f in (1e6, 5e6):
        y = g_n_true(vn) + g_p_true(vp) + 1 / (2 * R_TAIL) + 1j * 2 * np.pi * f * C_S / 2
        want = 2 * z_t_true(f) / (2 / GM1 + 1 / y)
        got = m.gain(v, f)
        assert np.max(np.abs(20 * np.log10(np.abs(got / want)))) < 0.01


@pytest.mark.parametrize("name", ["ctrl_law.txt", "pair_vn.txt", "pair_vp.txt", "pair_off.txt",
                                  "pair_short.txt", "tia_zt.txt", "tia_op.txt"])
def test_missing_run_fails(runs, name):
    os.remove(runs / name)
    with pytest.raises(ModelError):
        mdl.from_runs(runs, "test", vdd=3.3)


@pytest.mark.parametrize("name", ["ctrl_law.txt", "pair_vn.txt", "tia_zt.txt"])
def test_cut_off_run_fails(runs, name):
    p = runs / name
    text = p.read_text()
    p.write_text(text[: len(text) * 2 // 3])       # a run stopped mid-line
    with pytest.raises(ModelError):
        mdl.from_runs(runs, "test", vdd=3.3)


def test_short_run_fails(runs):
    p = runs / "pair_vp.txt"
    lines = p.read_text().splitlines(keepends=True)
    p.write_text("".join(lines[:400]))            # whole lines, but the sweep stopped early
    with pytest.raises(ModelError, match="cut short"):
        mdl.from_runs(runs, "test", vdd=3.3)


def test_garbled_value_fails(runs):
    p = runs / "pair_vn.txt"
    lines = p.read_text().splitlines(keepends=True)
    lines[100] = "0.495 nan 1e-6\n"
    p.write_text("".join(lines))
    with pytest.raises(ModelError):
        mdl.from_runs(runs, "test", vdd=3.3)


def test_off_state_run_from_another_point_fails(runs):
    # the off-state run must be where the sweeps pass vn0 and vp0
    y = 1 / (2 * R_TAIL) + 1j * W * C_S / 2 + 5e-6
    i0 = i_d(y)
    (runs / "pair_off.txt").write_text(f"id_re id_im\n{i0.real:.9e} {i0.imag:.9e}\n")
    with pytest.raises(ModelError, match="operating point"):
        mdl.from_runs(runs, "test", vdd=3.3)


def test_bench_without_signoff_prints_no_figure(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert mdl.main([]) != 0
    assert " = " not in capsys.readouterr().out


def test_failed_simulation_raises(tmp_path):
    # an empty netlist: no vga subcircuit, so ngspice fails and so must the run
    (tmp_path / "h.spice").write_text("* empty header\n.param vdd=3.3\n")
    (tmp_path / "n.spice").write_text("* no cells\n")
    with pytest.raises(ModelError):
        mdl.run_vga(tmp_path / "run", tmp_path / "h.spice", tmp_path / "n.spice")
