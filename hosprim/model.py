# Pulsed-driver model, equations (1) to (10)

from dataclasses import dataclass
from functools import cache

import numpy as np
import sympy as sp

from . import constants

Lx, Cx, Rx, Cp, Co1, Co2 = sp.symbols("L_x C_x R_x C_P C_O1 C_O2", positive=True)
R_sw, T_on, V_sup, V_osc = sp.symbols("R_SW T_ON V_SUP V_OSC", positive=True)
dV, gamma = sp.symbols("Delta_V gamma", positive=True)


def series(a, b):
    # the paper writes a series combination of capacitors as a || b
    return a * b / (a + b)


# capacitances seen by the motional branch and by the switch
C_L = Cp + series(Co1, Co2)
C_eq = series(Cx, C_L)
C_eq_sw = Co2 + series(Co1, Cp)
# loss term of equations (4) to (6) and (10), a capacitance
C_loss = sp.pi * Rx * C_L**2 / sp.sqrt(Lx * C_eq)
settling = sp.tanh(T_on / (2 * R_sw * C_eq_sw))


@cache
def equations():
    eq = {}
    eq[1] = C_eq
    eq[2] = sp.Eq(dV, (V_sup - V_osc + dV) / 2 * (1 - sp.exp(-T_on / (R_sw * C_eq_sw))))
    eq[3] = settling * (V_sup - V_osc)
    eq[4] = settling * C_eq_sw / (C_loss + settling * C_eq_sw) * V_sup
    eq[5] = C_eq_sw * T_on / (2 * R_sw * C_eq_sw) / C_loss * V_sup
    eq[6] = C_eq_sw / (C_loss + C_eq_sw) * V_sup
    eq[7] = settling * C_eq_sw * eq[4] * (V_sup - eq[4])
    eq[8] = V_sup / eq[4] * eq[7]
    eq[9] = T_on * V_sup**2 / (2 * R_sw)
    eq[10] = sp.pi * Rx * C_L**2 * C_eq_sw / (sp.pi * Rx * C_L**2 + C_eq_sw * sp.sqrt(Lx * C_eq)) * V_sup**2
    return eq


def rederive_residual():
    """Solve (2) for the residual voltage and return it with its difference from the tanh form of (3)."""
    solved = sp.solve(equations()[2], dV)
    if len(solved) != 1:
        raise ArithmeticError(f"equation (2) gave {len(solved)} solutions for the residual voltage")
    residual = solved[0]
    difference = sp.simplify((residual - equations()[3]).rewrite(sp.exp))
    return residual, difference


def resonator_values():
    return {Lx: constants.LX, Cx: constants.CX, Rx: constants.RX,
            Cp: constants.CP, Co1: constants.CO1, Co2: constants.CO2}


@dataclass(frozen=True)
class Resonator:
    c_l: float
    c_eq: float
    c_eq_sw: float
    c_loss: float
    fm: float
    q: float
    f_osc: float

    @property
    def period(self):
        return 1 / self.f_osc


@cache
def resonator():
    values = resonator_values()

    def number(expression):
        return float(expression.subs(values))

    fm = number(1 / (2 * sp.pi * sp.sqrt(Lx * Cx)))
    return Resonator(
        c_l=number(C_L), c_eq=number(C_eq), c_eq_sw=number(C_eq_sw), c_loss=number(C_loss),
        fm=fm, q=number(sp.sqrt(Lx / Cx) / Rx), f_osc=number(1 / (2 * sp.pi * sp.sqrt(Lx * C_eq))))


@cache
def _functions():
    values = resonator_values()
    return {number: sp.lambdify((R_sw, T_on, V_sup), expression.subs(values), "numpy")
            for number, expression in equations().items() if number not in (1, 2, 3)}


def sweep(rsw, ton=constants.T_ON, vsup=constants.VSUP):
    """Swing (peak-to-peak) and energies per cycle against the switch resistance."""
    rsw = np.asarray(rsw, dtype=float)
    functions = _functions()
    columns = {"rsw_ohm": rsw}
    for number, name in ((4, "vosc_eq4"), (5, "vosc_eq5"), (6, "vosc_eq6"), (7, "ereg_eq7"),
                         (8, "esup_eq8"), (9, "esup_eq9"), (10, "esup_eq10")):
        columns[name] = np.broadcast_to(functions[number](rsw, ton, vsup), rsw.shape).astype(float)
    res = resonator()
    x = ton / (2 * rsw * res.c_eq_sw)
    columns["residual_eq3"] = np.tanh(x) * (vsup - columns["vosc_eq4"])
    return columns
