# Pulse timing side check, on records written here

import math

import numpy as np
import pytest

from conftest import run_hosprim
from hosprim.dll_side import side_figures
from hosprim.spice import SpiceError

PERIOD = 30.35e-6
CYCLES = 12
COLUMNS = ("v(osc_in)", "v(osc_drv)", "v(top)", "v(bot)", "v(vtop)", "v(vbot)", "v(clk)", "v(xdll.walkt)",
           "v(xdll.walkn)")


def write_record(path, top=None, bot=None, walkt=(), walkn=(), walk_level=1.8, cycles=CYCLES, tail=0.25,
                 width=200e-9, step=20e-9):
    """A side-check record of cycles and a tail, in periods, with OSC_IN rising through
    0.9 V at k T. The TOP pulse of cycle k is centred top[k] percent of T from the OSC_DRV
    top at (k + 3/4) T and the BOT pulse from the bottom at (k + 1/4) T, 0 when not given
    and None for no pulse; the bottom of cycle 0 has none. Each walk state is at
    walk_level over the given spans, in periods."""
    stop = (cycles + tail) * PERIOD
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    osc = 0.9 + 0.39 * np.sin(2 * math.pi * time / PERIOD)
    clk = np.where((time / PERIOD - 0.33) % 1 < 0.5, 1.8, 0.0)

    # give each pulse edges of three samples, so its half-swing crossings fall exactly where drawn
    def gate(phase, errors):
        high = np.zeros_like(time)
        edge = 3 * step
        for k in range(cycles):
            error = errors.get(k, 0)
            if error is None:
                continue
            centre = (k + phase + error / 100) * PERIOD
            high = np.maximum(high, np.clip((width / 2 - np.abs(time - centre)) / edge + 0.5, 0, 1))
        return 1.8 * high

    def walk(spans):
        level = np.zeros_like(time)
        for first, last in spans:
            level[(time >= first * PERIOD) & (time <= last * PERIOD)] = walk_level
        return level

    vtop = 0.45 + 0.1 * time / stop
    vbot = np.full_like(time, 0.62)
    rows = np.column_stack([time, osc, 1.8 - osc, gate(0.75, top or {}), gate(0.25, {0: None, **(bot or {})}),
                            vtop, vbot, clk, walk(walkt), walk(walkn)])
    path.write_text(" time " + " ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows))
    return path


def figures_of(tmp_path, **kwargs):
    return side_figures(write_record(tmp_path / "wave.txt", **kwargs), PERIOD, 0.9, CYCLES)


def test_centred_pulses_lock_from_the_start(tmp_path):
    figures = figures_of(tmp_path)
    print(f"centred pulses: {figures}")
    assert figures["lock_cycles"] == 0
    assert figures["top_final_pct"] == pytest.approx(0, abs=0.01)
    assert figures["bot_final_pct"] == pytest.approx(0, abs=0.01)
    assert figures["wrong_extreme"] == 0 and figures["walk_cycles"] == 0
    assert figures["vtop_final"] == pytest.approx(0.45 + 0.1 * 12 / 12.25, abs=1e-6)
    assert figures["vbot_final"] == pytest.approx(0.62)


@pytest.mark.parametrize("role", ["top", "bot"])
@pytest.mark.parametrize("error, lock", [(3.01, 6), (-3.01, 6), (2.99, 0), (-2.99, 0)])
def test_lock_starts_after_the_last_pulse_past_three_percent(tmp_path, role, error, lock):
    figures = figures_of(tmp_path, **{role: {5: error}})
    print(f"{role} pulse of cycle 5 off by {error}% of T: lock_cycles {figures['lock_cycles']}")
    assert figures["lock_cycles"] == lock


@pytest.mark.parametrize("top, bot", [({3: 4.0}, {7: -4.0}), ({7: 4.0}, {3: -4.0})])
def test_lock_takes_the_later_output_in_either_order(tmp_path, top, bot):
    figures = figures_of(tmp_path, top=top, bot=bot)
    print(f"top {top}, bot {bot}: lock_cycles {figures['lock_cycles']}")
    assert figures["lock_cycles"] == 8


def test_lock_waits_for_a_peak_without_a_pulse_and_the_last_cycle_counts(tmp_path):
    print("bottom of cycle 8 without a pulse, then the last cycle off")
    assert figures_of(tmp_path, bot={8: None})["lock_cycles"] == 9
    assert figures_of(tmp_path, top={11: 3.5})["lock_cycles"] == CYCLES
    assert figures_of(tmp_path, bot={11: None})["lock_cycles"] == CYCLES


def test_final_errors_are_the_means_over_the_last_ten_cycles(tmp_path):
    # cycle 1 lies before the last ten, cycle 2 is the first of them
    figures = figures_of(tmp_path, top={1: 2.5, 2: 1.0, 11: -2.0}, bot={1: -2.0, 2: 2.0})
    print(f"final errors: top {figures['top_final_pct']:.4f}, bot {figures['bot_final_pct']:.4f}")
    assert figures["top_final_pct"] == pytest.approx(-0.1, abs=0.005)
    assert figures["bot_final_pct"] == pytest.approx(0.2, abs=0.005)


@pytest.mark.parametrize("role, error, wrong", [("top", 25.01, 1), ("top", 24.99, 0), ("top", -25.01, 1),
                                                ("bot", -25.01, 1), ("bot", -24.99, 0), ("bot", 25.01, 1)])
def test_a_pulse_within_a_quarter_period_of_the_other_extreme_is_wrong(tmp_path, role, error, wrong):
    figures = figures_of(tmp_path, **{role: {9: error}})
    print(f"{role} pulse of cycle 9 at {error}% of T from its peak: wrong_extreme {figures['wrong_extreme']}")
    assert figures["wrong_extreme"] == wrong
    assert figures["lock_cycles"] >= 10


def test_a_wrong_extreme_before_the_last_ten_cycles_is_left_out(tmp_path):
    # the TOP pulse of cycle 0 sits on the OSC_DRV bottom at 1.25 T, before the last ten cycles
    figures = figures_of(tmp_path, top={0: 50.0})
    print(f"top pulse of cycle 0 on the bottom: wrong_extreme {figures['wrong_extreme']}")
    assert figures["wrong_extreme"] == 0
    assert figures["lock_cycles"] == 2


@pytest.mark.parametrize("walkt, walkn", [([(2.5, 3.2)], [(3.5, 3.6), (7.1, 7.2)]),
                                          ([(3.5, 3.6), (7.1, 7.2)], [(2.5, 3.2)])])
def test_walk_cycles_count_each_cycle_once_in_either_order(tmp_path, walkt, walkn):
    figures = figures_of(tmp_path, walkt=walkt, walkn=walkn)
    print(f"walkt {walkt}, walkn {walkn}: walk_cycles {figures['walk_cycles']}")
    assert figures["walk_cycles"] == 3


@pytest.mark.parametrize("level, count", [(0.91, 1), (0.89, 0)])
def test_walk_counts_above_half_swing(tmp_path, level, count):
    print(f"walkt at {level} V in cycle 4")
    assert figures_of(tmp_path, walkt=[(4.2, 4.4)], walk_level=level)["walk_cycles"] == count


def test_walk_in_the_tail_past_the_run_is_left_out(tmp_path):
    print("walkn high only in the tail after cycle 11")
    assert figures_of(tmp_path, walkn=[(12.05, 12.2)])["walk_cycles"] == 0


def test_a_flat_osc_drv_fails(tmp_path):
    print("OSC_DRV held at 0.9 V")
    wave = write_record(tmp_path / "wave.txt")
    lines = wave.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[2] = "9.000000000e-01"
    wave.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows))
    with pytest.raises(SpiceError, match="no OSC_DRV peak"):
        side_figures(wave, PERIOD, 0.9, CYCLES)


def test_side_prints_the_figures_and_exits_0_on_lock(tmp_path):
    wave = write_record(tmp_path / "wave.txt", top={2: 1.0})
    result = run_hosprim("dll", "side", str(wave), "--cycles", "12")
    print(result.stdout)
    assert result.returncode == 0, result.stdout
    assert "PASS side check" in result.stdout
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert list(printed) == ["cycles", "lock_cycles", "top_final_pct", "bot_final_pct", "wrong_extreme",
                             "walk_cycles", "vtop_final", "vbot_final"]
    expected = {"cycles": 12, "lock_cycles": 0, "top_final_pct": 0.1, "bot_final_pct": 0, "wrong_extreme": 0,
                "walk_cycles": 0, "vtop_final": 0.45 + 0.1 * 12 / 12.25, "vbot_final": 0.62}
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, abs=0.005), name


@pytest.mark.parametrize("changes, reason", [({"top": {11: 3.5}}, "no lock within the 12 cycles"),
                                             ({"bot": {11: None}}, "no lock within the 12 cycles"),
                                             ({"top": {4: 26.0}}, "within T/4 of the other extreme")])
def test_side_exits_1_without_lock_or_at_a_wrong_extreme(tmp_path, changes, reason):
    wave = write_record(tmp_path / "wave.txt", **changes)
    result = run_hosprim("dll", "side", str(wave), "--cycles", "12")
    print(result.stdout)
    assert result.returncode == 1, result.stdout
    assert "MISS side check: " in result.stdout and reason in result.stdout


def cut(wave, keep, partial=""):
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[:keep]) + ("\n" + partial if partial else ""))


@pytest.mark.parametrize("damage, message", [
    ("missing", "no wave file"),
    ("garbled row", "not a row of numbers"),
    ("cut inside a row", "values, the header names"),
    ("cut at a row", "the record ends at"),
    ("no walk column", "no column v(xdll.walkn)"),
    ("header only", "0 rows of values"),
    ("longer than the run", "the record ends at"),
    ("run under ten cycles", "at least 10 cycles")])
def test_side_exits_2_on_a_bad_record(tmp_path, damage, message):
    wave = tmp_path / "wave.txt"
    args = ["--cycles", "12"]
    if damage != "missing":
        write_record(wave, cycles=13 if damage == "longer than the run" else 12)
    lines = wave.read_text().splitlines() if wave.exists() else []
    if damage == "garbled row":
        lines[500] = lines[500].replace("e", "x", 3)
        wave.write_text("\n".join(lines))
    elif damage == "cut inside a row":
        cut(wave, len(lines) - 100, lines[-100][:40])
    elif damage == "cut at a row":
        cut(wave, len(lines) - 100)
    elif damage == "no walk column":
        wave.write_text("\n".join([lines[0].replace("v(xdll.walkn)", "v(xdll.wlkn)")] + lines[1:]))
    elif damage == "header only":
        cut(wave, 1)
    elif damage == "run under ten cycles":
        write_record(wave, cycles=9)
        args = ["--cycles", "9"]
    result = run_hosprim("dll", "side", str(wave), *args)
    print(f"{damage}: exit {result.returncode}, {result.stdout.strip()}")
    assert result.returncode == 2, result.stdout
    assert message in result.stdout
    assert "lock_cycles" not in result.stdout
