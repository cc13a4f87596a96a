"""IIP3 from two-tone records with known third- and fifth-order content."""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES
from ruflex import twotone, wrdata

F1 = 1.00e9
F2 = 1.02e9
STEP = 10e-12
WINDOW = 100e-9
RECORD = 110e-9
PIN_DBM = -10.0


def port_amplitude(pin_dbm):
    """Peak volts of one tone at a matched 50 Ohm port."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def time_axis(record=RECORD, step=STEP):
    return np.arange(round(record / step) + 1) * step


def polynomial_output(time, pin_dbm, a1=1.0, a3=0.0, a5=0.0, f1=F1, f2=F2):
    amplitude = port_amplitude(pin_dbm)
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time + 0.4))
    return a1 * x + a3 * x ** 3 + a5 * x ** 5


def cubic_iip3(pin_dbm, a1, a3):
    """IIP3 read from the two levels that the cubic produces at this drive."""
    amplitude = port_amplitude(pin_dbm)
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    im3 = abs(3 / 4 * a3 * amplitude ** 3)
    return pin_dbm + 20 * math.log10(fundamental / im3) / 2


def small_signal_iip3(a1, a3):
    amplitude_squared = 4 / 3 * abs(a1 / a3)
    return 10 * math.log10(amplitude_squared / (2 * 50) / 1e-3)


def write_case(directory, stem, time, values, name=None, **settings):
    cfg = {"pin_dbm": PIN_DBM, "f1": F1, "f2": F2, "rload": 50, "window": WINDOW,
           "name": name or f"iip3_dbm_{stem}"}
    cfg.update(settings)
    wrdata.write(directory / f"twotone_{stem}.txt", "time", time, [("v(rfout)", values)])
    (directory / f"twotone_{stem}.cfg").write_text("".join(f"{key} {value}\n" for key, value in cfg.items()))


def a3_for(iip3_dbm, a1=1.0):
    return 4 / 3 * a1 / (2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))


# Cubic and fifth-order signals

@pytest.mark.parametrize("a3", [a3_for(20), -a3_for(30)])
def test_cubic_iip3(tmp_path, measure, a3):
    time = time_axis()
    write_case(tmp_path, "att12", time, 0.5 * polynomial_output(time, PIN_DBM, a1=1.0, a3=a3))
    outcome = measure(twotone.main, tmp_path)
    assert outcome.code == 0 and not outcome.refused

    expected = cubic_iip3(PIN_DBM, 0.5, 0.5 * a3)
    assert outcome.figures["iip3_dbm_att12"] == pytest.approx(expected, abs=0.01)
    assert outcome.figures["iip3_dbm_att12"] == pytest.approx(small_signal_iip3(1.0, a3), abs=0.1)
    assert outcome.figures["iip3_dbm_att12_im3_dbc"] == pytest.approx(2 * (PIN_DBM - expected), abs=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slow_drift_is_removed(tmp_path, measure, sign):
    # A settling bias of 2 mV with a 1 us time constant leaks into every empty bin of a rectangular window.
    time = time_axis()
    a3 = a3_for(40)
    drift = sign * 2e-3 * np.exp(-time / 1e-6)
    write_case(tmp_path, "att24", time, polynomial_output(time, PIN_DBM, a3=a3) + drift)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.code == 0 and not outcome.refused, outcome.lines
    assert outcome.figures["iip3_dbm_att24"] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3), abs=0.1)
    assert outcome.figures["iip3_dbm_att24_floor_dbc"] < -150


def test_drift_on_the_product_grid_stays_in(tmp_path, measure):
    # A real tone at the spacing is a product, so the drift fit must leave its bin alone.
    time = time_axis()
    spacing_tone = 1e-3 * np.cos(2 * np.pi * (F2 - F1) * time)
    write_case(tmp_path, "att12", time, polynomial_output(time, PIN_DBM, a3=a3_for(30)) + spacing_tone)
    record = wrdata.read_record(tmp_path / "twotone_att12.txt")
    samples = round(WINDOW / STEP)
    steady = twotone.without_drift(np.asarray(record.values[-samples:]), 100, 2)
    amplitude = 2 * np.abs(np.fft.rfft(steady)) / samples
    assert amplitude[2] == pytest.approx(1e-3, rel=1e-3)


def test_iip3_does_not_depend_on_the_load(tmp_path, measure):
    time = time_axis()
    write_case(tmp_path, "att6", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)), rload=200)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.figures["iip3_dbm_att6"] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3_for(25)), abs=0.01)


def test_fifth_order_content_is_refused(tmp_path, measure):
    time = time_axis()
    a3 = a3_for(25)
    write_case(tmp_path, "att24", time, polynomial_output(time, PIN_DBM, a3=a3, a5=10 * a3))
    outcome = measure(twotone.main, tmp_path)

    assert outcome.code == 0
    assert "iip3_dbm_att24" not in outcome.figures
    assert len(outcome.refused) == 1
    assert outcome.refused[0].startswith("refused: iip3_dbm_att24 IM5 margin")
    assert "26 dB needed" in outcome.refused[0]

    # The fifth-order term adds 25/8 a5 A^5 to IM3 and makes IM5 of 10/16 a5 A^5
    amplitude = port_amplitude(PIN_DBM)
    im3 = 3 / 4 * a3 * amplitude ** 3 + 25 / 8 * 10 * a3 * amplitude ** 5
    im5 = 10 / 16 * 10 * a3 * amplitude ** 5
    assert outcome.figures["iip3_dbm_att24_im5_margin_db"] == pytest.approx(20 * math.log10(im3 / im5), abs=1e-3)


def test_small_fifth_order_content_passes(tmp_path, measure):
    time = time_axis()
    a3 = a3_for(25)
    write_case(tmp_path, "att24", time, polynomial_output(time, PIN_DBM, a3=a3, a5=0.1 * a3))
    outcome = measure(twotone.main, tmp_path)
    assert not outcome.refused
    assert outcome.figures["iip3_dbm_att24_im5_margin_db"] > 40
    assert outcome.figures["iip3_dbm_att24"] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3), abs=0.05)


def test_pure_cubic_has_no_fifth_order(tmp_path, measure):
    time = time_axis()
    write_case(tmp_path, "att0", time, polynomial_output(time, PIN_DBM, a3=a3_for(30)))
    outcome = measure(twotone.main, tmp_path)
    assert outcome.figures["iip3_dbm_att0_im5_margin_db"] > 100


# Unequal products

def synthetic(time, fundamentals, im3, im5=(1e-8, 1e-8)):
    """Tones placed directly at f1, f2, the IM3 and the IM5 frequencies."""
    spacing = F2 - F1
    parts = [(F1, fundamentals[0]), (F2, fundamentals[1]),
             (F1 - spacing, im3[0]), (F2 + spacing, im3[1]),
             (F1 - 2 * spacing, im5[0]), (F2 + 2 * spacing, im5[1])]
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3 * index)
               for index, (frequency, amplitude) in enumerate(parts))


@pytest.mark.parametrize("fundamentals", [(0.10, 0.08), (0.08, 0.10)])
@pytest.mark.parametrize("im3", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_weaker_fundamental_and_stronger_im3(tmp_path, measure, fundamentals, im3):
    time = time_axis()
    write_case(tmp_path, "att18", time, synthetic(time, fundamentals, im3), pin_dbm=-8)
    outcome = measure(twotone.main, tmp_path)
    # IM5 sits 86 dB under IM3 and still adds its fivefold share to the bound
    expected = -8 + 20 * math.log10(0.08 / (2e-4 + 5e-8)) / 2
    assert outcome.figures["iip3_dbm_att18"] == pytest.approx(expected, abs=1e-4)
    assert outcome.figures["iip3_dbm_att18_im3_dbc"] == pytest.approx(20 * math.log10(2e-4 / 0.08), abs=1e-3)


@pytest.mark.parametrize("im5", [(3e-6, 1e-8), (1e-8, 3e-6)])
def test_either_im5_product_is_refused(tmp_path, measure, im5):
    time = time_axis()
    write_case(tmp_path, "att6", time, synthetic(time, (0.1, 0.1), (2e-4, 1e-4), im5))
    outcome = measure(twotone.main, tmp_path)
    assert outcome.figures["iip3_dbm_att6_im5_margin_db"] == pytest.approx(20 * math.log10(1e-4 / 3e-6), abs=1e-3)
    assert outcome.refused and "iip3_dbm_att6" not in outcome.figures


# Floor

def noisy(time, level, seed=7):
    return level * np.random.default_rng(seed).standard_normal(len(time))


def test_im3_under_the_floor_is_refused(tmp_path, measure):
    time = time_axis()
    values = polynomial_output(time, PIN_DBM, a3=a3_for(40)) + noisy(time, 1e-4)
    write_case(tmp_path, "att24", time, values)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.code == 0
    assert "iip3_dbm_att24" not in outcome.figures
    assert "IM3 low margin" in outcome.refused[0] and "IM3 high margin" in outcome.refused[0]
    assert outcome.figures["iip3_dbm_att24_floor_dbc"] > outcome.figures["iip3_dbm_att24_im3_dbc"] - 10


def test_one_im3_product_near_the_floor_is_refused(tmp_path, measure):
    time = time_axis()
    values = synthetic(time, (0.1, 0.1), (1e-4, 3e-6)) + noisy(time, 1e-4)
    write_case(tmp_path, "att12", time, values)
    outcome = measure(twotone.main, tmp_path)

    # The IM5 bins hold the same floor, so the IM5 rule fails along with the weak product
    assert len(outcome.refused) == 1
    assert "IM3 high margin" in outcome.refused[0] and "IM3 low" not in outcome.refused[0]
    assert "IM5 margin" in outcome.refused[0]


def test_quiet_floor_passes(tmp_path, measure):
    time = time_axis()
    values = polynomial_output(time, PIN_DBM, a3=a3_for(40)) + noisy(time, 1e-8)
    write_case(tmp_path, "att24", time, values)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.figures["iip3_dbm_att24"] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3_for(40)), abs=0.05)
    assert outcome.figures["iip3_dbm_att24_floor_dbc"] < -120


def test_floor_ignores_product_bins(tmp_path, measure):
    # A spur on a product-free bin near the low end of the span sets the floor
    time = time_axis()
    values = synthetic(time, (0.1, 0.1), (1e-4, 1e-4)) + 1e-6 * np.cos(2 * np.pi * (F1 - 110e6) * time)
    write_case(tmp_path, "att0", time, values)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.figures["iip3_dbm_att0_floor_dbc"] == pytest.approx(-100, abs=1e-3)


# Several records and other spacings

def test_each_record_stands_alone(tmp_path, measure):
    time = time_axis()
    write_case(tmp_path, "att0", time, polynomial_output(time, PIN_DBM, a3=a3_for(28)))
    write_case(tmp_path, "att6", time, polynomial_output(time, PIN_DBM, a3=a3_for(25), a5=30 * a3_for(25)))
    write_case(tmp_path, "1g2", time, polynomial_output(time, PIN_DBM, a3=a3_for(22), f1=1.2e9, f2=1.22e9),
               name="iip3_1g2_dbm", f1=1.2e9, f2=1.22e9)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.code == 0
    assert outcome.figures["iip3_dbm_att0"] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3_for(28)), abs=0.01)
    assert outcome.figures["iip3_1g2_dbm"] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3_for(22)), abs=0.01)
    assert "iip3_dbm_att6" not in outcome.figures
    assert [line.split()[1] for line in outcome.refused] == ["iip3_dbm_att6"]


def test_spacing_that_does_not_divide_f1(tmp_path, measure):
    # 3.2 MHz spacing at 1 GHz puts f1 on an odd bin, with the products on odd bins only
    spacing = 3.2e6
    window = 2 / spacing
    time = time_axis(record=window, step=20e-12)
    write_case(tmp_path, "trim", time, polynomial_output(time, PIN_DBM, a3=a3_for(27), f2=F1 + spacing),
               f2=F1 + spacing, window=window)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.figures["iip3_dbm_trim"] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3_for(27)), abs=0.01)
    assert outcome.figures["iip3_dbm_trim_floor_dbc"] < -150


def test_record_from_ngspice(tmp_path, measure):
    shutil.copytree(CASES / "twotone", tmp_path, dirs_exist_ok=True)
    outcome = measure(twotone.main, tmp_path)
    a3 = 0.4 / 3
    assert outcome.figures["iip3_dbm_cubic"] == pytest.approx(cubic_iip3(-10, 1.0, a3), abs=0.01)
    assert outcome.figures["iip3_dbm_cubic"] == pytest.approx(small_signal_iip3(1.0, a3), abs=0.1)


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "ruflex.twotone", str(CASES / "twotone")],
                            capture_output=True, text=True, cwd=CASES.parents[1], timeout=60)
    assert result.returncode == 0
    assert "iip3_dbm_cubic = 20.0127" in result.stdout.splitlines()


# Slope mode

def slope_pair(tmp_path, low_dbm, high_dbm, a3, noise=0.0):
    low, high = tmp_path / "low", tmp_path / "high"
    for directory, level in ((low, low_dbm), (high, high_dbm)):
        directory.mkdir()
        time = time_axis()
        values = polynomial_output(time, level, a3=a3) + noisy(time, noise)
        write_case(directory, "att12", time, values, pin_dbm=level)
    return low, high


def test_slopes_of_a_cubic(tmp_path, measure):
    a3 = a3_for(20)
    outcome = measure(twotone.main, "--slope", *slope_pair(tmp_path, -16, -10, a3))
    assert outcome.code == 0 and not outcome.refused
    assert outcome.figures["iip3_dbm_att12_im3_slope"] == pytest.approx(3.0, abs=1e-3)

    quiet, loud = port_amplitude(-16), port_amplitude(-10)
    expected = 20 * math.log10((loud + 9 / 4 * a3 * loud ** 3) / (quiet + 9 / 4 * a3 * quiet ** 3)) / 6
    assert outcome.figures["iip3_dbm_att12_fund_slope"] == pytest.approx(expected, abs=1e-3)


def test_slope_needs_six_db(tmp_path, measure):
    outcome = measure(twotone.main, "--slope", *slope_pair(tmp_path, -15, -10, a3_for(20)))
    outcome.assert_error("not 6 dB apart")


def test_slope_levels_in_order(tmp_path, measure):
    low, high = slope_pair(tmp_path, -16, -10, a3_for(20))
    measure(twotone.main, "--slope", high, low).assert_error("not 6 dB apart")


def test_slope_under_the_floor_is_refused(tmp_path, measure):
    outcome = measure(twotone.main, "--slope", *slope_pair(tmp_path, -16, -10, a3_for(40), noise=1e-4))
    assert outcome.code == 0
    assert "iip3_dbm_att12_im3_slope" not in outcome.figures
    assert "iip3_dbm_att12_fund_slope" in outcome.figures
    assert outcome.refused[0].startswith("refused: iip3_dbm_att12_im3_slope")


def test_slope_needs_the_same_settings(tmp_path, measure):
    low, high = slope_pair(tmp_path, -16, -10, a3_for(20))
    time = time_axis()
    write_case(high, "att6", time, polynomial_output(time, -10, a3=a3_for(20)), pin_dbm=-10)
    measure(twotone.main, "--slope", low, high).assert_error("hold different settings", "iip3_dbm_att6")


# Inputs that must be refused

@pytest.fixture
def good_case(tmp_path):
    time = time_axis()
    write_case(tmp_path, "att12", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)))
    return tmp_path


def test_good_case_passes(good_case, measure):
    assert "iip3_dbm_att12" in measure(twotone.main, good_case).figures


@pytest.mark.parametrize("settings, fragment", [
    ({"window": 100.5e-9}, "periods of f1, not a whole number"),
    ({"f2": 1.025e9}, "periods of f2, not a whole number"),
    ({"window": 50e-9}, "1 period of f2 - f1, at least 2 needed"),
    ({"window": 100.005e-9}, "samples, not a whole number"),
    ({"window": 120e-9}, "needs 12000"),
    ({"f2": 0.98e9}, "must lie above f1"),
    ({"rload": 0}, "must be positive"),
    ({"pin_dbm": "-1O"}, "'-1O' is not a number"),
    ({"name": "iip3 dbm"}, "takes one value"),
])
def test_bad_sidecar(good_case, measure, settings, fragment):
    time = time_axis()
    write_case(good_case, "att12", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)), **settings)
    measure(twotone.main, good_case).assert_error(fragment)


def test_missing_key(good_case, measure):
    path = good_case / "twotone_att12.cfg"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("window")))
    measure(twotone.main, good_case).assert_error("missing key window")


def test_missing_sidecar(good_case, measure):
    (good_case / "twotone_att12.cfg").unlink()
    measure(twotone.main, good_case).assert_error("twotone_att12.txt has no .cfg")


def test_missing_record(good_case, measure):
    (good_case / "twotone_att12.txt").unlink()
    measure(twotone.main, good_case).assert_error("twotone_att12.cfg has no .txt")


def test_no_records(tmp_path, measure):
    measure(twotone.main, tmp_path).assert_error("no twotone_*.txt records")


def test_refusal_elsewhere_does_not_hide_an_error(good_case, measure):
    time = time_axis()
    write_case(good_case, "att6", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)), window=50e-9)
    measure(twotone.main, good_case).assert_error("twotone_att6.txt")


def test_not_a_number_in_record(good_case, measure):
    path = good_case / "twotone_att12.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    measure(twotone.main, good_case).assert_error("line 501", "non-finite")


def test_two_vectors_in_record(good_case, measure):
    time = time_axis()
    values = polynomial_output(time, PIN_DBM, a3=a3_for(25))
    wrdata.write(good_case / "twotone_att12.txt", "time", time, [("v(rfin)", values), ("v(rfout)", values)])
    measure(twotone.main, good_case).assert_error("expected time then 1 vector")


def test_non_uniform_time(good_case, measure):
    time = time_axis()
    time[100:] += 1e-15
    write_case(good_case, "att12", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)))
    measure(twotone.main, good_case).assert_error("time step varies")


def test_coarse_sampling(good_case, measure):
    time = time_axis(step=0.5e-9)
    write_case(good_case, "att12", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)))
    measure(twotone.main, good_case).assert_error("Nyquist")


def test_duplicate_names(good_case, measure):
    # Two records under one name are read as one setting at two levels, which must lie 6 dB apart
    time = time_axis()
    write_case(good_case, "att6", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)), name="iip3_dbm_att12")
    measure(twotone.main, good_case).assert_error("iip3_dbm_att12: records at -10 and -10 dBm are not 6 dB apart")


def test_three_records_under_one_name(good_case, measure):
    time = time_axis()
    for stem, level in (("att6", -16), ("att18", -22)):
        write_case(good_case, stem, time, polynomial_output(time, level, a3=a3_for(25)),
                   name="iip3_dbm_att12", pin_dbm=level)
    measure(twotone.main, good_case).assert_error("iip3_dbm_att12 is used by more than two")


def test_usage(measure):
    measure(twotone.main).assert_error("usage")
    measure(twotone.main, "--slope", "a").assert_error("usage")


# Worst of several records

@pytest.mark.parametrize("order", [(25, 35), (35, 25)])
def test_worst_takes_the_lowest(tmp_path, measure, order):
    time = time_axis()
    for stem, iip3 in zip(("att12", "att24"), order):
        write_case(tmp_path, stem, time, polynomial_output(time, PIN_DBM, a3=a3_for(iip3)))
    outcome = measure(twotone.main, tmp_path, "--worst", "iip3_min_dbm=iip3_dbm_att")
    assert outcome.code == 0
    assert outcome.figures["iip3_min_dbm"] == pytest.approx(min(outcome.figures["iip3_dbm_att12"],
                                                                outcome.figures["iip3_dbm_att24"]))
    assert outcome.figures["iip3_min_dbm"] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3_for(25)), abs=0.01)


def test_worst_refuses_when_a_record_is_refused(tmp_path, measure):
    time = time_axis()
    write_case(tmp_path, "att12", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)))
    write_case(tmp_path, "att24", time, polynomial_output(time, PIN_DBM, a3=a3_for(25), a5=3e3))
    outcome = measure(twotone.main, tmp_path, "--worst", "iip3_min_dbm=iip3_dbm_att")
    assert "iip3_min_dbm" not in outcome.figures
    assert any(line.startswith("refused: iip3_min_dbm") for line in outcome.refused)


@pytest.mark.parametrize("argv", [["--worst", "iip3_min_dbm"], ["--worst", "x=nothing_here"], ["--best", "x=iip3"]])
def test_worst_bad_request_fails(tmp_path, measure, argv):
    time = time_axis()
    write_case(tmp_path, "att12", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)))
    outcome = measure(twotone.main, tmp_path, *argv)
    assert outcome.code != 0 and outcome.errors


# Window that stops short of the record's end

def test_stop_leaves_out_the_last_step(tmp_path, measure):
    time = time_axis()
    a3 = a3_for(40)
    values = polynomial_output(time, PIN_DBM, a3=a3)
    values[-1] += 1e-4
    write_case(tmp_path, "att0", time, values, stop=RECORD)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.code == 0 and not outcome.refused, outcome.lines
    assert outcome.figures["iip3_dbm_att0"] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3), abs=0.1)


def test_last_step_glitch_fills_the_floor_without_stop(tmp_path, measure):
    time = time_axis()
    values = polynomial_output(time, PIN_DBM, a3=a3_for(40))
    values[-1] += 1e-4
    write_case(tmp_path, "att0", time, values)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.refused and "iip3_dbm_att0" not in outcome.figures


@pytest.mark.parametrize("stop", [RECORD + 5e-9, WINDOW - 5e-9, RECORD - 0.25 * STEP])
def test_stop_outside_or_off_grid_fails(tmp_path, measure, stop):
    time = time_axis()
    write_case(tmp_path, "att0", time, polynomial_output(time, PIN_DBM, a3=a3_for(30)), stop=stop)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.code != 0 and outcome.errors


# Bound for a fifth-order share, and the second level

def product_amplitude(order, p, q, amplitude):
    """Exact amplitude that x^order gives at p f1 + q f2 for two equal tones of this amplitude."""
    total = 0
    for up1 in range(order + 1):
        down1 = up1 - p
        for up2 in range(order + 1):
            down2 = up2 - q
            if down1 < 0 or down2 < 0 or up1 + down1 + up2 + down2 != order:
                continue
            total += math.factorial(order) // (math.factorial(up1) * math.factorial(down1)
                                               * math.factorial(up2) * math.factorial(down2))
    return 2 * total * (amplitude / 2) ** order


def series_output(time, pin_dbm, coefficients):
    amplitude = port_amplitude(pin_dbm)
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.4))
    return sum(coefficient * x ** order for order, coefficient in coefficients.items())


def series_products(pin_dbm, coefficients):
    """Fundamental, IM3 and IM5 amplitudes of the series; the signs of the orders add up."""
    amplitude = port_amplitude(pin_dbm)
    return [abs(sum(coefficient * product_amplitude(order, p, q, amplitude)
                    for order, coefficient in coefficients.items()))
            for p, q in ((1, 0), (2, -1), (3, -2))]


def bound_iip3(pin_dbm, fundamental, im3, im5):
    return pin_dbm + 20 * math.log10(fundamental / (im3 + 5 * im5)) / 2


QUIET = 10 ** (-6 / 20)


def write_pair(directory, stem, main, lower, name=None, level=PIN_DBM):
    """One setting's record at level and 6 dB lower, under one figure name."""
    time = time_axis()
    name = name or f"iip3_dbm_{stem}"
    write_case(directory, stem, time, main(time), name=name, pin_dbm=level)
    if lower is not None:
        write_case(directory, f"{stem}_lower", time, lower(time), name=name, pin_dbm=level - 6)


def test_product_amplitudes():
    assert product_amplitude(3, 2, -1, 1.0) == pytest.approx(3 / 4)
    assert product_amplitude(3, 1, 0, 1.0) == pytest.approx(9 / 4)
    assert product_amplitude(5, 2, -1, 1.0) == pytest.approx(25 / 8)
    assert product_amplitude(5, 3, -2, 1.0) == pytest.approx(5 / 8)
    assert product_amplitude(7, 2, -1, 1.0) / product_amplitude(7, 3, -2, 1.0) == pytest.approx(3.0)


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_known_fifth_order_share_reads_the_bound(tmp_path, measure, sign):
    # IM5 32 dB under IM3 at -10 dBm, so the record 6 dB lower is read as well
    a3 = a3_for(25)
    coefficients = {1: 1.0, 3: a3, 5: sign * 3.0 * a3}
    write_pair(tmp_path, "att12",
               lambda time: series_output(time, PIN_DBM, coefficients),
               lambda time: series_output(time, PIN_DBM - 6, coefficients))
    outcome = measure(twotone.main, tmp_path)
    assert outcome.code == 0 and not outcome.refused, outcome.lines

    expected = min(bound_iip3(level, *series_products(level, coefficients)) for level in (PIN_DBM, PIN_DBM - 6))
    assert outcome.figures["iip3_dbm_att12"] == pytest.approx(expected, abs=0.05)
    assert outcome.figures["iip3_dbm_att12_im5_margin_db"] == pytest.approx(32, abs=1.5)
    fundamental, im3, _ = series_products(PIN_DBM, coefficients)
    third_order_only = PIN_DBM + 20 * math.log10(fundamental / im3) / 2
    assert abs(third_order_only - expected) > 0.2

    # A fifth-order term against the cubic hides exactly the share that the bound adds back
    if sign < 0:
        assert outcome.figures["iip3_dbm_att12"] == pytest.approx(small_signal_iip3(1.0, a3), abs=0.05)


@pytest.mark.parametrize("im5", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_bound_takes_the_larger_im5(tmp_path, measure, im5):
    quiet = tuple(value * QUIET ** 5 for value in im5)
    write_pair(tmp_path, "att24",
               lambda time: synthetic(time, (0.1, 0.1), (1e-4, 1e-4), im5),
               lambda time: synthetic(time, (0.1 * QUIET,) * 2, (1e-4 * QUIET ** 3,) * 2, quiet))
    outcome = measure(twotone.main, tmp_path)
    assert outcome.figures["iip3_dbm_att24"] == pytest.approx(bound_iip3(PIN_DBM, 0.1, 1e-4, 3e-6), abs=1e-3)
    assert outcome.figures["iip3_dbm_att24_im3_slope"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("im5, refused", [(1e-5, True), (5.6e-6, True), (4.5e-6, False)])
def test_im5_margin_of_26_db(tmp_path, measure, im5, refused):
    # 20, 25 and 27 dB under IM3, with a clean record 6 dB lower
    write_pair(tmp_path, "att18",
               lambda time: synthetic(time, (0.1, 0.1), (1e-4, 1e-4), (im5, im5)),
               lambda time: synthetic(time, (0.1 * QUIET,) * 2, (1e-4 * QUIET ** 3,) * 2, (im5 * QUIET ** 5,) * 2))
    outcome = measure(twotone.main, tmp_path)
    assert outcome.code == 0
    assert outcome.figures["iip3_dbm_att18_im5_margin_db"] == pytest.approx(20 * math.log10(1e-4 / im5), abs=1e-3)
    if refused:
        assert "iip3_dbm_att18" not in outcome.figures
        assert outcome.refused[0].startswith("refused: iip3_dbm_att18 IM5 margin")
        assert "26 dB needed" in outcome.refused[0]
    else:
        assert outcome.figures["iip3_dbm_att18"] == pytest.approx(bound_iip3(PIN_DBM, 0.1, 1e-4, im5), abs=1e-3)


@pytest.mark.parametrize("slope, refused", [(2.6, True), (2.8, False), (3.2, False), (3.4, True)])
def test_im3_slope_between_the_levels(tmp_path, measure, slope, refused):
    quiet_im3 = 1e-4 * 10 ** (-6 * slope / 20)
    write_pair(tmp_path, "att6",
               lambda time: synthetic(time, (0.1, 0.1), (1e-4, 1e-4), (3e-6, 3e-6)),
               lambda time: synthetic(time, (0.1 * QUIET,) * 2, (quiet_im3, quiet_im3), (1e-8, 1e-8)))
    outcome = measure(twotone.main, tmp_path)
    assert outcome.code == 0
    assert outcome.figures["iip3_dbm_att6_im3_slope"] == pytest.approx(slope, abs=1e-3)
    if refused:
        assert "iip3_dbm_att6" not in outcome.figures
        assert "IM3 slope" in outcome.refused[0] and "3 +- 0.3 needed" in outcome.refused[0]
        return

    # A shallow slope makes the lower level the lower reading, a steep one the upper level
    loud = bound_iip3(PIN_DBM, 0.1, 1e-4, 3e-6)
    quiet = bound_iip3(PIN_DBM - 6, 0.1 * QUIET, quiet_im3, 1e-8)
    assert (quiet < loud) == (slope < 3)
    assert outcome.figures["iip3_dbm_att6"] == pytest.approx(min(loud, quiet), abs=1e-3)
    assert outcome.figures["iip3_dbm_att6_lower_dbm"] == pytest.approx(quiet, abs=1e-3)


def test_second_level_missing_is_refused(tmp_path, measure):
    write_pair(tmp_path, "att12", lambda time: synthetic(time, (0.1, 0.1), (1e-4, 1e-4), (3e-6, 3e-6)), None)
    outcome = measure(twotone.main, tmp_path)
    assert "iip3_dbm_att12" not in outcome.figures
    assert "no reading 6 dB lower" in outcome.refused[0]


@pytest.mark.parametrize("im5, used", [(1.12e-6, True), (0.89e-6, False)])
def test_second_level_only_under_40_db(tmp_path, measure, im5, used):
    # 39 and 41 dB of IM5 margin; the lower record has a slope of 2 and refuses whenever it is read
    write_pair(tmp_path, "att0",
               lambda time: synthetic(time, (0.1, 0.1), (1e-4, 1e-4), (im5, im5)),
               lambda time: synthetic(time, (0.05, 0.05), (2.5e-5, 2.5e-5), (1e-8, 1e-8)))
    outcome = measure(twotone.main, tmp_path)
    assert ("iip3_dbm_att0" in outcome.figures) != used
    if not used:
        assert outcome.figures["iip3_dbm_att0"] == pytest.approx(bound_iip3(PIN_DBM, 0.1, 1e-4, im5), abs=1e-3)
        assert "iip3_dbm_att0_im3_slope" not in outcome.figures


def test_second_level_under_the_floor_is_refused(tmp_path, measure):
    time = time_axis()
    write_pair(tmp_path, "att24",
               lambda time: synthetic(time, (0.1, 0.1), (1e-4, 1e-4), (3e-6, 3e-6)),
               lambda time: synthetic(time, (0.05, 0.05), (1.25e-5, 1.25e-5)) + noisy(time, 1.5e-4))
    outcome = measure(twotone.main, tmp_path)
    assert "iip3_dbm_att24" not in outcome.figures
    assert "IM3 low margin" in outcome.refused[0] and "over the floor at -16.0 dBm" in outcome.refused[0]


@pytest.mark.parametrize("settings, fragment", [
    ({"pin_dbm": -15}, "records at -10 and -15 dBm are not 6 dB apart"),
    ({"pin_dbm": -16.02}, "not 6 dB apart"),
    ({"f2": 1.03e9}, "tones differ"),
])
def test_bad_second_level(tmp_path, measure, settings, fragment):
    time = time_axis()
    write_case(tmp_path, "att12", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)))
    write_case(tmp_path, "att12_lower", time, polynomial_output(time, -16, a3=a3_for(25)),
               name="iip3_dbm_att12", **{"pin_dbm": -16, **settings})
    measure(twotone.main, tmp_path).assert_error(fragment)


def null_im5_series(a3, share):
    """Fifth and seventh order that null IM5 at PIN_DBM and take share of the cubic's IM3 away there."""
    amplitude = port_amplitude(PIN_DBM)
    cubic = product_amplitude(3, 2, -1, amplitude) * a3
    # IM3 from a5 and a7 is 5 - 3 = 2 times the IM5 that a5 alone makes
    a5 = -share * cubic / (2 * product_amplitude(5, 3, -2, amplitude))
    a7 = -a5 * product_amplitude(5, 3, -2, amplitude) / product_amplitude(7, 3, -2, amplitude)
    return {1: 1.0, 3: a3, 5: a5, 7: a7}


@pytest.mark.parametrize("share", [0.1, 0.3])
@pytest.mark.parametrize("floor_scale", [1.0, QUIET ** 3])
def test_im5_null_does_not_read_high(tmp_path, measure, share, floor_scale):
    # IM5 is nulled and read at a floor about 34 dB under IM3, so the record 6 dB lower decides. Its
    # floor either stays put or drops with the products, as a floor from bias settling does.
    a3 = a3_for(25)
    coefficients = null_im5_series(a3, share)
    assert series_products(PIN_DBM, coefficients)[2] < 1e-12
    write_pair(tmp_path, "att24",
               lambda time: series_output(time, PIN_DBM, coefficients) + noisy(time, 1.5e-5),
               lambda time: series_output(time, PIN_DBM - 6, coefficients) + noisy(time, 1.5e-5 * floor_scale, seed=8))
    outcome = measure(twotone.main, tmp_path)
    assert outcome.code == 0
    assert 26 < outcome.figures["iip3_dbm_att24_im5_margin_db"] < 40
    if "iip3_dbm_att24" in outcome.figures:
        assert outcome.figures["iip3_dbm_att24"] <= small_signal_iip3(1.0, a3) + 0.1


@pytest.mark.xfail(reason="with the floor more than 40 dB under IM3 the rule reads one level, "
                          "and an IM5 null from fifth and seventh order then reads high", strict=True)
def test_im5_null_over_a_deep_floor(tmp_path, measure):
    a3 = a3_for(25)
    coefficients = null_im5_series(a3, 0.3)
    write_pair(tmp_path, "att24",
               lambda time: series_output(time, PIN_DBM, coefficients) + noisy(time, 1e-7), None)
    outcome = measure(twotone.main, tmp_path)
    assert outcome.figures["iip3_dbm_att24_im5_margin_db"] > 40
    assert outcome.figures["iip3_dbm_att24"] <= small_signal_iip3(1.0, a3) + 0.1


def test_worst_refused_when_a_setting_lacks_its_second_level(tmp_path, measure):
    time = time_axis()
    write_case(tmp_path, "att12", time, polynomial_output(time, PIN_DBM, a3=a3_for(25)))
    write_case(tmp_path, "att24", time, synthetic(time, (0.1, 0.1), (1e-4, 1e-4), (3e-6, 3e-6)))
    outcome = measure(twotone.main, tmp_path, "--worst", "iip3_min_dbm=iip3_dbm_att")
    assert "iip3_dbm_att12" in outcome.figures
    assert outcome.refused[-1] == "refused: iip3_min_dbm rests on refused records iip3_dbm_att24"


@pytest.mark.parametrize("order", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_over_bounded_readings(tmp_path, measure, order):
    # Equal IM3, unequal IM5 within 40 dB, so the worst setting is the one with more fifth order
    for stem, scale in zip(("att12", "att24"), order):
        im5 = scale * 3e-6
        write_pair(tmp_path, stem,
                   lambda time, im5=im5: synthetic(time, (0.1, 0.1), (1e-4, 1e-4), (im5, im5)),
                   lambda time, im5=im5: synthetic(time, (0.1 * QUIET,) * 2, (1e-4 * QUIET ** 3,) * 2,
                                                   (im5 * QUIET ** 5,) * 2))
    outcome = measure(twotone.main, tmp_path, "--worst", "iip3_min_dbm=iip3_dbm_att")
    assert outcome.figures["iip3_min_dbm"] == pytest.approx(bound_iip3(PIN_DBM, 0.1, 1e-4, 4.5e-6), abs=1e-3)
