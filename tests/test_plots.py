"""Readers and figures of the datasheet plots."""

import shutil

import numpy as np
import pytest

from conftest import CASES
from ruflex import plots, sparam
from ruflex.common import MeasureError
from test_twotone import a3_for, cubic_iip3, polynomial_output, time_axis, write_case

PIN_DBM = -10.0


def png_size(path):
    from matplotlib import image
    return image.imread(path).shape[:2]


def cubic_record(directory, stem, name, iip3_dbm, pin_dbm=PIN_DBM, f1=1e9, f2=1.02e9, a1=1.0, a5=0.0):
    time = time_axis()
    a3 = a3_for(iip3_dbm, a1)
    values = polynomial_output(time, pin_dbm, a1=a1, a3=a3, a5=a5 * a3, f1=f1, f2=f2)
    write_case(directory, stem, time, values, name=name, pin_dbm=pin_dbm, f1=f1, f2=f2)
    return cubic_iip3(pin_dbm, a1, a3)


# S-parameters

@pytest.fixture
def touchstone(tmp_path):
    shutil.copytree(CASES / "sparam", tmp_path, dirs_exist_ok=True)
    assert sparam.main([str(tmp_path)]) == 0
    return tmp_path


def test_networks_hold_the_pad_losses(touchstone, capsys):
    networks = plots.read_networks(touchstone)
    for setting, network in networks.items():
        index = int(np.argmin(abs(network.f - 600e6)))
        assert network.s_db[index, 1, 0] == pytest.approx(-(setting + 0.8), abs=0.05)


def test_sparam_plot(touchstone, tmp_path):
    out = tmp_path / "sparam.png"
    plots.sparam_plot(touchstone, out, "pads")
    assert png_size(out) == (450, 700)


def test_missing_touchstone(touchstone):
    (touchstone / "ruflex_att18.s2p").unlink()
    with pytest.raises(MeasureError, match="ruflex_att18.s2p: missing"):
        plots.read_networks(touchstone)


def test_garbled_touchstone(touchstone):
    (touchstone / "ruflex_att6.s2p").write_text("# Hz S RI R 50\n1e9 nonsense\n")
    with pytest.raises(MeasureError, match="ruflex_att6.s2p"):
        plots.read_networks(touchstone)


# IIP3 by setting and corner

def write_values(path, corners):
    lines = ["row,where,value,unit,netlist"]
    for corner, readings in corners.items():
        lines += [f"iip3_att{setting},{corner},{value},dBm,schematic" for setting, value in readings.items()]
    lines.append("s11_att0,tt,-12.7,dB,schematic")
    path.write_text("\n".join(lines) + "\n")


def test_iip3_by_corner(tmp_path):
    corners = {"tt": dict(zip(plots.SETTINGS, [39.1, 40.3, 39.3, 36.8, 35.1])),
               "ss_hot": dict(zip(plots.SETTINGS, [34.4, 31.7, 28.4, 25.9, 24.5]))}
    write_values(tmp_path / "values.csv", corners)
    assert plots.iip3_by_corner(tmp_path / "values.csv") == corners
    plots.iip3_plot(tmp_path / "values.csv", tmp_path / "iip3.png", "demo")
    assert png_size(tmp_path / "iip3.png") == (450, 700)


def test_iip3_missing_at_a_corner(tmp_path):
    corners = {"tt": dict(zip(plots.SETTINGS, [39.1, 40.3, 39.3, 36.8, 35.1])),
               "ss_hot": dict(zip(plots.SETTINGS[:4], [34.4, 31.7, 28.4, 25.9]))}
    write_values(tmp_path / "values.csv", corners)
    with pytest.raises(MeasureError, match="24 dB at ss_hot"):
        plots.iip3_by_corner(tmp_path / "values.csv")


# Band sweep

@pytest.mark.parametrize("first, second", [(25.0, 35.0), (35.0, 25.0)])
def test_band_readings(tmp_path, first, second):
    expected_1000 = cubic_record(tmp_path, "att0_f1000", "iip3_dbm_att0_f1000", first)
    expected_500 = cubic_record(tmp_path, "att12_f500", "iip3_dbm_att12_f500", second, f1=500e6, f2=520e6)
    readings = plots.band_readings(tmp_path)
    assert list(readings) == [0, 12]
    (frequency_0, value_0), = readings[0]
    (frequency_12, value_12), = readings[12]
    assert (frequency_0, frequency_12) == (1e9, 500e6)
    assert value_0 == pytest.approx(expected_1000, abs=0.05)
    assert value_12 == pytest.approx(expected_500, abs=0.05)

    out = tmp_path / "band.png"
    plots.band_plot([("tt", tmp_path)], out, "demo")
    assert png_size(out) == (450, 700)


def test_band_refused_reading_is_left_out(tmp_path):
    cubic_record(tmp_path, "att24_f1000", "iip3_dbm_att24_f1000", 25.0, a5=10.0)
    expected = cubic_record(tmp_path, "att24_f500", "iip3_dbm_att24_f500", 30.0, f1=500e6, f2=520e6)
    readings = plots.band_readings(tmp_path)[24]
    assert readings[0] == (500e6, pytest.approx(expected, abs=0.05))
    assert readings[1] == (1e9, None)
    lines = plots.band_plot([("tt", tmp_path)], tmp_path / "band.png", "demo")
    assert lines[-1] == "refused, left out: 24 dB at 1000 MHz, tt"


def test_band_with_every_reading_refused(tmp_path):
    cubic_record(tmp_path, "att24_f1000", "iip3_dbm_att24_f1000", 25.0, a5=10.0)
    with pytest.raises(MeasureError, match="every band reading was refused"):
        plots.band_plot([("tt", tmp_path)], tmp_path / "band.png", "demo")
    assert not (tmp_path / "band.png").exists()


def test_band_name_that_does_not_fit(tmp_path):
    cubic_record(tmp_path, "att0", "iip3_dbm_att0", 30.0)
    with pytest.raises(MeasureError, match="does not fit"):
        plots.band_readings(tmp_path)


def test_band_frequency_that_disagrees_with_the_name(tmp_path):
    cubic_record(tmp_path, "att0_f500", "iip3_dbm_att0_f500", 30.0)
    with pytest.raises(MeasureError, match="lower tone at 1e\\+09 Hz"):
        plots.band_readings(tmp_path)


# Level sweep

def test_level_readings(tmp_path):
    a1 = 0.5
    for pin in (-16.0, -10.0):
        label = f"m{round(-pin)}"
        cubic_record(tmp_path, f"att24_{label}", f"iip3_dbm_att24_{label}", 30.0, pin_dbm=pin, a1=a1)
    points = plots.level_readings(tmp_path)[24]
    assert [point[0] for point in points] == [-16.0, -10.0]

    # Fundamental 6 dB under the input, IM3 3/4 a3 A^3 at the load
    a3 = a3_for(30.0, a1)
    for pin, fundamental, im3, floor in points:
        amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
        assert fundamental == pytest.approx(pin + 20 * np.log10(a1), abs=0.02)
        assert im3 == pytest.approx(10 * np.log10((0.75 * abs(a3) * amplitude ** 3) ** 2 / 100 / 1e-3), abs=0.02)
        assert floor < im3 - 60
    assert (points[1][2] - points[0][2]) / 6.0 == pytest.approx(3.0, abs=0.01)

    out = tmp_path / "levels.png"
    plots.levels_plot(tmp_path, out, "demo")
    assert png_size(out) == (450, 700)


def test_level_sweep_of_one_level(tmp_path):
    cubic_record(tmp_path, "att0_m10", "iip3_dbm_att0_m10", 30.0)
    with pytest.raises(MeasureError, match="one level"):
        plots.level_readings(tmp_path)


# Model against transistors over trim codes

def test_model_codes():
    codes = plots.model_codes(CASES / "plots" / "model_codes.csv")
    assert list(codes) == list(range(8))
    assert codes[0] == (34.1, 34.6)
    assert codes[1] == (35.5, None)
    assert codes[7] == (41.5, 41.8)


@pytest.mark.parametrize("change, fragment", [
    (lambda lines: ["code,model,transistor"] + lines[1:], "header"),
    (lambda lines: lines[:4] + lines[5:], "no row for code 3"),
    (lambda lines: lines + ["2,36.0,"], "code 2 is given twice"),
    (lambda lines: lines[:1] + ["8,41.0,"] + lines[2:], "code '8'"),
    (lambda lines: lines[:2] + ["1,,35.0"] + lines[3:], "'' is not a number"),
    (lambda lines: lines[:2] + ["1,35.5"] + lines[3:], "2 fields"),
    (lambda lines: lines[:2] + ["1,nan,"] + lines[3:], "not finite"),
])
def test_garbled_model_codes(tmp_path, change, fragment):
    lines = (CASES / "plots" / "model_codes.csv").read_text().splitlines()
    path = tmp_path / "model_codes.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(MeasureError, match=fragment):
        plots.model_codes(path)


def test_missing_model_codes(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        plots.model_codes(tmp_path / "model_codes.csv")


@pytest.mark.parametrize("low, high", [(34.0, 41.0), (41.0, 34.0)])
def test_trim_readings_from_one_folder_per_code(tmp_path, low, high):
    for code, iip3 in ((0, low), (7, high)):
        folder = tmp_path / f"tt_code_{code}.0"
        folder.mkdir()
        cubic_record(folder, f"code{code}_s20mhz", f"iip3_dbm_code{code}_s20mhz", iip3)
        cubic_record(folder, f"code{code}_s3p2mhz", f"iip3_dbm_code{code}_s3p2mhz", 20.0, a5=10.0)
    readings = plots.trim_readings(tmp_path)
    assert list(readings) == [0, 7]
    assert readings[0] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3_for(low)), abs=0.05)
    assert readings[7] == pytest.approx(cubic_iip3(PIN_DBM, 1.0, a3_for(high)), abs=0.05)

    out = tmp_path / "trim.png"
    plots.trim_plot(CASES / "plots" / "model_codes.csv", out, "demo", tmp_path)
    assert png_size(out) == (450, 700)


def test_trim_plot_of_the_model_alone(tmp_path):
    out = tmp_path / "trim.png"
    plots.trim_plot(CASES / "plots" / "model_codes.csv", out, "demo")
    assert png_size(out) == (450, 700)


def test_trim_sweep_without_records(tmp_path):
    with pytest.raises(MeasureError, match="no twotone records"):
        plots.trim_readings(tmp_path)


def test_command_line_reports_a_missing_input(tmp_path, capsys):
    assert plots.main(["trim", str(tmp_path / "trim.png"), "demo", str(tmp_path / "none.csv")]) == 1
    assert "missing" in capsys.readouterr().out
    assert not (tmp_path / "trim.png").exists()
