# Pulse timing bench's record and its six-corner check, on records written here

import math
import os

import numpy as np
import pytest

from conftest import run_hosprim
from hosprim.dll import (CORNERS, check_corners, corner_reasons, drive_peaks, pulse_errors, read_run,
                         record_figures)
from hosprim.spice import SpiceError

PERIOD = 30.35e-6
HALF = 0.9
COLUMNS = ("v(top)", "v(bot)", "v(osc_drv)", "v(osc_in)", "v(xcomp.lp)", "v(vtop)", "v(vbot)")


def write_record(path, top_errors, bot_errors, cycles=8, lp_offset=0.0, width=200e-9, step=20e-9):
    """A wrdata record with OSC_DRV tops at k T and bottoms at k T + T/2, and each pulse of
    width centred the given percent of T from its peak; None leaves a peak without a pulse."""
    time = np.arange(0, cycles * PERIOD, step)
    drive = 0.9 + 0.393 * np.cos(2 * math.pi * time / PERIOD)
    osc = 0.9 - 0.393 * np.cos(2 * math.pi * time / PERIOD)
    lp = np.full_like(time, 0.9 + lp_offset)

    def gate(centres):
        high = np.zeros_like(time)
        for centre in centres:
            high[np.abs(time - centre) < width / 2] = 1.8
        return high

    top = gate([k * PERIOD + e * PERIOD / 100 for k, e in enumerate(top_errors, start=1) if e is not None])
    bot = gate([(k + 0.5) * PERIOD + e * PERIOD / 100 for k, e in enumerate(bot_errors, start=1) if e is not None])
    # each control steps after its own window: the MP1 one up 10 mV a period, the MN1 one
    # down and up by 5 mV
    vtop = 0.8 + 0.01 * np.floor(time / PERIOD - 0.2)
    vbot = 0.6 + 0.005 * (np.floor(time / PERIOD - 0.7) % 2)
    rows = np.column_stack([time, top, bot, drive, osc, lp, vtop, vbot])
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


def test_post_prints_the_figures_and_exits_2_on_a_bad_record(tmp_path):
    wave = write_record(tmp_path / "wave.txt", [1.0] * 6, [0] * 6)
    result = run_hosprim("dll", "post", str(wave), "--warmup", "0", "--cycles", "6")
    assert result.returncode == 0, result.stdout
    assert "centre_err_pct = 1" in result.stdout
    result = run_hosprim("dll", "post", str(tmp_path / "none.txt"))
    assert result.returncode == 2
    assert "no wave file" in result.stdout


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
"""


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
    folder = corner_logs(tmp_path, {"tt_27": LOG.format(centre=2.99), "ss_27": LOG.format(centre=3.01)})
    table, misses, over = check_corners(folder, ["tt_27", "ss_27"])
    assert misses == ["ss_27"]
    assert over == ["tt_27", "ss_27"]
    assert "| tt_27 | 2.99 |" in table


def test_check_misses_a_corner_whose_run_gave_no_figures_and_fails_on_a_missing_log(tmp_path):
    folder = corner_logs(tmp_path, {"tt_27": "lock search did not converge: a decision\n",
                                    "ss_27": LOG.format(centre=1.0).replace("tau_ms = 1.7", "tau_ms = nan")})
    _, misses, _ = check_corners(folder, ["tt_27", "ss_27"])
    assert misses == ["tt_27", "ss_27"]
    with pytest.raises(SpiceError, match="missing"):
        check_corners(folder, ["ff_85"])
    with pytest.raises(SpiceError, match="lock search"):
        read_run("lock search did not converge")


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
    good = corner_logs(tmp_path / "good", {corner: LOG.format(centre=1.0) for corner in CORNERS})
    result = run_hosprim("dll", "check", str(good))
    assert result.returncode == 0, result.stdout
    assert "PASS pulse centre" in result.stdout
    bad = corner_logs(tmp_path / "bad", {corner: LOG.format(centre=3.5) for corner in CORNERS})
    result = run_hosprim("dll", "check", str(bad), "--corners", "tt_27")
    assert result.returncode == 1
    assert "MISS pulse centre at tt_27" in result.stdout
    result = run_hosprim("dll", "check", str(tmp_path / "none"))
    assert result.returncode == 2
