# Comparator part of the chain bench: reading its runs, the Monte Carlo summary of the
# reference error, and the hand estimate of the core's delay from C dV / I

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .spice import SpiceError, read_measures

FIGURES = ("shoot_runs", "delay_up_us", "delay_down_us", "ref_err_mv", "tau_ms", "comp_fc", "ref_fc", "comp_na",
           "ref_na", "stages_fc", "clk_rise_ns", "clk_fall_ns")
# the low-pass alone, with its samples placed by ideal phases (benches/lp_peak.sp)
PEAK_FIGURES = ("shoot_runs", "ref_err_mv", "tau_ms")
BENCHES = {"chain": FIGURES, "lp_peak": PEAK_FIGURES}
NO_STEADY = "shooting did not converge"
BOLTZMANN_OVER_Q = 8.617333e-5  # V per K


def read_chain(text, where="chain bench output", names=FIGURES):
    """Figures of one chain run; a search that did not converge, a NaN or a missing figure fails."""
    if NO_STEADY in text:
        raise SpiceError(f"{where}: {NO_STEADY}, so the low-pass node has no steady value here")
    figures = read_measures(text, names, where=where)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise SpiceError(f"{where}: {', '.join(bad)} is not a finite number")
    if figures["tau_ms"] <= 0:
        raise SpiceError(f"{where}: tau_ms {figures['tau_ms']:g} is not positive, so the reference does not settle")
    return figures


def spread(values):
    """Mean and sample standard deviation."""
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((x - mean) ** 2 for x in values) / (len(values) - 1))


def verdict(reasons):
    """A corner's verdict: it meets, or misses for the reasons given."""
    return "meets" if not reasons else "misses: " + "; ".join(reasons)


@dataclass
class CornerSummary:
    corner: str
    samples: int
    unsettled: list
    unmeasured: list
    ref_err: list
    tau: list
    delay_up: list
    delay_down: list

    @property
    def mean(self):
        return spread(self.ref_err)[0]

    @property
    def sigma(self):
        return spread(self.ref_err)[1]

    @property
    def worst(self):
        """Systematic plus 3 sigma: the larger distance of mean +- 3 sigma from zero."""
        return max(abs(self.mean - 3 * self.sigma), abs(self.mean + 3 * self.sigma))


def sample_number(path):
    match = re.search(r"_sample_(\d+)$", path.name)
    if not match:
        raise SpiceError(f"{path}: not a sample folder")
    return int(match.group(1))


def summarise_corner(folder, corner, expected, bench="chain"):
    """Read every sample's run.log of one corner; a missing sample or a garbled log fails."""
    if bench not in BENCHES:
        raise SpiceError(f"unknown bench {bench}; known: {', '.join(BENCHES)}")
    base = Path(folder) / corner / "spec" / bench
    runs = sorted(base.glob(f"{corner}_sample_*"), key=sample_number) if base.is_dir() else []
    if len(runs) != expected:
        raise SpiceError(f"{base}: {len(runs)} sample folders, expected {expected}")
    summary = CornerSummary(corner, expected, [], [], [], [], [], [])
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise SpiceError(f"{log}: missing")
        text = log.read_text(errors="replace")
        if NO_STEADY in text:
            summary.unsettled.append(sample_number(run))
            continue
        try:
            figures = read_chain(text, where=str(log), names=BENCHES[bench])
        except SpiceError as error:
            # a sample whose run printed no usable figures is a miss of that corner, listed
            summary.unmeasured.append((sample_number(run), str(error)))
            continue
        summary.ref_err.append(figures["ref_err_mv"])
        summary.tau.append(figures["tau_ms"])
        if "delay_up_us" in figures:
            summary.delay_up.append(figures["delay_up_us"])
            summary.delay_down.append(figures["delay_down_us"])
    if len(summary.ref_err) < 2:
        raise SpiceError(f"{base}: fewer than two samples gave figures, so there is no spread")
    return summary


def steer_delay(charge, current, slope, n=1.4, temp_c=27.0):
    """Time after the crossing at which an input pair on a ramp has moved `charge` onto its output.

    The pair's output current is current * tanh(S t / (2 n U_T)), so the charge after t is
    current * tau * ln cosh(t / tau) with tau = 2 n U_T / S. All values in SI units.
    """
    for name, value in (("charge", charge), ("current", current), ("slope", slope), ("n", n)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    ut = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    tau = 2 * n * ut / slope
    y = charge / (current * tau)
    # acosh(exp(y)) = y + ln(1 + sqrt(1 - exp(-2y))), which stays finite for large y
    return tau * (y + math.log1p(math.sqrt(-math.expm1(-2 * y))))


# limits of the reference from the Signal path section of the design
REF_ERR_MAX_MV = 2.0
TAU_MIN_MS = 0.77
TAU_MAX_MS = 2.0
CORNERS = ("tt_27", "tt_85", "ss_27", "ss_85", "ff_27", "ff_85")


def span(values):
    return f"{min(values):.2f} to {max(values):.2f}" if values else "-"


def summary_table(summaries):
    """Markdown table of the reference error over mismatch, with each corner's verdict."""
    lines = ["| corner | settled | mean (mV) | sigma (mV) | systematic + 3 sigma (mV) | tau (ms) | "
             "delay up (us) | delay down (us) | reference |",
             "|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for s in summaries:
        reasons = []
        if s.unsettled:
            reasons.append(f"{len(s.unsettled)} samples without a steady value")
        if s.unmeasured:
            reasons.append(f"{len(s.unmeasured)} samples without figures")
        if s.worst > REF_ERR_MAX_MV:
            reasons.append(f"error {s.worst:.2f} mV over {REF_ERR_MAX_MV:g}")
        if min(s.tau) < TAU_MIN_MS or max(s.tau) > TAU_MAX_MS:
            reasons.append(f"tau {min(s.tau):.2f} to {max(s.tau):.2f} ms outside {TAU_MIN_MS:g} to {TAU_MAX_MS:g}")
        if reasons:
            misses.append(s.corner)
        lines.append(f"| {s.corner} | {len(s.ref_err)} of {s.samples} | {s.mean:.2f} | {s.sigma:.2f} | "
                     f"{s.worst:.2f} | {min(s.tau):.2f} to {max(s.tau):.2f} | "
                     f"{span(s.delay_up)} | {span(s.delay_down)} | {verdict(reasons)} |")
    return "\n".join(lines), misses


def check_nominal(folder, corners, bench="lp_peak"):
    """Each corner's nominal run from `signoff sim ... BENCH --out FOLDER`, against the limits.

    Returns the table and the corners that miss; a run without figures misses its corner,
    and a missing log raises.
    """
    if bench not in BENCHES:
        raise SpiceError(f"unknown bench {bench}; known: {', '.join(BENCHES)}")
    lines = ["| corner | ref_err (mV) | tau (ms) | reference |", "|---|---|---|---|"]
    misses = []
    for corner in corners:
        log = Path(folder) / "spec" / bench / corner / "run.log"
        if not log.is_file():
            raise SpiceError(f"{log}: missing")
        try:
            figures = read_chain(log.read_text(errors="replace"), where=str(log), names=BENCHES[bench])
        except SpiceError as error:
            # a run without figures (no steady value, an ngspice error) misses its corner
            misses.append(corner)
            lines.append(f"| {corner} | - | - | misses: {error} |")
            continue
        reasons = []
        if abs(figures["ref_err_mv"]) > REF_ERR_MAX_MV:
            reasons.append(f"error {figures['ref_err_mv']:.2f} mV beyond {REF_ERR_MAX_MV:g}")
        if not TAU_MIN_MS <= figures["tau_ms"] <= TAU_MAX_MS:
            reasons.append(f"tau {figures['tau_ms']:.2f} ms outside {TAU_MIN_MS:g} to {TAU_MAX_MS:g}")
        if reasons:
            misses.append(corner)
        lines.append(f"| {corner} | {figures['ref_err_mv']:.2f} | {figures['tau_ms']:.2f} | {verdict(reasons)} |")
    return "\n".join(lines), misses
