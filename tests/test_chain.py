# Chain bench: reading its runs, the Monte Carlo summary, and the hand check of the core's delay

import math
import re
import subprocess

import pytest

from conftest import ROOT, assert_summary_exits, need_tools, run_hosprim, sample_logs
from hosprim.chain import (FIGURES, CornerSummary, read_chain, steer_delay, summarise_corner,
                           summary_table)
from hosprim.spice import SpiceError, read_measures


def output(ref_err=0.5, tau=1.2, up=1.0, down=1.1, runs=4, extra=""):
    return (f"shoot 0 start 0.9 drift 1e-4\nshoot_runs = {runs}\ndelay_up_us = {up}\n"
            f"delay_down_us = {down}\nref_err_mv = {ref_err}\ntau_ms = {tau}\ncomp_fc = 160\n"
            f"ref_fc = 50\ncomp_na = 5.27\nref_na = 1.65\nstages_fc = 40\nclk_rise_ns = 1.5\n"
            f"clk_fall_ns = 1.2\n{extra}")


def test_reads_every_figure():
    figures = read_chain(output(ref_err=-0.7, tau=1.5))
    assert figures["ref_err_mv"] == -0.7
    assert figures["tau_ms"] == 1.5
    assert figures["shoot_runs"] == 4


@pytest.mark.parametrize("text, message", [
    ("", "no value"),
    (output().replace("tau_ms = 1.2\n", ""), "no value for tau_ms"),
    (output(ref_err="nan"), "not a finite number"),
    (output(ref_err="1.2.3"), "not a number"),
    (output(tau=-0.4), "not positive"),
    (output(extra="ref_err_mv = 0.1\n"), "printed twice"),
    ("shoot 7 start 0.5 drift 2e-5\nshooting did not converge in eight runs\n", "did not converge"),
])
def test_missing_garbled_or_unsettled_output_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        read_chain(text)


def corner_folder(tmp_path, corner, logs):
    return sample_logs(tmp_path, corner, "chain", logs)


@pytest.mark.parametrize("errors", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0], [2.0, 3.0, 1.0]])
def test_summary_statistics_in_any_order(tmp_path, errors):
    folder = corner_folder(tmp_path, "tt_27", [output(ref_err=e) for e in errors])
    summary = summarise_corner(folder, "tt_27", 3)
    assert summary.mean == pytest.approx(2.0)
    assert summary.sigma == pytest.approx(1.0)
    assert summary.worst == pytest.approx(5.0)


@pytest.mark.parametrize("errors, worst", [([-1.0, -2.0, -3.0], 5.0), ([1.0, 2.0, 3.0], 5.0),
                                           ([-0.5, 0.5, 0.0], 1.5)])
def test_worst_is_the_larger_side(errors, worst):
    summary = CornerSummary("tt_27", 3, [], [], errors, [1.0], [1.0], [1.0])
    assert summary.worst == pytest.approx(worst)


def test_unsettled_samples_are_counted_not_dropped(tmp_path):
    unsettled = "shooting did not converge in eight runs\n"
    folder = corner_folder(tmp_path, "ss_27", [output(), unsettled, output(ref_err=0.7)])
    summary = summarise_corner(folder, "ss_27", 3)
    assert summary.unsettled == [2]
    table, misses = summary_table([summary])
    assert misses == ["ss_27"]
    assert "1 samples without a steady value" in table


def test_missing_sample_or_log_fails(tmp_path):
    folder = corner_folder(tmp_path, "tt_27", [output(), output()])
    with pytest.raises(SpiceError, match="2 sample folders, expected 3"):
        summarise_corner(folder, "tt_27", 3)
    with pytest.raises(SpiceError, match="0 sample folders"):
        summarise_corner(folder, "ff_85", 2)
    (folder / "tt_27" / "spec" / "chain" / "tt_27_sample_2" / "run.log").unlink()
    with pytest.raises(SpiceError, match="missing"):
        summarise_corner(folder, "tt_27", 2)


def test_garbled_sample_is_a_listed_miss(tmp_path):
    garbled = output().replace("delay_down_us = 1.1", "Error: &delay_down_us: no such variable.\ndelay_down_us = ")
    folder = corner_folder(tmp_path, "ss_27", [output(), garbled, output(ref_err=0.4)])
    summary = summarise_corner(folder, "ss_27", 3)
    assert [number for number, _ in summary.unmeasured] == [2]
    table, misses = summary_table([summary])
    assert misses == ["ss_27"]
    assert "1 samples without figures" in table
    # with fewer than two samples left there is no spread to give
    only = corner_folder(tmp_path / "only", "ss_27", [output(), garbled, "Error: singular matrix\n"])
    with pytest.raises(SpiceError, match="fewer than two"):
        summarise_corner(only, "ss_27", 3)


def verdict(ref_errs, taus):
    summary = CornerSummary("tt_27", len(ref_errs), [], [], ref_errs, taus, [1.0], [1.0])
    return summary_table([summary])[1]


def test_limits_just_past_and_just_inside():
    # a spread of zero leaves the mean as the error
    assert verdict([1.99, 1.99], [1.0]) == []
    assert verdict([2.01, 2.01], [1.0]) == ["tt_27"]
    assert verdict([-2.01, -2.01], [1.0]) == ["tt_27"]
    assert verdict([0.0, 0.0], [0.78, 1.99]) == []
    assert verdict([0.0, 0.0], [0.76, 1.0]) == ["tt_27"]
    assert verdict([0.0, 0.0], [1.0, 2.01]) == ["tt_27"]


def test_summary_command_exit_status(tmp_path):
    good = corner_folder(tmp_path / "good", "tt_27", [output(ref_err=0.2), output(ref_err=0.4)])
    bad = corner_folder(tmp_path / "bad", "tt_27", [output(ref_err=2.5), output(ref_err=2.6)])
    assert_summary_exits("summary", good, bad, "reference")


# The hand estimate: the pair's output current on a ramp is I tanh(S t / 2 n U_T)

def numeric_charge(t, current, slope, n=1.4, temp_c=27.0):
    ut = 8.617333e-5 * (temp_c + 273.15)
    steps = 20000
    dt = t / steps
    return sum(current * math.tanh(slope * (k + 0.5) * dt / (2 * n * ut)) * dt for k in range(steps))


@pytest.mark.parametrize("t", [0.2e-6, 1e-6, 5e-6])
def test_steer_delay_inverts_the_charge(t):
    charge = numeric_charge(t, 4e-9, 80.7e3)
    assert steer_delay(charge, 4e-9, 80.7e3) == pytest.approx(t, rel=1e-3)


def test_steer_delay_limits():
    tau = 2 * 1.4 * 8.617333e-5 * 300.15 / 80.7e3
    # small charge: ln cosh x = x^2/2; large: charge / I plus tau ln 2
    assert steer_delay(1e-19, 4e-9, 80.7e3) == pytest.approx(math.sqrt(2 * 1e-19 * tau / 4e-9), rel=1e-3)
    assert steer_delay(1e-12, 4e-9, 80.7e3) == pytest.approx(1e-12 / 4e-9 + tau * math.log(2), rel=1e-6)
    # twice the charge of a slewing node takes about twice as long
    assert steer_delay(40e-15, 4e-9, 80.7e3) > 1.8 * steer_delay(20e-15, 4e-9, 80.7e3) - 2 * tau


@pytest.mark.parametrize("args", [(0.0, 4e-9, 8e4), (1e-15, 0.0, 8e4), (1e-15, 4e-9, -8e4),
                                  (float("nan"), 4e-9, 8e4), (1e-15, float("inf"), 8e4)])
def test_steer_delay_refuses_bad_input(args):
    with pytest.raises(ValueError):
        steer_delay(*args)


def signoff_figures(bench):
    need_tools("signoff", "ngspice")
    result = subprocess.run(["signoff", "sim", "signoff/pulsedrv.toml", bench, "--corner", "tt_27",
                             "--schematic", "-j", "1", "--out", f"build/test_{bench}"],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=900)
    print(result.stdout)
    line = next((l for l in result.stdout.splitlines() if l.startswith(f"{bench} tt_27:")), None)
    assert line, f"signoff printed no figures for {bench}"
    return Figures(re.findall(r"(\w+)=(-?[0-9.eE+-]+?)(?:\.\.(-?[0-9.eE+-]+))?(?:,|$)", line))


class Figures(dict):
    """Figures of one run; a measure printed on several shooting runs shows as low..high,
    and only a figure printed once, with one value, may be read."""

    def __init__(self, found):
        super().__init__((name, (float(low), float(high) if high else float(low))) for name, low, high in found)

    def __getitem__(self, name):
        low, high = super().__getitem__(name)
        assert low == high, f"{name} reads {low}..{high}"
        return low


SLOPE = 0.39 * 2 * math.pi * 32.95e3  # the sine's slope at its crossings, V/s


@pytest.fixture(scope="module")
def core_runs():
    return signoff_figures("core_step"), signoff_figures("core_delay")


def delay_against_c_dv_over_i(core_runs, edge):
    """The sine-driven delay of one edge, and C dV / I on O1 turned into time by steer_delay."""
    step, sine = core_runs
    current = step["i_tail_na"] * 1e-9
    # O1's capacitance from its slope while the pair is fully steered (a second simulation)
    capacitance = current / (step[f"slew_{edge}_v_per_us"] * 1e6)
    swing = abs(step[f"trip_{edge}"] - (step["o1_hi"] if edge == "up" else step["o1_lo"]))
    predicted = steer_delay(capacitance * swing, current, SLOPE) * 1e6 + step[f"tail_{edge}_us"]
    simulated = sine["delay_up_us" if edge == "up" else "delay_down_us"]
    print(f"O1 {capacitance * 1e15:.1f} fF, {swing:.3f} V, {current * 1e9:.2f} nA: "
          f"predicted {predicted:.2f} us, simulated {simulated:.2f} us")
    return predicted, simulated


def test_rising_delay_against_c_dv_over_i(core_runs):
    predicted, simulated = delay_against_c_dv_over_i(core_runs, "up")
    assert simulated == pytest.approx(predicted, rel=0.2)


@pytest.mark.xfail(strict=True, reason="listed miss: on the falling edge O1 waits for the load mirror's diode "
                   "node (64 um2 of gate) to turn the mirror back on, which C dV / I on O1 leaves out")
def test_falling_delay_against_c_dv_over_i(core_runs):
    predicted, simulated = delay_against_c_dv_over_i(core_runs, "dn")
    assert simulated == pytest.approx(predicted, rel=0.2)

def peak_output(ref_err=0.1, tau=1.6):
    return f"shoot 0 start 0.9 drift 1e-6\nshoot_runs = 3\nref_err_mv = {ref_err}\ntau_ms = {tau}\n"


def test_peak_bench_summary_has_no_delays(tmp_path):
    base = tmp_path / "ff_85" / "spec" / "lp_peak"
    for number, error in enumerate([0.3, -0.1], start=1):
        (base / f"ff_85_sample_{number}").mkdir(parents=True)
        (base / f"ff_85_sample_{number}" / "run.log").write_text(peak_output(error))
    summary = summarise_corner(tmp_path, "ff_85", 2, bench="lp_peak")
    assert summary.mean == pytest.approx(0.1)
    table, misses = summary_table([summary])
    assert misses == []
    # a chain run's log lacks nothing the peak bench needs, but a peak log lacks the delays
    with pytest.raises(SpiceError, match="0 sample folders"):
        summarise_corner(tmp_path, "ff_85", 2, bench="chain")
    with pytest.raises(SpiceError, match="unknown bench"):
        summarise_corner(tmp_path, "ff_85", 2, bench="osc")


# The reference error against the samples' placement: with the samples d1 after the top peak
# and d2 after the bottom peak, the steady value lies (A/2)(cos w d1 - cos w d2) from the mean.

def peak_ref_err(tmp_path, d1, d2):
    need_tools("signoff", "ngspice")
    name = f"lp_peak_{round(d1 * 1e9)}_{round(d2 * 1e9)}".replace("-", "m")
    deck = (ROOT / "benches" / "lp_peak.sp").read_text()
    placed = deck.replace(".param d1=0 d2=0", f".param d1={d1:g} d2={d2:g}")
    assert placed != deck
    (tmp_path / f"{name}.sp").write_text(placed)
    config = (ROOT / "signoff" / "pulsedrv.toml").read_text()
    config = config.replace('include = "signoff/pulsedrv.limits.toml"',
                            f'include = "{ROOT / "signoff" / "pulsedrv.limits.toml"}"')
    config = config.replace('deck = "benches/lp_peak.sp"', f'deck = "{tmp_path / name}.sp"')
    (tmp_path / f"{name}.toml").write_text(config)
    result = subprocess.run(["signoff", "sim", str(tmp_path / f"{name}.toml"), "lp_peak", "--corner", "tt_27",
                             "--schematic", "-j", "1", "--out", str(tmp_path / name)],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=900)
    print(result.stdout)
    match = re.search(r"ref_err_mv=(-?[0-9.eE+-]+?)(?:\.\.|,|$)", result.stdout)
    assert match, "signoff printed no ref_err_mv"
    return float(match.group(1))


def placement_error_mv(d1, d2):
    w = 2 * math.pi * 32.95e3
    return 1000 * 0.39 / 2 * (math.cos(w * d1) - math.cos(w * d2))


@pytest.mark.parametrize("d1, d2", [(0.0, 2e-6), (2e-6, 0.0), (1e-6, 3e-6)])
def test_reference_error_follows_sample_placement(tmp_path, d1, d2):
    # the later bottom sample reads high (positive error); swapping the two flips the sign.
    # 20% holds a factor of two or a swapped sense out; the switches' turn-off instant moves
    # some tens of ns with the signal level, which at 2 us from a peak is 1 to 2 mV of the mean.
    expected = placement_error_mv(d1, d2)
    simulated = peak_ref_err(tmp_path, d1, d2)
    print(f"d1 {d1 * 1e6:g} us, d2 {d2 * 1e6:g} us: hand {expected:.2f} mV, simulated {simulated:.2f} mV")
    assert simulated == pytest.approx(expected, rel=0.2)


def nominal_folder(tmp_path, logs):
    for corner, text in logs.items():
        run = tmp_path / "spec" / "lp_peak" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return tmp_path


@pytest.mark.parametrize("logs, misses", [
    ({"tt_27": peak_output(1.99), "ff_27": peak_output(-1.99)}, []),
    ({"tt_27": peak_output(2.01), "ff_27": peak_output(0.0)}, ["tt_27"]),
    ({"tt_27": peak_output(0.0), "ff_27": peak_output(-2.01)}, ["ff_27"]),
    ({"tt_27": peak_output(0.0, tau=0.76), "ff_27": peak_output(0.0, tau=2.01)}, ["tt_27", "ff_27"]),
    ({"tt_27": peak_output(0.0, tau=0.78), "ff_27": peak_output(0.0, tau=1.99)}, []),
    ({"tt_27": "shooting did not converge in eight runs to a stable steady value\n",
      "ff_27": peak_output(0.0)}, ["tt_27"]),
    ({"tt_27": peak_output(0.0), "ff_27": "Error: argument out of range for divide\ntau_ms = \n"}, ["ff_27"]),
])
def test_nominal_check_limits_and_failed_runs(tmp_path, logs, misses):
    from hosprim.chain import check_nominal
    table, found = check_nominal(nominal_folder(tmp_path, logs), ["tt_27", "ff_27"])
    print(table)
    assert found == misses


def test_nominal_check_command_exit_status(tmp_path):
    good = nominal_folder(tmp_path / "good", {"tt_27": peak_output(0.5)})
    result = run_hosprim("chain", "check", str(good), "--corners", "tt_27")
    assert result.returncode == 0 and "PASS reference" in result.stdout, result.stdout
    bad = nominal_folder(tmp_path / "bad", {"tt_27": peak_output(3.0)})
    result = run_hosprim("chain", "check", str(bad), "--corners", "tt_27")
    assert result.returncode == 1 and "MISS reference at tt_27" in result.stdout, result.stdout
    # a corner whose log is missing cannot be judged
    result = run_hosprim("chain", "check", str(good), "--corners", "tt_27,ss_27")
    assert result.returncode == 2, result.stdout


def test_time_constant_against_the_capacitances():
    # a second simulation: C_LP and C_S measured on zc_lp, against tau from the shooting slope
    caps = signoff_figures("lp_caps")
    peak = signoff_figures("lp_peak")
    print(f"C_LP {caps['c_lp_pf']:.3f} pF, C_S {caps['c_s_ff']:.1f} fF: tau from the capacitances "
          f"{caps['tau_caps_ms']:.3f} ms, from shooting {peak['tau_ms']:.3f} ms")
    assert 5.5 < caps["c_lp_pf"] < 6.7 and 50 < caps["c_s_ff"] < 75
    assert peak["tau_ms"] == pytest.approx(caps["tau_caps_ms"], rel=0.15)


CHAIN_FIGURES = FIGURES + ("tail_fc",)


def test_chain_bench_gives_its_figures_at_tt():
    # zc_comp on the sine with ideal sample inputs: shooting settles and every figure is printed once
    signoff_figures("chain")
    run = ROOT / "build" / "test_chain" / "spec" / "chain" / "tt_27"
    figures = read_measures((run / "run.log").read_text(errors="replace"), CHAIN_FIGURES, where="chain run.log")
    print(figures)
    assert 1 <= figures["shoot_runs"] <= 8
    assert 0 < figures["delay_up_us"] < 19 and 0 < figures["delay_down_us"] < 19
    assert figures["tau_ms"] > 0 and figures["comp_fc"] > 0 and figures["ref_fc"] > 0
    assert figures["stages_fc"] == pytest.approx(figures["comp_fc"] - figures["tail_fc"], abs=0.01)
    # the tail is five VBN units, about 4 nA, or 120 fC per cycle
    assert 90 < figures["tail_fc"] < 150
    assert 0 < figures["clk_rise_ns"] < 10 and 0 < figures["clk_fall_ns"] < 10


# The sample phases of zc_comp: PH2 = TRA and not TRB, PH1 = TRB and not TRA, break before make

PHASE_DECK = """zc_comp sample phases with TRA and TRB switching together
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vbp vbn pd vdd 0 bias
Vosc osc_in 0 {vdd/2}
Vtra tra 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 20u 0 20.001u {vdd} 40u {vdd} 40.001u 0)
Vtrb trb 0 pwl(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0 30u 0 30.001u {vdd})
Xdut osc_in clk tra trb pd vbp vbn vdd 0 zc_comp
Cclk clk 0 10f
.csparam vdd_c={vdd}
.control
tran 0.1n 50u 0 0.5n
let on2 = (v(xdut.ph2) + vdd_c - v(xdut.ph2n) + abs(v(xdut.ph2) - vdd_c + v(xdut.ph2n)))/2
let on1 = (v(xdut.ph1) + vdd_c - v(xdut.ph1n) + abs(v(xdut.ph1) - vdd_c + v(xdut.ph1n)))/2
let both = (on1 + on2 - abs(on1 - on2))/2
meas tran overlap_v max both from=1u to=50u
meas tran ph2_tra_v find v(xdut.ph2) at=5u
meas tran ph1_tra_v find v(xdut.ph1) at=5u
meas tran ph1_trb_v find v(xdut.ph1) at=15u
meas tran ph2_trb_v find v(xdut.ph2) at=15u
meas tran ph2_both_v find v(xdut.ph2) at=35u
meas tran ph1_both_v find v(xdut.ph1) at=35u
meas tran ph1_last_v find v(xdut.ph1) at=45u
.endc
.end
"""


def test_sample_phases_never_overlap(tmp_path):
    need_tools("signoff", "ngspice")
    deck = tmp_path / "phases.sp"
    deck.write_text(PHASE_DECK)
    config = (ROOT / "signoff" / "pulsedrv.toml").read_text()
    config = config.replace('include = "signoff/pulsedrv.limits.toml"',
                            f'include = "{ROOT / "signoff" / "pulsedrv.limits.toml"}"')
    placed = config.replace('deck = "benches/chain.sp"', f'deck = "{deck}"')
    assert placed != config
    (tmp_path / "phases.toml").write_text(placed)
    result = subprocess.run(["signoff", "sim", str(tmp_path / "phases.toml"), "chain", "--corner", "tt_27",
                             "--schematic", "-j", "1", "--out", str(tmp_path / "out")],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=900)
    print(result.stdout)
    log = tmp_path / "out" / "spec" / "chain" / "tt_27" / "run.log"
    names = ("overlap_v", "ph2_tra_v", "ph1_tra_v", "ph1_trb_v", "ph2_trb_v", "ph2_both_v", "ph1_both_v", "ph1_last_v")
    figures = read_measures(log.read_text(errors="replace"), names, where="phase run.log")
    print(figures)
    # one phase at a time, and neither while both inputs are high
    assert figures["ph2_tra_v"] > 1.7 and figures["ph1_tra_v"] < 0.1
    assert figures["ph1_trb_v"] > 1.7 and figures["ph2_trb_v"] < 0.1
    assert figures["ph2_both_v"] < 0.1 and figures["ph1_both_v"] < 0.1
    assert figures["ph1_last_v"] > 1.7
    # through each swap, no switch of one phase conducts while a switch of the other does
    assert figures["overlap_v"] < 0.35
