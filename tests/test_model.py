"""The gain-control model's arithmetic (ocova/model.py): known parameter sets, and block runs
that are missing, cut off or garbled; its level term on known curves (tests/test_level.py
holds the describing function itself)."""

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


U2 = 0.052          # 2 U_T of the synthetic degeneration: i = G 2U_T sinh(v / 2U_T)


def law_true(x):
    vn = min(3.3, 2 * x)
    vp = VP0 if x < 1.65 else VP0 - (x - 1.65) * 0.6
    return vn, vp


def g_deg_true(x):
    vn, vp = law_true(x)
    return float(g_n_true(vn) + g_p_true(vp)) + 1 / (2 * R_TAIL)


def deg_grid():
    return np.round(-mdl.DEG_VMAX + mdl.DEG_VSTEP * np.arange(401), 6)


def write_deg(folder, points, curve=None, name="deg_iv.txt"):
    """deg.sp's table at the control points: i = G_deg 2U_T sinh(v/2U_T) unless curve(x, v)."""
    v = deg_grid()
    with open(folder / name, "w") as fh:
        fh.write(" v-sweep k vdeg ia ib vng vpg\n")
        for k, x in enumerate(points):
            i = (g_deg_true(x) * U2 * np.sinh(v / U2) if curve is None else curve(x, v))
            vn, vp = law_true(x)
            for a, b in zip(v, i):
                fh.write(f" {a:.6e} {k:.1f} {a:.6e} {b + 1e-10:.12e} {-b + 1e-10:.12e} "
                         f"{vn:.8e} {vp:.8e}\n")


def write_runs(folder):
    """Block runs as the decks write them, from known parameters."""
    y_off = 1 / (2 * R_TAIL) + 1j * W * C_S / 2
    v = np.round(np.arange(3301) * 1e-3, 4)
    with open(folder / "ctrl_law.txt", "w") as fh:
        fh.write(" v-sweep vctrl vn vp\n")
        for x in v:
            vn, vp = law_true(x)
            fh.write(f" {x:.6e} {x:.6e} {vn:.8e} {vp:.8e}\n")
    grid = np.round(np.arange(661) * 0.005, 4)
    for name, col, g in (("pair_vn.txt", "vn", g_n_true(grid)),
                         ("pair_vp.txt", "vp", g_p_true(grid))):
        ids = i_d(y_off + g)
        with open(folder / name, "w") as fh:
            fh.write(f"{col} id_re id_im\n")
            for x, i in zip(grid, ids):
                fh.write(f"{x:g} {i.real:.15e} {i.imag:.15e}\n")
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
    write_deg(folder, mdl.DEG_POINTS)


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
                                  "pair_short.txt", "tia_zt.txt", "tia_op.txt", "deg_iv.txt"])
def test_missing_run_fails(runs, name):
    os.remove(runs / name)
    with pytest.raises(ModelError):
        mdl.from_runs(runs, "test", vdd=3.3)


@pytest.mark.parametrize("name", ["ctrl_law.txt", "pair_vn.txt", "tia_zt.txt", "deg_iv.txt"])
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


# ----------------------------------------------------------------------------- the level term

def bessel_i1(a):
    return sum((a / 2) ** (2 * m + 1) / (math.factorial(m) * math.factorial(m + 1))
               for m in range(80))


def test_level_gain_closed_form(runs):
    # sinh curve: N(V)/N(0) = 2 I_1(a)/a; the model's level at X solves
    # X = |V| |1 + (2/gm1) Y(V)| and gives A = 2 Z_T / (2/gm1 + 1/Y(V))
    m = mdl.from_runs(runs, "test", vdd=3.3)
    vc, f = 0.3, 5e6                    # G_deg 15 uS: most of the input across it
    y = complex(m.y_deg(np.array([vc]), f)[0])
    for amp in (0.01, 0.06, 0.15):
        a = amp / U2
        yv = y.real * 2 * bessel_i1(a) / a + 1j * y.imag
        x = amp * abs(1 + 2 / m.gm1 * yv)
        want = 2 * m.z_t(f) / (2 / m.gm1 + 1 / yv)
        got = complex(m.gain(np.array([vc]), f, level=np.array([x]))[0])
        assert abs(got / want - 1) < 1e-4
    # the small-signal limit is the model's law, and 60 mV across it is well above it
    small = m.gain(np.array([vc]), f, level=np.array([1e-6]))[0]
    assert abs(small / m.gain(np.array([vc]), f)[0] - 1) < 1e-6
    assert abs(m.gain_db(np.array([vc]), f, level=np.array([0.06]))[0]
               - m.gain_db(np.array([vc]), f)[0]) > 0.3


def write_cubic(folder, c=20.0):
    """deg_iv.txt with i = G_deg (v + c v^3): b1 = G (V + 3cV^3/4), b3 = G c V^3/4."""
    write_deg(folder, mdl.DEG_POINTS, curve=lambda x, v: g_deg_true(x) * (v + c * v ** 3))


def cubic_thd(m, vc, f, amp, c=20.0):
    """THD of the cubic at amp across the degeneration, by the module's equations."""
    k = 2 / m.gm1
    y1 = complex(m.y_deg(np.array([vc]), f)[0])
    yv = y1.real * (1 + 0.75 * c * amp ** 2) + 1j * y1.imag
    x = amp * abs(1 + k * yv)
    j3 = y1.real * c * amp ** 3 / 4
    i3 = j3 / (1 + k * complex(m.y_deg(np.array([vc]), 3 * f)[0]))
    out1 = 2 * m.z_t(f) * yv * amp
    out3 = 2 * m.z_t(3 * f) * i3
    return 20 * math.log10(abs(out3) / abs(out1)), x, abs(out1)


def test_thd_of_a_cubic(runs):
    write_cubic(runs)
    m = mdl.from_runs(runs, "test", vdd=3.3)
    for vc in (0.2, 0.3, 0.4):          # G_deg 3, 15 and 78 uS
        for amp in (0.02, 0.1):
            want, x, _ = cubic_thd(m, vc, 2e6, amp)
            assert float(m.thd_at(np.array([vc]), 2e6, np.array([x]))[0]) == \
                pytest.approx(want, abs=0.02)


def test_thd_at_output_scales_the_input(runs):
    write_cubic(runs)
    m = mdl.from_runs(runs, "test", vdd=3.3)
    thd, x = m.thd_at_output(0.4, 2e6, 0.4)
    out = 2 * abs(m.gain(np.array([0.4]), 2e6, level=np.array([x]))[0]) * x
    assert out == pytest.approx(0.4, rel=1e-6)
    assert thd == pytest.approx(float(m.thd_at(np.array([0.4]), 2e6, np.array([x]))[0]),
                                abs=1e-9)
    assert -60 < thd < -10


def test_largest_input_for_minus_40_dbc(runs):
    # the cubic's THD rises with the level: -40 dBc where c V^2/4 / (1 + 3 c V^2/4) |...| = 0.01
    write_cubic(runs)
    m = mdl.from_runs(runs, "test", vdd=3.3)
    vc = 0.3
    lo, hi = 1e-4, 0.9
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if cubic_thd(m, vc, 2e6, mid)[0] > -40 else (mid, hi)
    _, x_want, out_want = cubic_thd(m, vc, 2e6, lo)
    x, out = m.max_input(vc, 2e6, -40.0)
    assert x == pytest.approx(x_want, rel=2e-3)
    assert out == pytest.approx(out_want, rel=2e-3)


def test_level_beyond_the_sweep_fails(runs):
    # a linear degeneration at vctrl = 0: nearly all of the input falls across it, and 3 V
    # peak is past the sweep's 1 V
    write_deg(runs, mdl.DEG_POINTS, curve=lambda x, v: g_deg_true(x) * v)
    m = mdl.from_runs(runs, "test", vdd=3.3)
    with pytest.raises(ModelError, match="DC sweep"):
        m.gain(np.array([0.0]), 5e6, level=np.array([3.0]))


def test_model_without_level_term_refuses_a_level():
    with pytest.raises(ModelError, match="no level term"):
        make_model(g_n=1e-4).gain(np.array([1.0]), F, level=np.array([0.01]))


def test_level_term_survives_save_and_load(runs, tmp_path):
    m = mdl.from_runs(runs, "test", vdd=3.3)
    m.save(tmp_path / "m.json")
    m2 = Model.load(tmp_path / "m.json")
    x = np.array([0.01, 0.05, 0.2])
    v = np.array([0.9, 1.3, 1.7])
    assert np.allclose(m.gain(v, 5e6, level=x), m2.gain(v, 5e6, level=x), rtol=1e-12)


# ----------------------------------------------------------------------------- deg runs

def _rewrite_deg(runs, edit):
    p = runs / "deg_iv.txt"
    lines = p.read_text().splitlines(keepends=True)
    p.write_text("".join(edit(lines)))


def test_deg_sweep_cut_short_fails(runs):
    _rewrite_deg(runs, lambda ls: ls[:len(ls) - 401])      # the last control point missing
    with pytest.raises(ModelError, match="cut short"):
        mdl.from_runs(runs, "test", vdd=3.3)


def test_deg_sweep_garbled_value_fails(runs):
    def garble(ls):
        ls[5000] = ls[5000].replace("e-", "x-", 1)
        return ls
    _rewrite_deg(runs, garble)
    with pytest.raises(ModelError):
        mdl.from_runs(runs, "test", vdd=3.3)


def test_deg_sweep_swapped_sides_fails(runs):
    # ia and ib exchanged: the degeneration's current falls as the voltage rises
    def swap(ls):
        out = [ls[0]]
        for ln in ls[1:]:
            t = ln.split()
            t[3], t[4] = t[4], t[3]
            out.append(" " + " ".join(t) + "\n")
        return out
    _rewrite_deg(runs, swap)
    with pytest.raises(ModelError, match="does not rise"):
        mdl.from_runs(runs, "test", vdd=3.3)


def test_deg_sweep_at_another_law_fails(runs):
    # the B sources' table one control point off: vn is not ctrl's law at the points
    def shift(ls):
        out = [ls[0]]
        for ln in ls[1:]:
            t = ln.split()
            t[5] = f"{float(t[5]) + 0.1:.8e}"
            out.append(" " + " ".join(t) + "\n")
        return out
    _rewrite_deg(runs, shift)
    with pytest.raises(ModelError, match="not ctrl's law"):
        mdl.from_runs(runs, "test", vdd=3.3)


def test_deg_sweep_at_another_operating_point_fails(runs):
    # a DC curve 10 % steeper than the .ac runs' G_deg
    write_deg(runs, mdl.DEG_POINTS,
              curve=lambda x, v: 1.1 * g_deg_true(x) * U2 * np.sinh(v / U2))
    with pytest.raises(ModelError, match="not the same operating point"):
        mdl.from_runs(runs, "test", vdd=3.3)


# ----------------------------------------------------------------------------- point model

def write_point_runs(folder, vc, curve=None):
    """thd_point's runs: the full ctrl and TIA runs, pair.sp with one point a sweep at vc's
    vn and vp, deg.sp at vc alone."""
    write_runs(folder)
    vn, vp = law_true(vc)
    y_off = 1 / (2 * R_TAIL) + 1j * W * C_S / 2
    for name, col, x, g in (("pair_vn.txt", "vn", vn, g_n_true(vn)),
                            ("pair_vp.txt", "vp", vp, g_p_true(vp))):
        i = i_d(y_off + g)
        (folder / name).write_text(f"{col} id_re id_im\n{x:.6f} {i.real:.15e} {i.imag:.15e}\n")
    write_deg(folder, [vc], curve=curve)


@pytest.mark.parametrize("vc", [0.3, 0.4])
def test_point_model_is_the_model_at_its_vctrl(tmp_path, vc):
    full, point = tmp_path / "full", tmp_path / "point"
    full.mkdir()
    point.mkdir()
    write_runs(full)
    curve = lambda x, v: g_deg_true(x) * (v + 20 * v ** 3)   # noqa: E731
    write_deg(full, mdl.DEG_POINTS, curve=curve)
    write_point_runs(point, vc, curve=curve)
    m = mdl.from_runs(full, "test", vdd=3.3)
    p = mdl.point_from_runs(point, vc, "test")
    v = np.array([vc])
    assert abs(20 * np.log10(abs(p.gain(v, 2e6)[0] / m.gain(v, 2e6)[0]))) < 0.01
    assert p.thd_at_output(vc, 2e6, 0.4)[0] == pytest.approx(m.thd_at_output(vc, 2e6, 0.4)[0],
                                                              abs=0.05)
    with pytest.raises(ModelError, match="only"):
        p.gain(np.array([vc + 0.1]), 2e6)


def test_point_model_at_the_wrong_gates_fails(tmp_path):
    write_point_runs(tmp_path, 0.3)
    with pytest.raises(ModelError, match="not ctrl's"):
        mdl.point_from_runs(tmp_path, 0.35, "test")
