# Timer Monte Carlo summary, and the hand check of a stage's trip time

import math

import pytest

from conftest import ROOT, assert_summary_exits, sample_logs
from hosprim.spice import SpiceError, read_measures
from hosprim.timer import (FIGURES, TimerSummary, hand_trip_us, mim_capacitance, read_timer,
                           summarise_timer, timer_table)
from test_chain import signoff_figures


def output(k_top=1.5, k_bot=1.6, centre_top=13.0, centre_bot=12.5, extra=""):
    values = dict(k_top=k_top, k_bot=k_bot, timer_top_us=12.5, timer_bot_us=12.0, detect_top_us=4.5,
                  detect_bot_us=4.4, centre_top_us=centre_top, centre_bot_us=centre_bot, timer_fc=600,
                  oneshot_fc=500)
    return "".join(f"{name} = {value}\n" for name, value in values.items()) + extra


def test_reads_every_figure():
    figures = read_timer(output(k_top=1.7))
    assert set(figures) == set(FIGURES)
    assert figures["k_top"] == 1.7


@pytest.mark.parametrize("text, message", [
    ("", "no value"),
    (output().replace("k_bot = 1.6\n", ""), "no value for k_bot"),
    (output(centre_top="nan"), "not a finite number"),
    (output(k_top="1..5"), "not a number"),
    (output(k_bot=-1.0), "not positive"),
    (output(extra="k_top = 1.2\n"), "printed twice"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        read_timer(text)


def sample_folder(tmp_path, corner, logs):
    return sample_logs(tmp_path, corner, "timer_mc", logs)


def summary(k_tops, centres_top, k_bots=None, centres_bot=None):
    k_bots = k_bots or [1.6] * len(k_tops)
    centres_bot = centres_bot or [12.5] * len(k_tops)
    runs = [read_timer(output(*values)) for values in zip(k_tops, k_bots, centres_top, centres_bot)]
    return TimerSummary("tt_27", len(runs), [], runs)


@pytest.mark.parametrize("ks", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0], [2.0, 3.0, 1.0]])
def test_statistics_in_any_order(ks):
    s = summary(ks, [13.0, 13.1, 13.2])
    assert s.k_sigma_pct("top") == pytest.approx(50.0)
    assert s.centre_3sigma_us("top") == pytest.approx(0.3)


@pytest.mark.parametrize("top_first", [True, False])
def test_worst_side_in_both_orders(top_first):
    wide, narrow = [1.0, 1.1], [1.0, 1.01]
    ks = (wide, narrow) if top_first else (narrow, wide)
    s = summary(ks[0], [13.0, 13.0], k_bots=ks[1], centres_bot=[12.0, 12.2])
    assert s.worst_k_sigma_pct == pytest.approx(100 * 0.1 / math.sqrt(2) / 1.05)
    assert s.worst_centre_3sigma_us == pytest.approx(3 * 0.2 / math.sqrt(2))


def pair(mean, sigma):
    """Two values whose sample standard deviation is sigma."""
    half = sigma / math.sqrt(2)
    return [mean - half, mean + half]


def test_limits_just_past_and_just_inside():
    steady = [13.0, 13.0]
    assert timer_table([summary(pair(1.0, 0.0129), steady)])[1] == []
    assert timer_table([summary(pair(1.0, 0.0131), steady)])[1] == ["tt_27"]
    assert timer_table([summary([1.0, 1.0], pair(13.0, 0.149 / 3))])[1] == []
    assert timer_table([summary([1.0, 1.0], pair(13.0, 0.151 / 3))])[1] == ["tt_27"]


def test_sample_without_figures_is_a_listed_miss(tmp_path):
    folder = sample_folder(tmp_path, "ss_27", [output(), "Error: singular matrix\n", output(k_top=1.51)])
    s = summarise_timer(folder, "ss_27", 3)
    assert [number for number, _ in s.unmeasured] == [2]
    table, misses = timer_table([s])
    assert misses == ["ss_27"]
    assert "1 samples without figures" in table


def test_missing_sample_or_log_fails(tmp_path):
    folder = sample_folder(tmp_path, "tt_27", [output(), output()])
    with pytest.raises(SpiceError, match="2 sample folders, expected 3"):
        summarise_timer(folder, "tt_27", 3)
    (folder / "tt_27" / "spec" / "timer_mc" / "tt_27_sample_1" / "run.log").unlink()
    with pytest.raises(SpiceError, match="missing"):
        summarise_timer(folder, "tt_27", 2)
    only = sample_folder(tmp_path / "only", "ff_85", [output(), "garbled\n"])
    with pytest.raises(SpiceError, match="fewer than two"):
        summarise_timer(only, "ff_85", 2)


def test_timer_command_exit_status(tmp_path):
    good = sample_folder(tmp_path / "good", "tt_27", [output(k_top=1.50), output(k_top=1.51)])
    bad = sample_folder(tmp_path / "bad", "tt_27", [output(k_top=1.4), output(k_top=1.6)])
    assert_summary_exits("timer", good, bad, "timer")


def test_mim_capacitance():
    # 5 um square: 50 fF of area and 3.8 fF of edge
    assert mim_capacitance(5.0) == pytest.approx(53.8e-15)
    for side in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            mim_capacitance(side)


# drawn plates of cells/qtimer.spice: C1 of both stages, C2 of the top and bottom stage
C1_SIDE = 2.8
C2_SIDE = {"top": 2.25, "bot": 2.15}


@pytest.fixture(scope="module")
def timer_run():
    return signoff_figures("timer_mc")


@pytest.mark.parametrize("side", ["top", "bot"])
def test_trip_time_against_drawn_ratio(timer_run, side):
    simulated = timer_run[f"timer_{side}_us"]
    detect = timer_run[f"detect_{side}_us"]
    predicted = hand_trip_us(C1_SIDE, C2_SIDE[side], detect)
    print(f"{side}: trip {simulated:.2f} us after its edge, (T/2)/k from the drawn plates plus the "
          f"detector's {detect:.2f} us gives {predicted:.2f} us")
    assert simulated == pytest.approx(predicted, rel=0.2)


def test_short_flag_and_stopped_clock_at_tt():
    signoff_figures("timer_modes")
    log = ROOT / "build" / "test_timer_modes" / "spec" / "timer_modes" / "tt_27" / "run.log"
    names = ("short_1x_pct", "short_2x_pct", "short_10x_pct", "b_stop_max_v", "bot_after_stop_0",
             "bot_after_stop_1", "bot_after_stop_2")
    modes = read_measures(log.read_text(errors="replace"), names, where=str(log))
    print(modes)
    # SHORT stays low at the nominal rate and is high nearly throughout at twice and ten times it
    assert modes["short_1x_pct"] < 1
    assert modes["short_2x_pct"] > 90 and modes["short_10x_pct"] > 90
    # B rests below VDD through the stop; the half period after it gives no pulse or one no
    # later than its edge's normal trip, and the next ones are normal
    assert modes["b_stop_max_v"] < 1.8
    normal = modes["bot_after_stop_2"]
    assert 0 < normal < 15.17
    first = modes["bot_after_stop_0"]
    assert first == -1 or first <= normal + 0.5
    assert modes["bot_after_stop_1"] == pytest.approx(normal, abs=1.0)
