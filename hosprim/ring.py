# Guard ring around an existing cell

from .magic import Cell, Instance
from .rules import rule, snap, snap_up

TAP_WIDTH = 0.41
CLEARANCE = 0.60
METAL_WIDTH = 0.30


def loop(centre, width, corner_gap):
    # Four strips of the given width on a rectangle: the horizontal ones run the full length,
    # and the vertical ones stop corner_gap short of them (a negative gap makes them meet).
    x0, y0, x1, y1 = centre
    return [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width + corner_gap, x0 + width, y1 - width - corner_gap),
        (x1 - width, y0 + width + corner_gap, x1, y1 - width - corner_gap),
    ]


def ring_cell(name, inner, kind):
    cell = Cell(name)
    cell.instances.append(Instance(inner["cell"], "inner"))
    x0, y0, x1, y1 = inner["bbox"]

    # tap annulus outside the inner cell's bounding box
    in_x0, in_y0 = snap(x0 - CLEARANCE), snap(y0 - CLEARANCE)
    in_x1, in_y1 = snap(x1 + CLEARANCE), snap(y1 + CLEARANCE)
    out_x0, out_y0 = in_x0 - TAP_WIDTH, in_y0 - TAP_WIDTH
    out_x1, out_y1 = in_x1 + TAP_WIDTH, in_y1 + TAP_WIDTH
    tap, tapc = ("psd", "psc") if kind == "ptap" else ("nsd", "nsc")
    sides = [
        (out_x0, out_y0, out_x1, in_y0),
        (out_x0, in_y1, out_x1, out_y1),
        (out_x0, in_y0, in_x0, in_y1),
        (in_x1, in_y0, out_x1, in_y1),
    ]
    for side in sides:
        cell.add(tap, *side)

    # contacts, li, mcon and met1 along the centre line, closed at the corners
    contact = rule("licon_size")
    margin = (TAP_WIDTH - contact) / 2
    centre = (out_x0 + margin, out_y0 + margin, out_x1 - margin, out_y1 - margin)
    for cut in loop(centre, contact, rule("licon_space")):
        cell.add(tapc, *cut)
    strips = loop(centre, contact, -contact)
    li_end = rule("li_enclose_licon_end")
    for sx0, sy0, sx1, sy1 in strips:
        cell.add("locali", sx0 - li_end, sy0 - li_end, sx1 + li_end, sy1 + li_end)
    for cut in loop(centre, contact, rule("mcon_space")):
        cell.add("viali", *cut)
    pad = (METAL_WIDTH - contact) / 2
    metal = [cell.add("metal1", sx0 - pad, sy0 - pad, sx1 + pad, sy1 + pad) for sx0, sy0, sx1, sy1 in strips]

    if kind == "ntap":
        enclose = snap_up(max(rule("nwell_enclose_ntap"), (rule("nwell_width") - TAP_WIDTH) / 2))
        if inner["device"]["polarity"] == "p":
            cell.add("nwell", out_x0 - enclose, out_y0 - enclose, out_x1 + enclose, out_y1 + enclose)
        else:
            for sx0, sy0, sx1, sy1 in sides:
                cell.add("nwell", sx0 - enclose, sy0 - enclose, sx1 + enclose, sy1 + enclose)
    return cell, metal[2]


def place_ports(cell, inner, ring_metal, ring_net):
    # repeat the inner cell's port labels in the top cell, on a copy of the metal beneath
    ports = []
    for label in inner["labels"]:
        if label.text == ring_net:
            continue
        cell.add(label.layer, label.x0, label.y0, label.x1, label.y1)
        cell.labels.append(label)
        ports.append(label.text)
    cell.label(ring_net, "metal1", ring_metal)
    ports.append(ring_net)
    cell.ports = ports
    return ports
