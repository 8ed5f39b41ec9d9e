# hosprim chain: summary of the chain bench's Monte Carlo runs

import os
import sys
from pathlib import Path

import click

from .centre import PEAK_AFTER, centre_errors, read_wave, worst
from .edges import check_runs, edge_figures, wave_periods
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


def write_table(table, out):
    if out:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(table + "\n")


def check_exit(what, misses, unread, passed):
    """Name the misses, then exit 2 for runs that were never judged, 1 for a miss, or say passed."""
    if misses:
        click.echo(f"MISS {what} at {', '.join(misses)}")

    # an unread run outranks a miss, because it was never judged
    if unread:
        fail(f"no figures from {', '.join(unread)}; the table says why")
    if misses:
        sys.exit(1)
    click.echo(passed)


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


@chain_group.command("edges")
@click.argument("wave", required=False, type=click.Path(path_type=Path))
def edges(wave):
    """CLK rises and falls in every period of the input, from the clk_edges bench's wave.txt.

    WAVE defaults to wave.txt in $SIGNOFF_DIR, where signoff runs the bench's post script. A
    period runs from one rising input crossing to the next; its rises are counted there, and
    its falls from the falling crossing inside it to the next one. The first two periods, in
    which the cell leaves its operating point, are left out. Prints each period and the
    figures, with periods_bad the periods that are not one rise and one fall with the fall
    before the next period's rise. Exits 2 on a missing or garbled file or a record without a
    whole period.
    """
    if wave is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("no WAVE given and SIGNOFF_DIR is not set")
        wave = Path(folder) / "wave.txt"
    try:
        periods = wave_periods(wave)
    except SpiceError as error:
        fail(str(error))
    for number, period in enumerate(periods, start=1):
        mark = "" if period.good else "  <- not one rise and one fall in order"
        click.echo(f"period {number} from {1e6 * period.start:.2f} us: rises "
                   f"{' '.join(f'{1e6 * t:.2f}' for t in period.rises) or '-'}, falls "
                   f"{' '.join(f'{1e6 * t:.2f}' for t in period.falls) or '-'}{mark}")
    for name, value in edge_figures(periods).items():
        click.echo(f"{name} = {value:.6g}")


@chain_group.command("edges-check")
@click.argument("folder", type=click.Path(path_type=Path))
@click.option("-o", "out", type=click.Path(path_type=Path), help="also write the table to this file")
def edges_check(folder, out):
    """One CLK rise and one fall in every period, for every run of `signoff sim ... clk_edges --out FOLDER`.

    Exits 1 when a run has a period that is not one rise and one fall with the fall before
    the next rise, and 2 when a run's post.log is missing or lacks a figure.
    """
    try:
        result = check_runs(folder)
    except SpiceError as error:
        fail(str(error))
    click.echo(result.table)
    write_table(result.table, out)
    check_exit("CLK edges", result.misses, result.unread, "PASS CLK edges in every run")
