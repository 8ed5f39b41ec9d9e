# Both pulse timing loops opened on an ideal CLK: their sense, their windows and the decision's slope

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, need_tools
from hosprim.spice import SpiceError, read_measures

AMPLITUDE = 0.39
OMEGA = 2 * math.pi / 30.35e-6
VC_EARLY, VC_LATE = 0.25, 0.6
# One warm-up period instead of the bench's three, for CI's time. At tt_27 and vc 0.15 the
# figures of the second period differ from those of the fourth by 52 ns in the MP1 delay,
# 60 ns in the MN1 delay and 6.6 ns in T_ON (doc/dll.rst, Opened loop).
WARM = 1
PULSES = ("top", "bot")


FIGURES = ("delay_top_us", "delay_bot_us", "d1_us", "ton_ns", "d2_us", "d_diff_ns", "centre_top_us", "centre_bot_us",
           "decision_var_top_mv", "decision_var_bot_mv", "decision_top", "decision_bot")


def read_point(folder, vc):
    """Figures of the dll_open run at control vc under FOLDER, from its run.log (signoff's own
    line for a run shortens a long list of figures)."""
    runs = sorted(Path(folder).glob(f"tt_27_vc_{vc}_*/run.log")) + sorted(Path(folder).glob(f"tt_27_vc_{vc}/run.log"))
    if len(runs) != 1:
        raise SpiceError(f"{folder}: {len(runs)} runs at vc={vc}, not one")
    return read_measures(runs[0].read_text(errors="replace"), FIGURES, where=str(runs[0]))


def hand_decision(centre_us, d_us, ton_ns):
    """The decision variable of a window centred centre_us from its extreme, in mV: for both
    loops -2 A sin(omega e) sin(omega (d + T_ON/2)), positive when the delay must grow."""
    return (-2000 * AMPLITUDE * math.sin(OMEGA * centre_us * 1e-6)
            * math.sin(OMEGA * (d_us + ton_ns / 2000) * 1e-6))


def test_reads_each_point_and_refuses_a_point_without_figures(tmp_path):
    good = tmp_path / "tt_27_vc_0.15_warm_1.0"
    good.mkdir()
    (good / "run.log").write_text("".join(f"{name} = 1.5\n" for name in FIGURES))
    assert read_point(tmp_path, 0.15)["decision_bot"] == 1.5
    bad = tmp_path / "tt_27_vc_0.75_warm_1.0"
    bad.mkdir()
    (bad / "run.log").write_text("delay_top_us = 5.9\ndelay_bot_us = \n")
    with pytest.raises(SpiceError):
        read_point(tmp_path, 0.75)
    with pytest.raises(SpiceError):
        read_point(tmp_path, 0.5)


def test_hand_decision_has_the_sense_of_each_loop():
    # an early pulse lengthens, a late one shortens, and the window's gain near lock is
    # 2 A omega sin(omega (d + T_ON/2)), about 80 mV/us for d of 2.5 us
    assert hand_decision(-0.5, 2.5, 150) > 0 > hand_decision(0.5, 2.5, 150)
    gain = 2 * AMPLITUDE * OMEGA * math.sin(OMEGA * 2.575e-6) * 1e-3
    # 10 ns early at that gain is 0.82 mV
    assert hand_decision(-0.01, 2.5, 150) == pytest.approx(0.01 * gain, rel=0.01)


@pytest.fixture(scope="module")
def opened():
    need_tools("signoff", "ngspice")
    print(f"running dll_open at tt_27 for vc {VC_EARLY} and {VC_LATE} (about ten minutes on two cores)")
    shutil.rmtree(ROOT / "build" / "test_dll_open", ignore_errors=True)
    result = subprocess.run(["signoff", "sim", "signoff/pulsedrv.toml", "dll_open", "--corner", "tt_27",
                             "--schematic", "--at", f"vc={VC_EARLY},{VC_LATE}", "--at", f"warm={WARM}", "-j", "2",
                             "--out", "build/test_dll_open"],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1200)
    print(result.stdout)
    try:
        return {vc: read_point(ROOT / "build" / "test_dll_open" / "spec" / "dll_open", vc) for vc in (VC_EARLY, VC_LATE)}
    except SpiceError as error:
        pytest.fail(f"dll_open at tt_27: {error}")


MN1_LATCH = ("listed miss: at vc 0.6 the MN1 window's samples lie near the OSC_IN bottom (S1 0.558 V, "
             "S2 0.539 V) and the MN1 loop's nfet latch had not resolved 2 ns before its clock fell, so "
             "decision_bot reads 0 and that pulse's pump takes no step (doc/dll_attempts.rst)")


@pytest.mark.parametrize("pulse", ["top", pytest.param("bot", marks=pytest.mark.xfail(reason=MN1_LATCH,
                                                                                       strict=True))])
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


HAND_MISS = ("listed miss: at vc 0.25 (MP1 pulse 1.60 us early) S1 - S2 read 55.1 mV against 134.2 mV by hand "
             "in the run at warm=1; at vc 0.6 it read -380.7 mV against -418.1 mV")


@pytest.mark.parametrize("vc", [pytest.param(VC_EARLY, marks=pytest.mark.xfail(reason=HAND_MISS, strict=True)),
                                VC_LATE])
def test_decision_agrees_with_the_hand_formula(opened, vc):
    point = opened[vc]
    d_us = (point["d1_us"] + point["d2_us"]) / 2
    predicted = hand_decision(point["centre_top_us"], d_us, point["ton_ns"])
    print(f"vc {vc}: S1 - S2 {point['decision_var_top_mv']:.1f} mV against {predicted:.1f} mV by hand")
    assert point["decision_var_top_mv"] == pytest.approx(predicted, rel=0.2)
