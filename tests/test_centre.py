# Pulse centres against the OSC_IN crossings

import numpy as np
import pytest

from conftest import ROOT, need_tools, run_hosprim
from hosprim.centre import PEAK_AFTER, centre_errors, pulse_centres, read_wave, worst
from hosprim.spice import SpiceError, read_measures, run_deck

PERIOD = 30e-6
MID = 0.9
SWING = 0.39
TON = 200e-9
# edges longer than the sample step, so the interpolated half-swing crossings are exact
EDGE = 20e-9
FIGURES = ("top_centre_pct", "bot_centre_pct", "top_mean_pct", "bot_mean_pct", "skew_pct", "centre_err_pct")
DECK = ROOT / "tests" / "cases" / "centre_shift.sp"


def gate(time, centres):
    """Active-high pulses of TON between half-swing crossings, one at each centre."""
    level = np.zeros_like(time)
    for centre in centres:
        level += np.clip((TON / 2 + EDGE / 2 - np.abs(time - centre)) / EDGE, 0.0, 1.0)
    return level


def record(top_offsets, bot_offsets, stop=None):
    """OSC_IN in antiphase with OSC_DRV, whose top peaks are at n T, and pulses moved from
    the peaks by the offsets, in percent of the period."""
    stop = stop or (len(top_offsets) + 1.1) * PERIOD
    time = np.linspace(0.0, stop, int(stop / PERIOD * 4000) + 1)
    osc_in = MID - SWING * np.cos(2 * np.pi * time / PERIOD)
    top = [(n + 1 + offset / 100) * PERIOD for n, offset in enumerate(top_offsets)]
    bot = [(n + 0.5 + offset / 100) * PERIOD for n, offset in enumerate(bot_offsets)]
    return time, osc_in, gate(time, top), gate(time, bot)


def write_wave(path, time, osc_in, top, bot):
    lines = ["time v(osc_in) v(top) v(bot)"]
    lines += [f" {t:.9e} {a:.9e} {b:.9e} {c:.9e}" for t, a, b, c in zip(time, osc_in, top, bot)]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path, *extra):
    result = run_hosprim("chain", "centre", str(path), "--period", f"{PERIOD:g}", "--mid", f"{MID:g}",
                         "--half", "0.5", *extra)
    return result, (read_measures(result.stdout, FIGURES) if result.returncode == 0 else None)


# Synthetic records

def test_known_offsets_read_back():
    top_offsets, bot_offsets = [1.0, -2.0, 0.5, 3.0], [-1.5, 0.0, 2.5, -0.25]
    time, osc_in, top, bot = record(top_offsets, bot_offsets)
    for name, pulses, offsets in (("top", top, top_offsets), ("bot", bot, bot_offsets)):
        found = centre_errors(time, osc_in, pulses, MID, 0.5, PERIOD, PEAK_AFTER[name], name=name)
        print(f"{name}: placed {offsets}, read {np.round(found.errors, 4).tolist()}")
        assert found.errors == pytest.approx(offsets, abs=0.01)
        assert found.cut == found.unmatched == found.early == 0


@pytest.mark.parametrize("values, expected", [
    ([-3.0, 1.0, 2.0], -3.0), ([2.0, 1.0, -3.0], -3.0),
    ([3.0, -1.0, -2.0], 3.0), ([-2.0, -1.0, 3.0], 3.0),
    ([0.5, -0.2, 0.4], 0.5), ([0.4, -0.2, 0.5], 0.5),
    ([-0.7], -0.7),
])
def test_worst_in_either_order(values, expected):
    print(f"worst of {values} is {worst(values)}")
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


@pytest.mark.parametrize("offsets, expected", [([4.0, 1.0, 0.5, -2.0], 4.0), ([-2.0, 0.5, 1.0, 4.0], 4.0),
                                               ([-4.0, 1.0, 0.5, 2.0], -4.0), ([2.0, 0.5, 1.0, -4.0], -4.0)])
def test_command_finds_the_worst_first_or_last(tmp_path, offsets, expected):
    bot_offsets = [-offset / 2 for offset in offsets]
    path = write_wave(tmp_path / "wave.dat", *record(offsets, bot_offsets))
    result, figures = measure(path)
    print(result.stdout.splitlines()[-6:])
    assert result.returncode == 0, result.stdout
    assert figures["top_centre_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["bot_centre_pct"] == pytest.approx(-expected / 2, abs=0.01)
    assert figures["top_mean_pct"] == pytest.approx(np.mean(offsets), abs=0.01)
    assert figures["skew_pct"] == pytest.approx(np.mean(offsets) * 1.5, abs=0.01)
    assert figures["centre_err_pct"] == pytest.approx(abs(expected), abs=0.01)


def test_larger_bottom_error_sets_the_total(tmp_path):
    path = write_wave(tmp_path / "wave.dat", *record([0.5, -1.0], [2.0, -3.5]))
    result, figures = measure(path)
    print(result.stdout.splitlines()[-1])
    assert result.returncode == 0, result.stdout
    assert figures["top_centre_pct"] == pytest.approx(-1.0, abs=0.01)
    assert figures["bot_centre_pct"] == pytest.approx(-3.5, abs=0.01)
    assert figures["centre_err_pct"] == pytest.approx(3.5, abs=0.01)


def test_cut_pulses_are_left_out_and_counted():
    time, osc_in, _, _ = record([0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    # pulses already high at the start and still high at the end, around whole ones
    pulses = gate(time, [0.0, PERIOD - 0.01 * PERIOD, 2 * PERIOD, time[-1]])
    centres, cut = pulse_centres(time, pulses, 0.5)
    print(f"centres {centres}, {cut} cut")
    assert cut == 2
    assert centres == pytest.approx([0.99 * PERIOD, 2 * PERIOD], abs=1e-10)
    found = centre_errors(time, osc_in, pulses, MID, 0.5, PERIOD, "fall", name="top")
    assert found.cut == 2
    assert found.errors == pytest.approx([-1.0, 0.0], abs=0.01)


def test_pulse_without_a_crossing_before_it_is_counted():
    time, osc_in, _, _ = record([0.0, 0.0], [0.0, 0.0])
    # the first rising OSC_IN crossing is at T/4, after the first of these pulses
    bot = gate(time, [0.1 * PERIOD, 1.5 * PERIOD, 2.5 * PERIOD])
    found = centre_errors(time, osc_in, bot, MID, 0.5, PERIOD, "rise", name="bot")
    print(f"{found.unmatched} pulse without a crossing, errors {np.round(found.errors, 4).tolist()}")
    assert found.unmatched == 1
    assert found.errors == pytest.approx([0.0, 0.0], abs=0.01)


def test_from_just_before_and_just_past_a_centre(tmp_path):
    path = write_wave(tmp_path / "wave.dat", *record([3.0, 0.0, 0.0], [0.0, 0.0, 0.0]))
    first = 1.03 * PERIOD
    result, kept = measure(path, "--from", f"{first - 1e-9:.9g}")
    assert result.returncode == 0, result.stdout
    result, dropped = measure(path, "--from", f"{first + 1e-9:.9g}")
    assert result.returncode == 0, result.stdout
    print(f"worst top {kept['top_centre_pct']} with the first pulse, {dropped['top_centre_pct']} without")
    assert kept["top_centre_pct"] == pytest.approx(3.0, abs=0.01)
    assert dropped["top_centre_pct"] == pytest.approx(0.0, abs=0.01)
    assert "1 before --from" in result.stdout


def test_record_without_pulses_fails(tmp_path):
    time, osc_in, top, bot = record([0.0, 0.0], [0.0, 0.0])
    with pytest.raises(SpiceError, match="no pulse on v\\(top\\)"):
        centre_errors(time, osc_in, np.zeros_like(time), MID, 0.5, PERIOD, "fall", name="v(top)")
    path = write_wave(tmp_path / "wave.dat", time, osc_in, top, np.zeros_like(time))
    result, _ = measure(path)
    print(result.stdout.strip())
    assert result.returncode == 2
    assert "error: no pulse on v(bot)" in result.stdout


def test_missing_column_fails(tmp_path):
    path = write_wave(tmp_path / "wave.dat", *record([0.0], [0.0]))
    with pytest.raises(SpiceError, match=r"wave.dat:1: no column v\(osc_drv\)"):
        read_wave(path, ["v(osc_in)", "v(osc_drv)"])
    result, _ = measure(path, "--top", "v(mp1)")
    print(result.stdout.strip())
    assert result.returncode == 2
    assert "no column v(mp1)" in result.stdout


@pytest.mark.parametrize("row, message", [
    (" 1.0e-6 0.9 abc 0", "wave.dat:4: .* is not a row of numbers"),
    (" 1.0e-6 0.9 0", "wave.dat:4: 3 values, the header names 4"),
    (" 1.0e-6 0.9 nan 0", "wave.dat:4: .* not finite"),
])
def test_garbled_row_fails(tmp_path, row, message):
    path = write_wave(tmp_path / "wave.dat", *record([0.0], [0.0]))
    lines = path.read_text().splitlines()
    lines[3] = row
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError, match=message):
        read_wave(path, ["v(osc_in)"])
    result, _ = measure(path)
    print(result.stdout.strip())
    assert result.returncode == 2
    assert result.stdout.startswith("error: ")


@pytest.mark.parametrize("text, message", [
    (None, "no wave file"),
    ("", "no header"),
    ("time v(osc_in) v(top) v(bot)\n 0 0.9 0 0\n", "1 rows of values"),
    ("v(osc_in) v(top) v(bot)\n 0.9 0 0\n 0.9 0 0\n", "not time"),
])
def test_empty_or_short_file_fails(tmp_path, text, message):
    path = tmp_path / "wave.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        read_wave(path, ["v(osc_in)"])
    result, _ = measure(path)
    print(result.stdout.strip())
    assert result.returncode == 2


@pytest.mark.parametrize("period", ["0", "-30u", "30x"])
def test_bad_period_fails(tmp_path, period):
    path = write_wave(tmp_path / "wave.dat", *record([0.0], [0.0]))
    result = run_hosprim("chain", "centre", str(path), "--period", period, "--mid", "0.9", "--half", "0.5")
    print(result.stdout.strip())
    assert result.returncode == 2
    assert "error: --period" in result.stdout


# Ideal switches in ngspice

@pytest.fixture(scope="module")
def shifted(tmp_path_factory):
    """Run the deck once for each shift, in percent of the period, and keep the wave and period."""
    need_tools("ngspice")
    runs = {}

    def run(percent):
        if percent not in runs:
            folder = tmp_path_factory.mktemp(f"centre_shift_{percent:+g}".replace("+", "p").replace("-", "m"))
            # fill in the include path and the shift, and fail if either line moved
            text = DECK.read_text()
            include = ".include ../../benches/lib/resonator.sp"
            assert text.count(include) == 1 and text.count("\n.param shift=0\n") == 1
            text = text.replace(include, f".include {ROOT / 'benches' / 'lib' / 'resonator.sp'}")
            text = text.replace("\n.param shift=0\n", f"\n.param shift={{{percent / 100}*res_tper}}\n")
            (folder / "deck.sp").write_text(text)
            output = run_deck(folder / "deck.sp", folder)
            period = read_measures(output, ["tper"], where=str(folder / "ngspice.out"))["tper"]
            runs[percent] = folder / "centre.dat", period
        return runs[percent]

    return run


def spice_figures(wave, period):
    result = run_hosprim("chain", "centre", str(wave), "--period", f"{period:.9g}", "--mid", "0.9",
                         "--half", "0.5", "--from", f"{1.5 * period:.9g}")
    assert result.returncode == 0, result.stdout
    return read_measures(result.stdout, FIGURES, where=str(wave))


@pytest.mark.parametrize("percent", [5.0, -5.0, 0.0])
def test_shift_reads_back(shifted, percent):
    figures = spice_figures(*shifted(percent))
    print(f"shift {percent:+g}% of T: top {figures['top_mean_pct']:+.3f}% (worst {figures['top_centre_pct']:+.3f}%), "
          f"bottom {figures['bot_mean_pct']:+.3f}% (worst {figures['bot_centre_pct']:+.3f}%)")
    for name in ("top_centre_pct", "bot_centre_pct", "top_mean_pct", "bot_mean_pct"):
        assert figures[name] == pytest.approx(percent, abs=0.3), name


def test_swapped_sense_reads_half_a_period(shifted):
    wave, period = shifted(0.0)
    columns = read_wave(wave, ["v(osc_in)", "v(top)", "v(bot)"])
    errors = {}
    for name, sense in (("top", "rise"), ("bot", "fall")):
        found = centre_errors(columns["time"], columns["v(osc_in)"], columns[f"v({name})"], 0.9, 0.5, period,
                              sense, name=name, start=1.5 * period)
        errors[name] = float(found.errors.mean())
    print(f"shift 0 with the sense swapped: top {errors['top']:+.3f}%, bottom {errors['bot']:+.3f}%")
    assert PEAK_AFTER["top"] != "rise" and PEAK_AFTER["bot"] != "fall"
    for name, error in errors.items():
        assert error == pytest.approx(50.0, abs=1.0), name
