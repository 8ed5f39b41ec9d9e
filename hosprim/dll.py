# Pulse timing bench: the record's pulse centres against the OSC_DRV peaks, and the
# six-corner check of the bench's figures

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .centre import crossings, pulse_centres, read_wave, worst
from .chain import CORNERS
from .spice import SpiceError, read_measures

# limit of the pulse centre rows, in percent of the period
CENTRE_MAX_PCT = 3.0
# budgets of the Budgets section at 32.95 kHz: 8 nA for the loop, 5.5 nA for the comparator cell
LOOP_BUDGET_FC = 243.0
COMP_BUDGET_FC = 167.0
# figures that the deck prints before the record is measured
DECK_FIGURES = ("shoot_runs", "vtop_lock", "vbot_lock", "lp_lock", "tau_ms", "bias_fc", "comp_fc", "loop_fc")
# figures that the post script adds from the record
RECORD_FIGURES = ("centre_err_pct", "skew_pct", "top_mean_pct", "bot_mean_pct", "top_worst_pct", "bot_worst_pct",
                  "pulses_missing", "pulses_extra", "ref_err_mv", "vtop_mean", "vbot_mean", "vtop_step_mv",
                  "vbot_step_mv")
NO_LOCK = "lock search did not converge"


def drive_peaks(time, drive, level):
    """Top and bottom peaks of OSC_DRV, each the midpoint of the two level crossings around it."""
    rises = crossings(time, drive, level, "rise")
    falls = crossings(time, drive, level, "fall")

    # a top lies between a rise and the next fall, a bottom between a fall and the next rise
    def between(first, second):
        later = np.searchsorted(second, first, side="right")
        keep = later < len(second)
        return (first[keep] + second[later[keep]]) / 2

    return between(rises, falls), between(falls, rises)


@dataclass
class PulseErrors:
    errors: np.ndarray
    missing: int
    extra: int


def pulse_errors(centres, peaks, period):
    """Signed distance of each pulse centre from its nearest peak, in percent of the period
    (positive is late), with the peaks that have no pulse within a quarter period and the
    pulses beyond the first at one peak."""
    centres = np.asarray(centres, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if not len(peaks):
        raise SpiceError("no OSC_DRV peak in the record")
    if not len(centres):
        return PulseErrors(np.array([]), len(peaks), 0)

    # pair each pulse with its nearest peak
    index = np.argmin(np.abs(centres[:, None] - peaks[None, :]), axis=1)
    errors = 100 * (centres - peaks[index]) / period

    # a peak with no pulse near it, and a peak with more than one
    near = np.abs(errors) < 25
    counts = np.bincount(index[near], minlength=len(peaks))
    return PulseErrors(errors, int(np.count_nonzero(counts == 0)), int(np.sum(np.maximum(counts - 1, 0))))


def control_figures(time, control, first, period, count):
    """Mean of a control sampled once a period from first, and the median of its steps."""
    samples = np.interp(first + period * np.arange(count), time, control)
    return float(samples.mean()), float(np.median(np.abs(np.diff(samples))))


def record_figures(wave, period, half, start, stop=math.inf, top="v(top)", bot="v(bot)", drive="v(osc_drv)",
                   osc="v(osc_in)", lp="v(xcomp.lp)", controls=("v(vtop)", "v(vbot)")):
    """Figures of the record from start to stop in a wrdata file: pulse centres against the
    OSC_DRV peaks, their skew, the reference's distance from the mean of OSC_IN, and each
    control's mean and median step per period."""
    if not period > 0:
        raise SpiceError(f"the period must be positive, not {period:g} s")
    columns = read_wave(wave, [top, bot, drive, osc, lp, *controls])
    time = columns["time"]
    if time[-1] < start + 2 * period:
        raise SpiceError(f"{wave}: the record from {start:g} s holds less than two periods (ends at {time[-1]:g} s)")
    stop = min(stop, time[-1])

    # mean levels over whole periods of the record
    whole = start + period * math.floor((stop - start) / period)
    inside = (time >= start) & (time <= whole)

    def mean(values):
        return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    level = mean(columns[drive])
    tops, bots = drive_peaks(time, columns[drive], level)

    # the peaks and pulses a quarter period inside either end of the record
    figures = {}
    found = {}
    first, last = start + period / 4, stop - period / 4
    for role, gate, peaks in (("top", top, tops), ("bot", bot, bots)):
        centres, _ = pulse_centres(time, columns[gate], half)
        centres = centres[(centres >= first) & (centres <= last)]
        peaks = peaks[(peaks >= first) & (peaks <= last)]
        found[role] = pulse_errors(centres, peaks, period)
    for role, result in found.items():
        if not len(result.errors):
            raise SpiceError(f"{wave}: no {role} pulse in the record")
        figures[f"{role}_worst_pct"] = worst(result.errors)
        figures[f"{role}_mean_pct"] = float(result.errors.mean())
    figures["centre_err_pct"] = max(abs(figures["top_worst_pct"]), abs(figures["bot_worst_pct"]))
    figures["skew_pct"] = figures["top_mean_pct"] - figures["bot_mean_pct"]
    figures["pulses_missing"] = sum(result.missing for result in found.values())
    figures["pulses_extra"] = sum(result.extra for result in found.values())
    figures["ref_err_mv"] = 1000 * (mean(columns[lp]) - mean(columns[osc]))

    # each control between its own pumps: the MP1 one half a period after the tops, the
    # MN1 one at the tops
    count = int(math.floor((stop - start) / period)) - 1
    for name, column, offset in (("vtop", controls[0], 0.5), ("vbot", controls[1], 1.0)):
        level, step = control_figures(time, columns[column], start + offset * period, period, count)
        figures[f"{name}_mean"] = level
        figures[f"{name}_step_mv"] = 1000 * step
    return figures


def read_run(text, where="dll bench output"):
    """Figures of one dll run; a lock search that failed, a NaN or a missing figure fails."""
    if NO_LOCK in text:
        raise SpiceError(f"{where}: {NO_LOCK}")
    figures = read_measures(text, DECK_FIGURES + RECORD_FIGURES, where=where)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise SpiceError(f"{where}: {', '.join(bad)} is not a finite number")
    return figures


def corner_reasons(figures):
    """Why a corner's run misses the pulse centre limit, or no reason."""
    reasons = []
    if figures["pulses_missing"] or figures["pulses_extra"]:
        reasons.append(f"{figures['pulses_missing']:.0f} peaks without a pulse and {figures['pulses_extra']:.0f} "
                       "extra pulses")
    if figures["centre_err_pct"] > CENTRE_MAX_PCT:
        reasons.append(f"centre error {figures['centre_err_pct']:.2f}% of T over {CENTRE_MAX_PCT:g}%")
    return reasons


def check_corners(folder, corners, bench="dll"):
    """Each corner's run from `signoff sim ... dll --out FOLDER`: a table of the figures and
    the budgets, and the corners that miss the pulse centre limit. A run without figures
    misses its corner, and a missing log raises."""
    lines = ["| corner | centre_err (% T) | skew (% T) | top mean / bot mean (% T) | ref_err (mV) | tau (ms) | "
             "loop (fC) | comp (fC) | bias (fC) | pulse centre |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    over = []
    for corner in corners:
        log = Path(folder) / "spec" / bench / corner / "run.log"
        if not log.is_file():
            raise SpiceError(f"{log}: missing")
        # the post script's figures are in post.log beside it
        text = log.read_text(errors="replace")
        post = log.with_name("post.log")
        if post.is_file():
            text += "\n" + post.read_text(errors="replace")
        try:
            figures = read_run(text, where=str(log))
        except SpiceError as error:
            misses.append(corner)
            lines.append(f"| {corner} | - | - | - | - | - | - | - | - | misses: {error} |")
            continue
        reasons = corner_reasons(figures)
        if reasons:
            misses.append(corner)
        if figures["loop_fc"] > LOOP_BUDGET_FC or figures["comp_fc"] > COMP_BUDGET_FC:
            over.append(corner)
        verdict = "meets" if not reasons else "misses: " + "; ".join(reasons)
        lines.append(f"| {corner} | {figures['centre_err_pct']:.2f} | {figures['skew_pct']:+.2f} | "
                     f"{figures['top_mean_pct']:+.2f} / {figures['bot_mean_pct']:+.2f} | {figures['ref_err_mv']:+.2f} | "
                     f"{figures['tau_ms']:.2f} | {figures['loop_fc']:.0f} | {figures['comp_fc']:.0f} | "
                     f"{figures['bias_fc']:.0f} | {verdict} |")
    return "\n".join(lines), misses, over
