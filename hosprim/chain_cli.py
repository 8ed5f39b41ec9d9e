# hosprim chain: summary of the chain bench's Monte Carlo runs

import sys
from pathlib import Path

import click

from .centre import PEAK_AFTER, centre_errors, read_wave, worst
from .chain import BENCHES, CORNERS, check_nominal, summarise_corner, summary_table
from .spice import SpiceError
from .units import ValueSyntaxError, parse_value


def fail(message):
    click.echo(f"error: {message}", err=True)
    sys.exit(2)


def corner_names(corners):
    names = [c.strip() for c in corners.split(",") if c.strip()]
    if not names:
        fail("--corners names no corner")
    return names


def report(what, summarise, tabulate, samples, corners, out):
    """Summarise every corner's samples, print the table and each sample without figures, and exit 1 on a miss."""
    if samples < 2:
        fail("--samples must be 2 or more")
    try:
        summaries = [summarise(corner) for corner in corner_names(corners)]
    except SpiceError as error:
        fail(str(error))
    table, misses = tabulate(summaries)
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
        click.echo(f"MISS {what} at {', '.join(misses)}")
        sys.exit(1)
    click.echo(f"PASS {what} at every corner")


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
    report("reference", lambda corner: summarise_corner(folder, corner, samples, bench), summary_table,
           samples, corners, out)


@chain_group.command("check")
@click.argument("folder", type=click.Path(path_type=Path))
@click.option("--bench", type=click.Choice(sorted(BENCHES)), default="lp_peak", show_default=True)
@click.option("--corners", default=",".join(CORNERS), show_default=True, help="comma-separated corners")
def check(folder, bench, corners):
    """Reference error (2 mV) and time constant (0.77 to 2 ms) of each corner's nominal run.

    FOLDER is the --out folder of `signoff sim signoff/pulsedrv.toml BENCH --schematic`.
    Exits 1 when a corner misses, a run without figures included, and 2 when a log is missing.
    """
    try:
        table, misses = check_nominal(folder, corner_names(corners), bench)
    except SpiceError as error:
        fail(str(error))
    click.echo(table)
    if misses:
        click.echo(f"MISS reference at {', '.join(misses)}")
        sys.exit(1)
    click.echo("PASS reference at every corner")


def option_value(text, option):
    try:
        return parse_value(text)
    except ValueSyntaxError as error:
        fail(f"{option}: {error}")


@chain_group.command("centre")
@click.argument("wave", type=click.Path(path_type=Path))
@click.option("--period", required=True, help="oscillation period, such as 30.35u")
@click.option("--mid", required=True, help="OSC_IN level taken as its zero crossing")
@click.option("--half", required=True, help="half-swing level of the pulses")
@click.option("--top", default="v(top)", show_default=True, help="column of the MP1 pulse")
@click.option("--bot", default="v(bot)", show_default=True, help="column of the MN1 pulse")
@click.option("--osc", default="v(osc_in)", show_default=True, help="column of OSC_IN")
@click.option("--from", "start", default="0", show_default=True, help="leave out pulses centred before this time")
def centre(wave, period, mid, half, top, bot, osc, start):
    """Error of each pulse centre from its OSC_DRV peak, in percent of the period.

    WAVE is a wrdata file written with wr_singlescale and wr_vecnames. The ideal centre is a
    quarter period after the last OSC_IN crossing of mid before the pulse, falling for the top
    pulse and rising for the bottom one. Positive is late. Exits 2 on a bad file or column, an
    output without pulses or a period that is not positive.
    """
    period = option_value(period, "--period")
    mid = option_value(mid, "--mid")
    half = option_value(half, "--half")
    start = option_value(start, "--from")
    if not period > 0:
        fail(f"--period must be positive, not {period:g} s")

    # measure both outputs before printing any
    outputs = {"top": top, "bot": bot}
    try:
        wave_columns = read_wave(wave, [osc, top, bot])
        found = {role: centre_errors(wave_columns["time"], wave_columns[osc], wave_columns[name], mid, half,
                                     period, PEAK_AFTER[role], name=name, start=start)
                 for role, name in outputs.items()}
    except SpiceError as error:
        fail(str(error))

    # list the pulses in time order
    pulses = sorted((when, role, error) for role, result in found.items()
                    for when, error in zip(result.centres, result.errors))
    for when, role, error in pulses:
        click.echo(f"pulse {when:.6e} s {role} {error:+.4f} %")
    for role, result in found.items():
        left_out = [f"{count} {why}" for count, why in ((result.cut, "cut by the record's edge"),
                                                        (result.early, "before --from"),
                                                        (result.unmatched, "without a crossing before it"))
                    if count]
        if left_out:
            click.echo(f"{role} pulses left out: {', '.join(left_out)}")

    # give the figures
    worst_of = {role: worst(result.errors) for role, result in found.items()}
    mean_of = {role: float(result.errors.mean()) for role, result in found.items()}
    click.echo(f"top_centre_pct = {worst_of['top']:.4f}")
    click.echo(f"bot_centre_pct = {worst_of['bot']:.4f}")
    click.echo(f"top_mean_pct = {mean_of['top']:.4f}")
    click.echo(f"bot_mean_pct = {mean_of['bot']:.4f}")
    click.echo(f"skew_pct = {mean_of['top'] - mean_of['bot']:.4f}")
    click.echo(f"centre_err_pct = {abs(worst(worst_of.values())):.4f}")
