# Shared test set-up

import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_hosprim(*args, cwd=None, env=None):
    # HOSPRIM_ROOT in env runs the package from another folder, such as a copy with a fault planted
    env = dict(env or os.environ)
    env["PYTHONPATH"] = env.pop("HOSPRIM_ROOT", str(ROOT))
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


def sample_logs(tmp_path, corner, bench, logs):
    """A `signoff sim --samples` output folder holding one run.log for each text in logs."""
    base = tmp_path / corner / "spec" / bench
    for number, text in enumerate(logs, start=1):
        run = base / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return tmp_path


def assert_summary_exits(command, good, bad, word):
    """A summary command exits 0 on good samples, 1 on samples that miss and 2 on a missing folder."""
    args = ["--samples", "2", "--corners", "tt_27"]
    result = run_hosprim("chain", command, str(good), *args)
    assert result.returncode == 0, result.stdout
    assert f"PASS {word}" in result.stdout
    result = run_hosprim("chain", command, str(bad), *args)
    assert result.returncode == 1, result.stdout
    assert f"MISS {word} at tt_27" in result.stdout
    result = run_hosprim("chain", command, str(good.parent / "none"), *args)
    assert result.returncode == 2, result.stdout


def snapshot(folder):
    """A hash of every file under folder, to show that a refused command changed nothing."""
    return {str(p.relative_to(folder)): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(Path(folder).rglob("*")) if p.is_file()}


def replace(args, option, value):
    """The arguments with the value after option replaced."""
    args = list(args)
    args[args.index(option) + 1] = value
    return args


def device_refusals(args):
    """Cases that every command drawing nfet_01v8 or pfet_01v8 devices must refuse with exit 2."""
    return [
        ("unknown device", replace(args, "--dev", "nfet_g5v0d10v5"), "unknown device 'nfet_g5v0d10v5'"),
        ("kit not installed", args + ["--kit", "nokit"], "kit 'nokit' is not installed"),
        ("width under minimum", replace(args, "--w", "0.41"), "under the kit's minimum width of 0.42"),
        ("length under minimum", replace(args, "--l", "0.14"), "under the kit's minimum length of 0.15"),
    ]
