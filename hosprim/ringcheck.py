# Guard ring check

import tomllib
from dataclasses import dataclass
from pathlib import Path

import click
import klayout.db as kdb

# SKY130 GDS layers as (layer, datatype)
TAP = (65, 44)
NWELL = (64, 20)
PSDM = (94, 20)
NSDM = (93, 44)
LICON = (66, 44)
LI1 = (67, 20)

RING_KINDS = ("ptap", "ntap")

# Every point of a ring's inner edge must lie within this distance of one of its contacts (um).
CONTACT_REACH = 1.0

# Vertices of the polygon that stands in for the disc of radius CONTACT_REACH
DISC_POINTS = 64


class RingCheckError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    ring: str | None


@dataclass(frozen=True)
class Definition:
    name: str
    top: str
    instances: tuple


@dataclass
class Result:
    instance: str
    cell: str
    passed: bool
    message: str
    ring: str | None = None
    origin: tuple | None = None
    contacts: int = 0

    @property
    def skipped(self):
        return self.ring is None

    @property
    def status(self):
        if self.skipped:
            return "SKIP"
        return "PASS" if self.passed else "FAIL"

    def line(self):
        where = self.cell
        if self.origin is not None:
            where = f"{self.cell} at {self.origin[0]:.2f},{self.origin[1]:.2f}"
        return f"{self.status} {self.instance} ({where}): {self.message}"


def read_definition(path):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"block definition not found: {path}")
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise RingCheckError(f"{path}: not valid TOML ({error})") from None
    except OSError as error:
        raise RingCheckError(f"{path}: cannot read ({error.strerror})") from None

    # Top cell
    top = data.get("top")
    if not isinstance(top, str) or not top:
        raise RingCheckError(f"{path}: no top cell given (top = \"...\")")
    name = data.get("name", top)
    if not isinstance(name, str):
        raise RingCheckError(f"{path}: name must be a string")

    # Instances
    entries = data.get("instance")
    if not isinstance(entries, list) or not entries:
        raise RingCheckError(f"{path}: no [[instance]] given")
    instances = []
    seen = set()
    for number, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict):
            raise RingCheckError(f"{path}: instance {number} is not a table")
        for key in ("name", "cell"):
            value = entry.get(key)
            if not isinstance(value, str) or not value:
                raise RingCheckError(f"{path}: instance {number} has no {key}")
        ring = entry.get("ring")
        if ring is not None and ring not in RING_KINDS:
            raise RingCheckError(
                f"{path}: instance {entry['name']} has ring = {ring!r}, expected \"ptap\" or \"ntap\""
            )
        if entry["name"] in seen:
            raise RingCheckError(f"{path}: instance {entry['name']} is given twice")
        seen.add(entry["name"])
        instances.append(Instance(entry["name"], entry["cell"], ring))

    return Definition(name, top, tuple(instances))


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"GDS not found: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown reason"
        raise RingCheckError(f"cannot read GDS {path}: {reason}") from None
    return layout


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


@dataclass
class Layers:
    ptap: kdb.Region
    ntap: kdb.Region
    licon: kdb.Region
    li1: kdb.Region


def ring_layers(layout, top):
    tap = flat_region(layout, top, TAP)
    nwell = flat_region(layout, top, NWELL)
    ptap = (tap & flat_region(layout, top, PSDM)) - nwell
    ntap = tap & flat_region(layout, top, NSDM) & nwell
    return Layers(
        ptap=ptap.merged(),
        ntap=ntap.merged(),
        licon=flat_region(layout, top, LICON).merged(),
        li1=flat_region(layout, top, LI1).merged(),
    )


def placements(layout, top, cell):
    found = []
    iterator = top.begin_instances_rec()
    iterator.targets = [cell.cell_index()]
    for item in iterator.each():
        transformation = item.trans() * item.inst_trans()
        found.append((transformation, cell.bbox().transformed(transformation)))
    return found


def holes(polygon):
    for number in range(polygon.holes()):
        yield kdb.Polygon(list(polygon.each_point_hole(number)))


def encloses(hole, box):
    return (kdb.Region(box) - kdb.Region(hole)).is_empty()


def enclosing_rings(region, box):
    rings = []
    for polygon in region.each_merged():
        for hole in holes(polygon):
            if encloses(hole, box):
                rings.append((polygon, hole))
    return sorted(rings, key=lambda ring: ring[1].area())


def um(value, dbu):
    return f"{value * dbu:.2f}"


def point(value, dbu):
    return f"{um(value.x, dbu)},{um(value.y, dbu)}"


def contact_gaps(hole, contacts, dbu):
    reach = round(CONTACT_REACH / dbu)
    disc = kdb.Polygon.ellipse(kdb.Box(-reach, -reach, reach, reach), DISC_POINTS)

    # Grow the contacts by a disc, not with Region.sized, because sizing keeps
    # square corners that reach 1.41 times as far on the diagonal.
    covered = contacts.minkowski_sum(disc).merged()

    # Keep the uncovered parts of the inner edge
    remainder = kdb.Edges(hole).outside_part(covered).merged()
    return sorted((edge for edge in remainder.each() if edge.length() > 0), key=lambda edge: -edge.length())


def check_ring(polygon, hole, box, layers, kind, dbu):
    ring = kdb.Region(polygon)

    # Local interconnect loop
    li_ring = (layers.li1 & ring).merged()
    if not enclosing_rings(li_ring, box):
        return False, f"li1 over the {kind} ring is not a closed loop", 0

    # Contacts under the loop
    contacts = layers.licon.inside(li_ring)
    count = contacts.count()
    if count == 0:
        return False, f"{kind} ring has no contacts", 0

    # Contact spacing along the inner edge
    gaps = contact_gaps(hole, contacts, dbu)
    if gaps:
        longest = gaps[0]
        start, end = sorted((longest.p1, longest.p2), key=lambda corner: (corner.x, corner.y))
        where = f"{um(longest.length(), dbu)} um from {point(start, dbu)} to {point(end, dbu)}"
        if len(gaps) == 1:
            text = f"{kind} ring has {count} contacts and a contact gap of {where}"
        else:
            text = f"{kind} ring has {count} contacts and {len(gaps)} contact gaps, the longest {where}"
        return False, text, count

    return True, f"closed {kind} ring, {count} contacts", count


def why_not_enclosed(box, layers, kind, dbu):
    other = "ntap" if kind == "ptap" else "ptap"
    if enclosing_rings(getattr(layers, other), box):
        return f"{other} ring found where {kind} is required"

    # Leave out the cell's own taps, which lie inside its box
    nearby = [
        polygon for polygon in getattr(layers, kind).each_merged() if not polygon.bbox().inside(box)
    ]
    text = f"no closed {kind} ring encloses it"
    if any(box.inside(polygon.bbox()) for polygon in nearby):
        return f"{text} (the {kind} around it is not closed)"
    rings = [polygon for polygon in nearby if polygon.holes() > 0]
    if rings:
        centre = box.center()
        nearest = min(rings, key=lambda polygon: polygon.bbox().center().distance(centre))
        corners = nearest.bbox()
        return f"{text} (the {kind} ring from {point(corners.p1, dbu)} to {point(corners.p2, dbu)} lies beside it)"
    return text


def check_placement(instance, transformation, box, layers, dbu):
    origin = (transformation.disp.x * dbu, transformation.disp.y * dbu)
    result = Result(instance.name, instance.cell, False, "", instance.ring, origin)
    if box.empty():
        result.message = f"cell {instance.cell} is empty"
        return result

    rings = enclosing_rings(getattr(layers, instance.ring), box)
    if not rings:
        result.message = why_not_enclosed(box, layers, instance.ring, dbu)
        return result

    # Take the first ring that passes, else report the innermost one
    outcomes = [check_ring(polygon, hole, box, layers, instance.ring, dbu) for polygon, hole in rings]
    passed = [outcome for outcome in outcomes if outcome[0]]
    result.passed, result.message, result.contacts = passed[0] if passed else outcomes[0]
    return result


def check_rings(definition_path, gds_path, report=None):
    definition = read_definition(definition_path)
    layout = read_layout(gds_path)
    dbu = layout.dbu

    # Top cell and placements
    top = layout.cell(definition.top)
    if top is None:
        raise RingCheckError(f"top cell {definition.top} is not in {gds_path}")
    found = {}
    for instance in definition.instances:
        cell = layout.cell(instance.cell)
        boxes = placements(layout, top, cell) if cell is not None else []
        if not boxes:
            raise RingCheckError(
                f"unknown instance {instance.name}: cell {instance.cell} has no placement in {definition.top}"
            )
        found[instance.name] = boxes

    # Rings around every placement
    layers = ring_layers(layout, top)
    results = []
    for instance in definition.instances:
        for transformation, box in found[instance.name]:
            if instance.ring is None:
                origin = (transformation.disp.x * dbu, transformation.disp.y * dbu)
                result = Result(instance.name, instance.cell, True, "no ring required", None, origin)
            else:
                result = check_placement(instance, transformation, box, layers, dbu)
            results.append(result)
            if report is not None:
                report(result)
    return results


def summary(results):
    checked = [result for result in results if not result.skipped]
    passed = sum(result.passed for result in checked)
    text = f"ring check: {passed} passed, {len(checked) - passed} failed"
    skipped = len(results) - len(checked)
    if skipped:
        text += f", {skipped} skipped"
    return text


@click.command("check-rings")
@click.argument("definition", type=click.Path(dir_okay=False, path_type=Path))
@click.argument("gds", type=click.Path(dir_okay=False, path_type=Path))
def check_rings_command(definition, gds):
    """Check that every instance that needs a guard ring has a closed, contacted one."""
    try:
        results = check_rings(definition, gds, report=lambda result: click.echo(result.line()))
    except RingCheckError as error:
        click.echo(f"error: {error}", err=True)
        raise SystemExit(2)

    click.echo(summary(results))
    if any(not result.passed for result in results):
        raise SystemExit(1)
