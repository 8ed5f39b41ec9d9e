# Common-centroid current mirror

import re
from dataclasses import dataclass
from itertools import combinations, permutations
from math import ceil

from .pair import ROW_GAP, FingerRows

# Interior dummy gate, held off through a B rail on the gate side
IDLE = "idle"

# Net orders tried for the placement; beyond this many nets only the given order is used
MAX_ORDERED_NETS = 4


class MirrorError(ValueError):
    pass


def parse_ratio(text):
    parts = [part.strip() for part in text.split(":")]
    if len(parts) < 2:
        raise MirrorError(f"ratio {text!r} needs at least two numbers, the diode and one output, as in 1:4")
    counts = []
    for part in parts:
        try:
            value = float(part)
        except ValueError:
            raise MirrorError(f"ratio {text!r} is malformed; give unit counts separated by ':', as in 1:4 or 1:4:2") from None
        if value < 0:
            raise MirrorError(f"ratio {text!r} has the negative count {part}")
        if not re.fullmatch(r"\d+", part):
            raise MirrorError(f"ratio {text!r} has {part}, which is not a whole number of units")
        if value == 0:
            raise MirrorError(f"ratio {text!r} has a zero; every net needs at least one unit")
        counts.append(int(part))
    return counts


def net_name(index):
    return f"D{index}"


def letter(index):
    return chr(ord("A") + index)


@dataclass
class Arrangement:
    counts: list
    grid: list      # rows of net indices, None for a spare place
    drawn: list     # rows of gate letters between the row-end dummies (D0, D1, ..., or IDLE)
    nets: list      # diffusion nets of each drawn row

    def has_idle_gates(self):
        return any(IDLE in row for row in self.drawn)

    def centroids(self):
        # offset of each net's centroid from the array centre, in gate pitches and rows
        rows = len(self.drawn)
        sums = {net_name(index): [0.0, 0.0, 0] for index in range(len(self.counts))}
        for r, row in enumerate(self.drawn):
            for position, gate in enumerate(row):
                if gate == IDLE:
                    continue
                total = sums[gate]
                total[0] += position - (len(row) - 1) / 2
                total[1] += r - (rows - 1) / 2
                total[2] += 1
        return {net: (x / count, y / count) for net, (x, y, count) in sums.items()}


def check_rows(units, rows):
    if rows < 1:
        raise MirrorError(f"--rows must be 1 or more, not {rows}")
    if rows > units:
        raise MirrorError(f"--rows {rows} is more than the {units} units")
    columns = ceil(units / rows)
    spare = rows * columns - units
    if spare > 1:
        raise MirrorError(f"--rows {rows} cannot hold {units} units: rows of {columns} leave {spare} places "
                          "empty, and the rows must be equal with at most one spare place")
    return columns, spare


def place(counts, rows, columns, spare, order):
    # Fill point-symmetric pairs of places, nearest the centre first. Odd units take the
    # centre place or share a pair with another odd unit (or the spare place).
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    grid = [[None] * columns for _ in range(rows)]
    pairs = []
    middle = None
    for r in range(rows):
        for c in range(columns):
            partner = (rows - 1 - r, columns - 1 - c)
            if partner == (r, c):
                middle = (r, c)
            elif (r, c) < partner:
                pairs.append(((r, c), partner))
    pairs.sort(key=lambda pair: ((pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2, pair))

    # odd units, the fewest-unit net first; the spare place counts as an odd unit of no net
    odd = sorted((index for index, count in enumerate(counts) if count % 2), key=lambda index: (counts[index], index))
    odd += [None] * spare
    if middle is not None:
        r, c = middle
        grid[r][c] = odd.pop(0)
    for first, second in zip(odd[::2], odd[1::2]):
        (r0, c0), (r1, c1) = pairs.pop(0)
        grid[r0][c0], grid[r1][c1] = first, second

    for index in order:
        for _ in range(counts[index] // 2):
            for r, c in pairs.pop(0):
                grid[r][c] = index
    return grid


def runs_of_units(gates):
    runs = []
    for position, gate in enumerate(gates):
        if gate == IDLE:
            continue
        if runs and runs[-1][1] == position - 1:
            runs[-1][1] = position
        else:
            runs.append([position, position])
    return runs


def run_options(gates, start, end):
    # Both orientations of a run of units that share diffusion: sources and drains alternate,
    # and a drain shared by two units of different nets is refused.
    options = []
    for parity in (0, 1):
        nets = []
        for j in range(start, end + 2):
            if (j - start + parity) % 2 == 0:
                nets.append("S")
                continue
            near = {gates[k] for k in (j - 1, j) if start <= k <= end}
            if len(near) > 1:
                break
            nets.append(near.pop())
        else:
            options.append(nets)
    return options


def strip_nets(gates):
    # Orient each run of units between idle gates, preferring sources beside every dummy.
    # Two different drains may not face each other across one idle gate, which would put
    # a device between two outputs.
    runs = runs_of_units(gates)
    options = [run_options(gates, start, end) for start, end in runs]
    if not all(options):
        return None

    # best orientation so far, for each orientation of the latest run
    best = {None: (0, [])}
    for number, choices in enumerate(options):
        facing = number > 0 and runs[number][0] - runs[number - 1][1] == 2
        step = {}
        for index, nets in enumerate(choices):
            score = (nets[0] == "S") + (nets[-1] == "S")
            for total, picked in best.values():
                before = picked[-1][-1] if picked else "S"
                if facing and "S" not in (before, nets[0]) and before != nets[0]:
                    continue
                if index not in step or total + score > step[index][0]:
                    step[index] = (total + score, picked + [nets])
        if not step:
            return None
        best = step
    score, picked = max(best.values(), key=lambda value: value[0])

    nets = ["S"] * (len(gates) + 1)
    for (start, end), run in zip(runs, picked):
        nets[start:end + 2] = run
    return score, nets


def spaced(row, gaps):
    gates = []
    for position, index in enumerate(row):
        gates.append(IDLE if index is None else net_name(index))
        if position in gaps:
            gates.append(IDLE)
    return gates


def gap_sets(columns):
    # mirror-symmetric sets of gaps between places, the fewest gaps first
    pairs = [{gap, columns - 2 - gap} for gap in range(columns - 1) if gap < columns - 2 - gap]
    middle = [{(columns - 2) // 2}] if columns % 2 == 0 and columns >= 2 else []
    for total in range(columns):
        if total % 2 and not middle:
            continue
        for chosen in combinations(pairs, total // 2):
            yield total, set().union(*chosen, *(middle if total % 2 else []))


def space_rows(rows, budget):
    # Insert the fewest idle gates that let every row share its diffusion. The gaps are the
    # same for every row of the group, so that the places keep their point symmetry. None
    # when more than budget idle gates would be needed.
    found = []
    for total, gaps in gap_sets(len(rows[0])):
        if (found and total > found[0][0]) or total * len(rows) > budget:
            break
        drawn = [spaced(row, gaps) for row in rows]
        strips = [strip_nets(gates) for gates in drawn]
        if all(strips):
            found.append((total, sum(strip[0] for strip in strips), drawn, [strip[1] for strip in strips]))
    if not found:
        return None
    total, score, drawn, nets = max(found, key=lambda entry: entry[1])
    return total * len(rows), score, drawn, nets


def arrange(counts, rows=1):
    units = sum(counts)
    columns, spare = check_rows(units, rows)
    paired = [index for index, count in enumerate(counts) if count >= 2]
    orders = list(permutations(paired)) if len(paired) <= MAX_ORDERED_NETS else [tuple(paired)]

    # every order of the nets, keeping the one with the fewest idle gates
    best = None
    for rank, order in enumerate(orders):
        grid = place(counts, rows, columns, spare, order)
        drawn = [None] * rows
        nets = [None] * rows
        idle = score = 0
        for r in range((rows + 1) // 2):
            group = sorted({r, rows - 1 - r})
            budget = best[0][0] - idle if best else float("inf")
            spacing = space_rows([grid[index] for index in group], budget)
            if spacing is None:
                break
            group_idle, group_score, group_drawn, group_nets = spacing
            idle += group_idle
            score += group_score
            for index, row, row_nets in zip(group, group_drawn, group_nets):
                drawn[index], nets[index] = row, row_nets
        else:
            key = (idle, -score, rank)
            if best is None or key < best[0]:
                best = (key, Arrangement(list(counts), grid, drawn, nets))
    return best[1]


class MirrorGeometry(FingerRows):
    def __init__(self, device, w, l, arrangement, dummies, name):
        self.arrangement = arrangement
        self.gate_order = ["D0"] + (["B"] if arrangement.has_idle_gates() else [])
        self.sd_order = ["S"] + [net_name(index) for index in range(len(arrangement.counts))]
        super().__init__(device, w, l, arrangement.drawn, dummies, name,
                         gate_rails=len(self.gate_order), sd_rails=len(self.sd_order))

    @property
    def ports(self):
        return [net_name(index) for index in range(len(self.arrangement.counts))] + ["S", "B"]

    @property
    def row_pitch(self):
        return self.row_height + ROW_GAP

    def gate_net(self, letter):
        return "B" if letter == IDLE else "D0"

    def build(self):
        for index, row, x0, y0, sign in self.place_rows():
            self.draw_row(row, self.arrangement.nets[index], x0, y0, sign, self.gate_order, self.sd_order)
        centres, tap_label = self.draw_taps()
        self.draw_tap_strips(centres)

        # trunks: S on both sides, then the diode and even outputs left and odd outputs right
        places = [("S", centres[0] - self.trunk_offset(0)), ("S", centres[1] + self.trunk_offset(0))]
        drains = self.sd_order[1:]
        for index, net in enumerate(drains):
            level = 1 + index // 2
            x = centres[0] - self.trunk_offset(level) if index % 2 == 0 else centres[1] + self.trunk_offset(level)
            places.append((net, x))
        trunks = {}
        for (net, _), trunk in zip(places, self.draw_trunks(places)):
            trunks.setdefault(net, trunk)

        # port labels on metal, in the order of the schematic's ports
        for port in self.ports:
            if port == "B":
                self.cell.label("B", "metal2", tap_label)
            else:
                self.cell.label(port, "metal1", trunks[port])
        self.cell.ports = self.ports
        return self.cell
