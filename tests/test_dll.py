# Both pulse timing loops opened on an ideal CLK: their sense, their windows and the decision's slope

import math
import re
import subprocess

import pytest

from conftest import ROOT, need_tools

AMPLITUDE = 0.39
OMEGA = 2 * math.pi / 30.35e-6
VC_EARLY, VC_LATE = 0.15, 0.75
PULSES = ("top", "bot")


def read_points(text):
    """Figures of each --at point of a dll_open run, keyed by the control's value."""
    points = {}
    for vc, figures in re.findall(r"^dll_open tt_27 vc=([0-9.]+): (.*)$", text, re.M):
        points[float(vc)] = {name: float(value) for name, value in re.findall(r"(\w+)=(-?[0-9.eE+-]+)", figures)}
    return points


def hand_decision(centre_us, d_us, ton_ns):
    """The decision variable of a window centred centre_us from its extreme, in mV: for both
    loops -2 A sin(omega e) sin(omega (d + T_ON/2)), positive when the delay must grow."""
    return (-2000 * AMPLITUDE * math.sin(OMEGA * centre_us * 1e-6)
            * math.sin(OMEGA * (d_us + ton_ns / 2000) * 1e-6))


def test_reads_each_point_and_refuses_a_point_without_figures():
    text = ("dll_open tt_27 vc=0.15: delay_top_us=5.9, decision_top=1\n"
            "dll_open tt_27 vc=0.75: the measure e0_top found nothing\n")
    points = read_points(text)
    assert points[0.15] == {"delay_top_us": 5.9, "decision_top": 1.0}
    assert points[0.75] == {}


def test_hand_decision_has_the_sense_of_each_loop():
    # an early pulse lengthens, a late one shortens, and the window's gain near lock is
    # 2 A omega sin(omega (d + T_ON/2)), about 80 mV/us for d of 2.5 us
    assert hand_decision(-0.5, 2.5, 150) > 0 > hand_decision(0.5, 2.5, 150)
    gain = 2 * AMPLITUDE * OMEGA * math.sin(OMEGA * 2.575e-6) * 1e-3
    assert hand_decision(-0.01, 2.5, 150) == pytest.approx(10 * gain, rel=0.01)


@pytest.fixture(scope="module")
def opened():
    need_tools("signoff", "ngspice")
    print(f"running dll_open at tt_27 for vc {VC_EARLY} and {VC_LATE} (about two minutes)")
    result = subprocess.run(["signoff", "sim", "signoff/pulsedrv.toml", "dll_open", "--corner", "tt_27",
                             "--schematic", "--at", f"vc={VC_EARLY},{VC_LATE}", "-j", "2",
                             "--out", "build/test_dll_open"],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1200)
    print(result.stdout)
    points = read_points(result.stdout)
    for vc in (VC_EARLY, VC_LATE):
        for pulse in PULSES:
            assert f"decision_{pulse}" in points.get(vc, {}), f"dll_open printed no figures at vc={vc}"
    return points


@pytest.mark.parametrize("pulse", PULSES)
def test_an_early_pulse_lengthens_the_delay_and_a_late_one_shortens_it(opened, pulse):
    early, late = opened[VC_EARLY], opened[VC_LATE]
    assert early[f"centre_{pulse}_us"] < 0 < late[f"centre_{pulse}_us"]
    assert early[f"delay_{pulse}_us"] < late[f"delay_{pulse}_us"]
    assert early[f"decision_var_{pulse}_mv"] > 0 > late[f"decision_var_{pulse}_mv"]
    assert (early[f"decision_{pulse}"], late[f"decision_{pulse}"]) == (1, -1)


@pytest.mark.parametrize("vc", [VC_EARLY, VC_LATE])
def test_window_is_centred_on_the_pulse(opened, vc):
    # the budget halves the difference of the two d against 0.15 us
    point = opened[vc]
    assert abs(point["d_diff_ns"]) <= 300
    assert 100 <= point["ton_ns"] <= 300


@pytest.mark.parametrize("vc", [VC_EARLY, VC_LATE])
def test_decision_agrees_with_the_hand_formula(opened, vc):
    point = opened[vc]
    d_us = (point["d1_us"] + point["d2_us"]) / 2
    predicted = hand_decision(point["centre_top_us"], d_us, point["ton_ns"])
    print(f"vc {vc}: S1 - S2 {point['decision_var_top_mv']:.1f} mV against {predicted:.1f} mV by hand")
    assert point["decision_var_top_mv"] == pytest.approx(predicted, rel=0.2)
