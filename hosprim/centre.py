# Pulse centres against the OSC_IN crossings

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import SpiceError

# OSC_IN and OSC_DRV are in antiphase, so the OSC_DRV top peak (MP1's pulse) follows a
# falling OSC_IN crossing and the bottom peak (MN1's pulse) a rising one
PEAK_AFTER = {"top": "fall", "bot": "rise"}
SENSES = ("rise", "fall")


def read_wave(path, names):
    """Time and the named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no wave file at {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise SpiceError(f"{path}:1: no header line of vector names")

    # find the columns
    header = [name.lower() for name in lines[0].split()]
    if header[0] != "time":
        raise SpiceError(f"{path}:1: the first column is '{lines[0].split()[0]}', not time "
                         "(write it with set wr_singlescale and set wr_vecnames)")
    wanted = ["time"] + [name for name in names if name.lower() != "time"]
    missing = [name for name in wanted if name.lower() not in header]
    if missing:
        raise SpiceError(f"{path}:1: no column {', '.join(missing)} among {' '.join(lines[0].split())}")

    # read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise SpiceError(f"{path}:{number}: {len(fields)} values, the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: '{line.strip()}' is not a row of numbers")
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: '{line.strip()}' holds a value that is not finite")
        if rows and values[0] < rows[-1][0]:
            raise SpiceError(f"{path}:{number}: time {values[0]:g} s runs back from {rows[-1][0]:g} s")
        rows.append(values)
    if len(rows) < 2:
        raise SpiceError(f"{path}: {len(rows)} rows of values, at least 2 are needed")

    table = np.array(rows)
    return {name: table[:, header.index(name.lower())] for name in wanted}


def crossings(time, values, level, sense):
    """Times at which values pass level in the given sense, interpolated between samples."""
    if sense not in SENSES:
        raise ValueError(f"sense must be rise or fall, not {sense!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    if sense == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def pulse_centres(time, gate, half):
    """Midpoints of the half-swing crossings of every whole active-high pulse, and the count of cut ones."""
    rises = crossings(time, gate, half, "rise")
    falls = crossings(time, gate, half, "fall")
    cut = 0

    # drop a pulse already high at the start and one still high at the end
    if len(falls) and (not len(rises) or falls[0] < rises[0]):
        falls = falls[1:]
        cut += 1
    if len(rises) > len(falls):
        rises = rises[:len(falls)]
        cut += 1
    return (rises + falls) / 2, cut


@dataclass
class CentreErrors:
    centres: np.ndarray
    errors: np.ndarray
    cut: int
    early: int
    unmatched: int


def centre_errors(time, osc_in, gate, mid, half, period, after, name="gate", start=-math.inf):
    """Signed error of each pulse centre from a quarter period after the last OSC_IN crossing
    of sense after, in percent of the period (positive is late)."""
    if not period > 0:
        raise SpiceError(f"the period must be positive, not {period:g} s")
    centres, cut = pulse_centres(time, gate, half)
    if not len(centres):
        raise SpiceError(f"no pulse on {name}")

    # leave out the warm-up
    early = int(np.count_nonzero(centres < start))
    centres = centres[centres >= start]
    if not len(centres):
        raise SpiceError(f"no pulse on {name} after {start:g} s")

    # pair each centre with the crossing before it
    edges = crossings(time, osc_in, mid, after)
    previous = np.searchsorted(edges, centres, side="left") - 1
    matched = previous >= 0
    if not matched.any():
        raise SpiceError(f"no pulse on {name} has an OSC_IN crossing of sense {after} before it")
    centres = centres[matched]
    ideal = edges[previous[matched]] + period / 4
    errors = 100 * (centres - ideal) / period
    return CentreErrors(centres, errors, cut, early, int(np.count_nonzero(~matched)))


def worst(values):
    """The signed value of largest magnitude."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values, key=abs)
