# Ideal-switch runs, shooting and the start state

import os
import stat
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, need_tools, run_hosprim
from hosprim import model, spice
from hosprim.spice import NoSteadyState, Run, SpiceError


def test_generated_resonator_library_is_current():
    committed = (ROOT / "benches" / "lib" / "resonator.sp").read_text()
    assert committed == spice.resonator_netlist(generated=True), "run 'make resonator-lib'"


def test_reads_every_measure():
    text = "pre_1               =  -3.927844e-01\npost_1 = 4.0e-01 at= 1e-6\nother = 3\n"
    assert spice.read_measures(text, ["pre_1", "post_1"]) == {"pre_1": -0.3927844, "post_1": 0.4}


@pytest.mark.parametrize("text", [
    "pre_1 = -3.9e-01\n",                      # post_1 missing
    "pre_1 = -3.9e-01\npost_1 = failed\n",     # garbled value
    "pre_1 = 1\npre_1 = 2\npost_1 = 3\n",      # printed twice
    "",                                        # empty output
    "Error: no such vector drive\n",
])
def test_garbled_or_missing_measures_fail(text):
    with pytest.raises(SpiceError):
        spice.read_measures(text, ["pre_1", "post_1"])


def pulses(swing, growth, count=80, residual=0.01, energy=10e-15):
    """Samples around alternate bottom and top pulses of a swing growing by growth per cycle."""
    pre, post = [], []
    for pulse in range(1, count + 1):
        level = (swing + growth * pulse / 2) / 2 * (1 if pulse % 2 == 0 else -1)
        step = residual / 2 * (1 if pulse % 2 == 0 else -1)
        pre.append(level - step)
        post.append(level + step)
    return pre, post, [energy / 2] * count


def test_growth_of_known_samples():
    figures = spice.analyse_pulses(*pulses(0.5, 2e-4))
    print(figures)
    assert figures["growth"] == pytest.approx(2e-4, rel=1e-6)
    assert figures["residual"] == pytest.approx(0.01)
    assert figures["energy"] == pytest.approx(10e-15)


def test_too_few_pulses_fail():
    with pytest.raises(SpiceError):
        spice.analyse_pulses(*pulses(0.5, 0.0, count=34))


def runs_around(settled, slope=-0.03, swings=(0.97, 1.0, 1.03)):
    return [Run(start=settled * factor, swing=settled * factor, growth=slope * settled * (factor - 1),
                energy=20e-15 - 1e-14 * (factor - 1), residual=0.01) for factor in swings]


def test_steady_state_in_any_order():
    runs = runs_around(0.6)
    for order in (runs, runs[::-1], [runs[1], runs[2], runs[0]]):
        settled, energy = spice.steady_state(order)
        assert settled == pytest.approx(0.6)
        assert energy == pytest.approx(20e-15)


def test_growth_that_never_crosses_zero_has_no_steady_state():
    # a resonator that only decays settles at zero swing, far outside the runs
    runs = [Run(start=s, swing=s, growth=-6.3e-4 * s, energy=0.0, residual=0.0) for s in (0.76, 0.79, 0.81)]
    with pytest.raises(NoSteadyState, match="decays away"):
        spice.steady_state(runs)


def test_growth_rising_with_swing_has_no_steady_state():
    with pytest.raises(NoSteadyState, match="rises"):
        spice.steady_state(runs_around(0.6, slope=+0.03))


def test_single_run_has_no_steady_state():
    with pytest.raises(NoSteadyState):
        spice.steady_state(runs_around(0.6)[:1])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run_ngspice("* empty\n.end\n", tmp_path / "run")
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.start_check(tmp_path / "start")


def fake_ngspice(folder, script):
    path = Path(folder) / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_sweep_with_garbled_ngspice_fails(tmp_path):
    path = fake_ngspice(tmp_path, "echo 'pre_1 = 0.4x'\necho 'post_1 = banana'\nexit 0\n")
    env = dict(os.environ, PATH=path)
    result = run_hosprim("model", "sweep-rsw", "--rsw", "1k", "--spice", "--jobs", "1", "-o",
                         str(tmp_path / "out"), env=env)
    print(result.stdout)
    assert result.returncode == 1
    assert "not a number" in result.stdout or "no value" in result.stdout
    assert "PASS" not in result.stdout


def test_sweep_with_crashing_ngspice_fails(tmp_path):
    path = fake_ngspice(tmp_path, "echo 'Segmentation fault'\nexit 139\n")
    result = run_hosprim("model", "sweep-rsw", "--rsw", "1k", "--spice", "--jobs", "1", "-o",
                         str(tmp_path / "out"), env=dict(os.environ, PATH=path))
    print(result.stdout)
    assert result.returncode == 1 and "exited with 139" in result.stdout


def test_ideal_switch_runs_settle_at_the_model_swing(tmp_path):
    need_tools("ngspice")
    for rsw in (1e3, 1e7):
        swing = float(model.sweep([rsw])["vosc_eq4"][0])
        runs = [spice.one_run(rsw, swing * factor, tmp_path / f"{rsw:g}_{factor}") for factor in spice.STARTS]
        print(rsw, runs)
        # the run started below the model's swing grows, the one above decays
        assert runs[0].growth > 0 > runs[-1].growth
        settled, _ = spice.steady_state(runs)
        assert settled == pytest.approx(swing, rel=0.02)


def test_start_state_holds(tmp_path):
    need_tools("ngspice")
    figures, misses = spice.start_check(tmp_path)
    print(figures)
    assert figures["start_vpp"] == pytest.approx(spice.start_swing(), rel=1e-5)
    assert misses == []


def test_start_without_the_cx_source_fails(tmp_path):
    # a node .ic alone leaves no motional charge, so the first cycle does not swing as started
    need_tools("ngspice")
    decks = tmp_path / "benches"
    (decks / "lib").mkdir(parents=True)
    (decks / "model").mkdir()
    library = (ROOT / "benches" / "lib" / "resonator.sp").read_text()
    assert "pwl(0 {vcharge} 10p 0)" in library
    (decks / "lib" / "resonator.sp").write_text(library.replace("pwl(0 {vcharge} 10p 0)", "0"))
    deck = decks / "model" / "start_check.sp"
    deck.write_text((ROOT / "benches" / "model" / "start_check.sp").read_text())
    result = run_hosprim("model", "start-check", "--deck", str(deck), "-o", str(tmp_path / "run"))
    print(result.stdout)
    assert result.returncode == 1
    assert "PASS" not in result.stdout


def figures(first_err, decay, expected=2.4216):
    return dict(start_vpp=0.786, first_swing_v=0.786 * (1 + first_err / 100), first_swing_err_pct=first_err,
                decay_pct=decay, decay_expected_pct=expected)


@pytest.mark.parametrize("first_err", [1.001, -1.001])
def test_start_just_past_one_percent_fails(first_err):
    assert spice.start_verdict(figures(first_err, 2.4216))


@pytest.mark.parametrize("first_err", [0.999, -0.999])
def test_start_just_inside_one_percent_passes(first_err):
    assert not spice.start_verdict(figures(first_err, 2.4216))


@pytest.mark.parametrize("decay, caught", [(2.5217, True), (2.3215, True), (2.5215, False), (2.3217, False)])
def test_decay_tenth_of_a_point(decay, caught):
    assert bool(spice.start_verdict(figures(0.0, decay))) == caught


def test_garbled_start_figure_fails():
    with pytest.raises(SpiceError):
        spice.read_measures("start_vpp = 0.786\ndecay_pct = inf%\n", spice.START_FIGURES)


def test_zero_far_outside_the_runs_is_out_of_reach():
    runs = runs_around(0.6, swings=(0.47, 0.48, 0.49))
    with pytest.raises(spice.OutOfReach) as caught:
        spice.steady_state(runs)
    assert caught.value.settled == pytest.approx(0.6)


def test_sweep_shoots_again_from_a_poor_guess(tmp_path):
    # a guess 30% low still ends at the model's swing, after a second round
    need_tools("ngspice")
    swing = float(model.sweep([1e6])["vosc_eq4"][0])
    lines = []
    (settled, _), = spice.sweep([(1e6, 0.7 * swing)], tmp_path, jobs=2, echo=lines.append)
    print("\n".join(lines))
    assert any("shooting again" in line for line in lines)
    assert settled == pytest.approx(swing, rel=0.005)


def test_run_folder_given_relative_to_the_project(tmp_path, monkeypatch):
    # make model-check names its run folders relative to the project's root
    need_tools("ngspice")
    monkeypatch.chdir(tmp_path)
    swing = float(model.sweep([1e3])["vosc_eq4"][0])
    run = spice.one_run(1e3, swing, "build/relative/start0")
    assert run.swing == pytest.approx(swing, rel=0.02)
