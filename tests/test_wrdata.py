"""Reading ngspice wrdata files and sidecars."""

import re

import numpy as np
import pytest

from conftest import CASES
from ruflex import wrdata
from ruflex.common import MeasureError, paired_files, read_cfg

RC_TIME_CONSTANT = 1e3 * 159e-12


# Real ngspice output

def test_ac_record_from_ngspice():
    table = wrdata.read(CASES / "rc_ac.txt")
    table.expect("frequency", ["complex", "complex"])
    assert table.names == ["v(in)", "v(out)"]
    assert len(table.scale) == 11
    assert table.scale[0] == pytest.approx(100e3)
    assert table.scale[-1] == pytest.approx(1.1e6)

    expected = 1.0 / (1.0 + 2j * np.pi * table.scale * RC_TIME_CONSTANT)
    np.testing.assert_allclose(table.vectors[0], 1.0)
    np.testing.assert_allclose(table.vectors[1], expected, atol=1e-7)


def test_transient_record_from_ngspice():
    table = wrdata.read(CASES / "rc_tran.txt")
    table.expect("time", ["real", "real"])
    time = table.scale
    assert len(time) == 41
    np.testing.assert_allclose(np.diff(time), 50e-9, rtol=1e-6)

    # Sine switched on at zero into the low-pass, with its decaying start
    omega = 2 * np.pi * 1e6
    response = 1.0 / (1.0 + 1j * omega * RC_TIME_CONSTANT)
    gain, phase = abs(response), np.angle(response)
    expected = gain * np.sin(omega * time + phase) - gain * np.sin(phase) * np.exp(-time / RC_TIME_CONSTANT)
    np.testing.assert_allclose(table.vectors[0], np.sin(omega * time), atol=2e-5)
    np.testing.assert_allclose(table.vectors[1], expected, atol=2e-5)


def test_ngspice_record_needs_one_vector():
    with pytest.raises(MeasureError, match="expected time then 1 vector"):
        wrdata.read_record(CASES / "rc_tran.txt")


def test_ngspice_sidecar():
    cfg = read_cfg(CASES / "twotone" / "twotone_cubic.cfg", ["f1", "f2", "name"])
    assert cfg.number("f2") == 1.02e9
    assert cfg.name() == "iip3_dbm_cubic"


# Written files

def test_write_read_round_trip(tmp_path):
    frequency = np.linspace(1e6, 2e6, 5)
    first = np.exp(1j * frequency / 1e6)
    second = frequency / 3e6
    wrdata.write(tmp_path / "a.txt", "frequency", frequency, [("v(a)", first), ("mag(b)", second)])

    table = wrdata.read(tmp_path / "a.txt")
    table.expect("frequency", ["complex", "real"])
    np.testing.assert_array_equal(table.scale, frequency)
    np.testing.assert_allclose(table.vectors[0], first, rtol=1e-14)
    np.testing.assert_allclose(table.vectors[1], second, rtol=1e-14)


def test_record_step_and_start(tmp_path):
    time = 1e-9 + np.arange(101) * 5e-12
    wrdata.write(tmp_path / "r.txt", "time", time, [("v(out)", np.cos(time * 1e9))])
    record = wrdata.read_record(tmp_path / "r.txt")
    assert record.start == pytest.approx(1e-9)
    assert record.step == pytest.approx(5e-12, rel=1e-12)
    assert record.end == pytest.approx(time[-1])


def test_nine_digit_times_pass_the_step_check(tmp_path):
    time = np.arange(30001) * 5e-12
    wrdata.write(tmp_path / "r.txt", "time", time, [("v(out)", np.sin(time * 1e9))], digits=8)
    assert wrdata.read_record(tmp_path / "r.txt").step == pytest.approx(5e-12, rel=1e-12)


# Damaged files

def write_text(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    return path


GOOD_HEADER = " time v(out)\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0 1\n 1 2\n", "set wr_vecnames"),
    (GOOD_HEADER, "no data rows"),
    (GOOD_HEADER + " 0 1\n 1e-9\n", "line 3: 1 columns, header has 2"),
    (GOOD_HEADER + " 0 1\n 1e-9 nan\n", "non-finite value 'nan'"),
    (GOOD_HEADER + " 0 1\n 1e-9 -inf\n", "non-finite value '-inf'"),
    (GOOD_HEADER + " 0 1\n 1e-9 1.0e+4O\n", "'1.0e+4O' is not a number"),
    (GOOD_HEADER + " 0 1\n 1e-9 1e999\n", "out of range"),
    (GOOD_HEADER + " 0 1\n 0 2\n", "time does not increase"),
    (GOOD_HEADER + " 0 1\n 1e-9 2\n\n 2e-9 3\n", "more than one data block"),
])
def test_damaged_file(tmp_path, text, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        wrdata.read(write_text(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        wrdata.read(tmp_path / "absent.txt")


def test_trailing_blank_lines_are_accepted(tmp_path):
    table = wrdata.read(write_text(tmp_path, GOOD_HEADER + " 0 1\n 1e-9 2\n\n\n"))
    assert len(table.scale) == 2


def test_wrong_scale(tmp_path):
    path = write_text(tmp_path, " frequency v(out)\n 1 2\n 2 3\n 3 4\n")
    with pytest.raises(MeasureError, match="expected time then 1 vector"):
        wrdata.read_record(path)


def test_non_uniform_time(tmp_path):
    time = np.arange(100) * 1e-12
    time[50] += 1e-16
    wrdata.write(tmp_path / "r.txt", "time", time, [("v(out)", np.zeros(100))])
    with pytest.raises(MeasureError, match="time step varies"):
        wrdata.read_record(tmp_path / "r.txt")


def test_raw_transient_steps_are_refused(tmp_path):
    time = np.cumsum(np.r_[0.0, np.full(20, 1e-12), np.full(20, 3e-12)])
    wrdata.write(tmp_path / "r.txt", "time", time, [("v(out)", np.zeros_like(time))])
    with pytest.raises(MeasureError, match="linearize"):
        wrdata.read_record(tmp_path / "r.txt")


# Sidecars

@pytest.mark.parametrize("text, message", [
    ("f1 1e9\n", "missing key f2"),
    ("f1 1e9\nf2\n", "key 'f2' has no value"),
    ("f1 1e9\nf2 2e9\nf1 3e9\n", "key 'f1' given twice"),
])
def test_damaged_sidecar(tmp_path, text, message):
    path = tmp_path / "s.cfg"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(message)):
        read_cfg(path, ["f1", "f2"])


@pytest.mark.parametrize("value, message", [
    ("1e9x", "is not a number"),
    ("nan", "is not finite"),
    ("1e9 2e9", "takes one value"),
    ("-1e9", "must be positive"),
])
def test_sidecar_numbers(tmp_path, value, message):
    path = tmp_path / "s.cfg"
    path.write_text(f"# comment line\nf1 {value}\n")
    cfg = read_cfg(path, ["f1"])
    with pytest.raises(MeasureError, match=re.escape(message)):
        cfg.number("f1", positive=True)


def test_sidecar_name_must_be_a_figure_name(tmp_path):
    path = tmp_path / "s.cfg"
    path.write_text("name iip3-dbm\n")
    with pytest.raises(MeasureError, match="not a valid figure name"):
        read_cfg(path, ["name"]).name()


def test_pairing(tmp_path):
    for stem in ("twotone_att0", "twotone_att6"):
        (tmp_path / f"{stem}.txt").write_text("")
        (tmp_path / f"{stem}.cfg").write_text("")
    assert [pair[0].stem for pair in paired_files(tmp_path, "twotone")] == ["twotone_att0", "twotone_att6"]

    (tmp_path / "twotone_att12.txt").write_text("")
    (tmp_path / "twotone_att18.cfg").write_text("")
    with pytest.raises(MeasureError, match="twotone_att12.txt has no .cfg, twotone_att18.cfg has no .txt"):
        paired_files(tmp_path, "twotone")


def test_pairing_needs_records(tmp_path):
    with pytest.raises(MeasureError, match="no twotone_"):
        paired_files(tmp_path, "twotone")
    with pytest.raises(MeasureError, match="no such directory"):
        paired_files(tmp_path / "absent", "twotone")
