# Pair pattern, netlist and geometry

import pytest

from hosprim.kit import find_device
from hosprim.netlist import pair_fingers, render
from hosprim.pair import PairGeometry, PatternError, diffusion_nets, parse_pattern
from hosprim.rules import RULES


def test_abba_rows_share_sources_between_letters():
    assert diffusion_nets("ABBA") == ["DA", "S", "DB", "S", "DA"]
    assert diffusion_nets("BAAB") == ["DB", "S", "DA", "S", "DB"]


def test_grouped_row_puts_sources_at_the_ends():
    assert diffusion_nets("AABB") == ["S", "DA", "S", "DB", "S"]


def test_alternating_row_cannot_share_diffusion():
    with pytest.raises(PatternError, match="A/B boundary"):
        diffusion_nets("ABAB")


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
