# hosprim model

import csv
import sys
import time
from pathlib import Path

import click
import numpy as np

from . import agreement, constants, model, spice
from .plot import sweep_png
from .units import ValueSyntaxError, format_value, parse_value


def fail(message):
    click.echo(f"error: {message}", err=True)
    sys.exit(2)


def value(text, name, positive=True):
    try:
        number = parse_value(text)
    except ValueSyntaxError as error:
        fail(f"{name}: {error}")
    if positive and not number > 0:
        fail(f"{name} must be above zero, not {text}")
    return number


def resistances(rsw_list, start, stop, points):
    if rsw_list is not None:
        texts = [text for text in rsw_list.split(",") if text.strip()]
        if not texts:
            fail("--rsw names no resistance")
        return np.array(sorted(value(text, "--rsw") for text in texts))
    low, high = value(start, "--from"), value(stop, "--to")
    if points < 2:
        fail(f"--points must be 2 or more, not {points}")
    if not low < high:
        fail(f"the range --from {start} --to {stop} is empty")
    return np.logspace(np.log10(low), np.log10(high), points)


@click.group("model")
def model_group():
    """The pulsed-driver model of Section III, equations (1) to (10)."""


@model_group.command("values")
def values_command():
    """Print the resonator's derived values and the full-settling figures."""
    res = model.resonator()
    full = model.sweep([1.0])
    residual, difference = model.rederive_residual()
    rows = [
        ("fm", f"{res.fm / 1e3:.2f} kHz"), ("Q", f"{res.q:.0f}"),
        ("C_L = Cp + Co1||Co2", f"{res.c_l * 1e12:.3f} pF"), ("C_eq, equation (1)", f"{res.c_eq * 1e15:.2f} fF"),
        ("oscillation", f"{res.f_osc / 1e3:.2f} kHz (T = {res.period * 1e6:.2f} us)"),
        ("C_eq,sw = Co2 + Co1||Cp", f"{res.c_eq_sw * 1e12:.3f} pF"),
        ("loss term of (4)", f"{res.c_loss * 1e15:.2f} fF"),
        (f"V_OSC,max at VSUP {constants.VSUP:g} V, (6)", f"{full['vosc_eq6'][0]:.4f} V p-p"),
        (f"E_SUP,max at VSUP {constants.VSUP:g} V, (10)", f"{full['esup_eq10'][0] * 1e15:.2f} fJ per cycle"),
    ]
    for name, text in rows:
        click.echo(f"{name:<36} {text}")
    state = "equals" if difference == 0 else f"differs by {difference} from"
    click.echo(f"(2) solved for the residual {state} the tanh form of (3)")
    if difference != 0:
        sys.exit(1)


@model_group.command("resonator")
@click.option("-o", "--out", required=True, type=click.Path(dir_okay=False), help="SPICE file to write")
def resonator_command(out):
    """Write the resonator test load with its start-state source as a SPICE library."""
    Path(out).write_text(spice.resonator_netlist(generated=True))
    click.echo(f"wrote {out}")


@model_group.command("sweep-rsw")
@click.option("--ton", default="200n", show_default=True, help="switch on-time")
@click.option("--vsup", default=f"{constants.VSUP:g}", show_default=True, help="VDDL - VSSL")
@click.option("--from", "start", default="1k", show_default=True, help="least R_SW")
@click.option("--to", "stop", default="10meg", show_default=True, help="greatest R_SW")
@click.option("--points", default=9, show_default=True, help="R_SW values, evenly spaced on a log scale")
@click.option("--rsw", "rsw_list", default=None, help="comma-separated R_SW values instead of a range")
@click.option("--spice", "with_spice", is_flag=True, help="also run the sweep in ngspice with ideal switches")
@click.option("--jobs", type=int, default=None, help="parallel ngspice runs (default: one per core)")
@click.option("-o", "--out", required=True, type=click.Path(file_okay=False), help="output folder")
def sweep_rsw(ton, vsup, start, stop, points, rsw_list, with_spice, jobs, out):
    """Amplitude and supply energy per cycle against the switch resistance."""
    ton = value(ton, "--ton")
    vsup = value(vsup, "--vsup")
    if vsup > constants.VDD:
        fail(f"--vsup {vsup:g} V does not fit inside VDD {constants.VDD:g} V")
    if jobs is not None and jobs < 1:
        fail(f"--jobs must be 1 or more, not {jobs}")
    rsw = resistances(rsw_list, start, stop, points)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    columns = model.sweep(rsw, ton, vsup)
    verdict = None
    if with_spice:
        began = time.monotonic()
        try:
            found = spice.sweep(list(zip(rsw, columns["vosc_eq4"])), out / "spice", ton, vsup, jobs,
                                echo=click.echo)
        except spice.SpiceError as error:
            click.echo(f"error: {error}", err=True)
            sys.exit(1)
        click.echo(f"ngspice: sweep took {time.monotonic() - began:.1f} s")
        columns["spice_vosc"] = np.array([swing for swing, _ in found])
        columns["spice_esup"] = np.array([energy for _, energy in found])
        points_found = [agreement.Point(*row) for row in zip(rsw, columns["vosc_eq4"], columns["spice_vosc"],
                                                              columns["esup_eq8"], columns["spice_esup"])]
        columns["vosc_diff_pct"] = np.array([100 * point.vosc_error for point in points_found])
        columns["esup_diff_pct"] = np.array([100 * point.esup_error for point in points_found])
        verdict = agreement.compare(points_found)

    print_table(columns)
    write_csv(columns, out / "rsw_sweep.csv")
    title = f"Pulsed driver against R_SW, T_ON {format_value(ton, 's')}, VSUP {vsup:g} V"
    low, high = rsw.min(), rsw.max()
    if low == high:
        low, high = low / 10, high * 10
    curves = model.sweep(np.logspace(np.log10(low), np.log10(high), 241), ton, vsup)
    sweep_png(curves, columns, out / "rsw_sweep.png", title)
    click.echo(f"wrote {out / 'rsw_sweep.csv'} and {out / 'rsw_sweep.png'}")

    if verdict is not None:
        where = f"{verdict.worst_figure} at R_SW {format_value(verdict.worst_rsw, ' ohm')}"
        click.echo(f"worst difference {100 * verdict.worst_error:+.2f}% ({where}), "
                   f"limit {100 * agreement.TOLERANCE:.0f}%")
        if not verdict.passed:
            for rsw_value, figure, error in verdict.misses:
                click.echo(f"MISS {figure} at R_SW {format_value(rsw_value, ' ohm')}: {100 * error:+.2f}%")
            click.echo("FAIL model against ngspice")
            sys.exit(1)
        click.echo("PASS model against ngspice")


HEADINGS = [
    ("rsw_ohm", "R_SW", 1, "{:>10}"), ("vosc_eq4", "Vosc(4) V", 1, "{:>10.4f}"),
    ("vosc_eq5", "Vosc(5) V", 1, "{:>10.4g}"), ("vosc_eq6", "Vosc(6) V", 1, "{:>10.4f}"),
    ("ereg_eq7", "Ereg(7) fJ", 1e15, "{:>11.3f}"), ("esup_eq8", "Esup(8) fJ", 1e15, "{:>11.3f}"),
    ("esup_eq9", "Esup(9) fJ", 1e15, "{:>11.4g}"), ("esup_eq10", "Esup(10) fJ", 1e15, "{:>12.3f}"),
    ("spice_vosc", "Vosc sim V", 1, "{:>11.4f}"), ("vosc_diff_pct", "(4)-sim %", 1, "{:>9.2f}"),
    ("spice_esup", "Esup sim fJ", 1e15, "{:>12.3f}"), ("esup_diff_pct", "(8)-sim %", 1, "{:>9.2f}"),
]


def print_table(columns):
    shown = [heading for heading in HEADINGS if heading[0] in columns]
    widths = [len(fmt.format(0.0)) if key != "rsw_ohm" else 10 for key, _, _, fmt in shown]
    click.echo(" ".join(f"{title:>{width}}" for (_, title, _, _), width in zip(shown, widths)))
    for row in range(len(columns["rsw_ohm"])):
        cells = []
        for key, _, scale, fmt in shown:
            number = columns[key][row]
            cells.append(fmt.format(format_value(number)) if key == "rsw_ohm" else fmt.format(number * scale))
        click.echo(" ".join(cells))


def write_csv(columns, path):
    keys = [key for key in columns if key != "residual_eq3"] + ["residual_eq3"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(keys)
        for row in range(len(columns["rsw_ohm"])):
            writer.writerow([f"{float(columns[key][row]):.6e}" for key in keys])


@model_group.command("start-check")
@click.option("--deck", default=str(spice.START_DECK), show_default=True, type=click.Path(dir_okay=False),
              help="start-state deck to run")
@click.option("-o", "--out", required=True, type=click.Path(file_okay=False), help="run folder")
def start_check_command(deck, out):
    """Check the resonator's start state with both switches held open."""
    try:
        figures, misses = spice.start_check(out, deck)
    except spice.SpiceError as error:
        click.echo(f"error: {error}", err=True)
        sys.exit(1)
    click.echo(f"start {figures['start_vpp']:.6g} V p-p, first cycle {figures['first_swing_v']:.6g} V "
               f"({figures['first_swing_err_pct']:+.3f}%, limit {spice.START_LIMIT_PCT:g}%)")
    click.echo(f"decay over 39 cycles {figures['decay_pct']:.4f}%, expected {figures['decay_expected_pct']:.4f}% "
               f"(limit {spice.DECAY_LIMIT_POINTS:g} points)")
    for miss in misses:
        click.echo(f"MISS {miss}")
    click.echo("FAIL start state" if misses else "PASS start state")
    sys.exit(1 if misses else 0)
