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


@dataclass(frozen=True)
class Device:
    group: str
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    pmos: bool = False


def core_devices():
    """Every distinct terminal set of the sg13_hv devices, named as in the schematics."""
    devices = [
        Device("bypass_series", "XS1", "rfin", "xdut.gs1", "xdut.mid", GROUND),
        Device("bypass_series", "XS3", "xdut.mid", "xdut.gs3", "rfout", GROUND),
        Device("bypass_shunt", "XS2", "xdut.mid", "xdut.gs2", "xdut.sri", GROUND),
    ]
    for step in (6, 12, 18, 24):
        inner = f"xdut.xbranches.s{step}"
        devices.append(Device("branch_series", f"XM1{step}A/B", f"{inner}a", f"xdut.gser{step}", f"{inner}b", GROUND))
        devices += [Device("branch_series", f"XM1{step}T{bit}", f"{inner}a", f"xdut.gseg{step}_{bit}", f"{inner}b",
                           GROUND) for bit in range(3)]
        devices.append(Device("branch_shunt", f"XM2{step}", f"xdut.xbranches.h{step}i", f"xdut.gshi{step}",
                              "xdut.sri", GROUND))
        devices.append(Device("branch_shunt", f"XM3{step}", f"xdut.xbranches.h{step}o", f"xdut.gsho{step}",
                              "xdut.sro", GROUND))

    # The MOS return capacitors have their gate on the return node and the rest on VSS
    devices += [Device("return_capacitor", "XMSRI0-5", GROUND, "xdut.sri", GROUND, GROUND),
                Device("return_capacitor", "XMSRO0-5", GROUND, "xdut.sro", GROUND, GROUND)]

    for shifter, data, output, inverse in (("xshift_byp", "byp", "xdut.dbyp", "xdut.dbypb"),
                                           ("xshift_ser24", "ser_24", "xdut.dser24", "xdut.dser24_b")):
        inner = f"xdut.{shifter}"
        upper, upper_inverse = f"{inner}.p2", f"{inner}.p1"
        lower, lower_inverse = f"{inner}.n2", f"{inner}.n1"
        devices += [
            Device("shifter_nmos", f"{shifter}.XMN1", lower_inverse, data, GROUND, GROUND),
            Device("shifter_nmos", f"{shifter}.XMN2", lower, f"{inner}.inb", GROUND, GROUND),
            Device("shifter_nmos", f"{shifter}.XMNC1", inverse, "xdut.vcn", lower_inverse, GROUND),
            Device("shifter_nmos", f"{shifter}.XMNC2", output, "xdut.vcn", lower, GROUND),
            Device("shifter_nmos", f"{shifter}.XMCL1", "vddh", "xdut.vcn", upper_inverse, GROUND),
            Device("shifter_nmos", f"{shifter}.XMCL2", "vddh", "xdut.vcn", upper, GROUND),
            Device("shifter_pmos", f"{shifter}.XMP1", upper_inverse, upper, "vddh", "vddh", pmos=True),
            Device("shifter_pmos", f"{shifter}.XMP2", upper, upper_inverse, "vddh", "vddh", pmos=True),
            Device("shifter_pmos", f"{shifter}.XMPC1", inverse, "xdut.vcp", upper_inverse, "vddh", pmos=True),
            Device("shifter_pmos", f"{shifter}.XMPC2", output, "xdut.vcp", upper, "vddh", pmos=True),
        ]

    # Bias cell: the two MOS capacitors on each cascode tap, the VB replica and its follower
    vref = "xdut.xvref"
    devices += [
        Device("vref_capacitor", "xvref.XCCNH", "vddh", "xdut.vcn", "vddh", "vddh", pmos=True),
        Device("vref_capacitor", "xvref.XCCNL", GROUND, "xdut.vcn", GROUND, GROUND),
        Device("vref_capacitor", "xvref.XCCPH", "vddh", "xdut.vcp", "vddh", "vddh", pmos=True),
        Device("vref_capacitor", "xvref.XCCPL", GROUND, "xdut.vcp", GROUND, GROUND),
        Device("vref_nmos", "xvref.XMVR", f"{vref}.vg", f"{vref}.vg", f"{vref}.vr", GROUND),
        Device("vref_nmos", "xvref.XMVF", "vddh", f"{vref}.vg", "xdut.vb", GROUND),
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


def measure(argv):
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m ruflex.stress DIR")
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
