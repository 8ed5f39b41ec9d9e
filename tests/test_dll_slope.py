# hosprim dll slope: the opened loops' delay per volt from the runs of make dll-open

import math

import pytest
from click.testing import CliRunner

from hosprim.cli import main
from hosprim.dll_slope import FACTOR_MAX, slope

CONTROLS = (0.05, 0.15, 0.4, 0.5, 0.75, 0.85)


def write_sweep(folder, corner, top, bot=None, garble=None):
    """Runs of one corner with the given delays in us, laid out as signoff sim writes them."""
    bot = bot or top
    for vc, dt, db in zip(CONTROLS, top, bot):
        run = folder / "spec" / "dll_open" / f"{corner}_vc_{vc}"
        run.mkdir(parents=True)
        text = f"delay_top_us = {dt}\ndelay_bot_us = {db}\n"
        if garble == vc:
            text = f"delay_top_us = {dt}\ndelay_bot_us = many\n"
        (run / "run.log").write_text(text)


def linear(per_volt, start=1.0):
    return [start + per_volt * (vc - CONTROLS[0]) for vc in CONTROLS]


def bent(low, high):
    """Delays at `low` us/V up to 0.4 V and `high` above it."""
    delays, d, last = [], 1.0, CONTROLS[0]
    for vc in CONTROLS:
        d += (low if vc <= 0.4 else high) * (vc - last)
        last = vc
        delays.append(d)
    return delays


def run(folder, *extra):
    return CliRunner().invoke(main, ["dll", "slope", str(folder), "--corners", "tt_27", *extra])


def test_a_straight_delay_meets(tmp_path):
    write_sweep(tmp_path, "tt_27", linear(20.0), linear(33.0))
    result = run(tmp_path)
    assert result.exit_code == 0, result.output
    assert "20.0 / 20.0 / 20.0 | 1.00 | meets" in result.output


def test_just_inside_and_just_past_the_factor(tmp_path):
    write_sweep(tmp_path / "in", "tt_27", bent(20.0, 20.0 * (FACTOR_MAX - 0.002)))
    write_sweep(tmp_path / "past", "tt_27", bent(20.0, 20.0 * (FACTOR_MAX + 0.002)))
    assert run(tmp_path / "in").exit_code == 0
    result = run(tmp_path / "past")
    assert result.exit_code == 1
    assert "tt_27 top" in result.output and "tt_27 bot" in result.output


def test_the_factor_is_the_same_in_both_orders():
    rising = slope(zip(CONTROLS, bent(18.0, 24.0)))
    falling = slope(zip(CONTROLS, bent(24.0, 18.0)))
    assert rising.factor == pytest.approx(24 / 18)
    assert falling.factor == pytest.approx(24 / 18)
    assert rising.per_volt[0] == pytest.approx(18) and falling.per_volt[0] == pytest.approx(24)


def test_points_read_in_any_order_are_sorted_by_control():
    s = slope(reversed(list(zip(CONTROLS, linear(20.0)))))
    assert s.controls == list(CONTROLS)
    assert s.middle() == pytest.approx(20.0)


def test_a_delay_that_falls_with_its_control_misses(tmp_path):
    delays = linear(20.0)
    delays[3] = delays[2] - 0.1
    assert slope(zip(CONTROLS, delays)).factor == math.inf
    write_sweep(tmp_path, "tt_27", delays)
    assert run(tmp_path).exit_code == 1


def test_a_garbled_delay_fails(tmp_path):
    write_sweep(tmp_path, "tt_27", linear(20.0), garble=0.4)
    result = run(tmp_path)
    assert result.exit_code == 2
    assert "many" in result.output


def test_a_missing_log_fails(tmp_path):
    write_sweep(tmp_path, "tt_27", linear(20.0))
    (tmp_path / "spec" / "dll_open" / "tt_27_vc_0.5" / "run.log").unlink()
    assert run(tmp_path).exit_code == 2


def test_a_missing_corner_or_folder_fails(tmp_path):
    write_sweep(tmp_path, "tt_27", linear(20.0))
    result = CliRunner().invoke(main, ["dll", "slope", str(tmp_path), "--corners", "tt_27,ss_27"])
    assert result.exit_code == 2 and "ss_27" in result.output
    assert run(tmp_path / "nothing").exit_code == 2


def test_two_controls_are_too_few():
    with pytest.raises(Exception, match="not 3 or more"):
        slope([(0.1, 2.0), (0.5, 10.0)])


def test_the_plot_is_written(tmp_path):
    write_sweep(tmp_path, "tt_27", linear(20.0), linear(33.0))
    result = run(tmp_path, "--plot", str(tmp_path / "slope.png"))
    assert result.exit_code == 0, result.output
    assert (tmp_path / "slope.png").stat().st_size > 1000


def test_a_delay_printed_without_a_value_is_a_missing_e0_and_a_miss(tmp_path):
    write_sweep(tmp_path, "tt_27", linear(20.0), linear(33.0))
    log = tmp_path / "spec" / "dll_open" / "tt_27_vc_0.4" / "run.log"
    log.write_text(log.read_text().replace("delay_bot_us = ", "delay_bot_us = \n# was "))
    result = run(tmp_path)
    assert result.exit_code == 1, result.output
    assert "no E0 at 0.4 V" in result.output
    assert "| tt_27 | top |" in result.output and "1.00 | meets" in result.output


def test_a_delay_that_is_not_printed_fails(tmp_path):
    write_sweep(tmp_path, "tt_27", linear(20.0), linear(33.0))
    log = tmp_path / "spec" / "dll_open" / "tt_27_vc_0.4" / "run.log"
    log.write_text("delay_top_us = 9.0\n")
    assert run(tmp_path).exit_code == 2
