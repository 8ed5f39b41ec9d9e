# Common-centroid matched pair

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
    for row in rows:
        diffusion_nets(row)
    return rows


def diffusion_nets(row):
    # A diffusion shared by two different letters must be the common source, so the
    # source/drain parity is chosen to put every A/B boundary on a source. Sources at the
    # row ends are preferred, which keeps the drains inside.
    for parity in (0, 1):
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

    def row_width(self, row):
        return (len(row) + 2 * self.dummies) * self.pitch + self.sd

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
            x0 = (width - self.row_width(row)) / 2
            yield index, row, x0, y0, -1 if flipped else 1

    def gate_net(self, letter):
        return "G" + letter

    def draw_row(self, row, row_nets, x0, y0, sign, gate_order, sd_order):
        w, l, sd, pitch, nd = self.w, self.l, self.sd, self.pitch, self.dummies
        letters = ["dummy"] * nd + list(row) + ["dummy"] * nd
        nets = ["B"] * nd + list(row_nets) + ["B"] * nd
        count = len(letters)
        contact = rule("licon_size")
        y_bottom, y_top = y0, y0 + w
        gate_edge, sd_edge = (y_top, y_bottom) if sign > 0 else (y_bottom, y_top)

        # diffusion strip
        self.box(self.diff, x0, y_bottom, x0 + count * pitch + sd, y_top)

        # bus rails of this row
        gate_rail, sd_rail = {}, {}
        for k, net in enumerate(gate_order):
            gate_rail[net] = gate_edge + sign * (GATE_CONTACT_GAP + contact + BUS_CLEARANCE + k * BUS_PITCH)
        for k, net in enumerate(sd_order):
            sd_rail[net] = sd_edge - sign * (BUS_CLEARANCE + k * BUS_PITCH)
        for net, y in [*gate_rail.items(), *sd_rail.items()]:
            self.buses.setdefault(net, []).append(y)

        pc_near = gate_edge + sign * GATE_CONTACT_GAP
        pc_far = pc_near + sign * contact
        head_far = pc_far + sign * rule("poly_enclose_licon_end")
        endcap = sd_edge - sign * rule("poly_endcap")
        tap_li_left = self.tap_left[0] + (TAP_WIDTH - contact) / 2
        tap_li_right = self.tap_right[0] + (TAP_WIDTH + contact) / 2

        # gates, their heads and contacts
        for i, letter in enumerate(letters):
            gx0 = x0 + sd + i * pitch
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
            target = gate_rail[self.gate_net(letter)]
            self.box("metal1", centre - METAL_WIDTH / 2, pc_near, centre + METAL_WIDTH / 2,
                     target + sign * (VIA_DRAWN / 2 + VIA_METAL_END))
            self.via(centre, target)

        # source, drain and tied diffusions
        end = rule("diff_enclose_licon_end")
        li_end = rule("li_enclose_licon_end")
        for j in range(count + 1):
            cx = x0 + j * pitch + sd / 2
            cy0, cy1 = y_bottom + end, y_top - end
            self.box(self.diffc, cx - contact / 2, cy0, cx + contact / 2, cy1)
            net = nets[j]
            if net == "B":
                left_side = j < nd
                self.box("locali", tap_li_left if left_side else cx - contact / 2, cy0 - li_end,
                         cx + contact / 2 if left_side else tap_li_right, cy1 + li_end)
                continue
            self.box("locali", cx - contact / 2, cy0 - li_end, cx + contact / 2, cy1 + li_end)
            self.box("viali", cx - contact / 2, cy0, cx + contact / 2, cy1)
            ext = rule("m1_enclose_mcon_end")
            near = cy1 + ext if sign > 0 else cy0 - ext
            target = sd_rail[net]
            self.box("metal1", cx - METAL_WIDTH / 2, near, cx + METAL_WIDTH / 2,
                     target - sign * (VIA_DRAWN / 2 + VIA_METAL_END))
            self.via(cx, target)

    def draw_taps(self):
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
            for y in body_buses:
                self.via(cx, y)
        reach = VIA_DRAWN / 2 + VIA_METAL_END
        for y in body_buses:
            body_bus = self.box("metal2", centres[0] - reach, y - METAL_WIDTH / 2,
                                centres[1] + reach, y + METAL_WIDTH / 2)
        tap_label = body_bus

        if not self.nmos:
            enclose = rule("nwell_enclose_ntap")
            self.box("nwell", self.tap_left[0] - enclose, tap_y0 - enclose,
                     self.tap_right[1] + enclose, tap_y1 + enclose)
        self.tap_span = (tap_y0, tap_y1)
        return centres, tap_label

    def trunk_offset(self, k):
        return (METAL_WIDTH / 2 + rule("m1_space") + 0.06 + METAL_WIDTH / 2) + k * BUS_PITCH

    def draw_trunks(self, places):
        # met1 trunks at the given (net, x), each with a via on every rail of its net
        x_min = min(x for _, x in places) - VIA_DRAWN / 2 - VIA_METAL_END
        x_max = max(x for _, x in places) + VIA_DRAWN / 2 + VIA_METAL_END

        trunks = []
        for net, x in places:
            ys = self.buses[net]
            reach = VIA_DRAWN / 2 + VIA_METAL_END
            trunks.append(self.box("metal1", x - METAL_WIDTH / 2, min(ys) - reach, x + METAL_WIDTH / 2, max(ys) + reach))
            for y in ys:
                self.via(x, y)

        # rails in met2 across all trunks

        for net, ys in self.buses.items():
            for y in ys:
                self.box("metal2", x_min, y - METAL_WIDTH / 2, x_max, y + METAL_WIDTH / 2)
        return trunks


class PairGeometry(FingerRows):
    def build(self):
        for index, row, x0, y0, sign in self.place_rows():
            # even rows take A first and odd rows B first, so the two devices get equal wire
            first, second = ("A", "B") if index % 2 == 0 else ("B", "A")
            self.draw_row(row, diffusion_nets(row), x0, y0, sign,
                          ["G" + first, "G" + second], ["S", "D" + first, "D" + second])

        self.draw_taps_and_trunks()
        return self.cell

    def draw_taps_and_trunks(self):
        centres, tap_label = self.draw_taps()

        # trunks: A nets on the left, B nets on the right, at mirrored distances
        trunk_x = {}
        for k, (left, right) in enumerate((("S", None), ("DA", "DB"), ("GA", "GB"))):
            offset = self.trunk_offset(k)
            trunk_x[left] = centres[0] - offset
            trunk_x["S_right" if right is None else right] = centres[1] + offset
        places = [("S" if name.startswith("S") else name, x) for name, x in trunk_x.items()]
        trunks = dict(zip(trunk_x, self.draw_trunks(places)))

        # port labels on metal, in the order of the schematic's ports
        for port in PORTS:
            if port == "B":
                self.cell.label("B", "metal2", tap_label)
            else:
                self.cell.label(port, "metal1", trunks[port])
        self.cell.ports = list(PORTS)
