# Pair pattern, netlist and geometry

import pytest

from hosprim.kit import find_device
from hosprim.netlist import pair_fingers, render
from hosprim.pair import (BREAK_END, PairGeometry, PatternError, break_points, diffusion_nets, parse_pattern,
                          pattern_balance, point_symmetric, row_nets)
from hosprim.rules import RULES


def test_abba_rows_share_sources_between_letters():
    assert diffusion_nets("ABBA") == ["DA", "S", "DB", "S", "DA"]
    assert diffusion_nets("BAAB") == ["DB", "S", "DA", "S", "DB"]


def test_grouped_row_puts_sources_at_the_ends():
    assert diffusion_nets("AABB") == ["S", "DA", "S", "DB", "S"]


def test_alternating_row_cannot_share_diffusion():
    with pytest.raises(PatternError, match="A/B boundary"):
        diffusion_nets("ABAB")


@pytest.mark.parametrize("row,cuts", [("ABBA", []), ("AABB", []), ("ABAB", [2]), ("ABBABAAB", [4]),
                                      ("ABABAB", [2, 4]), ("BAABABBA", [4])])
def test_breaks_fall_where_a_boundary_would_meet_a_drain(row, cuts):
    assert break_points(row) == cuts


def test_symmetric_row_gets_a_symmetric_set_of_breaks():
    # cutting where the parity first changes gives 2 and 5; the mirror-image set 1 and 5 is as small
    assert break_points("ABAABA") == [1, 5]
    nets = row_nets("ABAABA")
    assert nets == ["S", ("DA", "DB"), "S", "DA", "S", ("DB", "DA"), "S"]


def test_every_strip_between_breaks_shares_its_boundaries_on_sources():
    for row in ("ABAB", "ABBABAAB", "ABABAB", "ABAABA", "AABABB"):
        nets = row_nets(row)
        for index in range(1, len(row)):
            if row[index - 1] != row[index] and not isinstance(nets[index], tuple):
                assert nets[index] == "S", (row, index)


def test_row_with_a_break_keeps_each_finger_on_its_own_nets():
    fingers = pair_fingers(["ABBABAAB"], 0)
    assert [(f["drain"], f["gate"], f["source"]) for f in fingers] == [
        ("DA", "GA", "S"), ("DB", "GB", "S"), ("DB", "GB", "S"), ("DA", "GA", "S"),
        ("DB", "GB", "S"), ("DA", "GA", "S"), ("DA", "GA", "S"), ("DB", "GB", "S")]


def test_break_opens_the_diffusion_by_the_kit_spacing():
    geometry = PairGeometry(find_device("nfet_01v8"), 1.0, 0.5, ["ABBABAAB"], 1, "p")
    geometry.build()
    gates, _, strips = geometry.row_places("ABBABAAB", 0.0)
    assert len(strips) == 2
    assert strips[1][0] - strips[0][1] == pytest.approx(RULES["diff_space"].value)
    assert gates[5] - (gates[4] + 0.5) == pytest.approx(2 * BREAK_END + RULES["diff_space"].value)
    assert gates[4] - (gates[3] + 0.5) == pytest.approx(geometry.sd)


def test_break_keeps_a_common_centroid():
    geometry = PairGeometry(find_device("nfet_01v8"), 1.0, 0.5, ["ABBABAAB"], 1, "p")
    geometry.build()
    for x, y in geometry.centroids().values():
        assert x == pytest.approx(0.0, abs=1e-9) and y == pytest.approx(0.0, abs=1e-9)


def test_uneven_pattern_moves_the_centroids():
    geometry = PairGeometry(find_device("nfet_01v8"), 1.0, 0.5, ["AABB"], 1, "p")
    geometry.build()
    offsets = geometry.centroids()
    assert offsets["A"][0] == pytest.approx(-offsets["B"][0])
    assert offsets["A"][0] == pytest.approx(-geometry.pitch)


@pytest.mark.parametrize("rows,symmetric", [(["ABBA", "BAAB"], True), (["AB", "AB"], True),
                                            (["ABBA", "BAAB", "ABBA", "BAAB"], True), (["ABBA"], False),
                                            (["ABBA", "BAAB", "AB"], False), (["AB", "BA"], False),
                                            (["ABBABAAB", "ABBABAAB"], True), (["ABBABAAB", "BAABABBA"], False)])
def test_half_turn_symmetry_of_patterns(rows, symmetric):
    assert point_symmetric(rows) == symmetric


def test_example_pair_keeps_its_half_turn_routing():
    geometry = PairGeometry(find_device("nfet_01v8"), 4.0, 2.0, ["ABBA", "BAAB"], 1, "p")
    geometry.build()
    assert not geometry.balanced
    assert "B" not in geometry.buses


def test_odd_row_count_gets_a_shield_under_its_last_gate_rails():
    geometry = PairGeometry(find_device("nfet_01v8"), 1.0, 0.5, ["ABBA", "BAAB", "AB"], 1, "p")
    geometry.build()
    assert geometry.balanced
    assert len(geometry.buses["B"]) == 1
    inner = min(geometry.buses["GA"][-1], geometry.buses["GB"][-1])
    assert geometry.buses["B"][0] == pytest.approx(inner - 0.5)


def test_balanced_gate_stubs_have_one_length():
    geometry = PairGeometry(find_device("nfet_01v8"), 1.0, 0.5, ["ABBABAAB"], 1, "p")
    cell = geometry.build()
    inside = [s for s in cell.shapes if s.layer == "metal1" and abs((s.x1 - s.x0) - 0.3) < 1e-6
              and s.x0 > geometry.tap_left[1] and s.x1 < geometry.tap_right[0]]
    diffusion = next(s for s in cell.shapes if s.layer == "ndiff")
    gate_side = [s for s in inside if s.y0 >= diffusion.y1]
    drain_side = [s for s in inside if s.y0 < diffusion.y0]
    assert len(gate_side) == 8
    assert len({round(s.y1 - s.y0, 3) for s in gate_side}) == 1
    drains = [s for s in drain_side if round(s.y0, 3) != round(max(d.y0 for d in drain_side), 3)]
    assert len(drains) == 6
    assert len({round(s.y1 - s.y0, 3) for s in drains}) == 1


def tap_strips(cell, tap):
    return [s for s in cell.shapes if s.layer == tap and s.x1 - s.x0 > s.y1 - s.y0]


def test_tap_strips_only_where_a_row_outreaches_the_columns():
    dev = find_device("nfet_01v8")
    assert tap_strips(PairGeometry(dev, 4.0, 2.0, ["ABBA", "BAAB"], 1, "p").build(), "psd") == []
    geometry = PairGeometry(dev, 1.0, 4.0, ["ABBABAABABBABAAB"], 1, "p")
    strips = tap_strips(geometry.build(), "psd")
    assert (geometry.tap_right[0] - geometry.tap_left[1]) / 2 > 15.0
    assert len(strips) == 2


def test_pattern_balance_counts_drains_and_row_ends():
    counts = pattern_balance(["ABBA"])
    assert counts["A"] == {"drains": 2, "ends": 2} and counts["B"] == {"drains": 1, "ends": 0}
    counts = pattern_balance(["ABBA", "BAAB", "AB"])
    assert counts["A"] == counts["B"] == {"drains": 4, "ends": 3}
    counts = pattern_balance(["ABBABAAB"])
    assert counts["A"] == counts["B"] == {"drains": 3, "ends": 1}


def test_pattern_counts_must_equal_nf():
    assert parse_pattern("ABBA/BAAB", 4) == ["ABBA", "BAAB"]
    with pytest.raises(PatternError, match="needs 3 of each"):
        parse_pattern("ABBA/BAAB", 3)
    with pytest.raises(PatternError, match="needs 5 of each"):
        parse_pattern("ABBA/BAAB", 5)


def test_pattern_letters_and_rows():
    with pytest.raises(PatternError, match="letter 'C'"):
        parse_pattern("ABCA/BAAB", 4)
    with pytest.raises(PatternError, match="empty row"):
        parse_pattern("ABBA//BAAB", 4)


def test_example_pair_has_four_fingers_per_device_and_tied_dummies():
    fingers = pair_fingers(["ABBA", "BAAB"], 1)
    assert len(fingers) == 12
    for letter in "AB":
        own = [f for f in fingers if f["gate"] == "G" + letter]
        assert len(own) == 4
        assert {f["drain"] for f in own} == {"D" + letter}
        assert {f["source"] for f in own} == {"S"}
    dummies = [f for f in fingers if f["gate"] == "B"]
    assert len(dummies) == 4
    assert all(f["source"] == "B" for f in dummies)


def test_schematic_template_lists_every_finger():
    text = render("pair.spice.j2", name="zc_pair", device=find_device("nfet_01v8"), pattern="ABBA/BAAB",
                  dummies=1, fingers=pair_fingers(["ABBA", "BAAB"], 1), w=4.0, l=2.0)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 12
    assert all("sky130_fd_pr__nfet_01v8 w=4.0 l=2.0" in line for line in lines)
    assert " m=" not in text
    assert ".subckt zc_pair DA DB GA GB S B" in text


def gate_areas(cell, diff):
    diffs = [s for s in cell.shapes if s.layer == diff]
    polys = [s for s in cell.shapes if s.layer == "poly"]
    areas = []
    for d in diffs:
        for p in polys:
            w = min(d.x1, p.x1) - max(d.x0, p.x0)
            h = min(d.y1, p.y1) - max(d.y0, p.y0)
            if w > 0 and h > 0:
                areas.append((round(w, 3), round(h, 3)))
    return areas


@pytest.mark.parametrize("device,w,l", [("nfet_01v8", 4.0, 2.0), ("pfet_01v8", 0.42, 0.15)])
def test_every_gate_is_drawn_at_the_given_size(device, w, l):
    dev = find_device(device)
    cell = PairGeometry(dev, w, l, ["ABBA", "BAAB"], 1, "p").build()
    diff = "ndiff" if dev.polarity == "n" else "pdiff"
    gates = gate_areas(cell, diff)
    assert len(gates) == 12
    assert set(gates) == {(l, w)}


def test_ports_are_labelled_on_metal_in_schematic_order():
    cell = PairGeometry(find_device("nfet_01v8"), 4.0, 2.0, ["ABBA", "BAAB"], 1, "p").build()
    assert [label.text for label in cell.labels] == ["DA", "DB", "GA", "GB", "S", "B"]
    assert all(label.layer.startswith("metal") for label in cell.labels)


def test_every_rule_names_its_source():
    for name, entry in RULES.items():
        assert entry.value > 0, name
        assert "Periphery Rules" in entry.cite and entry.rule in entry.cite
