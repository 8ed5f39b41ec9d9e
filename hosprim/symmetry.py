# Wiring symmetry from an extracted netlist

import math
import re
from pathlib import Path

import click

TOLERANCE = 0.02
PAIRS = (("GA", "GB"), ("DA", "DB"))
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class SymmetryError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise SymmetryError(f"unreadable capacitance {text!r}")
    number, unit = match.groups()
    try:
        value = float(number)
    except ValueError:
        raise SymmetryError(f"unreadable capacitance {text!r}") from None
    # A SPICE scale letter may be followed by the unit F, as in 2pF or 1.5fF; a lone f is femto.
    unit = unit.lower()
    if len(unit) == 2 and unit.endswith("f"):
        unit = unit[0]
    if unit and unit not in SUFFIX:
        raise SymmetryError(f"unknown unit in capacitance {text!r}")
    return value * SUFFIX.get(unit, 1.0)


def net_capacitance(path):
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"extracted netlist not found: {path}")
    totals = {}
    seen_subckt = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            seen_subckt = True
        if not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise SymmetryError(f"{path}:{number}: capacitor line has too few fields: {line.strip()}")
        value = parse_value(fields[3])
        if value < 0 or math.isnan(value):
            raise SymmetryError(f"{path}:{number}: negative capacitance {fields[3]}")
        for node in set(fields[1:3]):
            net = node.split("__")[0]
            totals[net] = totals.get(net, 0.0) + value
    if not seen_subckt:
        raise SymmetryError(f"{path} holds no .subckt")
    if not totals:
        raise SymmetryError(f"{path} holds no capacitance")
    return totals


def compare(totals, pairs=PAIRS, tolerance=TOLERANCE):
    results = []
    for first, second in pairs:
        for net in (first, second):
            if net not in totals:
                raise SymmetryError(f"net {net} has no capacitance in the extracted netlist")
        a, b = totals[first], totals[second]
        mismatch = abs(a - b) / max(a, b)
        results.append(dict(first=first, second=second, first_ff=a * 1e15, second_ff=b * 1e15,
                            mismatch=mismatch, passed=mismatch <= tolerance))
    return results


@click.command("symmetry")
@click.argument("netlist", type=click.Path())
@click.option("--tolerance", type=float, default=TOLERANCE, show_default=True,
              help="largest relative difference of a pair's wiring capacitance")
def symmetry_command(netlist, tolerance):
    """Compare the wiring capacitance of GA with GB and DA with DB."""
    try:
        results = compare(net_capacitance(netlist), tolerance=tolerance)
    except SymmetryError as error:
        click.echo(f"error: {error}", err=True)
        raise SystemExit(2)
    for result in results:
        status = "PASS" if result["passed"] else "FAIL"
        click.echo(f"{status} {result['first']} {result['first_ff']:.3f} fF, {result['second']} "
                   f"{result['second_ff']:.3f} fF, differ by {100 * result['mismatch']:.2f}%")
    failed = sum(not r["passed"] for r in results)
    click.echo(f"symmetry: {len(results) - failed} passed, {failed} failed")
    if failed:
        raise SystemExit(1)
