# Synthetic guard ring layouts

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

TOP = "zc_pair_gr"
DBU = 0.001

# SKY130 GDS layers as (layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
PSDM = (94, 20)
NSDM = (93, 44)
LICON = (66, 44)
LI1 = (67, 20)

# Ring geometry (um)
RING_WIDTH = 0.41
CLEARANCE = 1.0
LICON_SIZE = 0.17
LICON_PITCH = 0.34
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18
TAP_GAP = 0.5

# Bottom-side contacts kept before a gap
GAP_AFTER = 13

# Edge-to-edge gaps in the bottom contact row. The ring's inner edge runs 0.12 um
# beside the row, so the middle of a gap lies sqrt((gap / 2)^2 + 0.12^2) from the
# nearest contact: 0.990 um for the first and 1.012 um for the second.
GAP_INSIDE = 1.965
GAP_OUTSIDE = 2.010


@dataclass(frozen=True)
class Ring:
    kind: str = "ptap"
    shift: float = 0.0
    tap_gap: bool = False
    li_gap: bool = False
    contacts_stop: bool = False
    contact_gap: float | None = None


@dataclass(frozen=True)
class Placement:
    cell: str
    x: float
    y: float
    ring: Ring | None


def ringed(cell="zc_pair", x=0.0, y=0.0, **ring):
    return Placement(cell, x, y, Ring(**ring))


def bare(cell="zc_pair", x=0.0, y=0.0):
    return Placement(cell, x, y, None)


CASES = {
    "ring": [ringed()],
    "no_ring": [bare()],
    "open_ring": [ringed(tap_gap=True)],
    "ntap_ring": [ringed(kind="ntap")],
    "beside": [ringed(shift=16.0)],
    "li_open": [ringed(li_gap=True)],
    "contacts_stop": [ringed(contacts_stop=True)],
    "gap_inside": [ringed(contact_gap=GAP_INSIDE)],
    "gap_outside": [ringed(contact_gap=GAP_OUTSIDE)],
    "first_ringed": [ringed("zc_pair"), bare("zc_mirror", 20.0)],
    "second_ringed": [bare("zc_pair"), ringed("zc_mirror", 20.0)],
    "twice_one_ringed": [ringed("zc_pair"), bare("zc_pair", 20.0)],
}


def add(cell, layout, layer, box):
    cell.shapes(layout.layer(*layer)).insert(box)


def square(x, y, size=LICON_SIZE):
    half = size / 2
    return kdb.DBox(x - half, y - half, x + half, y + half)


def inner_cell(layout, name):
    cell = layout.create_cell(name)

    # Device diffusion
    diff = kdb.DBox(0.0, 0.0, 10.0, 8.0)
    add(cell, layout, DIFF, diff)
    add(cell, layout, NSDM, diff.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))

    # Body tap strip of the cell's own
    tap = kdb.DBox(0.0, -1.0, 10.0, -1.0 + RING_WIDTH)
    add(cell, layout, TAP, tap)
    add(cell, layout, PSDM, tap.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    add(cell, layout, LI1, tap)
    for x in (1.0, 3.0, 5.0, 7.0, 9.0):
        add(cell, layout, LICON, square(x, tap.center().y))
    return cell


def sides(box, width):
    return [
        kdb.DBox(box.left - width, box.bottom - width, box.right + width, box.bottom),
        kdb.DBox(box.left - width, box.top, box.right + width, box.top + width),
        kdb.DBox(box.left - width, box.bottom, box.left, box.top),
        kdb.DBox(box.right, box.bottom, box.right + width, box.top),
    ]


def split(box, gap):
    middle = box.center().y
    return [
        kdb.DBox(box.left, box.bottom, box.right, middle - gap / 2),
        kdb.DBox(box.left, middle + gap / 2, box.right, box.top),
    ]


def row(start, end, after=None, gap=None, stop=False):
    length = abs(end - start)
    step = math.copysign(LICON_PITCH, end - start)
    count = int(length / LICON_PITCH + 1e-6)
    if after is None:
        return [round(start + number * step, 3) for number in range(count)]

    # Leave a gap after the first contacts, then carry on at pitch
    centres = [round(start + number * step, 3) for number in range(after)]
    if stop:
        return centres
    centre = centres[-1] + math.copysign(LICON_SIZE + gap, step)
    while abs(centre - start) <= length - LICON_PITCH + 1e-6:
        centres.append(round(centre, 3))
        centre += step
    return centres


def licons(hole, ring):
    line = hole.enlarged(RING_WIDTH / 2, RING_WIDTH / 2)
    if ring.contacts_stop or ring.contact_gap is not None:
        bottom = row(line.left, line.right, GAP_AFTER, ring.contact_gap, ring.contacts_stop)
    else:
        bottom = row(line.left, line.right)

    centres = [(x, line.bottom) for x in bottom]
    centres += [(line.right, y) for y in row(line.bottom, line.top)]
    centres += [(x, line.top) for x in row(line.right, line.left)]
    centres += [(line.left, y) for y in row(line.top, line.bottom)]
    return [square(x, y) for x, y in centres]


def draw_ring(top, layout, box, ring):
    hole = box.enlarged(CLEARANCE, CLEARANCE).moved(ring.shift, 0.0)
    taps = sides(hole, RING_WIDTH)
    metal = list(taps)

    # Break the right tap or the left li1
    if ring.tap_gap:
        taps = taps[:3] + split(taps[3], TAP_GAP)
    if ring.li_gap:
        metal = metal[:2] + split(metal[2], TAP_GAP) + metal[3:]

    implant = PSDM if ring.kind == "ptap" else NSDM
    for tap in taps:
        add(top, layout, TAP, tap)
        add(top, layout, implant, tap.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
        if ring.kind == "ntap":
            add(top, layout, NWELL, tap.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE))
    for strip in metal:
        add(top, layout, LI1, strip)

    # Contacts that land on the tap
    for contact in licons(hole, ring):
        if any(contact.inside(tap) for tap in taps):
            add(top, layout, LICON, contact)


def build(name, folder):
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(TOP)

    cells = {}
    for placement in CASES[name]:
        if placement.cell not in cells:
            cells[placement.cell] = inner_cell(layout, placement.cell)
        cell = cells[placement.cell]
        shift = kdb.DTrans(kdb.DVector(placement.x, placement.y))
        top.insert(kdb.DCellInstArray(cell.cell_index(), shift))
        if placement.ring is not None:
            draw_ring(top, layout, cell.dbbox().transformed(shift), placement.ring)

    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def main(arguments):
    if len(arguments) != 1:
        print("usage: ring_layouts.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(f"wrote {build(name, folder)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
