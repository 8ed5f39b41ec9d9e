# The dll bench's figures at tt_27 at a 20 ns step limit against its default of 5 ns

import re

import pytest

from conftest import ROOT
from hosprim.model import resonator

CASE = ROOT / "tests" / "cases" / "dll_step_tt_27.txt"
RUNS = ("step_5ns", "step_20ns")
LIMIT_NS = 20
CENTRES = ("top_mean_pct", "bot_mean_pct", "top_worst_pct", "bot_worst_pct")


def read_runs(text):
    """Figures of each run in the case file, keyed by run; a line that does not parse fails."""
    runs = {run: {} for run in RUNS}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) (\w+) += +(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)", line.strip())
        if not match or match[1] not in runs:
            raise ValueError(f"line {number} does not parse: {line!r}")
        runs[match[1]][match[2]] = float(match[3])
    return runs


def differences_ns(runs):
    """Each pulse centre figure's difference between the runs, and each decision zero's
    difference as time on its loop's delay per volt, in nanoseconds."""
    fine, coarse = runs["step_5ns"], runs["step_20ns"]
    period_ns = resonator().period * 1e9
    found = {name: abs(coarse[name] - fine[name]) / 100 * period_ns for name in CENTRES}
    for control, slope in (("vtop_dec", "delay_top_us_per_v"), ("vbot_dec", "delay_bot_us_per_v")):
        found[control] = abs(coarse[control] - fine[control]) * fine[slope] * 1000
    return found


def test_reads_both_runs_and_refuses_a_garbled_line():
    runs = read_runs("# header\nstep_5ns top_mean_pct = -0.3\nstep_20ns top_mean_pct = -0.31\n")
    assert runs["step_5ns"]["top_mean_pct"] == -0.3
    with pytest.raises(ValueError):
        read_runs("step_5ns top_mean_pct = minus\n")
    with pytest.raises(ValueError):
        read_runs("step_2ns top_mean_pct = 1\n")


def test_differences_in_both_orders_and_just_past_the_limit():
    period_ns = resonator().period * 1e9
    base = {name: 0.0 for name in CENTRES} | {"vtop_dec": 0.4, "vbot_dec": 0.4, "delay_top_us_per_v": 20.0,
                                              "delay_bot_us_per_v": 30.0}
    past = dict(base, top_mean_pct=100 * 20.5 / period_ns)
    inside = dict(base, top_mean_pct=100 * 19.5 / period_ns)
    assert differences_ns({"step_5ns": base, "step_20ns": past})["top_mean_pct"] > LIMIT_NS
    assert differences_ns({"step_5ns": past, "step_20ns": base})["top_mean_pct"] > LIMIT_NS
    assert differences_ns({"step_5ns": base, "step_20ns": inside})["top_mean_pct"] < LIMIT_NS
    shifted = dict(base, vbot_dec=0.4 + 0.0007)
    assert differences_ns({"step_5ns": base, "step_20ns": shifted})["vbot_dec"] == pytest.approx(21, abs=0.01)


def test_missing_case_fails():
    with pytest.raises(FileNotFoundError):
        read_runs((ROOT / "tests" / "cases" / "no_such_case.txt").read_text())


def case_runs():
    runs = read_runs(CASE.read_text())
    for run in RUNS:
        missing = [name for name in CENTRES + ("vtop_dec", "vbot_dec") if name not in runs[run]]
        assert not missing, f"{CASE}: {run} lacks {', '.join(missing)}"
    return runs


MISS = ("listed miss: at a 20 ns step limit the first run of the tt_27 lock search had no BOT pulse after "
        "the MN1 loop's E0, so the search stopped and the 20 ns run has no figures "
        "(tests/cases/dll_step_tt_27.txt, signoff/pending project:dll:step)")


@pytest.mark.xfail(reason=MISS, strict=True)
@pytest.mark.parametrize("figure", CENTRES + ("vtop_dec", "vbot_dec"))
def test_step_limits_agree_within_20_ns(figure):
    found = differences_ns(case_runs())[figure]
    print(f"{figure}: {found:.1f} ns between 5 and 20 ns step limits")
    assert found <= LIMIT_NS
