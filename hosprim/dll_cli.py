# hosprim dll: the pulse timing bench's record and its six-corner check

import os
import sys
from pathlib import Path

import click

from .chain_cli import check_exit, corner_names, fail, write_table
from .dll import (COMP_BUDGET_FC, CORNERS, LOOP_BUDGET_FC, NO_LOCK, check_corners, record_cycles, record_figures,
                  seconds_per_period)
from .dll_slope import FACTOR_MAX, plot, read_sweep, table
from .dll_side import CYCLES, FINAL_CYCLES, PERIOD, side_figures, side_reasons
from .model import resonator
from .spice import SpiceError


@click.group("dll")
def dll_group():
    """Pulse timing bench."""


@dll_group.command("post")
@click.argument("wave", required=False, type=click.Path(path_type=Path))
@click.option("--cycles", type=int, help="cycles in the record [default: record_cycles of the log, or 40]")
@click.option("--warmup", type=int, default=3, show_default=True, help="cycles before the record")
@click.option("--half", type=float, default=0.9, show_default=True, help="half swing of TOP and BOT in volts")
@click.option("--log", type=click.Path(path_type=Path),
              help="run.log that gives sec_per_period [default: run.log in $SIGNOFF_DIR without WAVE, none with it]")
def post(wave, cycles, warmup, half, log):
    """Pulse centres of the record against the OSC_DRV peaks, from the bench's wave.txt.

    WAVE defaults to wave.txt in $SIGNOFF_DIR, where signoff runs the bench's post script.
    Prints centre_err_pct, skew_pct, each output's worst and mean error, the peaks without a
    pulse, the extra pulses, ref_err_mv, each control's mean and median step, lock_cycles
    (the first cycle of the run from which every pulse stays within 3% of T), clk_unfallen
    (the periods of the record in which CLK did not fall) and sec_per_period (the run's
    elapsed seconds over its sim_periods). The record's length is --cycles, or else the
    record_cycles that the log prints, or else 40. Without WAVE, a run whose log says that its lock
    search failed prints that and no figures. Exits 2 on a missing or garbled file, a record
    without pulses or a log without the elapsed time or sim_periods.
    """
    if wave is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("no WAVE given and SIGNOFF_DIR is not set")
        wave = Path(folder) / "wave.txt"
        log = log or Path(folder) / "run.log"

        # a run whose lock search failed writes no record, and says so in its log
        if not wave.exists() and log.is_file() and NO_LOCK in log.read_text(errors="replace"):
            click.echo(f"no record: the {NO_LOCK}")
            return
    if cycles is None:
        try:
            cycles = record_cycles(log)
        except SpiceError as error:
            fail(str(error))
    if cycles < 2 or warmup < 0:
        fail("--cycles must be 2 or more and --warmup 0 or more")
    try:
        period = resonator().period
        figures = record_figures(wave, period, half, warmup * period, (warmup + cycles) * period)
        if log is not None:
            figures["sec_per_period"] = seconds_per_period(log)
    except SpiceError as error:
        fail(str(error))
    for name, value in figures.items():
        click.echo(f"{name} = {value:.6g}")


@dll_group.command("check")
@click.argument("folder", type=click.Path(path_type=Path))
@click.option("--corners", default=",".join(CORNERS), show_default=True, help="comma-separated corners")
@click.option("-o", "out", type=click.Path(path_type=Path), help="also write the table to this file")
def check(folder, corners, out):
    """Pulse centre (3% of T) and CLK of each corner's run, with the charges against their budgets.

    FOLDER is the --out folder of `signoff sim signoff/pulsedrv.toml dll --schematic`. A
    corner misses when a pulse centre lies over 3% of T from its peak, a peak has no pulse or
    an extra one, or CLK did not fall in a period. Exits 1 when a corner misses, and 2 when a
    corner's run cannot be read (a missing log or post.log, a missing, NaN or garbled figure,
    or a failed lock search).
    """
    result = check_corners(folder, corner_names(corners))
    click.echo(result.table)
    write_table(result.table, out)
    if result.slowest:
        corner, seconds = result.slowest
        click.echo(f"slowest run: {seconds:.3g} s a simulated period at {corner}")
    if result.over:
        click.echo(f"over budget (loop {LOOP_BUDGET_FC:g} fC, comparator cell {COMP_BUDGET_FC:g} fC) at "
                   f"{', '.join(result.over)}")
    check_exit("pulse centre", result.misses, result.unread, "PASS pulse centre at every corner")


@dll_group.command("side")
@click.argument("wave", type=click.Path(path_type=Path))
@click.option("--cycles", type=int, default=CYCLES, show_default=True, help="cycles in the run")
@click.option("--period", type=float, default=round(PERIOD * 1e6, 6), show_default=True, help="period of OSC_IN in us")
@click.option("--half", type=float, default=0.9, show_default=True, help="half swing of TOP, BOT and WALK in volts")
def side(wave, cycles, period, half):
    """Side check of both loops from the wave.txt of benches/dll_side.sp.

    Prints lock_cycles (the first cycle from which every TOP and BOT pulse lies within 3% of
    T of its own OSC_DRV peak and every peak has a pulse, or the run's cycles if none),
    each pulse's mean error over the last 10 cycles, wrong_extreme (1 when a pulse there lies
    within T/4 of the other extreme), walk_cycles (the cycles in which either loop walked)
    and the controls at the end of the run. Exits 1 when the run does not lock or holds a
    wrong extreme, and 2 on a missing or garbled file or a record that does not span the run
    of --cycles cycles and a quarter period.
    """
    try:
        figures = side_figures(wave, period * 1e-6, half, cycles)
    except SpiceError as error:
        fail(str(error))
    for name, value in figures.items():
        click.echo(f"{name} = {value:.6g}")
    reasons = side_reasons(figures)
    if reasons:
        click.echo(f"MISS side check: {'; '.join(reasons)}")
        sys.exit(1)
    click.echo(f"PASS side check: both pulses hold their own peaks from cycle {figures['lock_cycles']} "
               f"and through the last {FINAL_CYCLES}")


@dll_group.command("slope")
@click.argument("folder", type=click.Path(path_type=Path))
@click.option("--corners", default="tt_27,ss_27,ff_27", show_default=True, help="comma-separated corners")
@click.option("-o", "out", type=click.Path(path_type=Path), help="also write the table to this file")
@click.option("--plot", "picture", type=click.Path(path_type=Path), help="also draw the delays to this PNG file")
def slope_command(folder, corners, out, picture):
    """Delay per volt of both opened loops over their controls, from make dll-open.

    FOLDER is the --out folder of `signoff sim signoff/pulsedrv.toml dll_open --schematic
    --at vc=...`. For each corner and loop it prints the delays, the delay per volt between
    neighbouring controls at the low end, the middle and the high end of the range, and the
    largest over the least. Exits 1 when that factor exceeds 1.15 (or a delay does not rise
    with its control), and 2 when a corner has fewer than three controls, a run's log is
    missing, or a delay is missing or garbled.
    """
    try:
        found = read_sweep(folder, corner_names(corners))
    except SpiceError as error:
        fail(str(error))
    text, misses = table(found)
    click.echo(text)
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text + "\n")
    if picture:
        plot(found, picture)
        click.echo(f"plot: {picture}")
    if misses:
        click.echo(f"MISS delay per volt over {FACTOR_MAX:g} times its least at {', '.join(misses)}")
        sys.exit(1)
    click.echo(f"PASS delay per volt within {FACTOR_MAX:g} times its least at every corner")
