# Sign-off call for one drawn cell

import shutil
import subprocess
from pathlib import Path

from .netlist import render

CORNERS = [("tt", "tt", 27), ("ss", "ss", 85), ("ff", "ff", 27)]


class SignoffError(Exception):
    pass


def write_config(folder, cells):
    # cells: list of (name, layout, schematic), paths relative to folder
    config = Path(folder) / "signoff" / f"{cells[-1][0]}.toml"
    config.parent.mkdir(exist_ok=True)
    config.write_text(render("cell_signoff.toml.j2", corners=CORNERS, cells=cells))
    return config


def run(folder, config, echo=print):
    exe = shutil.which("signoff")
    if exe is None:
        raise SignoffError("the signoff command is not on PATH")
    command = [exe, "run", str(Path(config).relative_to(folder)), "--only", "drc,lvs,pex"]
    echo(f"signoff: {' '.join(command[1:])} (in {folder})")
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, text=True, timeout=1800)
    log = Path(folder) / "signoff.log"
    log.write_text(result.stdout)
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    if not lines:
        raise SignoffError(f"signoff printed nothing (exit {result.returncode})")
    last = lines[-1]
    passed = result.returncode == 0 and last.startswith(("SIGNOFF PASS", "SIGNOFF PARTIAL"))
    if not passed:
        for line in lines:
            if line.lstrip().startswith(("fail", "error")):
                echo("  " + line.strip())
    return passed, last
