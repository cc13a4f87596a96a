"""P1dB from stepped-level records of cubic and tanh compressors."""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES
from ruflex import compress, wrdata

F0 = 1e9
STEP = 10e-9
START = 5e-9
SETTLE = 2e-9
SAMPLE = 25e-12
LEVELS = list(np.arange(-4.0, 16.01, 0.5))


def port_amplitude(level_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def stepped_record(levels, shape, f0=F0, sample=SAMPLE, record=None):
    record = record or START + len(levels) * STEP
    time = np.arange(round(record / sample) + 1) * sample
    index = np.floor((time - START) / STEP).astype(int)
    active = (index >= 0) & (index < len(levels))
    amplitude = np.zeros_like(time)
    amplitude[active] = [port_amplitude(levels[number]) for number in index[active]]
    return time, shape(amplitude * np.sin(2 * np.pi * f0 * time + 0.3))


def write_case(directory, stem, time, values, levels=LEVELS, name=None, **settings):
    cfg = {"f0": F0, "rload": 50, "levels_dbm": " ".join(f"{level:g}" for level in levels),
           "step": STEP, "start": START, "settle": SETTLE, "name": name or f"p1db_dbm_{stem}"}
    cfg.update(settings)
    wrdata.write(directory / f"compress_{stem}.txt", "time", time, [("v(rfout)", values)])
    (directory / f"compress_{stem}.cfg").write_text("".join(f"{key} {value}\n" for key, value in cfg.items()))


def cubic_p1db(a1, a3, reference_dbm):
    """Level where a1 - 3/4 a3 A^2 has fallen 1 dB below its value at the reference level."""
    reference = a1 - 0.75 * a3 * port_amplitude(reference_dbm) ** 2
    amplitude_squared = (a1 - 10 ** (-1 / 20) * reference) / (0.75 * a3)
    return 10 * math.log10(amplitude_squared / (2 * 50) / 1e-3)


def tanh_gain_db(level_dbm, ceiling):
    """Large-signal gain of ceiling * tanh(x / ceiling), from a dense sampling of one period."""
    phase = np.arange(4096) * 2 * np.pi / 4096
    amplitude = port_amplitude(level_dbm)
    output = ceiling * np.tanh(amplitude * np.sin(phase) / ceiling)
    fundamental = 2 * abs(np.mean(output * np.exp(-1j * phase)))
    return 20 * math.log10(fundamental / amplitude)


def grid_p1db(levels, gains):
    deviation = [abs(gain - gains[0]) for gain in gains]
    for number in range(1, len(levels)):
        if deviation[number] >= 1:
            fraction = (1 - deviation[number - 1]) / (deviation[number] - deviation[number - 1])
            return levels[number - 1] + fraction * (levels[number] - levels[number - 1])
    return levels[-1]


# Known answers

def test_cubic_compressor(tmp_path, measure):
    a1, a3 = 0.5, 0.15
    time, values = stepped_record(LEVELS, lambda x: a1 * x - a3 * x ** 3)
    write_case(tmp_path, "att12", time, values)
    outcome = measure(compress.main, tmp_path)
    assert outcome.code == 0

    expected = cubic_p1db(a1, a3, LEVELS[0])
    assert 6 < expected < 10
    assert outcome.figures["p1db_dbm_att12"] == pytest.approx(expected, abs=0.02)
    reference = a1 - 0.75 * a3 * port_amplitude(LEVELS[0]) ** 2
    assert outcome.figures["p1db_dbm_att12_gain_db"] == pytest.approx(20 * math.log10(reference), abs=1e-4)


def test_gain_uses_the_load(tmp_path, measure):
    time, values = stepped_record(LEVELS, lambda x: 0.5 * x)
    write_case(tmp_path, "att6", time, values, rload=100)
    outcome = measure(compress.main, tmp_path)
    assert outcome.figures["p1db_dbm_att6_gain_db"] == pytest.approx(20 * math.log10(0.5) - 10 * math.log10(2), abs=1e-4)


def test_tanh_compressor(tmp_path, measure):
    levels = list(range(-4, 17))
    ceiling = 0.8
    time, values = stepped_record(levels, lambda x: ceiling * np.tanh(x / ceiling))
    write_case(tmp_path, "att0", time, values, levels=levels)
    outcome = measure(compress.main, tmp_path)

    gains = [tanh_gain_db(level, ceiling) for level in levels]
    assert outcome.figures["p1db_dbm_att0_gain_db"] == pytest.approx(gains[0], abs=1e-4)
    assert outcome.figures["p1db_dbm_att0"] == pytest.approx(grid_p1db(levels, gains), abs=1e-3)

    # The 1 dB level grid costs little against the true crossing
    low, high = -4.0, 16.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gains[0] - tanh_gain_db(middle, ceiling) < 1 else (low, middle)
    assert outcome.figures["p1db_dbm_att0"] == pytest.approx(low, abs=0.05)


def test_linear_path_reports_the_top_level(tmp_path, measure):
    time, values = stepped_record(LEVELS, lambda x: 0.25 * x)
    write_case(tmp_path, "att24", time, values)
    outcome = measure(compress.main, tmp_path)
    assert outcome.figures["p1db_dbm_att24"] == 16.0
    assert outcome.figures["p1db_dbm_att24_gain_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)


def test_gain_expansion_counts(tmp_path, measure):
    a1, a3 = 0.5, -0.25
    time, values = stepped_record(LEVELS, lambda x: a1 * x - a3 * x ** 3)
    write_case(tmp_path, "att18", time, values)
    outcome = measure(compress.main, tmp_path)

    # Expansion to +1 dB: a1 - 3/4 a3 A^2 rises to 10^(1/20) of its reference
    reference = a1 - 0.75 * a3 * port_amplitude(LEVELS[0]) ** 2
    amplitude_squared = (10 ** (1 / 20) * reference - a1) / (-0.75 * a3)
    expected = 10 * math.log10(amplitude_squared / (2 * 50) / 1e-3)
    assert outcome.figures["p1db_dbm_att18"] == pytest.approx(expected, abs=0.02)


def test_periods_that_are_not_whole_samples(tmp_path, measure):
    # 1.2 GHz on a 25 ps grid repeats every three periods, so each level uses nine of its 9.6
    a1, a3 = 0.5, 0.25
    time, values = stepped_record(LEVELS, lambda x: a1 * x - a3 * x ** 3, f0=1.2e9)
    write_case(tmp_path, "att12", time, values, f0=1.2e9)
    outcome = measure(compress.main, tmp_path)
    assert outcome.figures["p1db_dbm_att12"] == pytest.approx(cubic_p1db(a1, a3, LEVELS[0]), abs=0.02)


def test_several_records(tmp_path, measure):
    for stem, gain in (("att0", 0.9), ("att12", 0.25)):
        time, values = stepped_record(LEVELS, lambda x, gain=gain: gain * x)
        write_case(tmp_path, stem, time, values)
    outcome = measure(compress.main, tmp_path)
    assert outcome.figures["p1db_dbm_att0_gain_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-4)
    assert outcome.figures["p1db_dbm_att12_gain_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)


def test_record_from_ngspice(tmp_path, measure):
    shutil.copytree(CASES / "compress", tmp_path, dirs_exist_ok=True)
    outcome = measure(compress.main, tmp_path)
    levels = list(range(-4, 17))
    gains = [tanh_gain_db(level, 1.0) for level in levels]
    assert outcome.figures["p1db_dbm_tanh_gain_db"] == pytest.approx(gains[0], abs=1e-3)
    assert outcome.figures["p1db_dbm_tanh"] == pytest.approx(grid_p1db(levels, gains), abs=0.01)


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "ruflex.compress", str(CASES / "compress")],
                            capture_output=True, text=True, cwd=CASES.parents[1], timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("p1db_dbm_tanh = 7.4")


# Inputs that must be refused

@pytest.fixture
def good_case(tmp_path):
    time, values = stepped_record(LEVELS, lambda x: 0.5 * x - 0.25 * x ** 3)
    write_case(tmp_path, "att12", time, values)
    return tmp_path


def test_good_case_passes(good_case, measure):
    assert "p1db_dbm_att12" in measure(compress.main, good_case).figures


@pytest.mark.parametrize("settings, fragment", [
    ({"levels_dbm": "-4 -2 -3"}, "must rise"),
    ({"levels_dbm": "-4"}, "at least two levels"),
    ({"levels_dbm": "-4 x"}, "'x' is not a number"),
    ({"settle": 10e-9}, "must lie within one step"),
    ({"start": -3e-9}, "before the record starts"),
    ({"step": 11e-9}, "record ends at"),
    ({"step": 2.5e-9}, "no whole number of f0 periods"),
    ({"f0": 0}, "must be positive"),
])
def test_bad_sidecar(tmp_path, measure, settings, fragment):
    time, values = stepped_record(LEVELS, lambda x: 0.5 * x)
    write_case(tmp_path, "att12", time, values, **settings)
    measure(compress.main, tmp_path).assert_error(fragment)


def test_short_record(tmp_path, measure):
    time, values = stepped_record(LEVELS, lambda x: 0.5 * x, record=START + 30 * STEP)
    write_case(tmp_path, "att12", time, values)
    measure(compress.main, tmp_path).assert_error("record ends at", "level 30 (11 dBm)")


def test_missing_key(good_case, measure):
    path = good_case / "compress_att12.cfg"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("settle")))
    measure(compress.main, good_case).assert_error("missing key settle")


def test_missing_sidecar(good_case, measure):
    (good_case / "compress_att12.cfg").unlink()
    measure(compress.main, good_case).assert_error("compress_att12.txt has no .cfg")


def test_missing_record(good_case, measure):
    (good_case / "compress_att12.txt").unlink()
    measure(compress.main, good_case).assert_error("compress_att12.cfg has no .txt")


def test_no_records(tmp_path, measure):
    measure(compress.main, tmp_path).assert_error("no compress_*.txt records")


def test_not_a_number_in_record(good_case, measure):
    path = good_case / "compress_att12.txt"
    lines = path.read_text().splitlines()
    lines[900] = lines[900].split()[0] + " -nan"
    path.write_text("\n".join(lines) + "\n")
    measure(compress.main, good_case).assert_error("line 901", "non-finite")


def test_missing_column(good_case, measure):
    path = good_case / "compress_att12.txt"
    lines = path.read_text().splitlines()
    lines[900] = lines[900].split()[0]
    path.write_text("\n".join(lines) + "\n")
    measure(compress.main, good_case).assert_error("line 901", "1 columns, header has 2")


def test_non_uniform_time(good_case, measure):
    time, values = stepped_record(LEVELS, lambda x: 0.5 * x)
    time[1000:] += 2e-15
    write_case(good_case, "att12", time, values)
    measure(compress.main, good_case).assert_error("time step varies")


def test_duplicate_names(good_case, measure):
    time, values = stepped_record(LEVELS, lambda x: 0.5 * x)
    write_case(good_case, "att6", time, values, name="p1db_dbm_att12")
    measure(compress.main, good_case).assert_error("p1db_dbm_att12 is used by more than one")
