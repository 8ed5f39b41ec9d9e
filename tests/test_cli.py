# Command line: bad input and the full pair and ring runs

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, device_refusals, earlier_output, need_tools, replace, snapshot

PAIR = ["pair", "--dev", "nfet_01v8", "--w", "4", "--l", "2", "--nf", "4", "--pattern", "ABBA/BAAB", "--dummies", "1"]


@pytest.fixture
def earlier(tmp_path):
    return earlier_output(tmp_path, "zc_pair")


BAD_PAIR = device_refusals(PAIR) + [
    ("pattern counts", replace(PAIR, "--nf", "3"), "needs 3 of each"),
    ("pattern letter", replace(PAIR, "--pattern", "ABCA/BAAB"), "letter 'C'"),
    ("negative dummies", replace(PAIR, "--dummies", "-1"), "--dummies must be 0 or more"),
    ("off grid", replace(PAIR, "--w", "4.001"), "grid"),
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


# one pattern for each row count, all balanced in drains and row ends; the one-row pattern needs a
# diffusion break in its middle
ROW_COUNTS = {1: ("4", "ABBABAAB"), 2: ("4", "ABBA/BAAB"), 3: ("5", "ABBA/BAAB/AB"), 4: ("8", "ABBA/BAAB/ABBA/BAAB")}
DEVICES = ("nfet_01v8", "pfet_01v8")

# about 78 um long at L of 4 um, so its middle lies beyond the latch-up reach of the tap columns
LONG_ROW = "ABBABAABABBABAAB"
SIZES = ["--w", "1", "--l", "0.5", "--dummies", "1"]


def pair_args(device, nf, pattern, *extra):
    return ["pair", "--dev", device, *SIZES, "--nf", nf, "--pattern", pattern, *extra]


def build_all(root, jobs):
    """Run each (name, args, cwd, env) in its own folder, some at once, and return the results by name."""
    from conftest import run_hosprim
    with ThreadPoolExecutor(max_workers=max(1, min(4, (os.cpu_count() or 2) // 2))) as pool:
        futures = {name: pool.submit(run_hosprim, *args, cwd=cwd, env=env) for name, args, cwd, env in jobs}
        results = {}
        for name, future in futures.items():
            results[name] = future.result()
            print(f"built {name}: exit {results[name].returncode}", flush=True)
    return results


@pytest.fixture(scope="module")
def row_counts(tmp_path_factory):
    need_tools("magic", "signoff", "netgen", "klayout")
    root = tmp_path_factory.mktemp("rows")
    jobs = []
    for rows, (nf, pattern) in ROW_COUNTS.items():
        for device in DEVICES:
            name = f"{device[:4]}_{rows}"
            (root / name).mkdir()
            jobs.append((name, pair_args(device, nf, pattern, "-o", f"build/{name}"), root / name, None))
    for device in DEVICES:
        name = f"{device[:4]}_long"
        (root / name).mkdir()
        jobs.append((name, ["pair", "--dev", device, "--w", "1", "--l", "4", "--nf", "8", "--pattern", LONG_ROW,
                            "--dummies", "1", "-o", f"build/{name}"], root / name, None))
    (root / "abba").mkdir()
    jobs.append(("abba", ["pair", "--dev", "nfet_01v8", "--w", "4", "--l", "2", "--nf", "2", "--pattern", "ABBA",
                          "--dummies", "1", "-o", "build/abba"], root / "abba", None))
    return root, build_all(root, jobs)


def wiring(output):
    return {net: float(value) for net, value in re.findall(r"\b(GA|GB|DA|DB) ([0-9.]+) fF", output)}


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("rows", sorted(ROW_COUNTS))
def test_every_row_count_is_clean_with_equal_wiring(row_counts, hosprim, rows, device):
    root, results = row_counts
    name = f"{device[:4]}_{rows}"
    result = results[name]
    print(result.stdout)
    assert result.returncode == 0
    assert f"SIGNOFF PARTIAL {name}" in result.stdout and "3 passed" in result.stdout
    assert result.stdout.count("equal within 2%") == 2 and "NOT equal" not in result.stdout

    # the wiring check again, on the extracted netlist itself
    netlist = root / name / "build" / name / "build" / "signoff" / name / "netlists" / f"{name}.spice"
    check = hosprim("symmetry", str(netlist))
    print(check.stdout)
    assert check.returncode == 0
    assert "symmetry: 2 passed, 0 failed" in check.stdout


def test_three_row_pair_routing_is_symmetric(row_counts):
    _, results = row_counts
    result = results["nfet_3"]
    assert result.returncode == 0
    assert "routing: balanced" in result.stdout
    assert "NOT equal" not in result.stdout


def test_one_row_pair_is_drawn_with_a_diffusion_break(row_counts):
    root, results = row_counts
    for device in DEVICES:
        result = results[f"{device[:4]}_1"]
        assert "row 0: ABBABAAB, diffusion broken as ABBA | BAAB" in result.stdout
        assert "centroid offsets from the array centre (x y, um): A +0.000 +0.000, B +0.000 +0.000" in result.stdout
        assert (root / f"{device[:4]}_1" / "build" / f"{device[:4]}_1" / f"{device[:4]}_1.png").is_file()


@pytest.mark.parametrize("device", DEVICES)
def test_long_row_is_clean_with_tap_strips(row_counts, device):
    _, results = row_counts
    result = results[f"{device[:4]}_long"]
    print(result.stdout)
    assert result.returncode == 0
    assert "3 passed" in result.stdout and "NOT equal" not in result.stdout


def test_unequal_pattern_exits_1_and_names_the_cause(row_counts):
    root, results = row_counts
    result = results["abba"]
    print(result.stdout)
    assert result.returncode == 1
    assert "note: the pattern gives A 2 and B 1 drain diffusions" in result.stdout
    assert "NOT equal within 2%" in result.stdout
    assert (root / "abba" / "build" / "abba" / "abba.gds").is_file()


@pytest.mark.xfail(strict=True, reason="listed miss: one-row ABBA gives DA two drain diffusions and DB one, "
                   "and A both row ends, so no routing makes its wiring equal (nfet w 4 l 2: GA/GB 2.36%, "
                   "DA/DB 16.91%)")
def test_one_row_abba_has_equal_wiring(row_counts):
    _, results = row_counts
    result = results["abba"]
    shares = wiring(result.stdout)
    assert abs(shares["GA"] - shares["GB"]) <= 0.02 * max(shares["GA"], shares["GB"])
    assert abs(shares["DA"] - shares["DB"]) <= 0.02 * max(shares["DA"], shares["DB"])


@pytest.fixture(scope="module")
def unequal(tmp_path_factory):
    need_tools("magic", "signoff", "netgen", "klayout", "patch")
    root = tmp_path_factory.mktemp("unequal")
    project = root / "project"
    shutil.copytree(ROOT / "hosprim", project / "hosprim", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "routing_asym.patch")],
                             cwd=project, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(patched.stdout)
    assert patched.returncode == 0
    env = dict(os.environ, HOSPRIM_ROOT=str(project))
    jobs = []
    for name, extra in (("strict", []), ("allowed", ["--allow-unequal"])):
        (root / name).mkdir()
        jobs.append((name, [*PAIR, "-o", "build/zc_pair", *extra], root / name, env))
    return root, build_all(root, jobs)


def test_unequal_wiring_exits_1_with_the_figures(unequal):
    root, results = unequal
    result = results["strict"]
    print(result.stdout)
    assert result.returncode == 1
    assert "wiring: DA" in result.stdout and "NOT equal within 2%" in result.stdout
    assert "--allow-unequal accepts it with exit 0" in result.stdout
    assert (root / "strict" / "build" / "zc_pair" / "zc_pair.gds").is_file()


def test_allow_unequal_keeps_the_cell_and_exits_0(unequal):
    root, results = unequal
    result = results["allowed"]
    print(result.stdout)
    assert result.returncode == 0
    assert "NOT equal within 2%" in result.stdout
    assert "kept with unequal wiring (--allow-unequal)" in result.stdout
    assert (root / "allowed" / "build" / "zc_pair" / "zc_pair.gds").is_file()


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
