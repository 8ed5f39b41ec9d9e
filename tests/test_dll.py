# Pulse timing loop opened on an ideal CLK: its sense, its window and the decision's slope

import math
import re
import subprocess

import pytest

from conftest import ROOT, need_tools

AMPLITUDE = 0.39
OMEGA = 2 * math.pi / 30.35e-6
VC_EARLY, VC_LATE = 0.5, 0.9


def read_points(text):
    """Figures of each --at point of a dll_open run, keyed by the control's value."""
    points = {}
    for vc, figures in re.findall(r"^dll_open tt_27 vc=([0-9.]+): (.*)$", text, re.M):
        points[float(vc)] = {name: float(value) for name, value in re.findall(r"(\w+)=(-?[0-9.eE+-]+)", figures)}
    return points


def test_reads_each_point_and_refuses_a_point_without_figures():
    text = ("dll_open tt_27 vc=0.5: delay_us=5.9, decision=1\n"
            "dll_open tt_27 vc=0.9: the measure w_off found nothing\n")
    points = read_points(text)
    assert points[0.5] == {"delay_us": 5.9, "decision": 1.0}
    assert points[0.9] == {}


@pytest.fixture(scope="module")
def opened():
    need_tools("signoff", "ngspice")
    print("running dll_open at tt_27 for vc 0.5 and 0.9 (about a minute)")
    result = subprocess.run(["signoff", "sim", "signoff/pulsedrv.toml", "dll_open", "--corner", "tt_27",
                             "--schematic", "--at", f"vc={VC_EARLY},{VC_LATE}", "-j", "2",
                             "--out", "build/test_dll_open"],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=900)
    print(result.stdout)
    points = read_points(result.stdout)
    for vc in (VC_EARLY, VC_LATE):
        assert "decision" in points.get(vc, {}), f"dll_open printed no figures at vc={vc}"
    return points


def test_an_early_pulse_lengthens_the_delay_and_a_late_one_shortens_it(opened):
    early, late = opened[VC_EARLY], opened[VC_LATE]
    assert early["centre_us"] < 0 < late["centre_us"]
    assert early["delay_us"] < late["delay_us"]
    assert early["s1_minus_s2_mv"] > 0 > late["s1_minus_s2_mv"]
    assert (early["decision"], late["decision"]) == (1, -1)


@pytest.mark.parametrize("vc", [VC_EARLY, VC_LATE])
def test_window_is_centred_on_the_pulse(opened, vc):
    # the budget halves the difference of the two d against 0.15 us
    point = opened[vc]
    assert abs(point["d_diff_ns"]) <= 300
    assert 150 <= point["ton_ns"] <= 300


def test_decision_near_lock_against_the_sine():
    """S1 - S2 = -2 A sin(omega e) sin(omega (d + T_ON/2)) for a pulse centred e from the
    OSC_IN bottom, held to the value worked out for e = 0.62 us and d = 3.55 us."""
    def hand(e_us, d_us, ton_ns):
        return -2000 * AMPLITUDE * math.sin(OMEGA * e_us * 1e-6) * math.sin(OMEGA * (d_us + ton_ns / 2000) * 1e-6)
    assert hand(0.62, 3.55, 200) == pytest.approx(-68.6, abs=0.5)
    assert hand(-0.62, 3.55, 200) == pytest.approx(68.6, abs=0.5)


def test_decision_near_lock_agrees_with_the_hand_sum(opened):
    point = opened[VC_LATE]
    d_us = (point["d1_us"] + point["d2_us"]) / 2
    predicted = (-2000 * AMPLITUDE * math.sin(OMEGA * point["centre_us"] * 1e-6)
                 * math.sin(OMEGA * (d_us + point["ton_ns"] / 2000) * 1e-6))
    print(f"S1 - S2 {point['s1_minus_s2_mv']:.1f} mV against {predicted:.1f} mV by hand")
    assert point["s1_minus_s2_mv"] == pytest.approx(predicted, rel=0.2)
