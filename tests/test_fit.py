"""Tests of the model's fit (model/fit.py): its pure functions, on data written here."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402

# a made-up array with the shape of the singles at tt (not a fit of anything)
SINGLES = {"is1": 3e-9, "eas1": 0.46, "g1": 0.14, "dg1": 1.5e-4, "phi1": 0.25, "dphi1": 1e-3, "lam1": 1.7,
           "dlam1": -4e-3, "lamb1": -0.35, "dlamb1": -5e-4, "ij1": 5e-13, "eaj1": 0.98, "bj1": -2.0, "dbj1": 0.01}


def test_arrhenius_is_one_at_25_c_and_grows():
    assert fit.arrhenius(0.9, 25.0) == pytest.approx(1.0)
    assert fit.arrhenius(0.9, 125.0) > 1e3


def test_arrhenius_law_through_two_points():
    v25, ea = fit.arrhenius_law(25.0, 2e-12, 125.0, 2e-12 * fit.arrhenius(0.7, 125.0))
    assert v25 == pytest.approx(2e-12)
    assert ea == pytest.approx(0.7)


def test_arrhenius_law_with_a_change_of_sign_keeps_the_value_nearer_25_c():
    assert fit.arrhenius_law(25.0, -1e-15, 125.0, 3e-12) == (-1e-15, 0.0)


def test_temperature_law_is_a_line():
    v25, slope = fit.temperature_law(25.0, 1.0, 125.0, 3.0)
    assert (v25, slope) == (pytest.approx(1.0), pytest.approx(0.02))


def test_first_high_and_none():
    assert fit.first_high([0, 0.1, 1.8, 1.8, 0], 1.8) == 2
    assert fit.first_high(np.zeros(32), 1.8) == 32


def test_crossing_both_ways_and_never():
    x = np.linspace(0, 1, 11)
    assert fit.crossing(x, x, 0.55) == pytest.approx(0.55)
    assert fit.crossing(x, 1 - x, 0.25, rising=False) == pytest.approx(0.75)
    assert fit.crossing(x, x, 2.0) is None


def test_fit_line_ratio_recovers_rho_and_offset():
    ib = np.logspace(-12, -7, 30)
    rho, i0 = fit.fit_line_ratio(ib, 1.98 * ib + 3e-14)
    assert rho == pytest.approx(1.98, rel=1e-6)
    assert i0 == pytest.approx(3e-14, rel=1e-3)


def test_fit_vsg_recovers_the_diode():
    i = np.logspace(-11, -6, 40)
    vsg = fit.vsg_ekv(i, 0.55, 1.35, 2e-7, 25.0)
    vtp, npf, isp = fit.fit_vsg(i, vsg, 25.0)
    assert np.max(np.abs(fit.vsg_ekv(i, vtp, npf, isp, 25.0) - vsg)) < 1e-4


def test_fit_array_reproduces_a_known_array():
    data = []
    for t in (25.0, 125.0):
        for vd in (0.85, 1.1, 1.35):
            i, _ = fit.array_model(SINGLES, 1, fit.PW, vd, t)
            data.append((t, vd, fit.PW, i))
    p, err = fit.fit_array(data, 1)
    assert err < 0.01                      # within 1 % everywhere
    i75, _ = fit.array_model(SINGLES, 1, fit.PW, 1.2, 75.0)
    m75, _ = fit.array_model(p, 1, fit.PW, 1.2, 75.0)
    assert np.max(np.abs(np.log(m75 / i75))) < 0.2   # and a sane temperature law between


def test_fit_array_refuses_a_current_that_is_not_positive():
    i, _ = fit.array_model(SINGLES, 1, fit.PW, 1.2, 25.0)
    i[3] = 0.0
    with pytest.raises(ValueError):
        fit.fit_array([(25.0, 1.2, fit.PW, i), (125.0, 1.2, fit.PW, i)], 1)


def test_stack_factor_of_equal_arrays_is_the_count_ratio():
    p = dict(SINGLES)
    p.update({k[:-1] + "2": v for k, v in SINGLES.items()})
    s, k = fit.stack_factors(p, fit.PW, 1.2, 25.0)
    assert np.allclose(s, fit.M2 / fit.M1)
    assert np.allclose(k, fit.M1 / fit.M2)


def test_bandwidth_of_one_pole():
    f = np.logspace(2, 8, 600)
    assert fit.bandwidth_3db(f, 1 / np.abs(1 + 1j * f / 3e5)) == pytest.approx(3e5, rel=0.01)
    with pytest.raises(ValueError):
        fit.bandwidth_3db(f, np.ones_like(f))


def test_max_slope_of_a_ramp():
    t = np.linspace(0, 10e-6, 1001)
    v = np.clip((t - 2e-6) * -0.15e6, -0.62, 0)
    assert fit.max_slope(t, v, 0, 10e-6) == pytest.approx(0.15e6, rel=0.01)


def test_write_defaults_rewrites_only_the_fitted_block(tmp_path):
    va = tmp_path / "cuewell.va"
    shutil.copy(fit.VA, va)
    fit.write_defaults({"rho": 1.987, "tap31": -0.6189}, "a test", va)
    text = va.read_text()
    assert "parameter real rho = 1.987;" in text
    assert "parameter real tap31 = -0.6189;" in text
    assert "written by model/fit.py from the fit of\n    //  a test)" in text
    assert "parameter real itest = 0" in text          # outside the marks, untouched
    with pytest.raises(ValueError):
        fit.write_defaults({"itest": 1.0}, "outside the marks", va)


def test_thermal_voltage_at_25_c():
    assert fit.thermal_voltage(25.0) == pytest.approx(0.025693, rel=1e-4)
    assert math.isclose(fit.body(0.0, 0.5), 0.0)
