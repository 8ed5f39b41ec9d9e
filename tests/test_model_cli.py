# hosprim model commands

import csv

import pytest

from conftest import run_hosprim


@pytest.mark.parametrize("args, message", [
    (["--ton", "2x0n"], "not a number"),
    (["--ton", "-200n"], "above zero"),
    (["--ton", "0"], "above zero"),
    (["--vsup", "abc"], "not a number"),
    (["--vsup", "2.5"], "does not fit"),
    (["--rsw", "1k,-10k"], "above zero"),
    (["--rsw", " , "], "names no resistance"),
    (["--from", "10meg", "--to", "1k"], "is empty"),
    (["--from", "1k", "--to", "1k"], "is empty"),
    (["--points", "1"], "2 or more"),
    (["--to", "10M"], "ambiguous"),
    (["--jobs", "0"], "1 or more"),
])
def test_bad_input_is_refused(tmp_path, args, message):
    out = tmp_path / "out"
    result = run_hosprim("model", "sweep-rsw", *args, "-o", str(out))
    print(result.stdout)
    assert result.returncode == 2
    assert message in result.stdout
    assert not out.exists()


def test_sweep_writes_table_csv_and_picture(tmp_path):
    out = tmp_path / "out"
    result = run_hosprim("model", "sweep-rsw", "--ton", "200n", "--from", "1k", "--to", "10meg", "--points", "9",
                         "-o", str(out))
    print(result.stdout)
    assert result.returncode == 0
    assert "0.7860" in result.stdout
    with open(out / "rsw_sweep.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 9
    assert float(rows[0]["rsw_ohm"]) == pytest.approx(1e3)
    assert float(rows[-1]["rsw_ohm"]) == pytest.approx(10e6)
    assert float(rows[0]["vosc_eq4"]) == pytest.approx(0.786, abs=5e-4)
    assert float(rows[0]["esup_eq8"]) == pytest.approx(25.37e-15, abs=5e-18)
    assert (out / "rsw_sweep.png").stat().st_size > 10000


def test_values_command():
    result = run_hosprim("model", "values")
    print(result.stdout)
    assert result.returncode == 0
    for text in ("32.62 kHz", "4998", "26.07 fF", "32.95 kHz", "2.261 pF", "0.7860 V p-p", "25.37 fJ",
                 "equals the tanh form"):
        assert text in result.stdout


def test_spice_sweep_agrees(tmp_path):
    result = run_hosprim("model", "sweep-rsw", "--rsw", "1k,10meg", "--spice", "--jobs", "2", "-o",
                         str(tmp_path / "out"))
    print(result.stdout)
    assert result.returncode == 0
    assert "PASS model against ngspice" in result.stdout
    with open(tmp_path / "out" / "rsw_sweep.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert all(abs(float(row["vosc_diff_pct"])) < 10 for row in rows)
