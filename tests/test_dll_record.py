# Pulse timing bench's record and its six-corner check, on records written here

import math
import os

import numpy as np
import pytest

from conftest import run_hosprim
from hosprim.dll import (CORNERS, check_corners, corner_reasons, drive_peaks, pulse_errors, read_run, record_cycles,
                         record_figures, seconds_per_period, unfallen_periods)
from hosprim.spice import SpiceError

PERIOD = 30.35e-6
HALF = 0.9
COLUMNS = ("v(top)", "v(bot)", "v(osc_drv)", "v(osc_in)", "v(xcomp.lp)", "v(vtop)", "v(vbot)", "v(clk)")


def write_record(path, top_errors, bot_errors, cycles=8, lp_offset=0.0, width=200e-9, step=20e-9, clk_lows=None):
    """A wrdata record with OSC_DRV tops at k T and bottoms at k T + T/2, and each pulse of
    width centred the given percent of T from its peak; None leaves a peak without a pulse.
    CLK rises at k T + T/4 and falls half a period later, down to clk_lows[k] volts in
    cycle k (0 V when not given)."""
    time = np.arange(0, cycles * PERIOD, step)
    drive = 0.9 + 0.393 * np.cos(2 * math.pi * time / PERIOD)
    osc = 0.9 - 0.393 * np.cos(2 * math.pi * time / PERIOD)
    lp = np.full_like(time, 0.9 + lp_offset)

    # give each pulse edges of three samples, so its half-swing crossings fall exactly where drawn
    def gate(centres):
        high = np.zeros_like(time)
        edge = 3 * step
        for centre in centres:
            high = np.maximum(high, np.clip((width / 2 - np.abs(time - centre)) / edge + 0.5, 0, 1))
        return 1.8 * high

    # draw CLK, with each cycle's low level
    phase = time / PERIOD - 0.25
    cycle = np.floor(phase - 0.5).astype(int)
    low = np.array([(clk_lows or {}).get(k, 0.0) for k in cycle])
    clk = np.where(phase % 1 < 0.5, 1.8, low)

    top = gate([k * PERIOD + e * PERIOD / 100 for k, e in enumerate(top_errors, start=1) if e is not None])
    bot = gate([(k + 0.5) * PERIOD + e * PERIOD / 100 for k, e in enumerate(bot_errors, start=1) if e is not None])
    # each control steps after its own window: the MP1 one up 10 mV a period, the MN1 one
    # down and up by 5 mV
    vtop = 0.8 + 0.01 * np.floor(time / PERIOD - 0.2)
    vbot = 0.6 + 0.005 * (np.floor(time / PERIOD - 0.7) % 2)
    rows = np.column_stack([time, top, bot, drive, osc, lp, vtop, vbot, clk])
    path.write_text(" time " + " ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows))
    return path


def figures_of(tmp_path, top, bot, **kwargs):
    wave = write_record(tmp_path / "wave.txt", top, bot, **kwargs)
    return record_figures(wave, PERIOD, HALF, 0.5 * PERIOD, 6.5 * PERIOD)


def test_peaks_of_a_cosine_lie_at_its_extremes():
    time = np.linspace(0, 3 * PERIOD, 30001)
    tops, bots = drive_peaks(time, 0.9 + 0.39 * np.cos(2 * math.pi * time / PERIOD), 0.9)
    assert tops / PERIOD == pytest.approx([1, 2], abs=1e-4)
    assert bots / PERIOD == pytest.approx([0.5, 1.5, 2.5], abs=1e-4)


def test_centred_pulses_read_zero(tmp_path):
    figures = figures_of(tmp_path, [0] * 6, [0] * 6)
    assert figures["centre_err_pct"] == pytest.approx(0, abs=0.05)
    assert figures["pulses_missing"] == figures["pulses_extra"] == 0


@pytest.mark.parametrize("late", [3.01, -3.01])
def test_a_pulse_just_past_three_percent_misses(tmp_path, late):
    figures = figures_of(tmp_path, [0, 0, late, 0, 0, 0], [0] * 6)
    assert figures["centre_err_pct"] == pytest.approx(3.01, abs=0.08)
    assert figures["top_worst_pct"] == pytest.approx(late, abs=0.08)
    assert corner_reasons(dict(figures, centre_err_pct=3.01))
    assert not corner_reasons(dict(figures, centre_err_pct=2.99))


def test_the_worst_is_taken_over_both_outputs_in_either_order(tmp_path):
    first = figures_of(tmp_path, [2.5, 0, 0, 0, 0, 0], [0, -2.9, 0, 0, 0, 0])
    second = figures_of(tmp_path, [0, -2.9, 0, 0, 0, 0], [2.5, 0, 0, 0, 0, 0])
    assert first["centre_err_pct"] == pytest.approx(2.9, abs=0.08)
    assert second["centre_err_pct"] == pytest.approx(2.9, abs=0.08)
    assert first["bot_worst_pct"] == pytest.approx(-2.9, abs=0.08)
    assert second["top_worst_pct"] == pytest.approx(-2.9, abs=0.08)


def test_skew_is_top_mean_less_bottom_mean(tmp_path):
    figures = figures_of(tmp_path, [1.0] * 6, [-0.5] * 6)
    assert figures["skew_pct"] == pytest.approx(1.5, abs=0.08)
    swapped = figures_of(tmp_path, [-0.5] * 6, [1.0] * 6)
    assert swapped["skew_pct"] == pytest.approx(-1.5, abs=0.08)


def test_a_missing_and_an_extra_pulse_are_counted(tmp_path):
    missing = pulse_errors([1e-6, 62e-6], [0, 30.35e-6, 60.7e-6], PERIOD)
    assert (missing.missing, missing.extra) == (1, 0)
    extra = pulse_errors([0.5e-6, 2e-6, 30.5e-6], [0, 30.35e-6], PERIOD)
    assert (extra.missing, extra.extra) == (0, 1)
    figures = figures_of(tmp_path, [0, None, 0, 0, 0, 0], [0] * 6)
    assert figures["pulses_missing"] == 1
    assert corner_reasons(figures)


def test_reference_error_is_lp_less_the_mean_of_osc_in(tmp_path):
    figures = figures_of(tmp_path, [0] * 6, [0] * 6, lp_offset=1.5e-3)
    assert figures["ref_err_mv"] == pytest.approx(1.5, abs=0.05)


def test_controls_give_their_mean_and_step(tmp_path):
    figures = figures_of(tmp_path, [0] * 6, [0] * 6)
    assert figures["vtop_step_mv"] == pytest.approx(10, abs=0.01)
    assert figures["vbot_step_mv"] == pytest.approx(5, abs=0.01)
    assert figures["vbot_mean"] == pytest.approx(0.6025, abs=0.003)


def test_a_garbled_or_short_record_fails(tmp_path):
    wave = write_record(tmp_path / "wave.txt", [0] * 6, [0] * 6)
    lines = wave.read_text().splitlines()
    lines[40] = "0.1 0.2 garbled"
    wave.write_text("\n".join(lines))
    with pytest.raises(SpiceError, match="values, the header names|not a row of numbers"):
        record_figures(wave, PERIOD, HALF, 0.5 * PERIOD)
    short = write_record(tmp_path / "short.txt", [0], [0], cycles=2)
    with pytest.raises(SpiceError, match="less than two periods"):
        record_figures(short, PERIOD, HALF, 0.5 * PERIOD)
    with pytest.raises(SpiceError, match="no wave file"):
        record_figures(tmp_path / "none.txt", PERIOD, HALF, 0)


# The first bottom, at T/2, has no pulse in these records, so cycle 0 never holds and a
# record whose every other pulse holds reads 1.
@pytest.mark.parametrize("error, lock", [(3.01, 6), (-3.01, 6), (2.99, 1), (-2.99, 1)])
def test_lock_starts_after_the_last_pulse_past_three_percent(tmp_path, error, lock):
    figures = figures_of(tmp_path, [0] * 7, [0, 0, 0, 0, error, 0, 0])
    print(f"bottom pulse at 5.5 T off by {error}% of T: lock_cycles {figures['lock_cycles']}")
    assert figures["lock_cycles"] == lock


def test_lock_cycles_where_the_pulses_move_into_three_percent(tmp_path):
    figures = figures_of(tmp_path, [9, 7, 5, 3.5, 2, 1, 0], [6, 4, 3.05, 2, 1, 0, 0])
    assert figures["lock_cycles"] == 5
    assert figures["centre_err_pct"] == pytest.approx(9, abs=0.01)


@pytest.mark.parametrize("top, bot", [([0, 0, 0, 4, 0, 0, 0], [0, 4, 0, 0, 0, 0, 0]),
                                      ([0, 4, 0, 0, 0, 0, 0], [0, 0, 0, 4, 0, 0, 0])])
def test_lock_takes_the_later_output_in_either_order(tmp_path, top, bot):
    assert figures_of(tmp_path, top, bot)["lock_cycles"] == 5


def test_lock_waits_for_a_peak_without_a_pulse_and_never_reads_locked_when_the_last_cycle_fails(tmp_path):
    assert figures_of(tmp_path, [0, 0, 0, 0, 0, None, 0], [0] * 7)["lock_cycles"] == 7
    assert figures_of(tmp_path, [0] * 7, [0, 0, 0, 0, 0, 0, 4])["lock_cycles"] == 8


@pytest.mark.parametrize("low, unfallen", [(0.91, 1), (0.89, 0), (0.0, 0)])
def test_clk_that_stays_above_its_level_for_a_period_did_not_fall(tmp_path, low, unfallen):
    figures = figures_of(tmp_path, [0] * 6, [0] * 6, clk_lows={3: low})
    print(f"CLK low at {low} V in cycle 3: clk_unfallen {figures['clk_unfallen']}")
    assert figures["clk_unfallen"] == unfallen


def test_clk_without_two_rising_edges_in_the_record_counts_one(tmp_path):
    figures = figures_of(tmp_path, [0] * 6, [0] * 6, clk_lows={k: 1.0 for k in range(8)})
    assert figures["clk_unfallen"] == 1
    assert unfallen_periods(np.array([1e-6]), np.array([]), PERIOD) == 1
    assert unfallen_periods(np.array([0, PERIOD]), np.array([]), PERIOD) == 1
    assert unfallen_periods(np.array([0, PERIOD]), np.array([PERIOD / 2]), PERIOD) == 0
    assert unfallen_periods(np.array([0, PERIOD, 3 * PERIOD]), np.array([PERIOD / 2, 2.5 * PERIOD]), PERIOD) == 1


def test_a_truncated_record_fails(tmp_path):
    wave = write_record(tmp_path / "wave.txt", [0] * 6, [0] * 6)
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[:len(lines) // 2]))
    with pytest.raises(SpiceError, match="before its stop"):
        record_figures(wave, PERIOD, HALF, 0.5 * PERIOD, 6.5 * PERIOD)
    wave.write_text("\n".join(lines[:len(lines) // 2]) + "\n" + lines[len(lines) // 2][:30])
    with pytest.raises(SpiceError, match="values, the header names"):
        record_figures(wave, PERIOD, HALF, 0.5 * PERIOD, 6.5 * PERIOD)


def test_a_record_may_end_a_sample_before_its_stop_but_not_two(tmp_path):
    wave = write_record(tmp_path / "wave.txt", [0] * 6, [0] * 6)
    assert record_figures(wave, PERIOD, HALF, 0.5 * PERIOD, 8 * PERIOD)["centre_err_pct"] < 0.01
    with pytest.raises(SpiceError, match="before its stop"):
        record_figures(wave, PERIOD, HALF, 0.5 * PERIOD, 8 * PERIOD + 20e-9)


RUN_LOG = """search 0 vtop 0.3 vbot 0.3 lp 0.9 top_err_us -2.94 bot_err_us 35.6 lp_drift 0.000141
shoot_runs = 2
vtop_end = 0.46
sim_periods = 51
Total elapsed time (seconds) = 312.5
"""


def test_seconds_per_period_from_the_run_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(RUN_LOG)
    assert seconds_per_period(log) == pytest.approx(312.5 / 51)
    log.write_text(RUN_LOG.replace("Total elapsed time (seconds) = 312.5", "Total  elapsed time (seconds)  =  312.5 "))
    assert seconds_per_period(log) == pytest.approx(312.5 / 51)


@pytest.mark.parametrize("old, new, message", [
    ("Total elapsed time (seconds) = 312.5\n", "", "printed 0 times"),
    ("= 312.5", "= 31x2.5", "reads '31x2.5', not a number"),
    ("= 312.5", "= nan", "reads nan s"),
    ("= 312.5", "= ", "reads '', not a number"),
    ("sim_periods = 51\n", "", "no value for sim_periods"),
    ("sim_periods = 51", "sim_periods = 0", "not a positive number"),
    ("sim_periods = 51", "sim_periods = 5l", "sim_periods reads '5l'"),
    ("\nTotal", "\nTotal elapsed time (seconds) = 1.0\nTotal", "printed 2 times")])
def test_seconds_per_period_fails_on_a_bad_run_log(tmp_path, old, new, message):
    log = tmp_path / "run.log"
    log.write_text(RUN_LOG.replace(old, new))
    with pytest.raises(SpiceError, match=message.replace("(", r"\(")):
        seconds_per_period(log)
    with pytest.raises(SpiceError, match="no run log"):
        seconds_per_period(tmp_path / "none.log")


def test_post_prints_the_figures_and_exits_2_on_a_bad_record(tmp_path):
    wave = write_record(tmp_path / "wave.txt", [1.0] * 6, [0] * 6)
    result = run_hosprim("dll", "post", str(wave), "--warmup", "0", "--cycles", "6")
    assert result.returncode == 0, result.stdout
    assert "centre_err_pct = 1" in result.stdout
    # the peaks at 7 T and 7.5 T have no pulse, so the run never holds
    assert "lock_cycles = 8" in result.stdout and "clk_unfallen = 0" in result.stdout
    assert "sec_per_period" not in result.stdout
    result = run_hosprim("dll", "post", str(tmp_path / "none.txt"))
    assert result.returncode == 2
    assert "no wave file" in result.stdout


def test_post_reads_the_run_log_named_by_log(tmp_path):
    wave = write_record(tmp_path / "wave.txt", [1.0] * 6, [0] * 6)
    log = tmp_path / "run.log"
    log.write_text(RUN_LOG)
    result = run_hosprim("dll", "post", str(wave), "--warmup", "0", "--cycles", "6", "--log", str(log))
    assert result.returncode == 0, result.stdout
    assert "sec_per_period = 6.12745" in result.stdout
    log.write_text(RUN_LOG.replace("Total elapsed", "Total"))
    result = run_hosprim("dll", "post", str(wave), "--warmup", "0", "--cycles", "6", "--log", str(log))
    assert result.returncode == 2
    assert "Total elapsed time (seconds)" in result.stdout and "printed 0 times" in result.stdout
    result = run_hosprim("dll", "post", str(wave), "--warmup", "0", "--cycles", "6", "--log", str(tmp_path / "x.log"))
    assert result.returncode == 2


def test_post_in_a_run_folder_reads_its_run_log(tmp_path):
    write_record(tmp_path / "wave.txt", [0] * 42, [0] * 42, cycles=43)
    (tmp_path / "run.log").write_text(RUN_LOG)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = run_hosprim("dll", "post", env=env)
    assert result.returncode == 0, result.stdout
    assert "sec_per_period = 6.12745" in result.stdout
    assert "lock_cycles = 1\n" in result.stdout
    (tmp_path / "run.log").write_text(RUN_LOG.replace("sim_periods = 51\n", ""))
    result = run_hosprim("dll", "post", env=env)
    assert result.returncode == 2
    assert "no value for sim_periods" in result.stdout

    # cut the wave short at a row
    (tmp_path / "run.log").write_text(RUN_LOG)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(lines[:-2000]))
    result = run_hosprim("dll", "post", env=env)
    assert result.returncode == 2
    assert "before its stop" in result.stdout


LOG = """search 0 vtop 0.85
shoot_runs = 3
vtop_lock = 0.98
vbot_lock = 0.81
lp_lock = 0.899
tau_ms = 1.7
bias_fc = 60
comp_fc = 230
loop_fc = 900
centre_err_pct = {centre}
skew_pct = 0.2
top_mean_pct = 0.1
bot_mean_pct = -0.1
top_worst_pct = {centre}
bot_worst_pct = -0.4
pulses_missing = 0
pulses_extra = 0
ref_err_mv = -0.8
vtop_mean = 0.98
vbot_mean = 0.62
vtop_step_mv = 9.5
vbot_step_mv = 11.0
lock_cycles = 5
clk_unfallen = {unfallen}
sec_per_period = {speed}
"""


def corner_log(centre=1.0, unfallen=0, speed=6.1):
    return LOG.format(centre=centre, unfallen=unfallen, speed=speed)


def corner_logs(tmp_path, texts):
    """One folder per corner, with the deck's lines in run.log and the post script's in post.log."""
    for corner, text in texts.items():
        run = tmp_path / "spec" / "dll" / corner
        run.mkdir(parents=True)
        deck, _, post = text.partition("centre_err_pct")
        (run / "run.log").write_text(deck)
        if post:
            (run / "post.log").write_text("centre_err_pct" + post)
    return tmp_path


def test_check_passes_under_three_percent_and_misses_just_past(tmp_path):
    folder = corner_logs(tmp_path, {"tt_27": corner_log(centre=2.99), "ss_27": corner_log(centre=3.01)})
    result = check_corners(folder, ["tt_27", "ss_27"])
    assert result.misses == ["ss_27"]
    assert result.unread == []
    assert result.over == ["tt_27", "ss_27"]
    assert "| tt_27 | 2.99 |" in result.table
    assert "| 5 | 0 | 6.1 |" in result.table


def test_check_cannot_read_a_corner_without_figures_or_log(tmp_path):
    folder = corner_logs(tmp_path, {"tt_27": "lock search did not converge: a decision\n",
                                    "ss_27": corner_log(centre=1.0).replace("tau_ms = 1.7", "tau_ms = nan"),
                                    "tt_85": corner_log(centre=1.0).replace("loop_fc = 900", "loop_fc = 9o0"),
                                    "ss_85": corner_log(centre=1.0).replace("clk_unfallen = 0\n", "")})
    result = check_corners(folder, ["tt_27", "ss_27", "tt_85", "ss_85", "ff_85"])
    print(result.table)
    assert result.unread == ["tt_27", "ss_27", "tt_85", "ss_85", "ff_85"]
    assert result.misses == [] and result.slowest is None
    assert "| tt_27 | - |" in result.table and "lock search did not converge" in result.table
    assert "tau_ms is not a finite number" in result.table
    assert "loop_fc reads '9o0'" in result.table
    assert "no value for clk_unfallen" in result.table
    assert "ff_85/run.log: missing" in result.table
    with pytest.raises(SpiceError, match="lock search"):
        read_run("lock search did not converge")


def test_check_misses_a_corner_whose_clk_did_not_fall(tmp_path):
    folder = corner_logs(tmp_path, {"tt_27": corner_log(unfallen=1), "ss_27": corner_log(unfallen=0)})
    result = check_corners(folder, ["tt_27", "ss_27"])
    assert result.misses == ["tt_27"]
    assert "misses: CLK did not fall in 1 periods" in result.table
    assert corner_reasons(dict(read_run(corner_log()), clk_unfallen=1))
    assert not corner_reasons(read_run(corner_log()))


@pytest.mark.parametrize("speeds", [(6.1, 7.4), (7.4, 6.1)])
def test_check_takes_the_slowest_run_in_either_order(tmp_path, speeds):
    folder = corner_logs(tmp_path, {"tt_27": corner_log(speed=speeds[0]), "ss_27": corner_log(speed=speeds[1])})
    result = check_corners(folder, ["tt_27", "ss_27"])
    assert result.slowest == ("tt_27" if speeds[0] > speeds[1] else "ss_27", 7.4)


def test_post_without_a_record_says_that_the_search_failed(tmp_path):
    (tmp_path / "run.log").write_text("search 0 vtop 0.5\nlock search did not converge: a decision\n")
    result = run_hosprim("dll", "post", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout
    assert "no record: the lock search did not converge" in result.stdout
    (tmp_path / "run.log").write_text("search 0 vtop 0.5\n")
    result = run_hosprim("dll", "post", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 2
    assert "no wave file" in result.stdout


def test_check_command_exits_0_1_and_2(tmp_path):
    good = corner_logs(tmp_path / "good", {corner: corner_log(centre=1.0) for corner in CORNERS})
    result = run_hosprim("dll", "check", str(good))
    assert result.returncode == 0, result.stdout
    assert "PASS pulse centre" in result.stdout
    assert "slowest run: 6.1 s a simulated period at tt_27" in result.stdout
    bad = corner_logs(tmp_path / "bad", {corner: corner_log(centre=3.5) for corner in CORNERS})
    result = run_hosprim("dll", "check", str(bad), "--corners", "tt_27")
    assert result.returncode == 1
    assert "MISS pulse centre at tt_27" in result.stdout
    result = run_hosprim("dll", "check", str(tmp_path / "none"))
    assert result.returncode == 2


def test_check_command_exits_1_on_a_clk_miss_and_2_on_an_unread_corner(tmp_path):
    clk = corner_logs(tmp_path / "clk", {"tt_27": corner_log(), "ss_27": corner_log(unfallen=2)})
    result = run_hosprim("dll", "check", str(clk), "--corners", "tt_27,ss_27")
    print(result.stdout)
    assert result.returncode == 1, result.stdout
    assert "MISS pulse centre at ss_27" in result.stdout

    # a post.log without one figure, beside a corner that misses
    unread = corner_logs(tmp_path / "unread", {"tt_27": corner_log().replace("sec_per_period = 6.1\n", ""),
                                               "ss_27": corner_log(centre=3.5)})
    result = run_hosprim("dll", "check", str(unread), "--corners", "tt_27,ss_27")
    print(result.stdout)
    assert result.returncode == 2, result.stdout
    assert "no figures from tt_27" in result.stdout
    assert "no value for sec_per_period" in result.stdout
    assert "PASS" not in result.stdout


@pytest.mark.parametrize("text, cycles", [("record_cycles = 8\n", 8), ("sim_periods = 59\n", 40)])
def test_record_cycles_from_the_log_or_40(tmp_path, text, cycles):
    log = tmp_path / "run.log"
    log.write_text(text)
    assert record_cycles(log) == cycles
    assert record_cycles(tmp_path / "none.log") == 40
    assert record_cycles(None) == 40


@pytest.mark.parametrize("text", ["record_cycles = eight\n", "record_cycles = 8\nrecord_cycles = 8\n",
                                  "record_cycles = 8.5\n"])
def test_a_garbled_record_cycles_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SpiceError):
        record_cycles(log)
