# Guard ring check tests

import math
import sys
from pathlib import Path

import pytest
from click.testing import CliRunner

from hosprim.ringcheck import CONTACT_REACH, RingCheckError, check_rings, check_rings_command, read_definition

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import ring_layouts  # noqa: E402

BLOCKS = Path(__file__).resolve().parent.parent / "blocks"

PAIR = {"name": "pair", "cell": "zc_pair", "ring": "ptap"}
MIRROR = {"name": "mirror", "cell": "zc_mirror", "ring": "ptap"}


def toml_value(value):
    return f'"{value}"' if isinstance(value, str) else str(value)


def write_definition(folder, instances, top=ring_layouts.TOP):
    lines = [f'name = "{top}"', f'top = "{top}"']
    for instance in instances:
        lines += ["", "[[instance]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in instance.items()]
    path = Path(folder) / "block.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, case, instances=(PAIR,)):
    gds = ring_layouts.build(case, folder)
    results = check_rings(write_definition(folder, instances), gds, report=lambda result: print(result.line()))
    return results


def only(results):
    assert len(results) == 1
    return results[0]


# Single ring

def test_ring_passes(tmp_path):
    result = only(run(tmp_path, "ring"))
    assert result.passed
    assert result.contacts == 142
    assert result.line() == "PASS pair (zc_pair at 0.00,0.00): closed ptap ring, 142 contacts"


def test_ring_deleted_fails(tmp_path):
    result = only(run(tmp_path, "no_ring"))
    assert not result.passed
    assert result.line() == "FAIL pair (zc_pair at 0.00,0.00): no closed ptap ring encloses it"


def test_ring_with_gap_fails(tmp_path):
    result = only(run(tmp_path, "open_ring"))
    assert not result.passed
    assert result.message == "no closed ptap ring encloses it (the ptap around it is not closed)"


def test_ntap_where_ptap_required_fails(tmp_path):
    result = only(run(tmp_path, "ntap_ring"))
    assert not result.passed
    assert result.message == "ntap ring found where ptap is required"


def test_ntap_ring_passes_where_required(tmp_path):
    result = only(run(tmp_path, "ntap_ring", [dict(PAIR, ring="ntap")]))
    assert result.passed
    assert result.message == "closed ntap ring, 142 contacts"


def test_ring_beside_instance_fails(tmp_path):
    result = only(run(tmp_path, "beside"))
    assert not result.passed
    assert result.message.startswith("no closed ptap ring encloses it")
    assert "lies beside it" in result.message


def test_open_li1_fails(tmp_path):
    result = only(run(tmp_path, "li_open"))
    assert not result.passed
    assert result.message == "li1 over the ptap ring is not a closed loop"


# Contact spacing

def test_contacts_stopping_along_one_side_fail(tmp_path):
    result = only(run(tmp_path, "contacts_stop"))
    assert not result.passed
    assert "contact gap of 6.42 um from 3.83,-2.12 to 10.25,-2.12" in result.message


def test_gap_cases_straddle_the_reach():
    offset = (ring_layouts.RING_WIDTH - ring_layouts.LICON_SIZE) / 2
    inside = math.hypot(ring_layouts.GAP_INSIDE / 2, offset)
    outside = math.hypot(ring_layouts.GAP_OUTSIDE / 2, offset)
    assert CONTACT_REACH - 0.02 < inside < CONTACT_REACH < outside < CONTACT_REACH + 0.02


def test_contact_gap_just_inside_passes(tmp_path):
    result = only(run(tmp_path, "gap_inside"))
    assert result.passed, result.message


def test_contact_gap_just_outside_fails(tmp_path):
    result = only(run(tmp_path, "gap_outside"))
    assert not result.passed
    assert "contact gap of" in result.message


# Several instances and placements

@pytest.mark.parametrize("case, ringed, unringed", [
    ("first_ringed", "pair", "mirror"),
    ("second_ringed", "mirror", "pair"),
])
def test_unringed_instance_is_named(tmp_path, case, ringed, unringed):
    results = {result.instance: result for result in run(tmp_path, case, [PAIR, MIRROR])}
    assert results[ringed].passed
    assert not results[unringed].passed
    assert results[unringed].line().startswith(f"FAIL {unringed} (")


def test_every_placement_is_checked(tmp_path):
    results = run(tmp_path, "twice_one_ringed")
    assert [(result.origin, result.passed) for result in results] == [((0.0, 0.0), True), ((20.0, 0.0), False)]


def test_instance_without_ring_is_skipped(tmp_path):
    results = run(tmp_path, "first_ringed", [PAIR, {"name": "mirror", "cell": "zc_mirror"}])
    assert [result.status for result in results] == ["PASS", "SKIP"]
    assert all(result.passed for result in results)


def test_unknown_instance_keys_are_ignored(tmp_path):
    result = only(run(tmp_path, "ring", [dict(PAIR, device="nfet_01v8", w=2.0, fingers=4)]))
    assert result.passed


def test_block_definition(tmp_path):
    definition = read_definition(BLOCKS / "zc_pair_gr.toml")
    assert definition.top == "zc_pair_gr"
    assert [(instance.name, instance.cell, instance.ring) for instance in definition.instances] == [
        ("pair", "zc_pair", "ptap")
    ]
    gds = ring_layouts.build("ring", tmp_path)
    assert all(result.passed for result in check_rings(BLOCKS / "zc_pair_gr.toml", gds))


# Checks that cannot run

def test_missing_gds_fails(tmp_path):
    with pytest.raises(RingCheckError, match="GDS not found"):
        check_rings(write_definition(tmp_path, [PAIR]), tmp_path / "absent.gds")


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(RingCheckError, match="cannot read GDS"):
        check_rings(write_definition(tmp_path, [PAIR]), gds)


def test_unknown_instance_fails(tmp_path):
    gds = ring_layouts.build("ring", tmp_path)
    definition = write_definition(tmp_path, [PAIR, {"name": "amp", "cell": "zc_amp", "ring": "ptap"}])
    with pytest.raises(RingCheckError, match="unknown instance amp: cell zc_amp has no placement in zc_pair_gr"):
        check_rings(definition, gds)


def test_missing_top_cell_fails(tmp_path):
    gds = ring_layouts.build("ring", tmp_path)
    definition = write_definition(tmp_path, [PAIR], top="zc_other")
    with pytest.raises(RingCheckError, match="top cell zc_other is not in"):
        check_rings(definition, gds)


def test_missing_definition_fails(tmp_path):
    gds = ring_layouts.build("ring", tmp_path)
    with pytest.raises(RingCheckError, match="block definition not found"):
        check_rings(tmp_path / "absent.toml", gds)


@pytest.mark.parametrize("text, reason", [
    ('top = "zc_pair_gr"\n[[instance]\nname = "pair"\n', "not valid TOML"),
    ('[[instance]]\nname = "pair"\ncell = "zc_pair"\n', "no top cell"),
    ('top = "zc_pair_gr"\n', r"no \[\[instance\]\]"),
    ('top = "zc_pair_gr"\n[[instance]]\nname = "pair"\n', "instance 1 has no cell"),
    ('top = "zc_pair_gr"\n[[instance]]\ncell = "zc_pair"\n', "instance 1 has no name"),
    ('top = "zc_pair_gr"\n[[instance]]\nname = "pair"\ncell = "zc_pair"\nring = "pwell"\n', "ring = 'pwell'"),
    ('top = "zc_pair_gr"\ninstance = "pair"\n', r"no \[\[instance\]\]"),
])
def test_garbled_definition_fails(tmp_path, text, reason):
    gds = ring_layouts.build("ring", tmp_path)
    definition = tmp_path / "garbled.toml"
    definition.write_text(text)
    with pytest.raises(RingCheckError, match=reason):
        check_rings(definition, gds)


# Command line

def test_command_exit_codes(tmp_path):
    runner = CliRunner()
    gds = ring_layouts.build("ring", tmp_path)
    definition = write_definition(tmp_path, [PAIR])

    # Run the passing case
    result = runner.invoke(check_rings_command, [str(definition), str(gds)])
    print(result.output)
    assert result.exit_code == 0
    assert result.stdout.splitlines()[-1] == "ring check: 1 passed, 0 failed"

    # Run the failing case
    result = runner.invoke(check_rings_command, [str(definition), str(ring_layouts.build("no_ring", tmp_path))])
    print(result.output)
    assert result.exit_code == 1
    assert result.stdout.splitlines()[-1] == "ring check: 0 passed, 1 failed"

    # Run without a GDS
    result = runner.invoke(check_rings_command, [str(definition), str(tmp_path / "absent.gds")])
    print(result.output)
    assert result.exit_code == 2
    assert result.stderr.startswith("error: GDS not found")
