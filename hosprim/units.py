# Engineering values

import re

SUFFIXES = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
}

_VALUE = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?(s|ohm|v|hz)?\s*$",
                    re.IGNORECASE)


class ValueSyntaxError(ValueError):
    pass


def parse_value(text):
    """Read a number with an optional SPICE suffix (200n, 36.7k, 10meg) and unit (200ns, 1kohm)."""
    text = str(text)
    # SPICE reads a bare M as milli, which a user writing 10M almost never means
    if re.search(r"\dM(?!eg)", text):
        raise ValueSyntaxError(f"'{text}' is ambiguous: write 'meg' for 1e6 or 'm' for 1e-3")
    match = _VALUE.match(text)
    if not match:
        raise ValueSyntaxError(f"'{text}' is not a number with an engineering suffix (such as 200n, 36.7k or 10meg)")
    number, suffix, _ = match.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def format_value(value, unit=""):
    for suffix, scale in (("meg", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6),
                          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.4g}{suffix}{unit}"
    return f"{value:.4g}{unit}"
