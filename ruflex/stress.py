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


# ruflex_vref's hv devices, copied from the cell's netlist (d g s b model). VDDH, VSS, VCN, VCP and
# VB are its ports, and every other net is read inside the cell, so the benches must save it.
VREF_PORTS = ("VDDH", "VSS", "VCN", "VCP", "VB")
VREF_NETLIST = """
XCCNH VDDH VCN VDDH VDDH sg13_hv_pmos
XCCNL VSS VCN VSS VSS sg13_hv_nmos
XCCPH VDDH VCP VDDH VDDH sg13_hv_pmos
XCCPL VSS VCP VSS VSS sg13_hv_nmos
XMVR VG VG VR VSS sg13_hv_nmos
XMVF VDDH VG VB VSS sg13_hv_nmos
"""


def vref_table():
    """(instance, drain, gate, source, bulk, pmos) of every line of VREF_NETLIST."""
    table = []
    for line in VREF_NETLIST.strip().splitlines():
        name, drain, gate, source, bulk, model = line.split()
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            raise ValueError(f"ruflex_vref device {name}: model {model} is not an hv MOS")
        table.append((name, drain, gate, source, bulk, model == "sg13_hv_pmos"))
    return table


def vref_internal_nets():
    return sorted({net for _, *nets, _ in vref_table() for net in nets} - set(VREF_PORTS))


def vref_devices(core):
    ports = {"VDDH": "vddh", "VSS": GROUND, "VCN": f"{core}.vcn", "VCP": f"{core}.vcp", "VB": f"{core}.vb"}
    devices = []
    for name, drain, gate, source, bulk, pmos in vref_table():
        drain, gate, source, bulk = (ports.get(net, f"{core}.xvref.{net.lower()}")
                                     for net in (drain, gate, source, bulk))
        if drain == source == bulk:
            group = "vref_capacitor"
        else:
            group = "vref_pmos" if pmos else "vref_nmos"
        devices.append(Device(group, f"xvref.{name}", drain, gate, source, bulk, pmos))
    return devices


def core_devices(core="xdut", inputs=""):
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

    return devices + vref_devices(core)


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
    devices = core_devices(*CIRCUITS[circuit])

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


@dataclass
class GatePeak:
    volts: float
    device: Device
    record: GateRecord
    time: float
    terminal: str

    def describe(self):
        return (f"{self.device.name}, gate to {self.terminal}, {self.volts:.3f} V at {self.time * 1e9:.1f} ns, "
                f"{self.record.label} ({self.record.path.name})")


def peak_of(device, record):
    gate = record.nodes[device.gate]
    to_source = np.abs(gate - record.nodes[device.source])
    to_drain = np.abs(gate - record.nodes[device.drain])
    index_source, index_drain = int(np.argmax(to_source)), int(np.argmax(to_drain))
    if to_drain[index_drain] > to_source[index_source]:
        return GatePeak(float(to_drain[index_drain]), device, record, float(record.time[index_drain]), "drain")
    return GatePeak(float(to_source[index_source]), device, record, float(record.time[index_source]), "source")


def scan_gate(directory):
    """({group: GatePeak}, microseconds over GATE_LIMIT) over every hvgate record in directory."""
    groups = {}
    longest = 0.0
    for record_path, cfg_path in paired_files(directory, "hvgate"):
        record, devices = read_gate_record(record_path, cfg_path)
        envelope = np.zeros_like(record.time)
        for device in devices:
            envelope = np.maximum(envelope, gate_voltage(device, record.nodes))
            peak = peak_of(device, record)
            if device.group not in groups or peak.volts > groups[device.group].volts:
                groups[device.group] = peak
        longest = max(longest, time_over(record.time, envelope, GATE_LIMIT))
    return groups, longest * 1e6


def worst_peak(groups):
    """The highest peak; groups keep the order of core_devices, so a tie goes to the first."""
    worst = None
    for peak in groups.values():
        if worst is None or peak.volts > worst.volts:
            worst = peak
    return worst


def measure_gate(directory):
    """(volts, device, record, microseconds over GATE_LIMIT) of the worst hv device over every record."""
    groups, over = scan_gate(directory)
    worst = worst_peak(groups)
    return worst.volts, worst.device, worst.record, over


def measure(argv):
    if len(argv) == 2 and argv[0] == "--gate":
        groups, over = scan_gate(argv[1])
        worst = worst_peak(groups)
        lines = [figure("hv_gate_v", worst.volts), figure("hv_gate_over_3v_us", over),
                 f"worst: hv_gate_v {worst.describe()}"]
        lines += [f"group {group}: {peak.describe()}" for group, peak in groups.items()]
        return lines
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
