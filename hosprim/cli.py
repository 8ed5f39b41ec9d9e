# hosprim command

import os
import shutil
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

import click

from . import cellfile, check, symmetry
from .kit import KitError, find_device, find_kit
from .magic import MagicError, run_magic, tcl_script
from .mirror import IDLE, MirrorError, MirrorGeometry, arrange, letter, net_name, parse_ratio
from .netlist import mirror_fingers, pair_fingers, render
from .picture import write_png
from .pair import PairGeometry, PatternError, break_points, parse_pattern, pattern_balance
from .ring import place_ports, ring_cell
from .ringcheck import check_rings_command
from .rules import GRID
from .symmetry import symmetry_command


def fail(message):
    click.echo(f"error: {message}", err=True)
    sys.exit(2)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def check_device(device_name, kit, width, length):
    try:
        device = find_device(device_name)
        kit_root = find_kit(kit)
    except KitError as error:
        fail(str(error))
    if width < device.min_w:
        fail(f"--w {width} is under the kit's minimum width of {device.min_w} um for {device.name}")
    if length < device.min_l:
        fail(f"--l {length} is under the kit's minimum length of {device.min_l} um for {device.name}")
    if not (on_grid(width) and on_grid(length)):
        fail(f"--w and --l must lie on the {GRID} um grid")
    return device, kit_root


@contextmanager
def staged_output(out):
    # Draw into a sibling folder and swap it in only when drawing succeeded, so that bad
    # input or a failed Magic run leaves an earlier output exactly as it was.
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    stage = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        yield stage
    except BaseException:
        shutil.rmtree(stage, ignore_errors=True)
        raise
    old = None
    if out.exists():
        old = out.parent / f".{out.name}.old"
        shutil.rmtree(old, ignore_errors=True)
        out.rename(old)
    stage.rename(out)
    if old is not None:
        shutil.rmtree(old, ignore_errors=True)


def draw(cell, stage, kit_root, search_paths=()):
    script = stage / f"{cell.name}.tcl"
    script.write_text(tcl_script(cell, f"{cell.name}.gds", search_paths))
    click.echo(f"magic: painting {len(cell.shapes)} boxes and {len(cell.labels)} port labels")
    run_magic(kit_root, script, stage, stage / "magic.log")
    if not (stage / f"{cell.name}.gds").is_file():
        raise MagicError(f"magic wrote no {cell.name}.gds; see {stage / 'magic.log'}")
    click.echo(f"magic: wrote {cell.name}.mag and {cell.name}.gds")
    try:
        write_png(stage / f"{cell.name}.gds", stage / f"{cell.name}.png", kit_root)
        click.echo(f"klayout: wrote {cell.name}.png")
    except Exception as error:
        click.echo(f"klayout: no picture written ({error})")


def signoff_cell(out, cells, run_signoff):
    config = check.write_config(out, cells)
    if not run_signoff:
        click.echo(f"signoff: skipped; run 'signoff run {config.relative_to(out)} --only drc,lvs,pex' in {out}")
        return
    passed, last = check.run(out, config, echo=click.echo)
    click.echo(last)
    if not passed:
        sys.exit(1)


@click.group()
def main():
    """Matched layout primitives for the SKY130 1.8 V devices."""


def device_cell_options(command):
    """The options that hosprim pair and hosprim mirror share; the help lists them first."""
    for option in reversed([
            click.option("--l", "length", type=float, required=True, help="gate length in um"),
            click.option("--dummies", type=int, default=1, show_default=True, help="dummy fingers at each row end"),
            click.option("--kit", default=None, help="kit under $PDK_ROOT (default $PDK or sky130A)"),
            click.option("-o", "--out", required=True, type=click.Path(file_okay=False),
                         help="output folder; its name is the cell name"),
            click.option("--no-signoff", is_flag=True, help="draw only, without the signoff DRC, LVS and extraction")]):
        command = option(command)
    return click.option("--dev", "device_name", required=True, help="nfet_01v8 or pfet_01v8")(command)


def write_device_cell(kind, cell, device, kit_root, out, template, **values):
    """Draw a cell of one device kind, write its schematic and cell file, then sign it off.

    Returns the (name, layout, schematic) list of the cell for a later check."""
    name = out.name
    try:
        with staged_output(out) as stage:
            draw(cell, stage, kit_root)
            (stage / f"{name}.spice").write_text(render(template, name=name, device=device, **values))
            cells = [(name, f"{name}.gds", f"{name}.spice")]
            cellfile.write(stage, cell, dict(name=device.name, polarity=device.polarity),
                           device.body_kind, "B", f"{name}.spice", cells)
    except MagicError as error:
        fail(str(error))
    click.echo(f"{kind} {name}: wrote {out}")
    return cells


@main.command()
@device_cell_options
@click.option("--w", "width", type=float, required=True, help="finger width in um")
@click.option("--nf", type=int, required=True, help="fingers of each device")
@click.option("--pattern", required=True, help="rows of A and B fingers separated by '/', e.g. ABBA/BAAB")
@click.option("--allow-unequal", is_flag=True,
              help="exit 0 when the wiring of A and B differs by more than 2% (the cell is kept either way)")
def pair(device_name, width, length, nf, pattern, dummies, kit, out, no_signoff, allow_unequal):
    """Draw a common-centroid matched pair."""
    device, kit_root = check_device(device_name, kit, width, length)
    if nf < 1:
        fail(f"--nf must be 1 or more, not {nf}")
    if dummies < 0:
        fail(f"--dummies must be 0 or more, not {dummies}")
    try:
        rows = parse_pattern(pattern, nf)
    except PatternError as error:
        fail(str(error))

    out = Path(out)
    name = out.name
    row_words = "1 row" if len(rows) == 1 else f"{len(rows)} rows"
    click.echo(f"pair {name}: {device.name} w={width} l={length}, {nf} fingers each, "
               f"{row_words} {pattern}, {dummies} dumm{'y' if dummies == 1 else 'ies'} at each row end")
    geometry = PairGeometry(device, width, length, rows, dummies, name)
    cell = geometry.build()
    report_pair_layout(rows, geometry)
    cells = write_device_cell("pair", cell, device, kit_root, out, "pair.spice.j2", pattern=pattern,
                              dummies=dummies, fingers=pair_fingers(rows, dummies), w=width, l=length)
    signoff_cell(out, cells, not no_signoff)
    if not no_signoff:
        equal = report_symmetry(out / "build" / "signoff" / name / "netlists" / f"{name}.spice")
        if not equal:
            if allow_unequal:
                click.echo(f"pair {name}: kept with unequal wiring (--allow-unequal)")
            else:
                click.echo(f"pair {name}: the wiring of A and B is not equal within "
                           f"{100 * symmetry.TOLERANCE:.0f}%; the cell is left in {out}, and --allow-unequal "
                           "accepts it with exit 0", err=True)
                sys.exit(1)


def report_pair_layout(rows, geometry):
    routing = "balanced rails and stubs" if geometry.balanced else "half-turn symmetric"
    click.echo(f"routing: {routing}")
    for index, row in enumerate(rows):
        cuts = break_points(row)
        if cuts:
            pieces = [row[start:end] for start, end in zip([0, *cuts], [*cuts, len(row)])]
            click.echo(f"  row {index}: {row}, diffusion broken as {' | '.join(pieces)}")
    offsets = ", ".join(f"{letter} {x:+.3f} {y:+.3f}" for letter, (x, y) in geometry.centroids().items())
    click.echo(f"centroid offsets from the array centre (x y, um): {offsets}")

    # a difference the pattern itself makes, which no routing can remove
    counts = pattern_balance(rows)
    for item, text in (("drains", "drain diffusions"), ("ends", "fingers at a row end")):
        if counts["A"][item] != counts["B"][item]:
            click.echo(f"note: the pattern gives A {counts['A'][item]} and B {counts['B'][item]} {text}, "
                       "which no routing balances")


def report_symmetry(netlist):
    """Print the wiring of each pair of nets; True when every pair is equal within the tolerance."""
    try:
        results = symmetry.compare(symmetry.net_capacitance(netlist))
    except symmetry.SymmetryError as error:
        fail(str(error))
    for result in results:
        word = "equal within" if result["passed"] else "NOT equal within"
        click.echo(f"wiring: {result['first']} {result['first_ff']:.2f} fF, {result['second']} "
                   f"{result['second_ff']:.2f} fF, {word} {100 * symmetry.TOLERANCE:.0f}% "
                   f"({100 * result['mismatch']:.2f}%)")
    return all(result["passed"] for result in results)


@main.command()
@device_cell_options
@click.option("--ratio", required=True, help="unit counts, diode first, e.g. 1:4 or 1:4:2")
@click.option("--w", "width", type=float, default=1.0, show_default=True, help="unit finger width in um")
@click.option("--rows", "row_count", type=int, default=1, show_default=True, help="rows of units")
def mirror(device_name, ratio, width, length, row_count, dummies, kit, out, no_signoff):
    """Draw a common-centroid current mirror of unit devices."""
    device, kit_root = check_device(device_name, kit, width, length)
    if dummies < 0:
        fail(f"--dummies must be 0 or more, not {dummies}")
    try:
        counts = parse_ratio(ratio)
        arrangement = arrange(counts, row_count)
    except MirrorError as error:
        fail(str(error))

    out = Path(out)
    name = out.name
    ratio = ":".join(str(count) for count in counts)
    rows = "1 row" if row_count == 1 else f"{row_count} rows"
    click.echo(f"mirror {name}: {device.name} w={width} l={length}, ratio {ratio} ({sum(counts)} units), "
               f"{rows}, {dummies} dumm{'y' if dummies == 1 else 'ies'} at each row end")
    geometry = MirrorGeometry(device, width, length, arrangement, dummies, name)
    report_arrangement(arrangement, geometry)
    cell = geometry.build()
    cells = write_device_cell("mirror", cell, device, kit_root, out, "mirror.spice.j2", ratio=ratio,
                              rows=row_count, dummies=dummies, ports=cell.ports,
                              fingers=mirror_fingers(arrangement, dummies), w=width, l=length)
    signoff_cell(out, cells, not no_signoff)


def report_arrangement(arrangement, geometry):
    names = ", ".join(f"{letter(index)} {net_name(index)}" for index in range(len(arrangement.counts)))
    click.echo(f"arrangement ({names}, d dummy gate):")
    for index, (grid, drawn) in enumerate(zip(arrangement.grid, arrangement.drawn)):
        units = " ".join("d" if unit is None else letter(unit) for unit in grid)
        gates = " ".join("d" if gate == IDLE else letter(int(gate[1:])) for gate in drawn)
        ends = " ".join(["d"] * geometry.dummies)
        click.echo(f"  row {index}: {units:<{2 * len(grid)}}  drawn {' '.join(filter(None, [ends, gates, ends]))}")
    offsets = []
    for net, (x, y) in arrangement.centroids().items():
        offsets.append(f"{net} {x * geometry.pitch:+.3f} {y * geometry.row_pitch:+.3f}")
    click.echo("centroid offsets from the array centre (x y, um): " + ", ".join(offsets))


@main.command()
@click.option("--around", required=True, type=click.Path(), help="folder of the cell to enclose")
@click.option("--kind", type=click.Choice(["ptap", "ntap"]), required=True)
@click.option("--net", default=None, help="ring net; defaults to the inner cell's body port when the kinds agree")
@click.option("--kit", default=None, help="kit under $PDK_ROOT (default $PDK or sky130A)")
@click.option("-o", "--out", required=True, type=click.Path(file_okay=False), help="output folder; its name is the cell name")
@click.option("--no-signoff", is_flag=True, help="draw only, without the signoff DRC, LVS and extraction")
def ring(around, kind, net, kit, out, no_signoff):
    """Draw a closed, contacted guard ring around an existing cell."""
    try:
        kit_root = find_kit(kit)
        inner = cellfile.read(around)
    except (KitError, cellfile.CellFileError) as error:
        fail(str(error))
    around = Path(around)
    out = Path(out)
    name = out.name
    if name == inner["cell"]:
        fail(f"the ringed cell needs a name of its own, not {name}")
    body_port = inner["body_port"]
    if net is None:
        if kind != inner["body"]:
            fail(f"a {kind} ring around a cell with a {inner['body']} body needs --net, "
                 "because it does not share the body net")
        net = body_port
    if kind == inner["body"] and net != body_port:
        fail(f"a {kind} ring around {inner['cell']} is shorted to its body {body_port} "
             f"through the {'substrate' if kind == 'ptap' else 'n-well'}; use --net {body_port}")

    click.echo(f"ring {name}: {kind} guard ring on {net} around {inner['cell']}")
    cell, ring_metal = ring_cell(name, inner, kind)
    ports = place_ports(cell, inner, ring_metal, net)
    inner_dir = Path("..") / os.path.relpath(around.resolve(), out.resolve().parent)

    # every cell below the ring, so that signoff finds each subcircuit
    cells = [(cell_name, os.path.normpath(inner_dir / layout), os.path.normpath(inner_dir / netlist))
             for cell_name, layout, netlist in inner["cells"]]
    cells.append((name, f"{name}.gds", f"{name}.spice"))
    try:
        with staged_output(out) as stage:
            draw(cell, stage, kit_root, search_paths=[inner_dir])
            schematic = render("ring.spice.j2", name=name, inner=inner["cell"], kind=kind, ring_net=net,
                               ports=ports, inner_ports=inner["ports"])
            (stage / f"{name}.spice").write_text(schematic)
            cellfile.write(stage, cell, inner["device"], inner["body"], body_port, f"{name}.spice", cells)
    except MagicError as error:
        fail(str(error))
    click.echo(f"ring {name}: wrote {out}")
    signoff_cell(out, cells, not no_signoff)


main.add_command(check_rings_command)
main.add_command(symmetry_command)

from .model_cli import model_group  # noqa: E402

main.add_command(model_group)

from .chain_cli import chain_group  # noqa: E402

main.add_command(chain_group)

from .dll_cli import dll_group  # noqa: E402

main.add_command(dll_group)
