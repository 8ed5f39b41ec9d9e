# Engineering values

import pytest

from hosprim.units import ValueSyntaxError, format_value, parse_value


@pytest.mark.parametrize("text, number", [
    ("200n", 200e-9), ("36.7k", 36.7e3), ("10meg", 10e6), ("10Meg", 10e6), ("1e3", 1e3),
    ("0.8", 0.8), ("2p", 2e-12), ("200ns", 200e-9), ("1kohm", 1e3), (".5u", 0.5e-6), ("-1k", -1e3),
])
def test_reads_suffixes(text, number):
    print(f"reading {text}")
    assert parse_value(text) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k", "2x0n", "200 n", "1.2.3", "ten", "1kk", "nan"])
def test_refuses_malformed(text):
    print(f"reading '{text}'")
    with pytest.raises(ValueSyntaxError):
        parse_value(text)


def test_refuses_bare_capital_m():
    with pytest.raises(ValueSyntaxError, match="meg"):
        parse_value("10M")


def test_formats_with_suffix():
    assert format_value(1e3, " ohm") == "1k ohm"
    assert format_value(3.162e6) == "3.162meg"
    assert format_value(200e-9, "s") == "200ns"
