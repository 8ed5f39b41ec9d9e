# Reading signoff's verdict for one cell

import os
import stat

import pytest

from hosprim import check


def fake_signoff(folder, output, code):
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def cell_folder(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "cell"
    folder.mkdir()
    config = check.write_config(folder, [("p", "p.gds", "p.spice")])
    return bin_dir, folder, config


VERDICTS = [
    ("SIGNOFF PASS p: 3 passed", 0, True),
    ("SIGNOFF PARTIAL p (not signed off): 3 passed", 0, True),
    ("    fail p/poly.4: Magic\nSIGNOFF FAIL p (not signed off): 2 passed; failed: drc", 1, False),
    ("SIGNOFF PARTIAL p (not signed off): 3 passed", 1, False),
    ("Traceback (most recent call last):", 0, False),
    ("SIGNOFF ERROR p: unreadable", 2, False),
]


@pytest.mark.parametrize("output,code,expected", VERDICTS)
def test_verdict(cell_folder, output, code, expected):
    bin_dir, folder, config = cell_folder
    fake_signoff(bin_dir, output, code)
    passed, last = check.run(folder, config, echo=lambda line: None)
    assert passed is expected
    assert last == output.splitlines()[-1]


def test_silent_signoff_is_an_error(cell_folder):
    bin_dir, folder, config = cell_folder
    fake_signoff(bin_dir, "", 0)
    with pytest.raises(check.SignoffError, match="printed nothing"):
        check.run(folder, config, echo=lambda line: None)


def test_missing_signoff_is_an_error(cell_folder, monkeypatch):
    _, folder, config = cell_folder
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(check.SignoffError, match="not on PATH"):
        check.run(folder, config, echo=lambda line: None)


def test_config_lists_the_cell_with_rc_parasitics(cell_folder):
    _, _, config = cell_folder
    text = config.read_text()
    assert 'name = "p"' in text and 'parasitics = "rc"' in text
    assert text.count("[[corner]]") == 3
