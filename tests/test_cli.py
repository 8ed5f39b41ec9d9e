# Command line: bad input and the full pair and ring runs

import re
from pathlib import Path

import pytest

from conftest import device_refusals, earlier_output, need_tools, replace, snapshot

PAIR = ["pair", "--dev", "nfet_01v8", "--w", "4", "--l", "2", "--nf", "4", "--pattern", "ABBA/BAAB", "--dummies", "1"]


@pytest.fixture
def earlier(tmp_path):
    return earlier_output(tmp_path, "zc_pair")


BAD_PAIR = device_refusals(PAIR) + [
    ("pattern counts", replace(PAIR, "--nf", "3"), "needs 3 of each"),
    ("pattern letter", replace(PAIR, "--pattern", "ABCA/BAAB"), "letter 'C'"),
    ("negative dummies", replace(PAIR, "--dummies", "-1"), "--dummies must be 0 or more"),
    ("off grid", replace(PAIR, "--w", "4.001"), "grid"),
    ("unshareable row", replace(replace(PAIR, "--pattern", "ABAB/BABA"), "--nf", "4"), "A/B boundary"),
]


@pytest.mark.parametrize("case,args,message", BAD_PAIR, ids=[case[0] for case in BAD_PAIR])
def test_bad_pair_input_is_refused_and_keeps_the_output(hosprim, earlier, case, args, message):
    before = snapshot(earlier)
    result = hosprim(*args, "-o", str(earlier))
    print(result.stdout)
    assert result.returncode != 0
    assert message in result.stdout
    assert snapshot(earlier) == before
    assert [p.name for p in earlier.parent.iterdir()] == ["zc_pair"]


def test_ring_around_a_folder_without_a_cell(hosprim, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    out = tmp_path / "ringed"
    out.mkdir()
    (out / "keep.txt").write_text("kept\n")
    before = snapshot(out)
    result = hosprim("ring", "--around", str(empty), "--kind", "ptap", "-o", str(out))
    print(result.stdout)
    assert result.returncode != 0
    assert "holds no cell drawn by hosprim" in result.stdout
    assert snapshot(out) == before


def test_ring_around_a_missing_folder(hosprim, tmp_path):
    result = hosprim("ring", "--around", str(tmp_path / "none"), "--kind", "ptap", "-o", str(tmp_path / "r"))
    assert result.returncode != 0
    assert "is not a folder" in result.stdout
    assert not (tmp_path / "r").exists()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    need_tools("magic", "signoff", "netgen", "klayout")
    from conftest import run_hosprim
    root = tmp_path_factory.mktemp("built")
    pair = run_hosprim(*PAIR, "-o", "build/zc_pair", cwd=root)
    print(pair.stdout)
    ring = run_hosprim("ring", "--around", "build/zc_pair", "--kind", "ptap", "-o", "build/zc_pair_gr", cwd=root)
    print(ring.stdout)
    return root, pair, ring


def test_pair_command_as_typed_passes_its_checks(built):
    root, pair, _ = built
    assert pair.returncode == 0, pair.stdout
    lines = pair.stdout.strip().splitlines()
    assert any(line.startswith("SIGNOFF PARTIAL zc_pair") and "3 passed" in line for line in lines)
    out = root / "build" / "zc_pair"
    for name in ("zc_pair.gds", "zc_pair.mag", "zc_pair.spice", "zc_pair.tcl", "cell.json"):
        assert (out / name).is_file(), name
    shares = re.findall(r"wiring: (\w+) ([0-9.]+) fF, (\w+) ([0-9.]+) fF, equal within", pair.stdout)
    assert [(a, b) for a, _, b, _ in shares] == [("GA", "GB"), ("DA", "DB")]


def test_ring_command_as_typed_passes_its_checks(built):
    root, _, ring = built
    assert ring.returncode == 0, ring.stdout
    assert "SIGNOFF PARTIAL zc_pair_gr" in ring.stdout
    text = (root / "build" / "zc_pair_gr" / "zc_pair_gr.spice").read_text()
    assert "X1 DA DB GA GB S B zc_pair" in text


def test_ring_check_passes_on_the_built_ring(built, hosprim):
    root, _, _ = built
    definition = Path(__file__).resolve().parent.parent / "blocks" / "zc_pair_gr.toml"
    result = hosprim("check-rings", str(definition), str(root / "build" / "zc_pair_gr" / "zc_pair_gr.gds"))
    print(result.stdout)
    assert result.returncode == 0
    assert "PASS pair" in result.stdout


def test_rebuilding_replaces_the_output(built, hosprim):
    root, _, _ = built
    out = root / "build" / "zc_pair"
    (out / "stale.txt").write_text("from an earlier run\n")
    result = hosprim(*PAIR, "-o", str(out), "--no-signoff")
    assert result.returncode == 0, result.stdout
    assert not (out / "stale.txt").exists()
    assert (out / "zc_pair.gds").is_file()


def test_ring_kind_other_than_the_body_needs_a_net(built, hosprim):
    root, _, _ = built
    result = hosprim("ring", "--around", str(root / "build" / "zc_pair"), "--kind", "ntap",
                     "-o", str(root / "build" / "zc_pair_nr"))
    assert result.returncode != 0
    assert "needs --net" in result.stdout
    assert not (root / "build" / "zc_pair_nr").exists()


def test_pfet_pair_in_an_ntap_ring(tmp_path, hosprim):
    need_tools("magic", "signoff", "netgen", "klayout")
    pair = hosprim("pair", "--dev", "pfet_01v8", "--w", "1", "--l", "0.5", "--nf", "2", "--pattern", "AB/BA",
                   "--dummies", "2", "-o", "build/pp", cwd=tmp_path)
    print(pair.stdout)
    assert pair.returncode == 0
    assert "SIGNOFF PARTIAL pp" in pair.stdout
    ring = hosprim("ring", "--around", "build/pp", "--kind", "ntap", "-o", "build/pp_gr", cwd=tmp_path)
    print(ring.stdout)
    assert ring.returncode == 0
    assert "SIGNOFF PARTIAL pp_gr" in ring.stdout
    assert (tmp_path / "build" / "pp_gr" / "pp_gr.png").is_file()


@pytest.mark.xfail(strict=True, reason="listed miss: with an odd number of rows the A-first and B-first rail "
                   "orders cannot balance, so GA and GB differ by 4.16% and DA and DB by 2.28% (ABBA/BAAB/AB)")
def test_three_row_pair_routing_is_symmetric(tmp_path, hosprim):
    need_tools("magic", "signoff", "netgen", "klayout")
    result = hosprim("pair", "--dev", "nfet_01v8", "--w", "1", "--l", "0.5", "--nf", "5",
                     "--pattern", "ABBA/BAAB/AB", "--dummies", "1", "-o", "build/odd", cwd=tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert "NOT equal" not in result.stdout


def test_second_ring_keeps_the_body_port_and_finds_every_subcell(tmp_path, hosprim):
    need_tools("magic", "signoff", "netgen", "klayout")
    steps = [
        ("pair", "--dev", "nfet_01v8", "--w", "1", "--l", "0.5", "--nf", "2", "--pattern", "AB/BA",
         "-o", "build/p", "--no-signoff"),
        ("ring", "--around", "build/p", "--kind", "ntap", "--net", "VDD", "-o", "build/p_nr", "--no-signoff"),
        ("ring", "--around", "build/p_nr", "--kind", "ptap", "-o", "build/p_nr_pr"),
    ]
    for step in steps:
        result = hosprim(*step, cwd=tmp_path)
        print(result.stdout)
        assert result.returncode == 0
    assert "ptap guard ring on B around p_nr" in result.stdout
    assert "SIGNOFF PARTIAL p_nr_pr" in result.stdout and "3 passed" in result.stdout
    text = (tmp_path / "build" / "p_nr_pr" / "p_nr_pr.spice").read_text()
    assert ".subckt p_nr_pr DA DB GA GB S VDD B" in text
