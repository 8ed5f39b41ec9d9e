# Current mirror: arrangement, bad input, full runs and the ratio bench

import re
import subprocess
from collections import Counter

import pytest

from conftest import ROOT, device_refusals, earlier_output, need_tools, replace, snapshot
from hosprim.mirror import IDLE, MirrorError, arrange, parse_ratio
from hosprim.netlist import mirror_fingers

BIAS = ["mirror", "--dev", "pfet_01v8", "--ratio", "1:4", "--w", "1", "--l", "4", "--dummies", "1"]


def letters(row):
    return " ".join("d" if index is None else "ABCDEFGH"[index] for index in row)


def drawn_letters(row):
    return " ".join("d" if gate == IDLE else "ABCDEFGH"[int(gate[1:])] for gate in row)


def places(arrangement):
    # (net, x, y) of every unit, x in gate pitches and y in rows from the array centre
    rows = len(arrangement.drawn)
    units = []
    for r, row in enumerate(arrangement.drawn):
        for position, gate in enumerate(row):
            if gate != IDLE:
                units.append((gate, position - (len(row) - 1) / 2, r - (rows - 1) / 2))
    return units


# arrangement

def test_ratio_parsing():
    assert parse_ratio("1:4") == [1, 4]
    assert parse_ratio("2:2") == [2, 2]
    assert parse_ratio("1:4:2") == [1, 4, 2]
    for text, message in [("1:0", "has a zero"), ("1:2.5", "not a whole number"), ("1:-4", "negative"),
                          ("1:x", "malformed"), ("1::4", "malformed"), ("4", "at least two numbers")]:
        with pytest.raises(MirrorError, match=message):
            parse_ratio(text)


ARRANGEMENTS = [
    ([1, 4], 1, ["B B A B B"], ["B B d A d B B"], {"D0": (0, 0), "D1": (0, 0)}),
    ([2, 2], 1, ["B A A B"], ["B A A B"], {"D0": (0, 0), "D1": (0, 0)}),
    ([1, 4, 2], 1, ["C B B A B B C"], ["C B B d A d B B C"], {"D0": (0, 0), "D1": (0, 0), "D2": (0, 0)}),
    ([1, 8], 2, ["B B A B B", "B B d B B"], ["B B d A d B B", "B B d d d B B"], {"D0": (0, -0.5), "D1": (0, 0)}),
]


@pytest.mark.parametrize("counts,rows,grid,drawn,centroids", ARRANGEMENTS,
                         ids=[f"{':'.join(map(str, case[0]))}x{case[1]}" for case in ARRANGEMENTS])
def test_arrangement_is_common_centroid(counts, rows, grid, drawn, centroids):
    arrangement = arrange(counts, rows)
    print(f"{counts} in {rows} rows: {[letters(row) for row in arrangement.grid]}, "
          f"drawn {[drawn_letters(row) for row in arrangement.drawn]}")
    assert [letters(row) for row in arrangement.grid] == grid
    assert [drawn_letters(row) for row in arrangement.drawn] == drawn

    # every net has its own count of units
    units = places(arrangement)
    assert Counter(net for net, _, _ in units) == {f"D{index}": count for index, count in enumerate(counts)}

    # each net's centroid, from the drawn places
    for net, (x, y) in centroids.items():
        own = [(px, py) for name, px, py in units if name == net]
        mean = (sum(px for px, _ in own) / len(own), sum(py for _, py in own) / len(own))
        print(f"  {net}: {len(own)} units, centroid {mean[0]:+.3f} pitches, {mean[1]:+.3f} rows")
        assert mean == pytest.approx((x, y), abs=1e-9)
        assert arrangement.centroids()[net] == pytest.approx((x, y), abs=1e-9)


def test_odd_units_sit_nearest_the_centre():
    # 1:8 in two rows cannot centre its single diode unit, and half a row off is the least
    arrangement = arrange([1, 8], 2)
    x, y = arrangement.centroids()["D0"]
    assert (x, abs(y)) == (0, 0.5)


@pytest.mark.parametrize("counts,rows", [([1, 4], 1), ([2, 2], 1), ([1, 4, 2], 1), ([1, 8], 2), ([3, 5], 2),
                                         ([1, 2, 3], 1), ([2, 2], 2), ([1, 4], 3)])
def test_no_drain_is_shared_by_two_nets(counts, rows):
    arrangement = arrange(counts, rows)
    for row, nets in zip(arrangement.drawn, arrangement.nets):
        print(drawn_letters(row), " ".join(nets))
        for position, gate in enumerate(row):
            if gate == IDLE:
                assert len({nets[position], nets[position + 1]} - {"S"}) <= 1
                continue
            assert sorted([nets[position], nets[position + 1]]) == sorted(["S", gate])


def test_schematic_counts_units_of_each_net():
    arrangement = arrange([1, 4, 2], 1)
    fingers = mirror_fingers(arrangement, 1)
    units = Counter(finger["drain"] for finger in fingers if finger["gate"] == "D0")
    assert units == {"D0": 1, "D1": 4, "D2": 2}
    assert all(finger["source"] == "S" for finger in fingers if finger["gate"] == "D0")
    assert len(fingers) == 7 + 2 + 2


# bad input

@pytest.fixture
def earlier(tmp_path):
    return earlier_output(tmp_path, "bias_mirror")


BAD_MIRROR = device_refusals(BIAS) + [
    ("ratio with a zero", replace(BIAS, "--ratio", "1:0"), "has a zero"),
    ("ratio not whole", replace(BIAS, "--ratio", "1:2.5"), "not a whole number"),
    ("ratio negative", replace(BIAS, "--ratio", "1:-4"), "negative count -4"),
    ("ratio malformed", replace(BIAS, "--ratio", "1:x"), "is malformed"),
    ("ratio empty count", replace(BIAS, "--ratio", "1::4"), "is malformed"),
    ("ratio single number", replace(BIAS, "--ratio", "4"), "at least two numbers"),
    ("more rows than units", BIAS + ["--rows", "6"], "more than the 5 units"),
    ("rows do not divide", BIAS + ["--rows", "4"], "cannot hold 5 units"),
    ("rows do not divide 2:2", replace(BIAS, "--ratio", "2:2") + ["--rows", "3"], "cannot hold 4 units"),
    ("no rows", BIAS + ["--rows", "0"], "--rows must be 1 or more"),
    ("off grid", replace(BIAS, "--l", "4.001"), "grid"),
    ("negative dummies", replace(BIAS, "--dummies", "-1"), "--dummies must be 0 or more"),
]


@pytest.mark.parametrize("case,args,message", BAD_MIRROR, ids=[case[0] for case in BAD_MIRROR])
def test_bad_mirror_input_is_refused_and_keeps_the_output(hosprim, earlier, case, args, message):
    before = snapshot(earlier)
    result = hosprim(*args, "-o", str(earlier))
    print(f"{case}: exit {result.returncode}: {result.stdout.strip()}")
    assert result.returncode == 2
    assert message in result.stdout
    assert len(result.stdout.strip().splitlines()) == 1
    assert snapshot(earlier) == before
    assert [p.name for p in earlier.parent.iterdir()] == ["bias_mirror"]


# full runs with signoff

def instance_counts(schematic):
    counts = Counter()
    for line in schematic.read_text().splitlines():
        if line.startswith("X"):
            drain, gate = line.split()[1:3]
            if gate == "D0":
                counts[drain] += 1
    return counts


def full_run(hosprim, folder, args, name):
    need_tools("magic", "signoff", "netgen", "klayout")
    result = hosprim(*args, "-o", f"build/{name}", cwd=folder)
    print(result.stdout)
    assert result.returncode == 0
    assert any(line.startswith(f"SIGNOFF PARTIAL {name}") and "3 passed" in line
               for line in result.stdout.splitlines())
    out = folder / "build" / name
    for suffix in (".gds", ".mag", ".spice", ".tcl", ".png"):
        assert (out / f"{name}{suffix}").is_file(), suffix
    text = (out / f"{name}.spice").read_text()
    assert " m=" not in text
    return result, out


def test_bias_mirror_as_typed(tmp_path, hosprim):
    result, out = full_run(hosprim, tmp_path, BIAS, "bias_mirror")
    assert "row 0: B B A B B" in result.stdout
    assert ".subckt bias_mirror D0 D1 S B" in (out / "bias_mirror.spice").read_text()
    assert instance_counts(out / "bias_mirror.spice") == {"D0": 1, "D1": 4}


def test_one_to_one_nfet(tmp_path, hosprim):
    args = ["mirror", "--dev", "nfet_01v8", "--ratio", "1:1", "--w", "2", "--l", "1"]
    result, out = full_run(hosprim, tmp_path, args, "n11")
    assert ".subckt n11 D0 D1 S B" in (out / "n11.spice").read_text()
    assert instance_counts(out / "n11.spice") == {"D0": 1, "D1": 1}


def test_three_outputs(tmp_path, hosprim):
    args = ["mirror", "--dev", "pfet_01v8", "--ratio", "1:4:2", "--l", "1"]
    result, out = full_run(hosprim, tmp_path, args, "p142")
    assert "row 0: C B B A B B C" in result.stdout
    assert ".subckt p142 D0 D1 D2 S B" in (out / "p142.spice").read_text()
    assert instance_counts(out / "p142.spice") == {"D0": 1, "D1": 4, "D2": 2}


def test_two_rows_nfet(tmp_path, hosprim):
    args = ["mirror", "--dev", "nfet_01v8", "--ratio", "1:8", "--l", "0.5", "--rows", "2", "--dummies", "2"]
    result, out = full_run(hosprim, tmp_path, args, "n18")
    assert "row 0: B B A B B" in result.stdout and "row 1: B B d B B" in result.stdout
    assert instance_counts(out / "n18.spice") == {"D0": 1, "D1": 8}


# ratio bench on the project's extracted bias_mirror

def test_bias_mirror_ratio_on_the_extracted_netlist():
    need_tools("signoff", "ngspice")
    layout = ROOT / "build" / "bias_mirror" / "bias_mirror.gds"
    assert layout.is_file(), f"{layout} is missing; run make layouts first"
    command = ["signoff", "sim", "signoff/pulsedrv.toml", "mirror_ratio", "--corner", "tt_27"]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            timeout=600)
    print(result.stdout)
    assert result.returncode == 0
    assert "Extracted netlists" in result.stdout
    found = re.findall(r"^mirror_ratio tt_27:.*\bratio=(\S+?),?(?:\s|$)", result.stdout, re.MULTILINE)
    assert len(found) == 1, "no single ratio figure printed"
    ratio = float(found[0])
    print(f"ratio {ratio:.4f} against 4 ({100 * (ratio / 4 - 1):+.2f}%)")
    assert abs(ratio / 4 - 1) < 0.05
