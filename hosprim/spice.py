# Ideal-switch ngspice runs and their steady state

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import constants, model
from .netlist import render

VMID = constants.VDD / 2
CYCLES = 40
# pulses left out of the growth fit while the start settles
SETTLE_PULSES = 30
STARTS = (0.97, 1.0, 1.03)
# shooting rounds before a point counts as having no steady state
ROUNDS = 4
# an ngspice run of this deck takes well under a second; this only catches a hang
TIMEOUT = 600


class SpiceError(RuntimeError):
    pass


class NoSteadyState(SpiceError):
    pass


class OutOfReach(NoSteadyState):
    """The growth is zero outside the runs; shoot again from there."""

    def __init__(self, message, settled):
        super().__init__(message)
        self.settled = settled


def start_swing():
    """Full-settling swing of the nominal design, the start of every oscillation bench."""
    return float(model.sweep([1.0])["vosc_eq6"][0])


def resonator_netlist(generated=False):
    return render("resonator.sp.j2", generated=generated, vstart=f"{start_swing():.6g}", vsup=f"{constants.VSUP:g}", lx=f"{constants.LX:g}", cx=f"{constants.CX:g}",
                  rx=f"{constants.RX:g}", cp=f"{constants.CP:g}", co1=f"{constants.CO1:g}",
                  co2=f"{constants.CO2:g}")


def ideal_switch_deck(rsw, vpp, ton=constants.T_ON, vsup=constants.VSUP, cycles=CYCLES):
    return render("ideal_switch.sp.j2", resonator=resonator_netlist(), rsw=f"{rsw:.6g}", vpp=f"{vpp:.9g}",
                  ton=f"{ton:.6g}", vsup=f"{vsup:.6g}", vmid=f"{VMID:g}", cycles=cycles)


def run_ngspice(deck, folder, timeout=TIMEOUT):
    """Write one deck into its own folder and run it there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    return run_deck(folder / "deck.sp", folder, timeout)


def run_deck(deck, folder, timeout=TIMEOUT):
    """Run a deck in batch mode from a run folder, on one thread, and return its output."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # resolve the deck first, because ngspice runs from the run folder
    deck = Path(deck).resolve()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish within {timeout} s on {deck}")
    (folder / "ngspice.out").write_text(result.stdout)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck}; see {folder / 'ngspice.out'}")
    return result.stdout


_MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def read_measures(text, names, where="ngspice output"):
    """Every name must be printed exactly once with a number, or the run fails."""
    found = {}
    for line in text.splitlines():
        match = _MEASURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise SpiceError(f"{where}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SpiceError(f"{where}: {name} reads '{value}', not a number")
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:4]) + (" ..." if len(missing) > 4 else "")
        raise SpiceError(f"{where}: no value for {shown} ({len(missing)} of {len(names)} measures missing)")
    return found


@dataclass(frozen=True)
class Run:
    start: float
    swing: float
    growth: float
    energy: float
    residual: float


def analyse_pulses(pre, post, energy, settle=SETTLE_PULSES):
    """Swing, growth per cycle and supply energy per cycle from the samples around each pulse."""
    pre, post, energy = (np.asarray(values, dtype=float) for values in (pre, post, energy))
    if not (len(pre) == len(post) == len(energy)) or len(pre) < settle + 6 or len(pre) % 2:
        raise SpiceError(f"need an even number of pulses, at least {settle + 6}, with every sample")
    # OSC_DRV level at each pulse, between its value before and after
    level = (pre + post) / 2
    half_swings = np.abs(np.diff(level))[settle - 1:]
    index = np.arange(len(half_swings))
    slope = np.polyfit(index, half_swings, 1)[0]
    used = energy[settle:]
    return dict(swing=float(half_swings.mean()), growth=float(2 * slope),
                energy=float(2 * used.mean()), residual=float(np.abs(post - pre)[settle:].mean()))


def steady_state(runs):
    """Zero of the growth per cycle, found by a line through the runs, and the energy there."""
    if len(runs) < 2:
        raise NoSteadyState("need at least two runs to find where the growth is zero")
    swing = np.array([run.swing for run in runs])
    growth = np.array([run.growth for run in runs])
    energy = np.array([run.energy for run in runs])
    if np.ptp(swing) <= 0:
        raise NoSteadyState("the runs ended at the same swing, so the growth has no slope")
    slope, offset = np.polyfit(swing, growth, 1)
    if slope >= 0:
        raise NoSteadyState(f"the growth rises with the swing ({slope:.3g} per volt), so no swing is stable")
    settled = -offset / slope
    low, high = swing.min(), swing.max()
    span = high - low
    if settled <= 0:
        raise NoSteadyState(f"the growth is zero at {settled:.4g} V, so the swing decays away")
    if not (low - span <= settled <= high + span):
        raise OutOfReach(f"the growth is zero at {settled:.4g} V, outside the runs' {low:.4g} to {high:.4g} V "
                         "by more than their span", settled)
    energy_slope, energy_offset = np.polyfit(swing, energy, 1)
    return float(settled), float(energy_slope * settled + energy_offset)


def one_run(rsw, vpp, folder, ton=constants.T_ON, vsup=constants.VSUP, cycles=CYCLES):
    text = run_ngspice(ideal_switch_deck(rsw, vpp, ton, vsup, cycles), folder)
    pulses = range(1, 2 * cycles + 1)
    names = [f"{kind}_{pulse}" for pulse in pulses for kind in ("pre", "post", "energy")]
    values = read_measures(text, names, where=f"{folder}/ngspice.out")
    figures = analyse_pulses([values[f"pre_{pulse}"] for pulse in pulses],
                             [values[f"post_{pulse}"] for pulse in pulses],
                             [values[f"energy_{pulse}"] for pulse in pulses])
    return Run(start=vpp, **figures)


def sweep(points, folder, ton=constants.T_ON, vsup=constants.VSUP, jobs=None, echo=print):
    """Shoot every (rsw, model swing) point, running the short runs in parallel.

    A point whose growth is zero outside its runs is shot again around that zero, so the
    result does not rest on the model's guess being close.
    """
    folder = Path(folder)
    jobs = jobs or len(os.sched_getaffinity(0))
    guesses = {point: swing for point, (_, swing) in enumerate(points)}
    results = {}
    for shot in range(1, ROUNDS + 1):
        tasks = []
        for point, guess in guesses.items():
            for number, factor in enumerate(STARTS):
                tasks.append((point, points[point][0], guess * factor,
                              folder / f"point{point}" / f"round{shot}_start{number}"))
        echo(f"ngspice: round {shot}, {len(tasks)} runs of {CYCLES} cycles at {len(guesses)} values of R_SW "
             f"on {jobs} cores")
        finished = run_all(tasks, ton, vsup, jobs, echo)
        retry = {}
        for point in guesses:
            rsw = points[point][0]
            try:
                results[point] = steady_state([run for key, run in finished if key == point])
            except OutOfReach as error:
                echo(f"ngspice: R_SW {rsw:.4g} ohm: {error}; shooting again there")
                retry[point] = error.settled
            except NoSteadyState as error:
                raise NoSteadyState(f"R_SW {rsw:.4g} ohm: {error}")
        guesses = retry
        if not guesses:
            return [results[point] for point in range(len(points))]
    missed = ", ".join(f"{points[point][0]:.4g} ohm" for point in guesses)
    raise NoSteadyState(f"no steady state within reach after {ROUNDS} rounds at R_SW {missed}")


def run_all(tasks, ton, vsup, jobs, echo):
    done = 0

    def work(task):
        nonlocal done
        point, rsw, vpp, run_folder = task
        run = one_run(rsw, vpp, run_folder, ton, vsup)
        done += 1
        echo(f"ngspice: {done}/{len(tasks)} R_SW {rsw:.4g} ohm, start {vpp:.4f} V, growth {run.growth:+.3e} V per cycle")
        return point, run

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(work, tasks))


START_DECK = Path(__file__).resolve().parent.parent / "benches" / "model" / "start_check.sp"
START_LIMIT_PCT = 1.0
DECAY_LIMIT_POINTS = 0.1
START_FIGURES = ("start_vpp", "first_swing_v", "first_swing_err_pct", "decay_pct", "decay_expected_pct")


def start_verdict(figures):
    """The start holds if the first cycle swings within 1% of the start and the decay is the resonator's own."""
    misses = []
    if not abs(figures["first_swing_err_pct"]) <= START_LIMIT_PCT:
        misses.append(f"first-cycle swing {figures['first_swing_v']:.6g} V is {figures['first_swing_err_pct']:+.3f}% "
                      f"from the start {figures['start_vpp']:.6g} V (limit {START_LIMIT_PCT:g}%)")
    distance = figures["decay_pct"] - figures["decay_expected_pct"]
    if not abs(distance) <= DECAY_LIMIT_POINTS:
        misses.append(f"decay {figures['decay_pct']:.4f}% is {distance:+.4f} points from "
                      f"100(1 - exp(-39 pi/Q)) = {figures['decay_expected_pct']:.4f}% (limit {DECAY_LIMIT_POINTS:g})")
    return misses


def start_check(folder, deck=START_DECK):
    """Run the start-state deck with the switches held open and return its figures and misses."""
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SpiceError(f"no start-state deck at {deck}")
    folder = Path(folder)
    text = run_deck(deck, folder)
    figures = read_measures(text, START_FIGURES, where=str(folder / "ngspice.out"))
    return figures, start_verdict(figures)
