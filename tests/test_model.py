# Model equations against hand values

import numpy as np
import pytest
import sympy as sp

from hosprim import model


def test_resonator_hand_values():
    res = model.resonator()
    print(res)
    assert res.fm == pytest.approx(32.62e3, abs=5)
    assert round(res.q) == 4998
    assert res.c_l == pytest.approx(1.30e-12, rel=1e-3)
    assert res.c_eq == pytest.approx(26.07e-15, abs=0.005e-15)
    assert res.f_osc == pytest.approx(32.95e3, abs=5)
    assert res.c_eq_sw == pytest.approx(2.26e-12, abs=0.005e-12)


def test_full_settling_hand_values():
    # far below the knee, equations (4) and (8) reach (6) and (10)
    columns = model.sweep([10.0], ton=200e-9, vsup=0.8)
    print({key: float(value[0]) for key, value in columns.items()})
    assert columns["vosc_eq4"][0] == pytest.approx(0.786, abs=0.0005)
    assert columns["vosc_eq6"][0] == pytest.approx(0.786, abs=0.0005)
    assert columns["esup_eq8"][0] == pytest.approx(25.37e-15, abs=0.005e-15)
    assert columns["esup_eq10"][0] == pytest.approx(25.37e-15, abs=0.005e-15)


def test_large_resistance_approaches_equations_5_and_9():
    columns = model.sweep([1e10])
    assert columns["vosc_eq5"][0] == pytest.approx(columns["vosc_eq4"][0], rel=1e-3)
    assert columns["esup_eq9"][0] == pytest.approx(columns["esup_eq8"][0], rel=1e-3)


def test_swing_and_energy_fall_with_resistance():
    columns = model.sweep(np.logspace(3, 7, 9))
    assert np.all(np.diff(columns["vosc_eq4"]) < 0)
    assert np.all(np.diff(columns["esup_eq8"]) < 0)


def test_efficiency_is_swing_over_supply():
    # equation (11), from (7) and (8)
    columns = model.sweep([1e5])
    assert columns["ereg_eq7"][0] / columns["esup_eq8"][0] == pytest.approx(columns["vosc_eq4"][0] / 0.8)


def test_residual_of_2_equals_tanh_form_of_3():
    residual, difference = model.rederive_residual()
    print(f"(2) solved for the residual: {residual}")
    assert difference == 0


def test_rederivation_sees_a_wrong_form():
    # tanh of twice the argument is not the solution of (2)
    residual, _ = model.rederive_residual()
    wrong = sp.tanh(model.T_on / (model.R_sw * model.C_eq_sw)) * (model.V_sup - model.V_osc)
    assert sp.simplify((residual - wrong).rewrite(sp.exp)) != 0
