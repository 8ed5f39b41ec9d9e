# hosprim dll: the pulse timing bench's record and its six-corner check

import os
import sys
from pathlib import Path

import click

from .chain_cli import corner_names, fail
from .dll import COMP_BUDGET_FC, CORNERS, LOOP_BUDGET_FC, NO_LOCK, check_corners, record_figures
from .model import resonator
from .spice import SpiceError


@click.group("dll")
def dll_group():
    """Pulse timing bench."""


@dll_group.command("post")
@click.argument("wave", required=False, type=click.Path(path_type=Path))
@click.option("--cycles", type=int, default=40, show_default=True, help="cycles in the record")
@click.option("--warmup", type=int, default=3, show_default=True, help="cycles before the record")
@click.option("--half", type=float, default=0.9, show_default=True, help="half swing of TOP and BOT in volts")
def post(wave, cycles, warmup, half):
    """Pulse centres of the record against the OSC_DRV peaks, from the bench's wave.txt.

    WAVE defaults to wave.txt in $SIGNOFF_DIR, where signoff runs the bench's post script.
    Prints centre_err_pct, skew_pct, each output's worst and mean error, the peaks without a
    pulse, the extra pulses, ref_err_mv and each control's mean and median step. Without
    WAVE, a run whose log says that its lock search failed prints that and no figures.
    Exits 2 on a missing or garbled file or a record without pulses.
    """
    if wave is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("no WAVE given and SIGNOFF_DIR is not set")
        wave = Path(folder) / "wave.txt"

        # a run whose lock search failed writes no record, and says so in its log
        log = Path(folder) / "run.log"
        if not wave.exists() and log.is_file() and NO_LOCK in log.read_text(errors="replace"):
            click.echo(f"no record: the {NO_LOCK}")
            return
    if cycles < 2 or warmup < 0:
        fail("--cycles must be 2 or more and --warmup 0 or more")
    try:
        period = resonator().period
        figures = record_figures(wave, period, half, warmup * period, (warmup + cycles) * period)
    except SpiceError as error:
        fail(str(error))
    for name, value in figures.items():
        click.echo(f"{name} = {value:.6g}")


@dll_group.command("check")
@click.argument("folder", type=click.Path(path_type=Path))
@click.option("--corners", default=",".join(CORNERS), show_default=True, help="comma-separated corners")
@click.option("-o", "out", type=click.Path(path_type=Path), help="also write the table to this file")
def check(folder, corners, out):
    """Pulse centre (3% of T) of each corner's run, with the charges against their budgets.

    FOLDER is the --out folder of `signoff sim signoff/pulsedrv.toml dll --schematic`. Exits 1
    when a corner misses, a run without figures included, and 2 when a log is missing.
    """
    try:
        table, misses, over = check_corners(folder, corner_names(corners))
    except SpiceError as error:
        fail(str(error))
    click.echo(table)
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(table + "\n")
    if over:
        click.echo(f"over budget (loop {LOOP_BUDGET_FC:g} fC, comparator cell {COMP_BUDGET_FC:g} fC) at {', '.join(over)}")
    if misses:
        click.echo(f"MISS pulse centre at {', '.join(misses)}")
        sys.exit(1)
    click.echo("PASS pulse centre at every corner")
