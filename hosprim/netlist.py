# SPICE netlists from the Jinja2 templates

from jinja2 import Environment, PackageLoader, StrictUndefined

from .mirror import IDLE
from .pair import row_nets

_env = Environment(loader=PackageLoader("hosprim", "templates"), undefined=StrictUndefined,
                   keep_trailing_newline=True)


def pair_fingers(rows, dummies):
    fingers = []
    for index, row in enumerate(rows):
        nets = ["B"] * dummies + row_nets(row) + ["B"] * dummies
        letters = ["dummy"] * dummies + list(row) + ["dummy"] * dummies
        for position, letter in enumerate(letters):
            # at a diffusion break the finger on each side has a drain or source of its own
            left, right = nets[position], nets[position + 1]
            left = left[1] if isinstance(left, tuple) else left
            right = right[0] if isinstance(right, tuple) else right
            if letter == "dummy":
                drain = right if left == "B" else left
                fingers.append(dict(name=f"DUM{index}_{position}", drain=drain, gate="B", source="B"))
                continue
            drain = left if left.startswith("D") else right
            source = right if drain == left else left
            fingers.append(dict(name=f"{letter}{index}_{position}", drain=drain, gate="G" + letter, source=source))
    return fingers


def mirror_fingers(arrangement, dummies):
    fingers = []
    for index, (row, row_nets) in enumerate(zip(arrangement.drawn, arrangement.nets)):
        nets = ["B"] * dummies + list(row_nets) + ["B"] * dummies
        gates = ["dummy"] * dummies + list(row) + ["dummy"] * dummies
        for position, gate in enumerate(gates):
            left, right = nets[position], nets[position + 1]
            if gate in ("dummy", IDLE):
                inner = left == "B" or (left == "S" and right != "B")
                drain, source = (right, left) if inner else (left, right)
                fingers.append(dict(name=f"DUM{index}_{position}", drain=drain, gate="B", source=source))
                continue
            drain, source = (left, right) if left == gate else (right, left)
            fingers.append(dict(name=f"{gate}_{index}_{position}", drain=drain, gate="D0", source=source))
    return fingers


def render(template, **values):
    return _env.get_template(template).render(**values)
