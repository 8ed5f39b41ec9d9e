# Process kit and device table

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    model: str
    min_w: float
    min_l: float

    @property
    def body_kind(self):
        return "ptap" if self.polarity == "n" else "ntap"


# Minimum sizes are the smallest bins of the kit's BSIM4 models for each device.
DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n", "sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    "pfet_01v8": Device("pfet_01v8", "p", "sky130_fd_pr__pfet_01v8", 0.42, 0.15),
}

DEFAULT_KIT = "sky130A"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def find_kit(name=None):
    name = name or os.environ.get("PDK") or DEFAULT_KIT
    root = pdk_root() / name
    if not root.is_dir():
        raise KitError(f"kit {name!r} is not installed under {pdk_root()}")
    if not name.startswith("sky130"):
        raise KitError(f"kit {name!r} is not a SKY130 kit; hosprim draws for SKY130 only")
    rc = magicrc(root)
    if not rc.is_file():
        raise KitError(f"kit {name!r} has no Magic set-up ({rc} is missing)")
    return root


def magicrc(kit_root):
    return kit_root / "libs.tech" / "magic" / f"{kit_root.name}.magicrc"


def find_device(name):
    try:
        return DEVICES[name]
    except KeyError:
        known = ", ".join(sorted(DEVICES))
        raise KitError(f"unknown device {name!r}; known devices: {known}") from None
