# Wiring symmetry measurement

from pathlib import Path

import pytest
from click.testing import CliRunner

from hosprim.symmetry import SymmetryError, compare, net_capacitance, parse_value, symmetry_command

CASES = Path(__file__).parent / "cases"


def test_pieces_of_a_net_add_up():
    totals = net_capacitance(CASES / "asymmetric_pair.spice")
    assert totals["DA"] == pytest.approx(2.06e-15)
    assert totals["DB"] == pytest.approx(2.00e-15)
    assert totals["GA"] == pytest.approx(1.5e-15)
    assert totals["GB"] == pytest.approx(1.5e-15)


@pytest.mark.parametrize("text,value", [("3e-15", 3e-15), ("1.0f", 1e-15), ("1.5fF", 1.5e-15),
                                        ("1.5ff", 1.5e-15), ("2pF", 2e-12), ("2p", 2e-12), ("40a", 40e-18)])
def test_capacitance_units(text, value):
    assert parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.2.3f", "2meg", "1.0ffF", "fF"])
def test_garbled_capacitance_units_fail(text):
    with pytest.raises(SymmetryError):
        parse_value(text)


def test_just_inside_and_just_past_the_tolerance():
    inside = compare({"GA": 1.0, "GB": 1.0, "DA": 1.0, "DB": 0.981})
    past = compare({"GA": 1.0, "GB": 1.0, "DA": 1.0, "DB": 0.979})
    assert inside[1]["passed"] and not past[1]["passed"]


@pytest.mark.parametrize("first,second", [(1.05, 1.0), (1.0, 1.05)])
def test_larger_side_fails_in_either_order(first, second):
    result = compare({"GA": first, "GB": second, "DA": 1.0, "DB": 1.0})
    assert not result[0]["passed"]
    assert result[0]["mismatch"] == pytest.approx(0.05 / 1.05)
    assert result[1]["passed"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SymmetryError, match="not found"):
        net_capacitance(tmp_path / "none.spice")


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt p DA DB GA GB S B\nCw0 B DA one_femto\n.ends\n")
    with pytest.raises(SymmetryError, match="unreadable capacitance"):
        net_capacitance(path)


def test_short_capacitor_line_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt p DA DB GA GB S B\nCw0 B DA\n.ends\n")
    with pytest.raises(SymmetryError, match="too few fields"):
        net_capacitance(path)


def test_netlist_without_capacitance_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt p DA DB GA GB S B\n.ends\n")
    with pytest.raises(SymmetryError, match="no capacitance"):
        net_capacitance(path)


def test_missing_net_fails():
    with pytest.raises(SymmetryError, match="net GB"):
        compare({"GA": 1.0, "DA": 1.0, "DB": 1.0})


def test_command_reports_and_exits():
    runner = CliRunner()
    failing = runner.invoke(symmetry_command, [str(CASES / "asymmetric_pair.spice")])
    print(failing.output)
    assert failing.exit_code == 1
    assert "FAIL DA 2.060 fF, DB 2.000 fF" in failing.output
    assert "PASS GA" in failing.output
    passing = runner.invoke(symmetry_command, [str(CASES / "asymmetric_pair.spice"), "--tolerance", "0.03"])
    assert passing.exit_code == 0
    missing = runner.invoke(symmetry_command, ["none.spice"])
    assert missing.exit_code == 2
