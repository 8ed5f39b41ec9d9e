# CLK edges in every period of the comparator's input

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .centre import crossings, read_wave
from .spice import SpiceError, read_measures

CLK_LEVEL = 0.9
FIGURES = ("periods", "rise_min", "rise_max", "fall_min", "fall_max", "periods_bad", "delay_up_min_us",
           "delay_up_max_us", "delay_down_min_us", "delay_down_max_us")


@dataclass
class Period:
    start: float
    fall_start: float
    rises: list
    falls: list
    next_rise: float

    @property
    def good(self):
        """One rise and one fall, in that order, and the fall before the next period's rise,
        which must come; a CLK still high at the next period's rise leaves none there."""
        if len(self.rises) != 1 or len(self.falls) != 1:
            return False
        return self.rises[0] < self.falls[0] < self.next_rise < math.inf


def input_periods(time, osc, clk, level=CLK_LEVEL, skip=2):
    """Each whole period between two rising crossings of the input's mid level, with the CLK
    rises from that crossing to the next, the CLK falls from the falling crossing inside it to
    the next falling crossing, and the first CLK rise of the following period. The first skip
    periods, in which the cell leaves its operating point, are left out."""
    mid = (float(np.max(osc)) + float(np.min(osc))) / 2
    up = crossings(time, osc, mid, "rise")
    down = crossings(time, osc, mid, "fall")
    rises = crossings(time, clk, level, "rise")
    falls = crossings(time, clk, level, "fall")

    periods = []
    for k in range(len(up) - 2):
        # crossings alternate, so a falling one lies between two rising ones
        fall_start = down[(down > up[k]) & (down < up[k + 1])][0]
        fall_end = down[down > up[k + 1]]
        if not len(fall_end):
            break
        these = rises[(rises >= up[k]) & (rises < up[k + 1])]
        following = rises[(rises >= up[k + 1]) & (rises < up[k + 2])]
        those = falls[(falls >= fall_start) & (falls < fall_end[0])]
        periods.append(Period(float(up[k]), float(fall_start), [float(t) for t in these], [float(t) for t in those],
                              float(following[0]) if len(following) else float("inf")))
    periods = periods[skip:]
    if not periods:
        raise SpiceError(f"the record holds no whole period of the input after the first {skip}")
    return periods


def edge_figures(periods):
    """The figures of a record's periods: least and most rises and falls in a period, the
    periods that are not one rise and one fall in order, and the delays where there is one
    edge of each."""
    rise_counts = [len(p.rises) for p in periods]
    fall_counts = [len(p.falls) for p in periods]
    ups = [1e6 * (p.rises[0] - p.start) for p in periods if len(p.rises) == 1]
    downs = [1e6 * (p.falls[0] - p.fall_start) for p in periods if len(p.falls) == 1]

    def least(values):
        return min(values) if values else float("nan")

    def most(values):
        return max(values) if values else float("nan")

    return {"periods": len(periods), "rise_min": min(rise_counts), "rise_max": max(rise_counts),
            "fall_min": min(fall_counts), "fall_max": max(fall_counts),
            "periods_bad": sum(not p.good for p in periods),
            "delay_up_min_us": least(ups), "delay_up_max_us": most(ups),
            "delay_down_min_us": least(downs), "delay_down_max_us": most(downs)}


def wave_periods(path, osc="v(osc_in)", clk="v(clk)"):
    columns = read_wave(path, [osc, clk])
    return input_periods(columns["time"], columns[osc], columns[clk])


def read_edges(text, where="clk_edges output"):
    return read_measures(text, FIGURES, where=where)


@dataclass
class EdgeCheck:
    table: str
    misses: list
    unread: list


HEADER = ("| run | periods | rises a period | falls a period | periods not one and one | rising delay (us) | "
          "falling delay (us) | verdict |")


def span(low, high):
    return "-" if low != low else f"{low:.2f} to {high:.2f}"


def check_runs(folder, bench="clk_edges"):
    """Every run under FOLDER/spec/BENCH: a table, the runs with a period that is not one rise
    and one fall in order, and the runs that cannot be read."""
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise SpiceError(f"no runs under {Path(folder) / 'spec' / bench}")
    lines = [HEADER, "|---" * (HEADER.count(" | ") + 1) + "|"]
    misses, unread = [], []
    for run in runs:
        post = run / "post.log"
        try:
            if not post.is_file():
                raise SpiceError(f"{post}: missing")
            figures = read_edges(post.read_text(errors="replace"), where=str(post))
        except SpiceError as error:
            unread.append(run.name)
            lines.append(f"| {run.name} |" + " - |" * (HEADER.count(" | ") - 1) + f" cannot be read: {error} |")
            continue
        bad = int(figures["periods_bad"])
        if bad:
            misses.append(run.name)
        lines.append(f"| {run.name} | {figures['periods']:.0f} | {figures['rise_min']:.0f} to "
                     f"{figures['rise_max']:.0f} | {figures['fall_min']:.0f} to {figures['fall_max']:.0f} | {bad} | "
                     f"{span(figures['delay_up_min_us'], figures['delay_up_max_us'])} | "
                     f"{span(figures['delay_down_min_us'], figures['delay_down_max_us'])} | "
                     f"{'meets' if not bad else 'misses'} |")
    return EdgeCheck("\n".join(lines), misses, unread)
