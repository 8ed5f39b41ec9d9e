# Common-centroid matched pair

from itertools import combinations

from .magic import Cell
from .rules import rule, snap, snap_up

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]

# Routing sizes, above the minimum so that every via and mcon is enclosed on all sides
METAL_WIDTH = 0.30
VIA_DRAWN = 0.26
VIA_METAL_END = 0.03
BUS_PITCH = 0.50
GATE_CONTACT_GAP = 0.25
BUS_CLEARANCE = 0.55
ROW_GAP = 0.40
TAP_WIDTH = 0.41

# Farthest a diffusion may lie from a tap of the other kind, as the kit's DRC deck checks it
# (LU.2, LU.3)
LATCHUP_REACH = 15.0

# Diffusion beyond the last gate of a strip at a break: the contact with its enclosure, or the
# extension beyond the gate, whichever is larger
BREAK_END = max(rule("diff_extend_gate"), rule("licon_to_gate") + rule("licon_size") + rule("diff_enclose_licon"))


class PatternError(ValueError):
    pass


def parse_pattern(pattern, nf):
    rows = [row.strip() for row in pattern.split("/")]
    if any(not row for row in rows):
        raise PatternError(f"pattern {pattern!r} has an empty row")
    for row in rows:
        bad = sorted(set(row) - {"A", "B"})
        if bad:
            raise PatternError(f"pattern {pattern!r} has the letter {bad[0]!r}; only A and B are allowed")
    count_a = sum(row.count("A") for row in rows)
    count_b = sum(row.count("B") for row in rows)
    if count_a != nf or count_b != nf:
        raise PatternError(f"pattern {pattern!r} has {count_a} A and {count_b} B fingers; "
                           f"--nf {nf} needs {nf} of each")
    return rows


def diffusion_nets(row, source_last=False):
    # A diffusion shared by two different letters must be the common source, so the
    # source/drain parity is chosen to put every A/B boundary on a source. Sources at the
    # row ends are preferred, which keeps the drains inside; a strip right of the row's centre
    # prefers its source at its right end, so that a symmetric row keeps its mirror image.
    first = len(row) % 2 if source_last else 0
    for parity in (first, 1 - first):
        nets = []
        for index in range(len(row) + 1):
            if (index + parity) % 2 == 0:
                nets.append("S")
                continue
            letters = {row[k] for k in (index - 1, index) if 0 <= k < len(row)}
            if len(letters) > 1:
                break
            nets.append("D" + letters.pop())
        else:
            return nets
    raise PatternError(f"row {row!r} cannot share diffusion, because an A/B boundary falls on a drain; "
                       "group the fingers in pairs, as in ABBA")


def boundaries(row):
    return [index for index in range(1, len(row)) if row[index - 1] != row[index]]


def shares_diffusion(row, cuts):
    # every strip between two cuts needs its A/B boundaries on one source/drain parity
    edges = [0, *sorted(cuts), len(row)]
    for start, end in zip(edges, edges[1:]):
        if len({index % 2 for index in boundaries(row) if start < index < end}) > 1:
            return False
    return True


def break_points(row):
    """The fewest A/B boundaries at which the row's diffusion must break.

    Of the fewest, a set that is its own mirror image is taken where the row has one, so that a
    symmetric row stays symmetric."""
    found = boundaries(row)

    # fewest breaks: cut wherever a boundary disagrees with the parity of its strip
    cuts, parity = [], None
    for index in found:
        if parity is None:
            parity = index % 2
        elif index % 2 != parity:
            cuts.append(index)
            parity = None
    if not cuts:
        return []

    # a mirror-symmetric set of the same size, searched over the left half
    length = len(row)
    if set(found) == {length - index for index in found}:
        left = [index for index in found if 2 * index <= length]
        for size in sorted({len(cuts) // 2, (len(cuts) + 1) // 2}):
            for chosen in combinations(left, size):
                mirrored = sorted(set(chosen) | {length - index for index in chosen})
                if len(mirrored) == len(cuts) and shares_diffusion(row, mirrored):
                    return mirrored
    return cuts


def row_nets(row):
    """Diffusion nets of a row from left to right, with a (left, right) pair at each break."""
    cuts = break_points(row)
    edges = [0, *cuts, len(row)]
    nets = []
    for start, end in zip(edges, edges[1:]):
        strip = diffusion_nets(row[start:end], source_last=start + end > len(row))
        if nets:
            nets[-1] = (nets[-1], strip[0])
            strip = strip[1:]
        nets.extend(strip)
    return nets


def pattern_balance(rows):
    """What the pattern itself gives each device, apart from routing: drain diffusions and the
    fingers beside a row end. A difference here cannot be routed away."""
    counts = {"A": {"drains": 0, "ends": 0}, "B": {"drains": 0, "ends": 0}}
    for row in rows:
        for net in flat_nets(row_nets(row)):
            if net.startswith("D"):
                counts[net[1]]["drains"] += 1
        counts[row[0]]["ends"] += 1
        counts[row[-1]]["ends"] += 1
    return counts


def turned_nets(row):
    """Diffusion nets of a row after a half turn with A and B exchanged."""
    swap = {"DA": "DB", "DB": "DA"}
    turned = []
    for entry in reversed(row_nets(row)):
        if isinstance(entry, tuple):
            turned.append(tuple(swap.get(net, net) for net in reversed(entry)))
        else:
            turned.append(swap.get(entry, entry))
    return turned


def point_symmetric(rows):
    """True when a half turn with A and B exchanged maps the drawn rows onto themselves."""
    if len(rows) % 2:
        return False
    swap = str.maketrans("AB", "BA")
    for row, partner in zip(rows, reversed(rows)):
        if row[::-1].translate(swap) != partner or turned_nets(row) != row_nets(partner):
            return False
    return True


def flat_nets(nets):
    return [net for entry in nets for net in (entry if isinstance(entry, tuple) else (entry,))]


class FingerRows:
    def __init__(self, device, w, l, rows, dummies, name, gate_rails=2, sd_rails=3):
        self.device = device
        self.w = w
        self.l = l
        self.rows = rows
        self.dummies = dummies
        self.cell = Cell(name)
        nmos = device.polarity == "n"
        self.nmos = nmos
        self.diff, self.diffc = ("ndiff", "ndiffc") if nmos else ("pdiff", "pdiffc")
        self.tap, self.tapc = ("psd", "psc") if nmos else ("nsd", "nsc")

        contact = rule("licon_size")
        self.head = max(l, contact + 2 * rule("poly_enclose_licon"))
        self.gate_contact = snap(self.head - 2 * rule("poly_enclose_licon"))
        gate_li = self.gate_contact + 2 * rule("li_enclose_licon_end")
        self.sd = snap_up(max(contact + 2 * rule("licon_to_gate"),
                              METAL_WIDTH + rule("m1_space") - l,
                              self.head + rule("poly_space") - l,
                              gate_li + rule("li_space") - l))
        self.pitch = snap(l + self.sd)
        contact_rows = contact + GATE_CONTACT_GAP + BUS_CLEARANCE
        self.gate_extent = snap(contact_rows + (gate_rails - 1) * BUS_PITCH + METAL_WIDTH / 2)
        self.sd_extent = snap(BUS_CLEARANCE + (sd_rails - 1) * BUS_PITCH + METAL_WIDTH / 2)
        self.row_height = snap(self.gate_extent + self.w + self.sd_extent)
        self.buses = {}

    def box(self, layer, x0, y0, x1, y1):
        return self.cell.add(layer, x0, y0, x1, y1)

    def via(self, x, y):
        half = VIA_DRAWN / 2
        self.box("via1", x - half, y - half, x + half, y + half)

    def row_cuts(self, row):
        """Gate indices of a drawn row, dummies counted, that a diffusion break comes before."""
        return []

    def row_places(self, row, x0):
        """Left edges of the gates, the contacts (x, diffusion index) and the diffusion strips of a row."""
        l, sd = self.l, self.sd
        contact = rule("licon_size")
        near = rule("licon_to_gate") + contact / 2
        cuts = set(self.row_cuts(row))
        count = len(row) + 2 * self.dummies
        gates, contacts, strips = [], [(x0 + sd / 2, 0)], []
        start, left = x0, x0 + sd
        for index in range(count):
            if index in cuts:
                edge = gates[-1] + l
                contacts.append((edge + near, index))
                strips.append((start, edge + BREAK_END))
                start = edge + BREAK_END + rule("diff_space")
                left = start + BREAK_END
                contacts.append((left - near, index))
            elif index:
                contacts.append((gates[-1] + l + sd / 2, index))
                left = gates[-1] + l + sd
            gates.append(left)
        contacts.append((gates[-1] + l + sd / 2, count))
        strips.append((start, gates[-1] + l + sd))
        return gates, contacts, strips

    def row_width(self, row):
        return self.row_places(row, 0.0)[2][-1][1]

    def place_rows(self):
        width = max(self.row_width(row) for row in self.rows)

        # tap columns on both sides of the rows
        gap = rule("diff_space")
        self.tap_left = (-gap - TAP_WIDTH, -gap)
        self.tap_right = (width + gap, width + gap + TAP_WIDTH)

        # odd rows are flipped, so that the gate sides of two rows face each other
        for index, row in enumerate(self.rows):
            base = index * (self.row_height + ROW_GAP)
            flipped = index % 2 == 1
            y0 = base + (self.gate_extent if flipped else self.sd_extent)
            x0 = snap((width - self.row_width(row)) / 2)
            yield index, row, x0, y0, -1 if flipped else 1

    def gate_net(self, letter):
        return "G" + letter

    def draw_row(self, row, row_nets, x0, y0, sign, gate_order, sd_order, far_stubs=False, shield=False):
        """Draw one row. With far_stubs every gate and drain stub runs on to the outermost rail of its
        side, so that a stub's length does not depend on which rail it ends on. With shield a body
        rail runs between the gate contacts and the inner gate rail."""
        w, l, nd = self.w, self.l, self.dummies
        letters = ["dummy"] * nd + list(row) + ["dummy"] * nd
        nets = ["B"] * nd + list(row_nets) + ["B"] * nd
        contact = rule("licon_size")
        y_bottom, y_top = y0, y0 + w
        gate_edge, sd_edge = (y_top, y_bottom) if sign > 0 else (y_bottom, y_top)
        gates, contacts, strips = self.row_places(row, x0)

        # diffusion strips, one more after each break
        for start, end in strips:
            self.box(self.diff, start, y_bottom, end, y_top)

        # bus rails of this row
        gate_rail, sd_rail = {}, {}
        for k, net in enumerate(gate_order):
            gate_rail[net] = gate_edge + sign * (GATE_CONTACT_GAP + contact + BUS_CLEARANCE + k * BUS_PITCH)
        for k, net in enumerate(sd_order):
            sd_rail[net] = sd_edge - sign * (BUS_CLEARANCE + k * BUS_PITCH)
        for net, y in [*gate_rail.items(), *sd_rail.items()]:
            self.buses.setdefault(net, []).append(y)
        if shield:
            self.buses.setdefault("B", []).append(gate_rail[gate_order[0]] - sign * BUS_PITCH)

        pc_near = gate_edge + sign * GATE_CONTACT_GAP
        pc_far = pc_near + sign * contact
        head_far = pc_far + sign * rule("poly_enclose_licon_end")
        endcap = sd_edge - sign * rule("poly_endcap")
        tap_li_left = self.tap_left[0] + (TAP_WIDTH - contact) / 2
        tap_li_right = self.tap_right[0] + (TAP_WIDTH + contact) / 2

        # gates, their heads and contacts
        for i, letter in enumerate(letters):
            gx0 = gates[i]
            centre = gx0 + l / 2
            half = self.gate_contact / 2
            self.box("poly", gx0, endcap, gx0 + l, head_far)
            if self.head > l:
                head_near = gate_edge + sign * rule("poly_to_diff")
                self.box("poly", centre - self.head / 2, head_near, centre + self.head / 2, head_far)
            self.box("pc", centre - half, pc_near, centre + half, pc_far)
            li_x0 = centre - half - rule("li_enclose_licon_end")
            li_x1 = centre + half + rule("li_enclose_licon_end")
            if letter == "dummy":
                # tie the dummy gate to the nearest tap column in li
                if i < nd:
                    self.box("locali", tap_li_left, pc_near, li_x1, pc_far)
                else:
                    self.box("locali", li_x0, pc_near, tap_li_right, pc_far)
                continue
            self.box("locali", li_x0, pc_near, li_x1, pc_far)
            self.box("viali", centre - half, pc_near, centre + half, pc_far)
            ext = rule("m1_enclose_mcon_end")
            self.box("metal1", centre - half - rule("m1_enclose_mcon"), pc_near - sign * ext,
                     centre + half + rule("m1_enclose_mcon"), pc_far + sign * ext)
            own = gate_rail[self.gate_net(letter)]
            target = gate_rail[gate_order[-1]] if far_stubs else own
            self.box("metal1", centre - METAL_WIDTH / 2, pc_near, centre + METAL_WIDTH / 2,
                     target + sign * (VIA_DRAWN / 2 + VIA_METAL_END))
            self.via(centre, own)

        # source, drain and tied diffusions
        end = rule("diff_enclose_licon_end")
        li_end = rule("li_enclose_licon_end")
        sides = {}
        for cx, j in contacts:
            cy0, cy1 = y_bottom + end, y_top - end
            self.box(self.diffc, cx - contact / 2, cy0, cx + contact / 2, cy1)
            net = nets[j]
            if isinstance(net, tuple):
                net = net[sides.setdefault(j, 0)]
                sides[j] += 1
            if net == "B":
                left_side = j < nd
                self.box("locali", tap_li_left if left_side else cx - contact / 2, cy0 - li_end,
                         cx + contact / 2 if left_side else tap_li_right, cy1 + li_end)
                continue
            self.box("locali", cx - contact / 2, cy0 - li_end, cx + contact / 2, cy1 + li_end)
            self.box("viali", cx - contact / 2, cy0, cx + contact / 2, cy1)
            ext = rule("m1_enclose_mcon_end")
            near = cy1 + ext if sign > 0 else cy0 - ext
            own = sd_rail[net]
            target = sd_rail[sd_order[-1]] if far_stubs and net != "S" else own
            self.box("metal1", cx - METAL_WIDTH / 2, near, cx + METAL_WIDTH / 2,
                     target - sign * (VIA_DRAWN / 2 + VIA_METAL_END))
            self.via(cx, own)

    def draw_taps(self, span=None):
        """Tap columns and body buses, with span as the buses' x extent where it is given. Body rails
        among the rows (shields, idle gate rails) get a via on each tap column."""
        contact = rule("licon_size")
        all_rails = [y for ys in self.buses.values() for y in ys]
        # body buses above and below the array, so that both outer rails see the same neighbour
        body_buses = [min(all_rails) - BUS_PITCH, max(all_rails) + BUS_PITCH]
        tap_y0 = snap(body_buses[0] - 0.3)
        tap_y1 = snap(body_buses[1] + 0.3)
        tap_end = rule("tap_enclose_licon_end")

        # tap columns, contacted along their length, joined by a met2 bus at the top
        centres = []
        for x0, x1 in (self.tap_left, self.tap_right):
            cx = (x0 + x1) / 2
            centres.append(cx)
            self.box(self.tap, x0, tap_y0, x1, tap_y1)
            self.box(self.tapc, cx - contact / 2, tap_y0 + tap_end, cx + contact / 2, tap_y1 - tap_end)
            self.box("locali", cx - contact / 2, tap_y0 + tap_end - 0.08, cx + contact / 2, tap_y1 - tap_end + 0.08)
            self.box("viali", cx - contact / 2, tap_y0 + tap_end, cx + contact / 2, tap_y1 - tap_end)
            self.box("metal1", cx - METAL_WIDTH / 2, tap_y0 + tap_end - 0.06, cx + METAL_WIDTH / 2, tap_y1 - tap_end + 0.06)
            for y in body_buses + self.buses.get("B", []):
                self.via(cx, y)
        reach = VIA_DRAWN / 2 + VIA_METAL_END
        bus_x0, bus_x1 = span or (centres[0] - reach, centres[1] + reach)
        for y in body_buses:
            body_bus = self.box("metal2", bus_x0, y - METAL_WIDTH / 2, bus_x1, y + METAL_WIDTH / 2)
        tap_label = body_bus

        if not self.nmos:
            enclose = rule("nwell_enclose_ntap")
            self.box("nwell", self.tap_left[0] - enclose, tap_y0 - enclose,
                     self.tap_right[1] + enclose, tap_y1 + enclose)
        self.tap_span = (tap_y0, tap_y1)
        return centres, tap_label

    def draw_tap_strips(self, centres):
        # Join the tap columns with contacted strips along the bottom and top of the array,
        # because a long row of long gates puts its middle beyond the 15 um latch-up reach
        # (LU.2, LU.3) of the columns alone.
        contact = rule("licon_size")
        li_end = rule("li_enclose_licon_end")
        for y0 in (self.tap_span[0], self.tap_span[1] - TAP_WIDTH):
            cy = y0 + TAP_WIDTH / 2
            self.box(self.tap, self.tap_left[0], y0, self.tap_right[1], y0 + TAP_WIDTH)
            self.box(self.tapc, centres[0] - contact / 2, cy - contact / 2, centres[1] + contact / 2, cy + contact / 2)
            self.box("locali", centres[0] - contact / 2 - li_end, cy - contact / 2,
                     centres[1] + contact / 2 + li_end, cy + contact / 2)

    def trunk_offset(self, k):
        return (METAL_WIDTH / 2 + rule("m1_space") + 0.06 + METAL_WIDTH / 2) + k * BUS_PITCH

    def draw_trunks(self, places, spans=None):
        """met1 trunks at the given (net, x), each with a via on every rail of its net. A trunk runs
        from its own lowest to its highest rail, or over spans[net] (y0, y1) where that is given."""
        x_min = min(x for _, x in places) - VIA_DRAWN / 2 - VIA_METAL_END
        x_max = max(x for _, x in places) + VIA_DRAWN / 2 + VIA_METAL_END

        trunks = []
        for net, x in places:
            ys = self.buses[net]
            reach = VIA_DRAWN / 2 + VIA_METAL_END
            y0, y1 = (spans or {}).get(net, (min(ys), max(ys)))
            trunks.append(self.box("metal1", x - METAL_WIDTH / 2, y0 - reach, x + METAL_WIDTH / 2, y1 + reach))
            for y in ys:
                self.via(x, y)

        # rails in met2 across all trunks

        for net, ys in self.buses.items():
            for y in ys:
                self.box("metal2", x_min, y - METAL_WIDTH / 2, x_max, y + METAL_WIDTH / 2)
        return trunks


class PairGeometry(FingerRows):
    def row_cuts(self, row):
        return [self.dummies + index for index in break_points(row)]

    def build(self):
        # A pattern that a half turn with A and B exchanged maps onto itself is drawn with that
        # symmetry. Any other pattern is balanced instead: every stub reaches the outermost rail
        # of its side, the body buses run the full length of the rails, and with an odd row
        # count the unpaired last row gets a body shield under its gate rails, so that each gate
        # rail has one body neighbour as the upper bus gives the outer one.
        self.balanced = not point_symmetric(self.rows)
        for index, row, x0, y0, sign in self.place_rows():
            # even rows take A first and odd rows B first, so the two devices get equal wire
            first, second = ("A", "B") if index % 2 == 0 else ("B", "A")
            unpaired = self.balanced and index == len(self.rows) - 1 and index % 2 == 0
            self.draw_row(row, row_nets(row), x0, y0, sign, ["G" + first, "G" + second],
                          ["S", "D" + first, "D" + second], far_stubs=self.balanced, shield=unpaired)

        self.draw_taps_and_trunks()
        return self.cell

    def draw_taps_and_trunks(self):
        # trunks: A nets on the left, B nets on the right, at mirrored distances
        centres = [(x0 + x1) / 2 for x0, x1 in (self.tap_left, self.tap_right)]
        trunk_x = {}
        for k, (left, right) in enumerate((("S", None), ("DA", "DB"), ("GA", "GB"))):
            offset = self.trunk_offset(k)
            trunk_x[left] = centres[0] - offset
            trunk_x["S_right" if right is None else right] = centres[1] + offset

        # balanced: the buses as long as the rails, and the two trunks of a pair of nets over the
        # same height, so that each trunk lies beside its neighbours for the same length on both sides
        bus_span = trunk_spans = None
        if self.balanced:
            reach = VIA_DRAWN / 2 + VIA_METAL_END
            bus_span = (min(trunk_x.values()) - reach, max(trunk_x.values()) + reach)
            trunk_spans = {}
            for pair in (("S",), ("DA", "DB"), ("GA", "GB")):
                rails = [y for net in pair for y in self.buses[net]]
                trunk_spans.update((net, (min(rails), max(rails))) for net in pair)
        centres, tap_label = self.draw_taps(bus_span)

        # tap strips along the array where the middle of a row lies beyond the columns' reach, less
        # a micrometre for where the check measures from
        if (self.tap_right[0] - self.tap_left[1]) / 2 > LATCHUP_REACH - 1.0:
            self.draw_tap_strips(centres)
        places = [("S" if name.startswith("S") else name, x) for name, x in trunk_x.items()]
        trunks = dict(zip(trunk_x, self.draw_trunks(places, trunk_spans)))


        # port labels on metal, in the order of the schematic's ports
        for port in PORTS:
            if port == "B":
                self.cell.label("B", "metal2", tap_label)
            else:
                self.cell.label(port, "metal1", trunks[port])
        self.cell.ports = list(PORTS)

    def centroids(self):
        """Centroid of each device's gates from the centre of the array, (x, y) in um."""
        places = {"A": [], "B": []}
        for index, row, x0, y0, sign in self.place_rows():
            gates = self.row_places(row, x0)[0][self.dummies:self.dummies + len(row)]
            for letter, x in zip(row, gates):
                places[letter].append((x + self.l / 2, y0 + self.w / 2))
        every = places["A"] + places["B"]
        middle = [sum(p[axis] for p in every) / len(every) for axis in (0, 1)]
        return {letter: tuple(sum(p[axis] for p in points) / len(points) - middle[axis] for axis in (0, 1))
                for letter, points in places.items()}
