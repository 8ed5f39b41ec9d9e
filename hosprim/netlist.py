# SPICE netlists from the Jinja2 templates

from jinja2 import Environment, PackageLoader, StrictUndefined

from .pair import diffusion_nets

_env = Environment(loader=PackageLoader("hosprim", "templates"), undefined=StrictUndefined,
                   keep_trailing_newline=True)


def pair_fingers(rows, dummies):
    fingers = []
    for index, row in enumerate(rows):
        nets = ["B"] * dummies + diffusion_nets(row) + ["B"] * dummies
        letters = ["dummy"] * dummies + list(row) + ["dummy"] * dummies
        for position, letter in enumerate(letters):
            left, right = nets[position], nets[position + 1]
            if letter == "dummy":
                drain = right if left == "B" else left
                fingers.append(dict(name=f"DUM{index}_{position}", drain=drain, gate="B", source="B"))
                continue
            drain = left if left.startswith("D") else right
            source = right if drain == left else left
            fingers.append(dict(name=f"{letter}{index}_{position}", drain=drain, gate="G" + letter, source=source))
    return fingers


def render(template, **values):
    return _env.get_template(template).render(**values)
