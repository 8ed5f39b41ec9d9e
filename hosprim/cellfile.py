# Cell description beside each drawn layout

import json
from pathlib import Path

from .magic import Label

NAME = "cell.json"


class CellFileError(Exception):
    pass


def write(folder, cell, device, body_kind, body_port, schematic, cells):
    labels = [dict(text=l.text, layer=l.layer, box=[l.x0, l.y0, l.x1, l.y1]) for l in cell.labels]
    data = dict(cell=cell.name, ports=list(cell.ports), device=device, body=body_kind,
                body_port=body_port, bbox=list(cell.bbox()), labels=labels, schematic=schematic,
                cells=[list(entry) for entry in cells])
    (Path(folder) / NAME).write_text(json.dumps(data, indent=2) + "\n")


def read(folder):
    folder = Path(folder)
    path = folder / NAME
    if not folder.is_dir():
        raise CellFileError(f"{folder} is not a folder")
    if not path.is_file():
        raise CellFileError(f"{folder} holds no cell drawn by hosprim ({NAME} is missing)")
    try:
        data = json.loads(path.read_text())
        name = data["cell"]
        data["labels"] = [Label(l["text"], l["layer"], *l["box"]) for l in data["labels"]]
        data["bbox"] = [float(v) for v in data["bbox"]]
        data["ports"], data["body"], data["schematic"]
        data["cells"] = [tuple(str(part) for part in entry) for entry in data["cells"]]
        if any(len(entry) != 3 for entry in data["cells"]):
            raise ValueError("each entry of cells needs a name, a layout and a schematic")
        if data["body_port"] not in data["ports"]:
            raise KeyError(f"body port {data['body_port']} is not a port")
    except (ValueError, KeyError, TypeError) as error:
        raise CellFileError(f"{path} is unreadable: {error}") from None
    for suffix in (".mag", ".gds"):
        if not (folder / f"{name}{suffix}").is_file():
            raise CellFileError(f"{folder} has no {name}{suffix}")
    return data
