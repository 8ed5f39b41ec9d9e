# Pulse timing bench: the record's pulse centres against the OSC_DRV peaks, and the
# six-corner check of the bench's figures

import math
import re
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
                  "vbot_step_mv", "lock_cycles", "clk_unfallen")
# and the one that it adds from the run's log
POST_FIGURES = RECORD_FIGURES + ("sec_per_period",)
NO_LOCK = "lock search did not converge"
CLK_LEVEL = 0.9
# the line of ngspice's rusage with the seconds since the run started
ELAPSED = re.compile(r"^\s*Total\s+elapsed\s+time\s+\(seconds\)\s*=(.*)$", re.MULTILINE)
# slack on the end of the record, for rounding of the deck's stop time
END_SLACK = 1e-3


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
    centres: np.ndarray
    errors: np.ndarray
    lonely: np.ndarray
    extra: int

    @property
    def missing(self):
        return len(self.lonely)


def pulse_errors(centres, peaks, period):
    """Signed distance of each pulse centre from its nearest peak, in percent of the period
    (positive is late), with the peaks that have no pulse within a quarter period (lonely)
    and the count of pulses beyond the first at one peak."""
    centres = np.asarray(centres, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if not len(peaks):
        raise SpiceError("no OSC_DRV peak in the record")
    if not len(centres):
        return PulseErrors(centres, np.array([]), peaks, 0)

    # pair each pulse with its nearest peak
    index = np.argmin(np.abs(centres[:, None] - peaks[None, :]), axis=1)
    errors = 100 * (centres - peaks[index]) / period

    # a peak with no pulse near it, and a peak with more than one
    near = np.abs(errors) < 25
    counts = np.bincount(index[near], minlength=len(peaks))
    return PulseErrors(centres, errors, peaks[counts == 0], int(np.sum(np.maximum(counts - 1, 0))))


def pair_window(centres, peaks, period, first, last):
    """Each output's pulse errors against its own peaks, both taken from first to last."""
    found = {}
    for role in centres:
        inside = centres[role][(centres[role] >= first) & (centres[role] <= last)]
        near = peaks[role][(peaks[role] >= first) & (peaks[role] <= last)]
        found[role] = pulse_errors(inside, near, period)
    return found


def lock_cycle(found, period, cycles):
    """First cycle from whose start every pulse lies within the centre limit of its peak and
    every peak has a pulse, or cycles when even the last one fails."""
    bad = [result.centres[np.abs(result.errors) > CENTRE_MAX_PCT] for result in found.values()]
    bad += [result.lonely for result in found.values()]
    times = np.concatenate(bad)
    if not len(times):
        return 0
    return min(int(times.max() // period) + 1, cycles)


def unfallen_periods(rises, falls, period):
    """Periods in which CLK did not fall: for each two consecutive rising edges, the whole
    periods between them less the falling edges between them, and 1 for fewer than two
    rising edges."""
    if len(rises) < 2:
        return 1

    # a CLK that stays high through a fall also skips the next rise, so count periods, not pairs
    spans = np.rint(np.diff(rises) / period)
    between = np.searchsorted(falls, rises[1:]) - np.searchsorted(falls, rises[:-1], side="right")
    return int(np.sum(np.maximum(spans - between, 0)))


def control_figures(time, control, first, period, count):
    """Mean of a control sampled once a period from first, and the median of its steps."""
    samples = np.interp(first + period * np.arange(count), time, control)
    return float(samples.mean()), float(np.median(np.abs(np.diff(samples))))


def record_figures(wave, period, half, start, stop=math.inf, top="v(top)", bot="v(bot)", drive="v(osc_drv)",
                   osc="v(osc_in)", lp="v(xcomp.lp)", controls=("v(vtop)", "v(vbot)"), clk="v(clk)"):
    """Figures of the record from start to stop in a wrdata file that starts at time 0: pulse
    centres against the OSC_DRV peaks, their skew, the reference's distance from the mean of
    OSC_IN, each control's mean and median step per period, the periods in which CLK did not
    fall, and the cycle of the whole run from which every pulse holds the centre limit."""
    if not period > 0:
        raise SpiceError(f"the period must be positive, not {period:g} s")
    columns = read_wave(wave, [top, bot, drive, osc, lp, *controls, clk])
    time = columns["time"]
    if time[-1] < start + 2 * period:
        raise SpiceError(f"{wave}: the record from {start:g} s holds less than two periods (ends at {time[-1]:g} s)")
    if time[-1] < stop - END_SLACK * period:
        raise SpiceError(f"{wave}: the record ends at {time[-1]:g} s, before its stop at {stop:g} s")
    stop = min(stop, time[-1])

    # mean levels over whole periods of the record
    whole = start + period * math.floor((stop - start) / period)
    inside = (time >= start) & (time <= whole)

    def mean(values):
        return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    level = mean(columns[drive])
    tops, bots = drive_peaks(time, columns[drive], level)

    # find each output's pulses
    peaks = {"top": tops, "bot": bots}
    centres = {role: pulse_centres(time, columns[gate], half)[0] for role, gate in (("top", top), ("bot", bot))}

    # the peaks and pulses a quarter period inside either end of the record
    figures = {}
    found = pair_window(centres, peaks, period, start + period / 4, stop - period / 4)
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

    # pair the whole run the same way, for the cycle from which it holds the limit
    run = pair_window(centres, peaks, period, period / 4, time[-1] - period / 4)
    figures["lock_cycles"] = lock_cycle(run, period, math.ceil(time[-1] / period - END_SLACK))

    # count the periods in which CLK did not fall
    rises = crossings(time, columns[clk], CLK_LEVEL, "rise")
    falls = crossings(time, columns[clk], CLK_LEVEL, "fall")
    figures["clk_unfallen"] = unfallen_periods(rises[(rises >= start) & (rises <= stop)], falls, period)
    return figures


def seconds_per_period(log):
    """Elapsed seconds of a whole run over the periods that it simulated, from its run.log."""
    log = Path(log)
    if not log.is_file():
        raise SpiceError(f"no run log at {log}")
    text = log.read_text(errors="replace")

    # find the elapsed time, printed once at the end
    found = ELAPSED.findall(text)
    if len(found) != 1:
        raise SpiceError(f"{log}: the line 'Total elapsed time (seconds) = ...' is printed {len(found)} times, "
                         "not once")
    try:
        elapsed = float(found[0])
    except ValueError:
        raise SpiceError(f"{log}: the elapsed time reads '{found[0].strip()}', not a number")
    periods = read_measures(text, ("sim_periods",), where=str(log))["sim_periods"]

    # check both before dividing
    if not (math.isfinite(elapsed) and elapsed >= 0):
        raise SpiceError(f"{log}: the elapsed time reads {elapsed:g} s")
    if not (math.isfinite(periods) and periods > 0):
        raise SpiceError(f"{log}: sim_periods reads {periods:g}, not a positive number")
    return elapsed / periods


def record_cycles(log, default=40):
    """Cycles of the record that the run's log prints as record_cycles, or `default` when there
    is no log or the log does not print it; a garbled or repeated figure fails."""
    if log is None or not Path(log).is_file():
        return default
    text = Path(log).read_text(errors="replace")
    if not re.search(r"^\s*record_cycles\s*=", text, re.MULTILINE):
        return default
    value = read_measures(text, ("record_cycles",), where=str(log))["record_cycles"]
    if not (math.isfinite(value) and value == int(value)):
        raise SpiceError(f"{log}: record_cycles reads {value:g}, not a whole number")
    return int(value)


def read_run(text, where="dll bench output"):
    """Figures of one dll run; a lock search that failed, a NaN or a missing figure fails."""
    if NO_LOCK in text:
        raise SpiceError(f"{where}: {NO_LOCK}")
    figures = read_measures(text, DECK_FIGURES + POST_FIGURES, where=where)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise SpiceError(f"{where}: {', '.join(bad)} is not a finite number")
    return figures


def corner_reasons(figures):
    """Why a corner's run misses the pulse centre limit or the CLK check, or no reason."""
    reasons = []
    if figures["pulses_missing"] or figures["pulses_extra"]:
        reasons.append(f"{figures['pulses_missing']:.0f} peaks without a pulse and {figures['pulses_extra']:.0f} "
                       "extra pulses")
    if figures["centre_err_pct"] > CENTRE_MAX_PCT:
        reasons.append(f"centre error {figures['centre_err_pct']:.2f}% of T over {CENTRE_MAX_PCT:g}%")
    if figures["clk_unfallen"]:
        reasons.append(f"CLK did not fall in {figures['clk_unfallen']:.0f} periods")
    return reasons


def corner_figures(folder, corner, bench="dll"):
    """Figures of one corner's run, from its run.log and the post script's post.log beside it."""
    log = Path(folder) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise SpiceError(f"{log}: missing")
    text = log.read_text(errors="replace")

    # a run whose lock search failed has no record, so read_run reports that instead
    post = log.with_name("post.log")
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    elif NO_LOCK not in text:
        raise SpiceError(f"{post}: missing")
    return read_run(text, where=str(log.parent))


@dataclass
class CornerCheck:
    table: str
    misses: list
    unread: list
    over: list
    slowest: tuple


HEADER = ("| corner | centre_err (% T) | skew (% T) | top mean / bot mean (% T) | ref_err (mV) | lock (cycles) | "
          "CLK unfallen | run time (s/period) | tau (ms) | loop (fC) | comp (fC) | bias (fC) | verdict |")


def corner_row(corner, figures, verdict):
    return (f"| {corner} | {figures['centre_err_pct']:.2f} | {figures['skew_pct']:+.2f} | "
            f"{figures['top_mean_pct']:+.2f} / {figures['bot_mean_pct']:+.2f} | {figures['ref_err_mv']:+.2f} | "
            f"{figures['lock_cycles']:.0f} | {figures['clk_unfallen']:.0f} | {figures['sec_per_period']:.3g} | "
            f"{figures['tau_ms']:.2f} | {figures['loop_fc']:.0f} | {figures['comp_fc']:.0f} | "
            f"{figures['bias_fc']:.0f} | {verdict} |")


def check_corners(folder, corners, bench="dll"):
    """Each corner's run from `signoff sim ... dll --out FOLDER`: a table of the figures and
    the budgets, the corners that miss the pulse centre limit or the CLK check, the corners
    whose run cannot be read, and the slowest run as (corner, seconds per period)."""
    lines = [HEADER, "|---" * HEADER.count(" | ") + "|---|"]
    misses, unread, over = [], [], []
    slowest = None
    for corner in corners:
        try:
            figures = corner_figures(folder, corner, bench)
        except SpiceError as error:
            unread.append(corner)
            lines.append(f"| {corner} |" + " - |" * (HEADER.count(" | ") - 1) + f" cannot be read: {error} |")
            continue

        # judge the corner
        reasons = corner_reasons(figures)
        if reasons:
            misses.append(corner)
        if figures["loop_fc"] > LOOP_BUDGET_FC or figures["comp_fc"] > COMP_BUDGET_FC:
            over.append(corner)
        if slowest is None or figures["sec_per_period"] > slowest[1]:
            slowest = (corner, figures["sec_per_period"])
        lines.append(corner_row(corner, figures, "meets" if not reasons else "misses: " + "; ".join(reasons)))
    return CornerCheck("\n".join(lines), misses, unread, over, slowest)
