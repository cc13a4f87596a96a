"""Worst voltages across the hv devices of the core, from the node records of the stress bench."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ruflex import wrdata
from ruflex.common import MeasureError, figure, paired_files, read_cfg, run

KEYS = ("setting", "level_dbm", "frequency", "start")
QUANTITIES = ("gate_channel", "drain_source", "gate_bulk", "junction_reverse", "junction_forward")
GROUND = "0"

# Gate records: the window, a label, and which bench circuit the columns come from
GATE_KEYS = ("circuit", "start", "stop", "label")
GATE_LIMIT = 3.0
CIRCUITS = {"core": ("xdut", ""), "whole": ("xdut.xcore", "xdut.")}


@dataclass(frozen=True)
class Device:
    group: str
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    pmos: bool = False


def shifter_names():
    """(instance, input, output, inverse output) of the 21 level shifters, as in ruflex_core."""
    shifters = [("byp", "byp", "dbyp", "dbypb")]
    for step in (6, 12, 18, 24):
        shifters += [(f"sh{step}", f"sh_{step}", f"dsh{step}", f"dsh{step}_b"),
                     (f"ser{step}", f"ser_{step}", f"dser{step}", f"dser{step}_b")]
        shifters += [(f"seg{step}{bit}", f"seg_{step}_{bit}", f"dseg{step}_{bit}", f"dseg{step}_{bit}_b")
                     for bit in range(3)]
    return shifters


PROBED_SHIFTERS = ("byp", "ser24")


def core_devices(core="xdut", inputs="", shifters=PROBED_SHIFTERS):
    """Every distinct terminal set of the sg13_hv devices, named as in the schematics.

    core is the path of ruflex_core in the bench and inputs the prefix of the shifter inputs
    (empty where the bench drives them itself, "xdut." under the ruflex top level).
    """
    devices = [
        Device("bypass_series", "XS1", "rfin", f"{core}.gs1", f"{core}.mid", GROUND),
        Device("bypass_series", "XS3", f"{core}.mid", f"{core}.gs3", "rfout", GROUND),
        Device("bypass_shunt", "XS2", f"{core}.mid", f"{core}.gs2", f"{core}.sri", GROUND),
    ]
    for step in (6, 12, 18, 24):
        inner = f"{core}.xbranches.s{step}"
        devices.append(Device("branch_series", f"XM1{step}A/B", f"{inner}a", f"{core}.gser{step}", f"{inner}b",
                              GROUND))
        devices += [Device("branch_series", f"XM1{step}T{bit}", f"{inner}a", f"{core}.gseg{step}_{bit}",
                           f"{inner}b", GROUND) for bit in range(3)]
        devices.append(Device("branch_shunt", f"XM2{step}", f"{core}.xbranches.h{step}i", f"{core}.gshi{step}",
                              f"{core}.sri", GROUND))
        devices.append(Device("branch_shunt", f"XM3{step}", f"{core}.xbranches.h{step}o", f"{core}.gsho{step}",
                              f"{core}.sro", GROUND))

    # The MOS return capacitors have their gate on the return node and the rest on VSS
    devices += [Device("return_capacitor", "XMSRI0-5", GROUND, f"{core}.sri", GROUND, GROUND),
                Device("return_capacitor", "XMSRO0-5", GROUND, f"{core}.sro", GROUND, GROUND),
                Device("vb_capacitor", "xbias.XCVB", GROUND, f"{core}.vb", GROUND, GROUND)]

    vcn, vcp = f"{core}.vcn", f"{core}.vcp"
    for name, data, output, inverse in shifter_names():
        if name not in shifters:
            continue
        shifter = f"xshift_{name}"
        inner = f"{core}.{shifter}"
        output, inverse, data = f"{core}.{output}", f"{core}.{inverse}", f"{inputs}{data}"
        upper, upper_inverse = f"{inner}.p2", f"{inner}.p1"
        lower, lower_inverse = f"{inner}.n2", f"{inner}.n1"
        devices += [
            Device("shifter_nmos", f"{shifter}.XMN1", lower_inverse, data, GROUND, GROUND),
            Device("shifter_nmos", f"{shifter}.XMN2", lower, f"{inner}.inb", GROUND, GROUND),
            Device("shifter_nmos", f"{shifter}.XMNC1", inverse, vcn, lower_inverse, GROUND),
            Device("shifter_nmos", f"{shifter}.XMNC2", output, vcn, lower, GROUND),
            Device("shifter_nmos", f"{shifter}.XMCL1", "vddh", vcn, upper_inverse, GROUND),
            Device("shifter_nmos", f"{shifter}.XMCL2", "vddh", vcn, upper, GROUND),
            Device("shifter_pmos", f"{shifter}.XMP1", upper_inverse, upper, "vddh", "vddh", pmos=True),
            Device("shifter_pmos", f"{shifter}.XMP2", upper, upper_inverse, "vddh", "vddh", pmos=True),
            Device("shifter_pmos", f"{shifter}.XMPC1", inverse, vcp, upper_inverse, "vddh", pmos=True),
            Device("shifter_pmos", f"{shifter}.XMPC2", output, vcp, upper, "vddh", pmos=True),
        ]

    # Bias cell: the two MOS capacitors on each cascode tap, the VB replica and its follower
    vref = f"{core}.xvref"
    devices += [
        Device("vref_capacitor", "xvref.XCCNH", "vddh", vcn, "vddh", "vddh", pmos=True),
        Device("vref_capacitor", "xvref.XCCNL", GROUND, vcn, GROUND, GROUND),
        Device("vref_capacitor", "xvref.XCCPH", "vddh", vcp, "vddh", "vddh", pmos=True),
        Device("vref_capacitor", "xvref.XCCPL", GROUND, vcp, GROUND, GROUND),
        Device("vref_nmos", "xvref.XMVR", f"{vref}.vg", f"{vref}.vg", f"{vref}.vr", GROUND),
        Device("vref_nmos", "xvref.XMVF", "vddh", f"{vref}.vg", f"{core}.vb", GROUND),
    ]
    return devices


@dataclass
class Record:
    path: Path
    setting: float
    level_dbm: float
    frequency: float
    nodes: dict

    @property
    def label(self):
        return level_label(self.level_dbm)

    def describe(self):
        return f"{self.setting:g} dB, {self.level_dbm:+g} dBm, {self.frequency / 1e6:g} MHz"


def level_label(level_dbm):
    if level_dbm != round(level_dbm):
        raise MeasureError(f"level {level_dbm:g} dBm is not a whole number")
    return f"p{round(level_dbm)}" if level_dbm >= 0 else f"m{round(-level_dbm)}"


def read_record(record_path, cfg_path, needed):
    cfg = read_cfg(cfg_path, KEYS)
    start = cfg.number("start")
    table = wrdata.read(record_path)
    table.expect("time", ["real"] * len(table.vectors))

    missing = sorted(set(needed) - set(table.names) - {GROUND})
    if missing:
        raise MeasureError(f"{record_path}: no column for node {', '.join(missing)}")
    kept = table.scale >= start
    if np.count_nonzero(kept) < 2:
        raise MeasureError(f"{record_path}: fewer than two points after {start:g} s")

    nodes = {name: vector[kept] for name, vector in zip(table.names, table.vectors)}
    nodes[GROUND] = np.zeros(np.count_nonzero(kept))
    return Record(record_path, cfg.number("setting"), cfg.number("level_dbm"), cfg.number("frequency", positive=True),
                  nodes)


def stresses(device, record):
    """The five voltages of one device over one record, in volts; a forward junction is positive."""
    node = record.nodes
    drain, gate, source, bulk = (node[name] for name in (device.drain, device.gate, device.source, device.bulk))
    channel_ends = np.concatenate([drain - bulk, source - bulk])
    if device.pmos:
        channel_ends = -channel_ends
    return {
        "gate_channel": float(max(np.max(np.abs(gate - source)), np.max(np.abs(gate - drain)))),
        "drain_source": float(np.max(np.abs(drain - source))),
        "gate_bulk": float(np.max(np.abs(gate - bulk))),
        "junction_reverse": float(np.max(channel_ends)),
        "junction_forward": float(np.max(-channel_ends)),
    }


def measure_directory(directory, devices=None):
    """{(group, quantity, level label): (volts, device, record)} of the worst device over every record."""
    devices = devices or core_devices()
    needed = {name for device in devices for name in (device.drain, device.gate, device.source, device.bulk)}
    records = [read_record(record, cfg, needed) for record, cfg in paired_files(directory, "stress")]

    worst = {}
    for record in records:
        for device in devices:
            for quantity, volts in stresses(device, record).items():
                key = (device.group, quantity, record.label)
                if key not in worst or volts > worst[key][0]:
                    worst[key] = (volts, device, record)
    return worst


def gate_voltage(device, nodes):
    """Larger of the gate-to-source and gate-to-drain voltage of one device at every sample."""
    gate = nodes[device.gate]
    return np.maximum(np.abs(gate - nodes[device.source]), np.abs(gate - nodes[device.drain]))


def time_over(time, volts, limit):
    """Time for which volts lies above limit, each sample interval split where it crosses."""
    time, volts = np.asarray(time), np.asarray(volts) - limit
    start, end = volts[:-1], volts[1:]
    width = np.diff(time)
    both = (start > 0) & (end > 0)
    crossing = (start > 0) != (end > 0)
    share = np.zeros_like(width)
    share[both] = 1.0
    rising = crossing & (end > 0)
    falling = crossing & (start > 0)
    share[rising] = end[rising] / (end[rising] - start[rising])
    share[falling] = start[falling] / (start[falling] - end[falling])
    return float(np.sum(width * share))


@dataclass
class GateRecord:
    path: Path
    label: str
    time: np.ndarray
    nodes: dict


def read_gate_record(record_path, cfg_path):
    cfg = read_cfg(cfg_path, GATE_KEYS)
    circuit = " ".join(cfg.entries["circuit"])
    if circuit not in CIRCUITS:
        raise MeasureError(f"{cfg_path}: circuit '{circuit}' is none of {', '.join(CIRCUITS)}")
    start, stop = cfg.number("start"), cfg.number("stop")
    if stop <= start:
        raise MeasureError(f"{cfg_path}: stop {stop:g} s is not after start {start:g} s")
    devices = core_devices(*CIRCUITS[circuit], shifters=[name for name, *_ in shifter_names()])

    table = wrdata.read(record_path)
    table.expect("time", ["real"] * len(table.vectors))
    needed = {name for device in devices for name in (device.drain, device.gate, device.source, device.bulk)}
    missing = sorted(needed - set(table.names) - {GROUND})
    if missing:
        raise MeasureError(f"{record_path}: no column for node {', '.join(missing)}")
    if table.scale[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{record_path}: record ends at {table.scale[-1]:g} s, before {stop:g} s")
    kept = (table.scale >= start) & (table.scale <= stop)
    if np.count_nonzero(kept) < 2:
        raise MeasureError(f"{record_path}: fewer than two points from {start:g} to {stop:g} s")

    nodes = {name: vector[kept] for name, vector in zip(table.names, table.vectors)}
    nodes[GROUND] = np.zeros(np.count_nonzero(kept))
    label = " ".join(cfg.entries["label"])
    return GateRecord(record_path, label, table.scale[kept], nodes), devices


def measure_gate(directory):
    """(volts, device, record, microseconds over GATE_LIMIT) of the worst hv device over every record."""
    worst = None
    longest = 0.0
    for record_path, cfg_path in paired_files(directory, "hvgate"):
        record, devices = read_gate_record(record_path, cfg_path)
        envelope = np.zeros_like(record.time)
        for device in devices:
            volts = gate_voltage(device, record.nodes)
            envelope = np.maximum(envelope, volts)
            peak = float(np.max(volts))
            if worst is None or peak > worst[0]:
                worst = (peak, device, record)
        longest = max(longest, time_over(record.time, envelope, GATE_LIMIT))
    return worst + (longest * 1e6,)


def measure(argv):
    if len(argv) == 2 and argv[0] == "--gate":
        volts, device, record, over = measure_gate(argv[1])
        return [figure("hv_gate_v", volts), figure("hv_gate_over_3v_us", over),
                f"worst: hv_gate_v {device.name}, {record.label} ({record.path.name})"]
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m ruflex.stress [--gate] DIR")
    worst = measure_directory(argv[0])
    lines = []
    for (group, quantity, label), (volts, device, record) in sorted(worst.items()):
        lines.append(figure(f"{group}_{quantity}_v_{label}", volts))
        lines.append(f"worst: {group}_{quantity}_v_{label} {device.name}, {record.describe()}")
    return lines


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
