# CLK edges in every period, on records written here

import math
import subprocess

import numpy as np
import pytest

from conftest import ROOT, need_tools, run_hosprim
from hosprim.edges import check_runs, edge_figures, input_periods, read_edges, wave_periods
from hosprim.spice import SpiceError

PERIOD = 30.35e-6
STEP = 20e-9


def record(path, rises, falls, periods=8):
    """OSC_IN a sine about 0.9 V from time 0, and CLK high from each rise to the next fall,
    the edges given in seconds."""
    time = np.arange(0, periods * PERIOD, STEP)
    osc = 0.9 + 0.39 * np.sin(2 * math.pi * time / PERIOD)
    edges = sorted([(t, 1.8) for t in rises] + [(t, 0.0) for t in falls])
    clk = np.zeros_like(time)
    for when, level in edges:
        clk[time >= when] = level
    rows = np.column_stack([time, osc, clk])
    path.write_text(" time v(osc_in) v(clk)\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows))
    return path


def regular(periods=8, up=9e-6, down=13e-6):
    rises = [k * PERIOD + up for k in range(periods)]
    falls = [k * PERIOD + PERIOD / 2 + down for k in range(periods - 1)]
    return rises, falls


def figures_of(tmp_path, rises, falls):
    return edge_figures(wave_periods(record(tmp_path / "wave.txt", rises, falls)))


def test_one_rise_and_one_fall_a_period(tmp_path):
    figures = figures_of(tmp_path, *regular())
    print(figures)
    # of eight periods, the first two are left out and the last two lack the next rising crossing
    assert figures["periods"] == 4
    assert figures["periods_bad"] == 0
    assert (figures["rise_min"], figures["rise_max"], figures["fall_min"], figures["fall_max"]) == (1, 1, 1, 1)
    assert figures["delay_up_min_us"] == pytest.approx(9, abs=0.05)
    assert figures["delay_down_max_us"] == pytest.approx(13, abs=0.05)


@pytest.mark.parametrize("extra", [3, 4])
def test_an_extra_edge_pair_in_either_period_is_counted(tmp_path, extra):
    # a glitch low just after a rise: its fall counts in the period before, its rise in this one
    rises, falls = regular()
    rises.append(extra * PERIOD + 11e-6)
    falls.append(extra * PERIOD + 10e-6)
    figures = figures_of(tmp_path, rises, falls)
    assert figures["rise_max"] == 2 and figures["rise_min"] == 1
    assert figures["fall_max"] == 2 and figures["fall_min"] == 1
    assert figures["periods_bad"] == 2


def test_a_period_without_a_rise(tmp_path):
    rises, falls = regular()
    del rises[4]
    del falls[3]
    figures = figures_of(tmp_path, rises, falls)
    assert figures["rise_min"] == 0 and figures["fall_min"] == 0
    assert figures["periods_bad"] == 2


def test_a_fall_after_the_next_rise_fails_both_periods(tmp_path):
    # CLK is still high at the next period's rise, so that period has no rising edge, and the
    # period of the late fall has no next rise to fall before
    rises, falls = regular(down=13e-6)
    falls[3] = 3 * PERIOD + PERIOD / 2 + 26e-6
    periods = wave_periods(record(tmp_path / "wave.txt", rises, falls))
    assert [p.good for p in periods] == [True, False, False, True]
    assert [len(p.rises) for p in periods] == [1, 1, 0, 1]


def test_clk_stopped_after_the_last_judged_period_fails_it(tmp_path):
    # the last judged period rises and falls, and then CLK stays low, so no next rise comes
    rises, falls = regular()
    periods = wave_periods(record(tmp_path / "wave.txt", rises[:6], falls[:6]))
    assert [len(p.rises) for p in periods] == [1, 1, 1, 1]
    assert [len(p.falls) for p in periods] == [1, 1, 1, 1]
    assert [p.good for p in periods] == [True, True, True, False]


def test_a_fall_just_before_the_next_rise_is_in_order(tmp_path):
    rises, falls = regular(up=9e-6, down=13e-6)
    falls[3] = 4 * PERIOD + 9e-6 - 0.1e-6
    figures = figures_of(tmp_path, rises, falls)
    assert figures["periods_bad"] == 0


@pytest.mark.parametrize("order", [(7e-6, 11e-6), (11e-6, 7e-6)])
def test_least_and_greatest_delay_in_either_order(tmp_path, order):
    rises, falls = regular()
    rises[2] = 2 * PERIOD + order[0]
    rises[3] = 3 * PERIOD + order[1]
    figures = figures_of(tmp_path, rises, falls)
    assert figures["delay_up_min_us"] == pytest.approx(7, abs=0.05)
    assert figures["delay_up_max_us"] == pytest.approx(11, abs=0.05)


def test_a_record_without_a_whole_period_fails(tmp_path):
    with pytest.raises(SpiceError, match="no whole period"):
        wave_periods(record(tmp_path / "wave.txt", [9e-6], [], periods=4))


def test_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(SpiceError, match="no wave file"):
        wave_periods(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(osc_in) v(clk)\n0 0.9 0\n1e-9 x 0\n")
    with pytest.raises(SpiceError, match="not a row of numbers"):
        wave_periods(bad)
    other = tmp_path / "other.txt"
    other.write_text(" time v(osc_in)\n0 0.9\n1e-9 0.91\n")
    with pytest.raises(SpiceError, match="no column v\\(clk\\)"):
        wave_periods(other)


POST = ("periods = 18\nrise_min = 1\nrise_max = 1\nfall_min = 1\nfall_max = 1\nperiods_bad = {bad}\n"
        "delay_up_min_us = 6\ndelay_up_max_us = 6.5\ndelay_down_min_us = 14\ndelay_down_max_us = 15\n")


def runs_folder(tmp_path, posts):
    for name, text in posts.items():
        run = tmp_path / "spec" / "clk_edges" / name
        run.mkdir(parents=True)
        if text is not None:
            (run / "post.log").write_text(text)
    return tmp_path


def test_check_names_each_run_with_a_bad_period(tmp_path):
    folder = runs_folder(tmp_path, {"tt_27_amp_0.2": POST.format(bad=0), "ss_27_amp_0.2": POST.format(bad=1)})
    result = check_runs(folder)
    print(result.table)
    assert result.misses == ["ss_27_amp_0.2"] and not result.unread


def test_check_counts_a_missing_or_garbled_log_as_unread(tmp_path):
    folder = runs_folder(tmp_path, {"tt_27": None, "ss_27": POST.format(bad=0).replace("periods_bad = 0", "periods_bad = x"),
                                    "ff_27": POST.format(bad=0)})
    result = check_runs(folder)
    assert sorted(result.unread) == ["ss_27", "tt_27"] and not result.misses
    with pytest.raises(SpiceError):
        read_edges("periods = 18\n")


def test_check_without_runs_fails(tmp_path):
    with pytest.raises(SpiceError, match="no runs"):
        check_runs(tmp_path)


def test_check_command_exit_status(tmp_path):
    good = runs_folder(tmp_path / "good", {"tt_27": POST.format(bad=0)})
    assert run_hosprim("chain", "edges-check", str(good)).returncode == 0
    bad = runs_folder(tmp_path / "bad", {"tt_27": POST.format(bad=2)})
    result = run_hosprim("chain", "edges-check", str(bad))
    assert result.returncode == 1 and "MISS CLK edges at tt_27" in result.stdout
    unread = runs_folder(tmp_path / "unread", {"tt_27": POST.format(bad=2), "ss_27": None})
    assert run_hosprim("chain", "edges-check", str(unread)).returncode == 2
    assert run_hosprim("chain", "edges-check", str(tmp_path / "none")).returncode == 2


def test_post_command_prints_each_period_and_the_figures(tmp_path):
    wave = record(tmp_path / "wave.txt", *regular())
    result = run_hosprim("chain", "edges", str(wave))
    print(result.stdout)
    assert result.returncode == 0
    assert "periods_bad = 0" in result.stdout and result.stdout.count("period ") >= 4
    assert run_hosprim("chain", "edges", str(tmp_path / "none.txt")).returncode == 2


def test_drawn_comparator_gives_one_edge_each_way_at_ss_85():
    # the slowest falling edge of the six corners, at 0.4 V peak-to-peak on the drawn pair and load
    need_tools("signoff", "ngspice")
    drawn = ROOT / "build" / "drawn" / "zc_comp_drawn.spice"
    assert drawn.is_file(), "no drawn netlist; run make drawn-netlist first"
    out = ROOT / "build" / "test_clk_edges"
    result = subprocess.run(["signoff", "sim", "signoff/pulsedrv.toml", "clk_edges", "--corner", "ss_85", "--at",
                             "amp=0.2", "-j", "1", "--out", str(out)],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=1800)
    print(result.stdout)
    check = run_hosprim("chain", "edges-check", str(out))
    print(check.stdout)
    assert check.returncode == 0
