# Pulse timing side check

import math

import numpy as np

from .centre import pulse_centres, read_wave
from .dll import END_SLACK, drive_peaks, lock_cycle, pair_window, pulse_errors
from .spice import SpiceError

# period of the deck's sine
PERIOD = 30.35e-6
# the deck's default run length, in cycles
CYCLES = 150
# cycles at the end of the run that give the final errors and the extreme check
FINAL_CYCLES = 10
# a pulse nearer than this to the other extreme, in percent of T, holds the wrong one
WRONG_PCT = 25.0
# the deck runs this far past its last cycle, in periods
TAIL = 0.25
GATES = {"top": "v(top)", "bot": "v(bot)"}
CONTROLS = {"vtop": "v(vtop)", "vbot": "v(vbot)"}
WALKS = ("v(xdll.walkt)", "v(xdll.walkn)")
DRIVE = "v(osc_drv)"


def walk_cycles(time, walks, half, cycles, period):
    """Cycles of the run in which any of the walk states was above half at a sample."""
    high = np.zeros(len(time), dtype=bool)
    for walk in walks:
        high |= walk > half
    index = np.floor(time[high] / period).astype(int)
    return len(np.unique(index[index < cycles]))


def side_figures(wave, period=PERIOD, half=0.9, cycles=CYCLES):
    """Figures of a side-check record: the cycle from which both pulses hold their own
    peaks, each pulse's mean error over the last cycles, whether a pulse there holds the
    other extreme, the cycles in which a loop walked, and the controls at the end."""
    if not period > 0:
        raise SpiceError(f"the period must be positive, not {period:g} s")
    if cycles < FINAL_CYCLES:
        raise SpiceError(f"the run must hold at least {FINAL_CYCLES} cycles, not {cycles}")
    columns = read_wave(wave, [*GATES.values(), DRIVE, *CONTROLS.values(), *WALKS])
    time = columns["time"]

    # check that the record spans exactly the run
    stop = (cycles + TAIL) * period
    if abs(time[0]) > END_SLACK * period:
        raise SpiceError(f"{wave}: the record starts at {time[0]:g} s, not at 0")
    if abs(time[-1] - stop) > END_SLACK * period:
        raise SpiceError(f"{wave}: the record ends at {time[-1]:g} s, not at {stop:g} s, the stop of a run of "
                         f"{cycles} cycles")
    end = cycles * period

    # find the OSC_DRV peaks about its mean over the whole cycles
    inside = time <= end
    level = float(np.trapezoid(columns[DRIVE][inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    tops, bots = drive_peaks(time, columns[DRIVE], level)
    peaks = {"top": tops, "bot": bots}
    others = {"top": bots, "bot": tops}
    centres = {role: pulse_centres(time, columns[gate], half)[0] for role, gate in GATES.items()}

    # Pair from half a period on, because the OSC_IN top at T/4 comes before the first CLK
    # edge and never has a pulse.
    figures = {"cycles": cycles}
    run = pair_window(centres, peaks, period, period / 2, end)
    figures["lock_cycles"] = lock_cycle(run, period, cycles)

    # mean error of each pulse over the last cycles
    first = end - FINAL_CYCLES * period
    final = pair_window(centres, peaks, period, first, end)
    for role, result in final.items():
        figures[f"{role}_final_pct"] = float(result.errors.mean()) if len(result.errors) else math.nan

    # a pulse of the last cycles near the other extreme
    wrong = 0
    for role in GATES:
        late = centres[role][(centres[role] >= first) & (centres[role] <= end)]
        if len(late) and np.any(np.abs(pulse_errors(late, others[role], period).errors) < WRONG_PCT):
            wrong = 1
    figures["wrong_extreme"] = wrong

    figures["walk_cycles"] = walk_cycles(time, [columns[walk] for walk in WALKS], half, cycles, period)
    for name, column in CONTROLS.items():
        figures[f"{name}_final"] = float(np.interp(end, time, columns[column]))
    return figures


def side_reasons(figures):
    """Why a side-check run misses: no lock within the run, or a pulse at the wrong extreme."""
    reasons = []
    if figures["lock_cycles"] >= figures["cycles"]:
        reasons.append(f"no lock within the {figures['cycles']} cycles of the run")
    if figures["wrong_extreme"]:
        reasons.append(f"a pulse of the last {FINAL_CYCLES} cycles lies within T/4 of the other extreme")
    return reasons
