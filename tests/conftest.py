# Shared test set-up

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_hosprim(*args, cwd=None, env=None):
    env = dict(env or os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "hosprim", *args], cwd=cwd, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=900)


@pytest.fixture
def hosprim():
    return run_hosprim


def need_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        pytest.fail(f"missing tools: {', '.join(missing)}")


def earlier_output(tmp_path, name):
    """An output folder from an earlier run, which a refused command must leave as it was."""
    out = tmp_path / "build" / name
    out.mkdir(parents=True)
    (out / f"{name}.gds").write_bytes(b"earlier layout")
    (out / "notes.txt").write_text("kept\n")
    return out
