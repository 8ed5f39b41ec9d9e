# Lock of the pulse timing loop at tt_27: the closed record against the opened loop's zero

import math

import pytest

from conftest import ROOT
from hosprim.constants import CO1, CP
from hosprim.dll import read_run
from hosprim.model import resonator
from hosprim.spice import SpiceError, read_measures

CASE = ROOT / "tests" / "cases" / "dll_tt_27.txt"
AMPLITUDE = 0.39
# the window's delay d and T_ON at tt_27 near lock, from the opened sweep at vc = 0.4 V
# (make dll-open, doc/dll.rst)
DELAY_D = 2.65e-6
T_ON = 145e-9
# the pulse's own step on OSC_DRV, and the shift of the measured peak that it causes, from
# the behavioural run of the loop in the design review's third part
DRIVE_STEP = 14e-3
PEAK_SHIFT = 0.087e-6
# figures of tests/cases/dll_tt_27.txt, an 8-cycle record (signoff sim ... dll --at record=8)
SETTLE_MISS = ("listed miss: VTOP's mean over the record, 0.335 V, lies 31 mV from the opened decision's "
               "zero of 0.366 V, against a step of 8.0 mV (doc/dll_attempts.rst)")
CENTRE_MISS = ("listed miss: the record's mean pulse centres lie 0.416 us (MP1) and 0.250 us (MN1) early, "
               "against 0.108 us early by hand (doc/dll_attempts.rst)")


def hand_offset():
    """Where the settled pulse lies from its extreme by hand: the feedthrough of the pulse
    into S2 over the window's gain, and the measured peak's shift, both early."""
    omega = 2 * math.pi / resonator().period
    gain = 2 * AMPLITUDE * omega * math.sin(omega * (DELAY_D + T_ON / 2))
    feedthrough = CP / (CP + CO1) * DRIVE_STEP
    return -(feedthrough / gain + PEAK_SHIFT)


def test_hand_offset_is_about_a_tenth_of_a_microsecond_early():
    assert hand_offset() == pytest.approx(-0.108e-6, abs=0.003e-6)


def case_figures():
    text = CASE.read_text()
    try:
        figures = read_run(text, where=str(CASE))
        figures.update(read_measures(text, ("vtop_dec", "vbot_dec"), where=str(CASE)))
    except SpiceError as error:
        pytest.fail(str(error))
    return figures


@pytest.mark.parametrize("control", [pytest.param("vtop", marks=pytest.mark.xfail(reason=SETTLE_MISS, strict=True)),
                                     "vbot"])
def test_closed_loop_settles_within_one_step_of_the_decision_zero(control):
    figures = case_figures()
    distance = abs(figures[f"{control}_mean"] - figures[f"{control}_dec"])
    print(f"{control}: record mean {figures[f'{control}_mean']:.4f} V, zero {figures[f'{control}_dec']:.4f} V, "
          f"step {figures[f'{control}_step_mv']:.1f} mV")
    assert distance <= figures[f"{control}_step_mv"] / 1000


@pytest.mark.xfail(reason=CENTRE_MISS, strict=True)
@pytest.mark.parametrize("pulse", ["top", "bot"])
def test_centre_at_lock_agrees_with_the_hand_sum(pulse):
    figures = case_figures()
    measured = figures[f"{pulse}_mean_pct"] / 100 * resonator().period
    print(f"{pulse}: {1e6 * measured:+.3f} us against {1e6 * hand_offset():+.3f} us by hand")
    assert measured == pytest.approx(hand_offset(), abs=0.05e-6)
