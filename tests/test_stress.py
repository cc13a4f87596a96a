"""Device voltages of the stress bench from node records with known swings."""

import numpy as np
import pytest

from ruflex import stress, wrdata
from ruflex.common import MeasureError

FREQUENCY = 1e9
TIME = np.arange(0, 20e-9 + 1e-15, 10e-12)
WAVE = np.cos(2 * np.pi * FREQUENCY * TIME)


def all_nodes():
    names = {name for device in stress.core_devices()
             for name in (device.drain, device.gate, device.source, device.bulk)}
    return sorted(names - {stress.GROUND})


def write_record(directory, stem, nodes, setting=0, level_dbm=6, start=2e-9, skip=()):
    columns = [(name, nodes.get(name, np.zeros_like(TIME))) for name in all_nodes() if name not in skip]
    wrdata.write(directory / f"stress_{stem}.txt", "time", TIME, columns)
    (directory / f"stress_{stem}.cfg").write_text(
        f"setting {setting}\nlevel_dbm {level_dbm}\nfrequency {FREQUENCY:g}\nstart {start:g}\n")


def bypass_swing(amplitude=2.0, sign=1.0):
    """RFIN swings by amplitude, MID by half of it, and the gate of S1 follows at 0.9 of RFIN."""
    return {
        "rfin": 1.2 + sign * amplitude * WAVE,
        "xdut.mid": 1.2 + sign * amplitude / 2 * WAVE,
        "xdut.gs1": 3.6 + sign * 0.9 * amplitude * WAVE,
        "rfout": np.full_like(TIME, 1.2),
        "vddh": np.full_like(TIME, 3.6),
    }


def figures(directory):
    return {key: volts for key, (volts, _, _) in stress.measure_directory(directory).items()}


# Known answers

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bypass_series_switch(tmp_path, sign):
    write_record(tmp_path, "att0_p6_f1000", bypass_swing(sign=sign))
    worst = stress.measure_directory(tmp_path)

    # S1: drain 1.2 + 2c, source 1.2 + c, gate 3.6 + 1.8c; S3: drain 1.2 + c, gate 0, source 1.2
    expected = {"drain_source": 1.0, "gate_channel": 3.2, "gate_bulk": 5.4, "junction_reverse": 3.2,
                "junction_forward": 0.8}
    for quantity, volts in expected.items():
        value, device, record = worst[("bypass_series", quantity, "p6")]
        assert value == pytest.approx(volts, abs=1e-3), quantity
        if quantity != "drain_source":
            assert device.name == "XS1"
        assert record.setting == 0


def test_level_shifter_pmos(tmp_path):
    nodes = {"vddh": np.full_like(TIME, 3.6), "xdut.vcp": np.full_like(TIME, 0.9), "xdut.dbyp": 3.6 + 0.4 * WAVE,
             "xdut.dser24": np.full_like(TIME, 3.6)}
    for shifter in ("xshift_byp", "xshift_ser24"):
        nodes[f"xdut.{shifter}.p1"] = np.full_like(TIME, 1.3)
        nodes[f"xdut.{shifter}.p2"] = np.full_like(TIME, 3.6)
    write_record(tmp_path, "att0_p6_f1000", nodes)
    worst = stress.measure_directory(tmp_path)

    # XMP1: drain P1 at 1.3, gate P2 and source at 3.6; XMPC1: drain OUTB at 0 under the well at 3.6, gate
    # at VCP; XMPC2: drain OUT at 3.6 + 0.4c, 0.4 V into the well, its gate 3.1 V under the drain at the peak
    expected = {"gate_channel": (3.1, "xshift_byp.XMPC2"), "drain_source": (2.3, "xshift_byp.XMP1"),
                "gate_bulk": (2.7, "xshift_byp.XMPC1"), "junction_reverse": (3.6, "xshift_byp.XMPC1"),
                "junction_forward": (0.4, "xshift_byp.XMPC2")}
    for quantity, (volts, name) in expected.items():
        value, device, _ = worst[("shifter_pmos", quantity, "p6")]
        assert (value, device.name) == (pytest.approx(volts, abs=1e-3), name), quantity


def test_return_capacitor_sees_its_node(tmp_path):
    write_record(tmp_path, "att24_p6_f1000", {"xdut.sri": 1.2 + 0.3 * WAVE, "xdut.sro": 1.2 + 0.1 * WAVE})
    value, device, _ = stress.measure_directory(tmp_path)[("return_capacitor", "gate_bulk", "p6")]
    assert (value, device.name) == (pytest.approx(1.5, abs=1e-3), "XMSRI0-5")


@pytest.mark.parametrize("louder", ["att0", "att24"])
def test_worst_record_in_either_order(tmp_path, louder):
    quieter = "att24" if louder == "att0" else "att0"
    write_record(tmp_path, f"{louder}_p6_f1000", bypass_swing(2.0), setting=int(louder[3:]))
    write_record(tmp_path, f"{quieter}_p6_f1000", bypass_swing(1.0), setting=int(quieter[3:]))
    value, _, record = stress.measure_directory(tmp_path)[("bypass_series", "gate_bulk", "p6")]
    assert value == pytest.approx(5.4, abs=1e-3)
    assert record.setting == int(louder[3:])


@pytest.mark.parametrize("first, second", [(0.5, 0.2), (0.2, 0.5)])
def test_worst_device_in_either_order(tmp_path, first, second):
    nodes = {"xdut.gshi6": 3.6 + first * WAVE, "xdut.gsho6": 3.6 + second * WAVE}
    write_record(tmp_path, "att6_p6_f1000", nodes)
    value, device, _ = stress.measure_directory(tmp_path)[("branch_shunt", "gate_bulk", "p6")]
    assert value == pytest.approx(3.6 + max(first, second), abs=1e-3)
    assert device.name == ("XM26" if first > second else "XM36")


def test_levels_are_kept_apart(tmp_path):
    write_record(tmp_path, "att0_p16_f1000", bypass_swing(2.0), level_dbm=16)
    write_record(tmp_path, "att0_m10_f1000", bypass_swing(0.1), level_dbm=-10)
    found = figures(tmp_path)
    assert found[("bypass_series", "drain_source", "p16")] == pytest.approx(1.0, abs=1e-3)
    assert found[("bypass_series", "drain_source", "m10")] == pytest.approx(0.05, abs=1e-4)


def test_samples_before_the_start_are_left_out(tmp_path):
    nodes = bypass_swing(1.0)
    nodes["xdut.gs1"] = np.where(TIME < 1.9e-9, 9.0, nodes["xdut.gs1"])
    write_record(tmp_path, "att0_p6_f1000", nodes)
    assert figures(tmp_path)[("bypass_series", "gate_bulk", "p6")] == pytest.approx(4.5, abs=1e-3)


def test_command_line_prints_every_figure(tmp_path, capsys):
    write_record(tmp_path, "att0_p6_f1000", bypass_swing())
    assert stress.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()

    groups = {device.group for device in stress.core_devices()}
    expected = {f"{group}_{quantity}_v_p6" for group in groups for quantity in stress.QUANTITIES}
    printed = [line.split(" = ")[0] for line in lines if " = " in line]
    assert sorted(printed) == sorted(expected)
    assert "bypass_series_gate_bulk_v_p6 = 5.4000" in lines
    assert "worst: bypass_series_gate_bulk_v_p6 XS1, 0 dB, +6 dBm, 1000 MHz" in lines


# Inputs that must be refused

def test_missing_node(tmp_path):
    write_record(tmp_path, "att0_p6_f1000", bypass_swing(), skip=("xdut.gs1",))
    with pytest.raises(MeasureError, match="no column for node xdut.gs1"):
        stress.measure_directory(tmp_path)


def test_missing_key(tmp_path):
    write_record(tmp_path, "att0_p6_f1000", bypass_swing())
    path = tmp_path / "stress_att0_p6_f1000.cfg"
    path.write_text(path.read_text().replace("start", "begin"))
    with pytest.raises(MeasureError, match="missing key start"):
        stress.measure_directory(tmp_path)


def test_start_past_the_record(tmp_path):
    write_record(tmp_path, "att0_p6_f1000", bypass_swing(), start=30e-9)
    with pytest.raises(MeasureError, match="fewer than two points"):
        stress.measure_directory(tmp_path)


def test_no_records(tmp_path):
    with pytest.raises(MeasureError, match="no stress_"):
        stress.measure_directory(tmp_path)


def test_garbled_value(tmp_path):
    write_record(tmp_path, "att0_p6_f1000", bypass_swing())
    path = tmp_path / "stress_att0_p6_f1000.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 4"):
        stress.measure_directory(tmp_path)


def test_fractional_level(tmp_path):
    write_record(tmp_path, "att0_p6_f1000", bypass_swing(), level_dbm=6.5)
    with pytest.raises(MeasureError, match="not a whole number"):
        stress.measure_directory(tmp_path)
