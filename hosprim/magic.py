# Magic Tcl writer and batch runner

import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .kit import magicrc
from .rules import snap


class MagicError(Exception):
    pass


@dataclass
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        self.x0, self.x1 = sorted((snap(self.x0), snap(self.x1)))
        self.y0, self.y1 = sorted((snap(self.y0), snap(self.y1)))
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} box {self.x0} {self.y0} {self.x1} {self.y1}")


@dataclass
class Label:
    text: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass
class Instance:
    cell: str
    name: str
    x: float = 0.0
    y: float = 0.0


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    ports: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        shape = Shape(layer, x0, y0, x1, y1)
        self.shapes.append(shape)
        return shape

    def label(self, text, layer, box):
        self.labels.append(Label(text, layer, box.x0, box.y0, box.x1, box.y1))

    def bbox(self, layers=None):
        chosen = [s for s in self.shapes if layers is None or s.layer in layers]
        if not chosen:
            raise ValueError(f"cell {self.name} has no shapes on {layers}")
        return (min(s.x0 for s in chosen), min(s.y0 for s in chosen),
                max(s.x1 for s in chosen), max(s.y1 for s in chosen))


# Magic paints contacts over their own layers, so they come last.
PAINT_ORDER = ["nwell", "ndiff", "pdiff", "psd", "nsd", "poly",
               "ndiffc", "pdiffc", "psc", "nsc", "pc",
               "locali", "viali", "metal1", "via1", "metal2"]


def _um(value):
    return f"{value:.3f}um"


def tcl_script(cell, gds_path, search_paths=()):
    lines = [f"# {cell.name}", "drc off", "snap internal"]
    for path in search_paths:
        lines.append(f"addpath {path}")
    lines.append(f"load {cell.name} -silent")
    lines.append("select top cell")
    lines.append("erase *")

    # place subcells
    for inst in cell.instances:
        lines.append(f"box {_um(inst.x)} {_um(inst.y)} {_um(inst.x)} {_um(inst.y)}")
        lines.append(f"getcell {inst.cell} child 0 0")
        lines.append(f"identify {inst.name}")

    # paint shapes
    order = {layer: index for index, layer in enumerate(PAINT_ORDER)}
    for shape in sorted(cell.shapes, key=lambda s: order[s.layer]):
        lines.append(f"box {_um(shape.x0)} {_um(shape.y0)} {_um(shape.x1)} {_um(shape.y1)}")
        lines.append(f"paint {shape.layer}")

    # label ports in order
    for index, label in enumerate(cell.labels, start=1):
        lines.append(f"box {_um(label.x0)} {_um(label.y0)} {_um(label.x1)} {_um(label.y1)}")
        lines.append(f"label {label.text} c {label.layer}")
        lines.append(f"port make {index}")

    lines.append("select clear")
    lines.append(f"save {cell.name}")
    lines.append(f"gds write {gds_path}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def run_magic(kit_root, script_path, workdir, log_path):
    exe = shutil.which("magic")
    if exe is None:
        raise MagicError("magic is not on PATH")
    command = [exe, "-dnull", "-noconsole", "-rcfile", str(magicrc(kit_root)), str(Path(script_path).resolve())]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=600)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode}; see {log_path}")
    for line in text.splitlines():
        if line.startswith("Error") or "unknown layer" in line.lower() or "invalid command" in line.lower():
            raise MagicError(f"magic: {line.strip()} (see {log_path})")
    return text
