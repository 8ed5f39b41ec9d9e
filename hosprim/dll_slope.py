# Opened pulse timing loop: each controlled delay against its control, from the runs of
# benches/dll_open.sp swept over the control (make dll-open), and its delay per volt

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import SpiceError, read_measures

# the delay per volt may differ by 15% across a control's range (the Pulse timing section)
FACTOR_MAX = 1.15
# each loop's controlled delay: MP1's from the rising CLK edge, MN1's from MP1's E0
LOOPS = {"top": "delay_top_us", "bot": "delay_bot_us"}
RUN = re.compile(r"^(?P<corner>[a-z]+_-?[0-9]+)_vc_(?P<vc>[0-9.]+)$")


@dataclass
class Slope:
    controls: list
    delays: list
    per_volt: list
    # controls at which the run found no E0 of this loop in its measured period
    missing: tuple = ()

    @property
    def factor(self):
        """Largest delay per volt over the least; infinite when one is not positive or when
        a control gave no E0."""
        least = min(self.per_volt)
        if least <= 0 or self.missing:
            return math.inf
        return max(self.per_volt) / least

    def middle(self):
        """Delay per volt of the interval that holds the middle of the swept range."""
        centre = (self.controls[0] + self.controls[-1]) / 2
        mids = [(lo + hi) / 2 for lo, hi in zip(self.controls, self.controls[1:])]
        nearest = min(range(len(mids)), key=lambda i: abs(mids[i] - centre))
        return self.per_volt[nearest]


def slope(points, missing=()):
    """Slope of a loop from (control, delay in us) points; needs 3 distinct controls or more.
    `missing` lists the controls at which the run found no E0."""
    points = sorted(points)
    controls = [c for c, _ in points]
    if len(controls) < 3:
        raise SpiceError(f"{len(controls)} control points, not 3 or more")
    if len(set(controls)) != len(controls):
        raise SpiceError("a control is swept twice")
    delays = [d for _, d in points]
    if not all(math.isfinite(d) for d in delays):
        raise SpiceError("a delay is not a finite number")
    per_volt = [(d1 - d0) / (c1 - c0) for (c0, d0), (c1, d1) in zip(points, points[1:])]
    return Slope(controls, delays, per_volt, tuple(sorted(missing)))


def read_sweep(folder, corners, bench="dll_open"):
    """Each corner's slope of each loop from `signoff sim ... dll_open --at vc=...` in FOLDER.

    Returns {corner: {loop: Slope}}. A delay that the deck prints with no value (its E0 was
    not found in the measured period) is listed as missing; a corner without runs, a run
    without its log, a delay that is not printed or is garbled, or fewer than three delays
    of a loop fail.
    """
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise SpiceError(f"{base}: missing")
    runs = {}
    for run in sorted(base.iterdir()):
        match = RUN.match(run.name)
        if match:
            runs.setdefault(match["corner"], []).append((float(match["vc"]), run))
    found = {}
    for corner in corners:
        if corner not in runs:
            raise SpiceError(f"{base}: no run of {corner}")
        points = {loop: [] for loop in LOOPS}
        missing = {loop: [] for loop in LOOPS}
        for vc, run in runs[corner]:
            log = run / "run.log"
            if not log.is_file():
                raise SpiceError(f"{log}: missing")
            text = log.read_text(errors="replace")
            empty = set(re.findall(r"^(\w+) = *$", text, re.MULTILINE))
            for loop, name in LOOPS.items():
                if name in empty:
                    missing[loop].append(vc)
            figures = read_measures(text, tuple(n for n in LOOPS.values() if n not in empty), where=str(log))
            for loop, name in LOOPS.items():
                if name not in empty:
                    points[loop].append((vc, figures[name]))
        try:
            found[corner] = {loop: slope(points[loop], missing[loop]) for loop in LOOPS}
        except SpiceError as error:
            raise SpiceError(f"{base}: {corner}: {error}")
    return found


HEADER = ("| corner | loop | controls (V) | delays (us) | per volt, low end / middle / high end (us/V) | "
          "largest / least | verdict |")


def table(found):
    """Markdown table of every corner's and loop's delay per volt, and the misses."""
    lines = [HEADER, "|---" * 7 + "|"]
    misses = []
    for corner, loops in found.items():
        for loop, s in loops.items():
            verdict = "meets" if s.factor <= FACTOR_MAX else f"misses {FACTOR_MAX:g}"
            if s.missing:
                verdict = f"misses: no E0 at {', '.join(f'{c:g}' for c in s.missing)} V"
            if s.factor > FACTOR_MAX:
                misses.append(f"{corner} {loop}")
            lines.append(f"| {corner} | {loop} | {', '.join(f'{c:g}' for c in s.controls)} | "
                         f"{', '.join(f'{d:.2f}' for d in s.delays)} | "
                         f"{s.per_volt[0]:.1f} / {s.middle():.1f} / {s.per_volt[-1]:.1f} | {s.factor:.2f} | {verdict} |")
    return "\n".join(lines), misses


def plot(found, out):
    """Each loop's delay against its control at each corner, one panel a loop."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharex=True)
    titles = {"top": "MP1 loop: rising CLK to E0", "bot": "MN1 loop: MP1's E0 to E0"}
    for axis, loop in zip(axes, LOOPS):
        for corner, loops in found.items():
            s = loops[loop]
            axis.plot(s.controls, s.delays, marker="o", label=corner)
        axis.set_title(titles[loop], fontsize=10)
        axis.set_xlabel("control (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("controlled delay (us)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110, metadata={"Description": "generated by hosprim dll slope from make dll-open"})
    plt.close(figure)
