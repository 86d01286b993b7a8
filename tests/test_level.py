"""The describing function of a tabulated curve (ocova/level.py): closed-form harmonics of
I0 sinh(v/Vt) and of a cubic, and curves that cannot be a degeneration's."""

import math

import numpy as np
import pytest

from ocova import level
from ocova.level import CurveError, DegCurves

H = 0.005
V = np.round(-1.0 + H * np.arange(401), 6)
VT = 0.044              # 2 U_T at -20 C
I0 = 1e-7


def bessel_i(n, a):
    """Modified Bessel function of the first kind, by its series."""
    return sum((a / 2) ** (2 * m + n) / (math.factorial(m) * math.factorial(m + n))
               for m in range(80))


def sinh_curve(v=V):
    return I0 * np.sinh(v / VT)


@pytest.mark.parametrize("amp", [0.005, 0.03, 0.1, 0.25])
def test_sinh_harmonics_closed_form(amp):
    # I0 sinh(a cos theta) = 2 I0 sum_{k odd} I_k(a) cos(k theta), a = V/Vt; the 5 mV table
    # leaves each harmonic within 1e-5 of the fundamental (100 dB under it)
    b = level.harmonics(V, sinh_curve(), [amp])[0]
    a = amp / VT
    for k in (1, 3, 5, 7):
        assert b[k] == pytest.approx(2 * I0 * bessel_i(k, a), rel=1e-5, abs=1e-5 * b[1])
    for k in (0, 2, 4, 6):
        assert abs(b[k]) < 1e-9 * b[1]
    # HD3 against its closed form, within 0.01 dB where it is above -60 dBc
    hd3 = 20 * math.log10(b[3] / b[1])
    if hd3 > -60:
        assert hd3 == pytest.approx(20 * math.log10(bessel_i(3, a) / bessel_i(1, a)), abs=0.01)


def test_sinh_describing_function():
    # N(V)/N(0) = 2 I_1(a)/a: +6.7 % at a = 1.14 (50 mV at 2U_T = 44 mV)
    d = DegCurves([1.0], V, sinh_curve()[None, :])
    assert d.g0[0] == pytest.approx(I0 / VT, rel=1e-5)
    for amp in (0.0123, 0.05, 0.1777):
        nu, h = d.nu_h(1.0, amp)
        a = amp / VT
        assert float(nu) == pytest.approx(2 * bessel_i(1, a) / a, rel=1e-4)
        assert float(h[3]) == pytest.approx(2 * bessel_i(3, a) / a, rel=1e-3)   # V^2, linear in V
    # a factor 2 dropped, or the second-order term of the series, are far outside that
    nu = float(d.nu_h(1.0, 0.1)[0])
    a = 0.1 / VT
    for wrong in (bessel_i(1, a) / a, 1 + a ** 2 / 4):
        assert abs(nu - wrong) > 0.02


@pytest.mark.parametrize("amp", [0.02, 0.2, 0.6])
def test_cubic_harmonics_closed_form(amp):
    # g (v + c v^3) at V cos(theta): b1 = g (V + 3 c V^3 / 4), b3 = g c V^3 / 4, nothing else
    g, c = 2e-4, 3.0
    b = level.harmonics(V, g * (V + c * V ** 3), [amp])[0]
    assert b[1] == pytest.approx(g * (amp + 0.75 * c * amp ** 3), rel=1e-9)
    assert b[3] == pytest.approx(g * c * amp ** 3 / 4, rel=1e-9)
    assert np.all(np.abs(b[[0, 2, 4, 5, 6, 7, 8, 9, 10]]) < 1e-12 * b[1])


def test_cubic_interpolation_is_exact_for_a_cubic():
    x = np.linspace(-0.99, 0.99, 777)
    y = 1e-3 * (x - 0.4 * x ** 2 + 2 * x ** 3)
    assert np.allclose(level.cubic(x, V, 1e-3 * (V - 0.4 * V ** 2 + 2 * V ** 3)), y,
                       rtol=0, atol=1e-15)


def test_interpolation_between_control_points():
    # two control points with conductances 1 and 3: halfway, the tables are halfway too
    rows = np.array([1e-5 * (V + V ** 3), 3e-5 * (V + 2 * V ** 3)])
    d = DegCurves([1.0, 1.1], V, rows)
    lo = float(d.nu_h(1.0, 0.3)[0])
    hi = float(d.nu_h(1.1, 0.3)[0])
    assert lo == pytest.approx(1 + 0.75 * 0.09, rel=1e-9)
    assert hi == pytest.approx(1 + 1.5 * 0.09, rel=1e-9)
    assert float(d.nu_h(1.05, 0.3)[0]) == pytest.approx((lo + hi) / 2, rel=1e-9)


# ---------------------------------------------------------------- curves that must be refused

def test_even_part_fails():
    with pytest.raises(CurveError, match="not odd"):
        DegCurves([1.0], V, (1e-5 * (V + 0.2 * V ** 2))[None, :])


def test_falling_curve_fails():
    # ia and ib swapped: the current falls as the voltage rises
    with pytest.raises(CurveError, match="does not rise"):
        DegCurves([1.0], V, -sinh_curve()[None, :])


def test_folding_curve_fails():
    with pytest.raises(CurveError, match="does not rise"):
        DegCurves([1.0], V, (1e-5 * (V - 2 * V ** 3))[None, :])


def test_nan_fails():
    i = sinh_curve()
    i[37] = np.nan
    with pytest.raises(CurveError):
        DegCurves([1.0], V, i[None, :])


@pytest.mark.parametrize("grid", [V + 0.01, np.concatenate([V[:100], V[101:]]),
                                  np.sort(np.concatenate([V[:200], V[201:], [0.0013]]))])
def test_grid_not_symmetric_or_not_uniform_fails(grid):
    with pytest.raises(CurveError):
        DegCurves([1.0], grid, (1e-5 * grid)[None, :])


def test_level_beyond_the_sweep_fails():
    d = DegCurves([1.0], V, sinh_curve()[None, :])
    with pytest.raises(CurveError, match="beyond"):
        d.nu_h(1.0, 1.2)


def test_control_point_outside_fails():
    d = DegCurves([1.0, 1.1], V, np.vstack([sinh_curve(), 2 * sinh_curve()]))
    with pytest.raises(CurveError, match="outside"):
        d.nu_h(1.3, 0.1)
    one = DegCurves([1.0], V, sinh_curve()[None, :])
    with pytest.raises(CurveError, match="only"):
        one.nu_h(1.05, 0.1)
