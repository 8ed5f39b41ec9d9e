# hosprim chain: summary of the chain bench's Monte Carlo runs

import sys
from pathlib import Path

import click

from .chain import BENCHES, CORNERS, check_nominal, summarise_corner, summary_table
from .spice import SpiceError


@click.group("chain")
def chain_group():
    """Comparator part of the chain bench."""


@chain_group.command("summary")
@click.argument("folder", type=click.Path(path_type=Path))
@click.option("--samples", type=int, default=40, show_default=True, help="samples expected at each corner")
@click.option("--corners", default=",".join(CORNERS), show_default=True, help="comma-separated corners")
@click.option("--bench", type=click.Choice(sorted(BENCHES)), default="chain", show_default=True,
              help="chain (zc_comp) or lp_peak (zc_lp with its samples at the peaks)")
@click.option("-o", "out", type=click.Path(path_type=Path), help="also write the table to this file")
def summary(folder, samples, corners, bench, out):
    """Reference error, time constant and delays over mismatch, from FOLDER/<corner>/spec/BENCH.

    FOLDER holds one `signoff sim ... BENCH --samples N --out FOLDER/<corner>` run for each
    corner. Exits 1 when a corner misses the 2 mV error or the 0.77 to 2 ms time constant,
    or has a sample without a steady value or without figures, and 2 when a sample folder or
    its log is missing or fewer than two samples gave figures.
    """
    if samples < 2:
        click.echo("error: --samples must be 2 or more", err=True)
        sys.exit(2)
    names = [c.strip() for c in corners.split(",") if c.strip()]
    if not names:
        click.echo("error: --corners names no corner", err=True)
        sys.exit(2)
    try:
        summaries = [summarise_corner(folder, corner, samples, bench) for corner in names]
    except SpiceError as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(2)
    table, misses = summary_table(summaries)
    click.echo(table)
    for s in summaries:
        if s.unsettled:
            click.echo(f"{s.corner}: no steady value in samples {', '.join(map(str, s.unsettled))}")
        for number, message in s.unmeasured:
            click.echo(f"{s.corner}: sample {number} gave no figures: {message}")
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(table + "\n")
    if misses:
        click.echo(f"MISS reference at {', '.join(misses)}")
        sys.exit(1)
    click.echo("PASS reference at every corner")


@chain_group.command("check")
@click.argument("folder", type=click.Path(path_type=Path))
@click.option("--bench", type=click.Choice(sorted(BENCHES)), default="lp_peak", show_default=True)
@click.option("--corners", default=",".join(CORNERS), show_default=True, help="comma-separated corners")
def check(folder, bench, corners):
    """Reference error (2 mV) and time constant (0.77 to 2 ms) of each corner's nominal run.

    FOLDER is the --out folder of `signoff sim signoff/pulsedrv.toml BENCH --schematic`.
    Exits 1 when a corner misses, a run without figures included, and 2 when a log is missing.
    """
    names = [c.strip() for c in corners.split(",") if c.strip()]
    if not names:
        click.echo("error: --corners names no corner", err=True)
        sys.exit(2)
    try:
        table, misses = check_nominal(folder, names, bench)
    except SpiceError as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(2)
    click.echo(table)
    if misses:
        click.echo(f"MISS reference at {', '.join(misses)}")
        sys.exit(1)
    click.echo("PASS reference at every corner")
