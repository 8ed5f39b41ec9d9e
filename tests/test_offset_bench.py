# Offset bench and its reading

import re
import shutil
import subprocess

import pytest

from conftest import ROOT, need_tools
from hosprim.offset import read_offset
from hosprim.spice import SpiceError

BENCH = ROOT / "benches" / "offset.sp"
STANDINS = ROOT / "tests" / "cases" / "offset_standins.spice"


def output(up, down, offset=None):
    offset = (up + down) / 2 if offset is None else offset
    return f"trip_up_mv = {up}\ntrip_down_mv = {down}\noffset_mv = {offset}\n"


@pytest.mark.parametrize("up, down, mean", [(3.0, -1.0, 1.0), (-1.0, 3.0, 1.0), (-0.5, -2.5, -1.5)])
def test_offset_is_mean_of_unequal_trips(up, down, mean):
    assert read_offset(output(up, down))["offset_mv"] == pytest.approx(mean)


def test_offset_that_is_not_the_mean_fails():
    with pytest.raises(SpiceError, match="not the mean"):
        read_offset(output(3.0, -1.0, offset=3.0))


@pytest.mark.parametrize("text", [
    "",
    "trip_up_mv = 1.0\ntrip_down_mv = -1.0\n",
    "trip_up_mv = 1.0\ntrip_down_mv = \noffset_mv = \n",
    "Error: measure up when(WHEN) : out of interval\ntrip_up_mv = nan%\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(SpiceError):
        read_offset(text)


def run_bench(tmp_path, centre, spread, stuck=False):
    """Run the offset deck on the stand-in comparator in ngspice, without the kit."""
    need_tools("ngspice")
    deck = BENCH.read_text()
    deck = deck.replace("Xdut inp inn clk pd vbp vbn vdd 0 zc_core",
                        f"Xdut inp inn clk pd vbp vbn vdd 0 zc_core centre={centre} spread={spread}")
    if stuck:
        deck = deck.replace("Vinn inn 0 {vdd/2}", "Vinn inn 0 {vdd/2+0.1}")
    title, rest = deck.split("\n", 1)
    text = f"{title}\n.param vdd=1.8\n.include {STANDINS}\n{rest}"
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=300)
    return result.stdout


@pytest.mark.parametrize("centre, spread", [(1e-3, 4e-3), (-2e-3, 1e-3), (0.0, 0.0)])
def test_bench_reads_set_trip_points(tmp_path, centre, spread):
    figures = read_offset(run_bench(tmp_path, centre, spread))
    print(figures)
    assert figures["trip_up_mv"] == pytest.approx(1000 * (centre + spread / 2), abs=0.3)
    assert figures["trip_down_mv"] == pytest.approx(1000 * (centre - spread / 2), abs=0.3)
    assert figures["offset_mv"] == pytest.approx(1000 * centre, abs=0.3)


def test_bench_with_no_trip_fails(tmp_path):
    # INN sits 100 mV above the sweep, so CLK never rises
    text = run_bench(tmp_path, 0.0, 0.0, stuck=True)
    with pytest.raises(SpiceError):
        read_offset(text)


def signoff_offset(tmp_path, name, deck_text):
    """offset_mv at tt_27 without mismatch, from signoff sim on a copy of the project's configuration."""
    need_tools("signoff", "ngspice")
    deck = tmp_path / f"{name}.sp"
    deck.write_text(deck_text)
    config = (ROOT / "signoff" / "pulsedrv.toml").read_text()
    config = config.replace('include = "signoff/pulsedrv.limits.toml"',
                            f'include = "{ROOT / "signoff" / "pulsedrv.limits.toml"}"')
    config = config.replace('deck = "benches/offset.sp"', f'deck = "{deck}"')
    path = tmp_path / f"{name}.toml"
    path.write_text(config)
    result = subprocess.run(["signoff", "sim", str(path), "offset", "--corner", "tt_27", "--samples", "0"],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=900)
    print(result.stdout)
    match = re.search(r"offset_mv=(-?[0-9.eE+-]+)", result.stdout)
    assert match, "signoff printed no offset_mv"
    return float(match.group(1))


def test_five_millivolts_in_series_with_inp(tmp_path):
    # the core's INP sits 5 mV below the swept source, so the trip moves 5 mV higher on it
    deck = BENCH.read_text()
    shifted = deck.replace("Xdut inp inn clk", "Vshift inp inp_core 5m\nXdut inp_core inn clk")
    assert shifted != deck
    clean = signoff_offset(tmp_path, "offset_clean", deck)
    moved = signoff_offset(tmp_path, "offset_shift", shifted)
    print(f"offset {clean:.3f} mV, with 5 mV on INP {moved:.3f} mV")
    assert moved - clean == pytest.approx(5.0, abs=0.5)
