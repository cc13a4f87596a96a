"""Device voltages of the stress bench from node records with known swings."""

import re
import shutil

import numpy as np
import pytest

from ruflex import stress, wrdata
from ruflex.common import MeasureError
from conftest import CASES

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


def garble_line(path, index, mark):
    """Replace the first 'e' of line index (from 0) with mark."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace("e", mark, 1)
    path.write_text("\n".join(lines) + "\n")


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
    nodes = {"vddh": np.full_like(TIME, 3.6), "xdut.vcp": np.full_like(TIME, 0.9)}
    for name, _, output, _ in stress.shifter_names():
        nodes[f"xdut.xshift_{name}.p1"] = np.full_like(TIME, 1.3)
        nodes[f"xdut.xshift_{name}.p2"] = np.full_like(TIME, 3.6)
        nodes[f"xdut.{output}"] = np.full_like(TIME, 3.6)
    nodes["xdut.dbyp"] = 3.6 + 0.4 * WAVE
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
    garble_line(tmp_path / "stress_att0_p6_f1000.txt", 3, "x")
    with pytest.raises(MeasureError, match="line 4"):
        stress.measure_directory(tmp_path)


def test_fractional_level(tmp_path):
    write_record(tmp_path, "att0_p6_f1000", bypass_swing(), level_dbm=6.5)
    with pytest.raises(MeasureError, match="not a whole number"):
        stress.measure_directory(tmp_path)


# Gate-voltage figure of the rows (ruflex.stress --gate)

def gate_nodes(circuit):
    core, inputs = stress.CIRCUITS[circuit]
    names = {name for device in stress.core_devices(core, inputs)
             for name in (device.drain, device.gate, device.source, device.bulk)}
    return sorted(names - {stress.GROUND})


def gate_swing(amplitude=2.0):
    """The bypass swing with every other node, VDDH too, at 0 V, so that S1 carries the most."""
    nodes = bypass_swing(amplitude)
    del nodes["vddh"]
    return nodes


def write_gate_record(directory, stem, nodes, circuit="core", start=2e-9, stop=20e-9, skip=()):
    columns = [(name, nodes.get(name, np.zeros_like(TIME))) for name in gate_nodes(circuit) if name not in skip]
    wrdata.write(directory / f"hvgate_{stem}.txt", "time", TIME, columns)
    (directory / f"hvgate_{stem}.cfg").write_text(
        f"circuit {circuit}\nstart {start:g}\nstop {stop:g}\nlabel {stem} record\n")


def test_gate_voltage_of_an_on_switch(tmp_path):
    # S1: gate at 3.6 + 1.8c against RFIN at 1.2 + 2c and MID at 1.2 + c, so gate-source
    # peaks at 2.4 + 0.8 = 3.2 V and gate-drain at 2.4 + 0.2 = 2.6 V
    write_gate_record(tmp_path, "att0", gate_swing())
    volts, device, record, over = stress.measure_gate(tmp_path)
    assert volts == pytest.approx(3.2, abs=1e-3)
    assert device.name == "XS1"
    assert record.label == "att0 record"


def test_gate_voltage_in_the_whole_circuit(tmp_path):
    # under the ruflex top level the core's nets carry the xdut.xcore prefix
    write_gate_record(tmp_path, "powerup", {"xdut.xcore.gs2": np.full_like(TIME, 2.7)}, circuit="whole")
    volts, device, _, _ = stress.measure_gate(tmp_path)
    assert volts == pytest.approx(2.7, abs=1e-6)
    assert device.name == "XS2"


def test_time_over_the_limit(tmp_path):
    # a gate that rises linearly from 0 to 4 V over the record spends a quarter of it above 3 V
    ramp = 4.0 * TIME / TIME[-1]
    write_gate_record(tmp_path, "ramp", {"xdut.gs2": ramp}, start=0.0, stop=TIME[-1])
    volts, _, _, over = stress.measure_gate(tmp_path)
    assert volts == pytest.approx(4.0, abs=1e-6)
    assert over == pytest.approx(0.25 * TIME[-1] * 1e6, rel=1e-6)


def test_time_over_splits_each_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert stress.time_over(time, np.array([2.0, 4.0, 4.0, 2.0]), 3.0) == pytest.approx(2.0)
    assert stress.time_over(time, np.array([4.0, 2.0, 2.0, 4.0]), 3.0) == pytest.approx(1.0)
    assert stress.time_over(time, np.array([1.0, 2.0, 2.5, 2.9]), 3.0) == 0.0


@pytest.mark.parametrize("louder", ["att0", "att6"])
def test_gate_worst_record_in_either_order(tmp_path, louder):
    quieter = "att6" if louder == "att0" else "att0"
    write_gate_record(tmp_path, louder, gate_swing(2.0))
    write_gate_record(tmp_path, quieter, gate_swing(1.0))
    volts, _, record, _ = stress.measure_gate(tmp_path)
    assert volts == pytest.approx(3.2, abs=1e-3)
    assert record.label == f"{louder} record"


def test_gate_window_leaves_out_later_samples(tmp_path):
    nodes = gate_swing(1.0)
    nodes["xdut.gs2"] = np.where(TIME > 15e-9, 9.0, 0.0)
    write_gate_record(tmp_path, "att0", nodes, stop=14e-9)
    volts, device, _, _ = stress.measure_gate(tmp_path)
    assert device.name != "XS2"
    assert volts < 9.0


def test_gate_command_line(tmp_path, capsys):
    write_gate_record(tmp_path, "att0", gate_swing())
    assert stress.main(["--gate", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "hv_gate_v = 3.2000" in lines

    # 2.4 + 0.8c lies over 3.0 V where cos > 0.75, for acos(0.75)/pi of each of 18 periods
    over = float(next(line for line in lines if line.startswith("hv_gate_over_3v_us")).split(" = ")[1])
    assert over == pytest.approx(18e-9 * np.arccos(0.75) / np.pi * 1e6, abs=2e-4)


def test_gate_missing_node(tmp_path):
    write_gate_record(tmp_path, "att0", gate_swing(), skip=("xdut.xshift_seg121.p1",))
    with pytest.raises(MeasureError, match="no column for node xdut.xshift_seg121.p1"):
        stress.measure_gate(tmp_path)


def test_gate_unknown_circuit(tmp_path):
    write_gate_record(tmp_path, "att0", gate_swing())
    path = tmp_path / "hvgate_att0.cfg"
    path.write_text(path.read_text().replace("circuit core", "circuit nokit"))
    with pytest.raises(MeasureError, match="circuit 'nokit'"):
        stress.measure_gate(tmp_path)


def test_gate_record_short_of_its_window(tmp_path):
    write_gate_record(tmp_path, "att0", gate_swing(), stop=40e-9)
    with pytest.raises(MeasureError, match="before 4e-08 s"):
        stress.measure_gate(tmp_path)


def test_gate_no_records(tmp_path):
    with pytest.raises(MeasureError, match="no hvgate_"):
        stress.measure_gate(tmp_path)


# Recorded gate records (tests/cases/hvgate) and the bias cell's device table

RECORDED = CASES / "hvgate"
ROOT = CASES.parents[1]


def copy_record(case, directory, stem=None):
    stem = stem or case
    for suffix in (".txt", ".cfg"):
        shutil.copy(RECORDED / f"hvgate_{case}{suffix}", directory / f"hvgate_{stem}{suffix}")


def test_recorded_worst_device_in_its_window(tmp_path):
    # the pulse on the output bar of xshift_seg121 puts 2.9 V from VCP (0 V) to the drain of XMPC1; the
    # 3.5 V pulse on the output of xshift_byp at 80 ns lies after the window
    copy_record("first", tmp_path)
    groups, over = stress.scan_gate(tmp_path)
    worst = stress.worst_peak(groups)
    assert (worst.device.name, worst.terminal) == ("xshift_seg121.XMPC1", "drain")
    assert worst.volts == pytest.approx(2.9, abs=1e-6)
    assert 41e-9 <= worst.time <= 59e-9
    assert groups["bypass_series"].volts == pytest.approx(2.6, abs=1e-6)
    assert over == 0.0


@pytest.mark.parametrize("case, name, volts", [("first", "xshift_seg121.XMPC1", 2.9), ("second", "XS1", 2.8)])
def test_recorded_worst_device_in_either_order(tmp_path, case, name, volts):
    # XS1 comes ahead of the shifters in the device list, and each record makes the other one worse
    copy_record(case, tmp_path)
    found, device, record, _ = stress.measure_gate(tmp_path)
    assert (found, device.name) == (pytest.approx(volts, abs=1e-6), name)
    assert record.label == f"{case} record"


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_recorded_worst_record_in_either_order(tmp_path, order):
    for position, case in enumerate(order):
        copy_record(case, tmp_path, stem=f"{position}")
    volts, device, record, _ = stress.measure_gate(tmp_path)
    assert (volts, device.name) == (pytest.approx(2.9, abs=1e-6), "xshift_seg121.XMPC1")
    assert record.label == "first record"


def test_recorded_command_line(tmp_path, capsys):
    copy_record("first", tmp_path)
    assert stress.main(["--gate", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "hv_gate_v = 2.9000" in lines
    assert any(line.startswith("worst: hv_gate_v xshift_seg121.XMPC1, gate to drain, 2.900 V at 41.") for line in lines)


def test_recorded_missing_column(tmp_path):
    copy_record("first", tmp_path)
    path = tmp_path / "hvgate_first.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    column = rows[0].index("xdut.xvref.vg")
    path.write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="no column for node xdut.xvref.vg"):
        stress.measure_gate(tmp_path)


def test_recorded_garbled_value(tmp_path):
    copy_record("first", tmp_path)
    garble_line(tmp_path / "hvgate_first.txt", 5, "#")
    with pytest.raises(MeasureError, match="line 6"):
        stress.measure_gate(tmp_path)


def test_recorded_record_without_its_data(tmp_path):
    copy_record("first", tmp_path)
    (tmp_path / "hvgate_first.txt").unlink()
    with pytest.raises(MeasureError, match="hvgate_first.cfg has no .txt"):
        stress.measure_gate(tmp_path)


def test_recorded_cut_short(tmp_path):
    copy_record("first", tmp_path)
    path = tmp_path / "hvgate_first.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="before 7e-08 s"):
        stress.measure_gate(tmp_path)


def test_vref_table_matches_the_schematic():
    # instance names and models of every hv MOS in the schematic; the nets are copied by hand
    text = (ROOT / "xschem" / "ruflex_vref.sch").read_text()
    drawn = set(re.findall(r"^C \{sg13g2_pr/(sg13_hv_[np]mos)\.sym\}.*?\{name=(\S+)", text, re.MULTILINE))
    listed = {(("sg13_hv_pmos" if pmos else "sg13_hv_nmos"), name[1:]) for name, *_, pmos in stress.vref_table()}
    assert drawn and listed == drawn


@pytest.mark.parametrize("deck", ["compress", "hvgate", "startup", "function", "stress"])
def test_decks_save_the_vref_nets(deck):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    for net in stress.vref_internal_nets():
        assert f"xvref.{net.lower()} " in text, net


def test_every_shifter_is_probed():
    names = {device.name.split(".")[0] for device in stress.core_devices() if device.group.startswith("shifter")}
    assert len(names) == 21
