# Quarter-period timer: its Monte Carlo summary and the hand estimate of a stage's trip

import math
from dataclasses import dataclass, field
from pathlib import Path

from .chain import sample_number, spread, verdict
from .spice import SpiceError, read_measures

FIGURES = ("k_top", "k_bot", "timer_top_us", "timer_bot_us", "detect_top_us", "detect_bot_us",
           "centre_top_us", "centre_bot_us", "timer_fc", "oneshot_fc")

# limits from the Budgets table of the design and the timer's ratio requirement
K_SIGMA_MAX_PCT = 1.3
MISMATCH_3SIGMA_MAX_US = 0.15
PERIOD_US = 1e6 / 32.95e3

# MIM capacitance per area and per perimeter, the kit's nominal values (F/um2, F/um)
MIM_AREA = 2.0e-15
MIM_PERIMETER = 0.19e-15


def read_timer(text, where="timer bench output"):
    """Figures of one timer run; a missing, repeated or non-finite figure fails."""
    figures = read_measures(text, FIGURES, where=where)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise SpiceError(f"{where}: {', '.join(bad)} is not a finite number")
    for name in ("k_top", "k_bot"):
        if figures[name] <= 0:
            raise SpiceError(f"{where}: {name} {figures[name]:g} is not positive")
    return figures


@dataclass
class TimerSummary:
    corner: str
    samples: int
    unmeasured: list = field(default_factory=list)
    runs: list = field(default_factory=list)

    def column(self, name):
        return [run[name] for run in self.runs]

    def k_sigma_pct(self, side):
        mean, sigma = spread(self.column(f"k_{side}"))
        return 100 * sigma / mean

    def centre_3sigma_us(self, side):
        return 3 * spread(self.column(f"centre_{side}_us"))[1]

    @property
    def worst_k_sigma_pct(self):
        return max(self.k_sigma_pct("top"), self.k_sigma_pct("bot"))

    @property
    def worst_centre_3sigma_us(self):
        return max(self.centre_3sigma_us("top"), self.centre_3sigma_us("bot"))


def summarise_timer(folder, corner, expected):
    """Every sample of FOLDER/<corner>/spec/timer_mc; a missing folder or log fails, and a
    sample without figures is listed as a miss of its corner."""
    base = Path(folder) / corner / "spec" / "timer_mc"
    runs = sorted(base.glob(f"{corner}_sample_*"), key=sample_number) if base.is_dir() else []
    if len(runs) != expected:
        raise SpiceError(f"{base}: {len(runs)} sample folders, expected {expected}")
    summary = TimerSummary(corner, expected)
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise SpiceError(f"{log}: missing")
        try:
            summary.runs.append(read_timer(log.read_text(errors="replace"), where=str(log)))
        except SpiceError as error:
            summary.unmeasured.append((sample_number(run), str(error)))
    if len(summary.runs) < 2:
        raise SpiceError(f"{base}: fewer than two samples gave figures, so there is no spread")
    return summary


def timer_table(summaries):
    """Markdown table of the ratio and pulse-centre spread, with each corner's verdict."""
    lines = ["| corner | measured | sigma(k)/k top / bottom (%) | centre 3 sigma top / bottom (us) | "
             "centre 3 sigma (% of T) | centre mean top / bottom (us) | timer |",
             "|---|---|---|---|---|---|---|"]
    misses = []
    for s in summaries:
        reasons = []
        if s.unmeasured:
            reasons.append(f"{len(s.unmeasured)} samples without figures")
        if s.worst_k_sigma_pct > K_SIGMA_MAX_PCT:
            reasons.append(f"sigma(k)/k {s.worst_k_sigma_pct:.2f}% over {K_SIGMA_MAX_PCT:g}%")
        if s.worst_centre_3sigma_us > MISMATCH_3SIGMA_MAX_US:
            reasons.append(f"3 sigma {s.worst_centre_3sigma_us:.3f} us over {MISMATCH_3SIGMA_MAX_US:g} us")
        if reasons:
            misses.append(s.corner)
        top_mean, bot_mean = spread(s.column("centre_top_us"))[0], spread(s.column("centre_bot_us"))[0]
        lines.append(f"| {s.corner} | {len(s.runs)} of {s.samples} | {s.k_sigma_pct('top'):.2f} / "
                     f"{s.k_sigma_pct('bot'):.2f} | {s.centre_3sigma_us('top'):.3f} / "
                     f"{s.centre_3sigma_us('bot'):.3f} | {100 * s.worst_centre_3sigma_us / PERIOD_US:.2f} | "
                     f"{top_mean:.2f} / {bot_mean:.2f} | {verdict(reasons)} |")
    return "\n".join(lines), misses


def mim_capacitance(side):
    """Nominal capacitance of a square MIM plate of the given side in um, in F."""
    if not math.isfinite(side) or side <= 0:
        raise ValueError(f"side must be a positive number, not {side!r}")
    return MIM_AREA * side * side + MIM_PERIMETER * 4 * side


def hand_trip_us(c1_side, c2_side, detect_us, period_us=PERIOD_US):
    """Trip after the stage's edge: (T/2)/k with k = C1/C2 of the drawn plates, plus the detector's delay."""
    k = mim_capacitance(c1_side) / mim_capacitance(c2_side)
    return period_us / 2 / k + detect_us

