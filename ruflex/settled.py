"""Gain, compression, DC levels and their further movement from the compress_settled records."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ruflex import wrdata
from ruflex.common import MeasureError, figure, paired_files, peak_to_dbm, read_cfg, run, unique_names
from ruflex.compress import level_amplitude

KEYS = ("setting", "level_dbm", "f0", "rload", "start", "stop", "limit_mv", "runs", "vb",
        "quiet_from_vb", "impedance", "return_capacitance")
LITERAL_KEYS = KEYS + ("origin", "early_start", "early_stop", "board_capacitance")
UNSETTLED_KEYS = ("setting", "level_dbm", "runs", "cause", "start_mv")
ORIGINS = ("settled", "quiet")
CAUSES = ("aborted", "unsettled")
NODES = ("rfin", "rfout", "sri", "sro")
COLUMNS = ("v(p2)", "v(rfin)", "v(rfout)", "v(xdut.sri)", "v(xdut.sro)", "i(l.xb1.lesl)", "i(l.xb2.lesl)")
COMPRESSION_DB = 1.0
EDGE_PERIODS = 5


@dataclass
class Reading:
    path: str
    setting: int
    level: float
    gain_db: float
    shift_mv: np.ndarray
    move_mv: np.ndarray
    window_uv: np.ndarray
    runs: int
    origin: str = ""
    change_mv: np.ndarray = None
    drift_mv: np.ndarray = None

    @property
    def case(self):
        sign = "m" if self.level < 0 else "p"
        return f"att{self.setting}_{sign}{abs(self.level):g}".replace(".", "_")

    @property
    def tag(self):
        return f"{self.case}_{self.origin}" if self.origin else self.case


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[int(np.argmax(np.abs(values)))])


def count(cfg, key, number):
    values = cfg.numbers(key)
    if len(values) != number:
        raise MeasureError(f"{cfg.path}: key '{key}' takes {number} values, got {len(values)}")
    return np.array(values)


def uniform_record(path):
    table = wrdata.read(path)
    table.expect("time", ["real"] * len(COLUMNS))
    if tuple(table.names) != COLUMNS:
        raise MeasureError(f"{path}: expected columns {' '.join(COLUMNS)}, found {' '.join(table.names)}")
    time = table.scale
    if len(time) < 3:
        raise MeasureError(f"{path}: {len(time)} time points")
    step = (time[-1] - time[0]) / (len(time) - 1)
    variation = float(np.max(np.abs(np.diff(time) - step)) / step)
    if variation > wrdata.STEP_TOLERANCE:
        raise MeasureError(f"{path}: time step varies by {variation:.2e} of its mean, "
                           f"limit {wrdata.STEP_TOLERANCE:g} (linearize the record)")
    return table, float(time[0]), float(step)


def window_indices(path, start, stop, record_start, step, f0):
    """First index and sample count of [start, stop), which must hold an even number of whole periods."""
    samples_per_period = 1.0 / (f0 * step)
    if abs(samples_per_period - round(samples_per_period)) > 1e-6 * samples_per_period:
        raise MeasureError(f"{path}: a period of f0 is {samples_per_period:g} samples, not a whole number")
    periods = (stop - start) * f0
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 2 * EDGE_PERIODS or round(periods) % 2:
        raise MeasureError(f"{path}: the window holds {periods:g} periods, "
                           f"not an even whole number of at least {2 * EDGE_PERIODS}")
    first = (start - record_start) / step
    if abs(first - round(first)) > 1e-6:
        raise MeasureError(f"{path}: window start {start:g} s is off the sample grid")
    first = round(first)
    if first < 0:
        raise MeasureError(f"{path}: window starts at {start:g} s, before the record starts")
    return first, round(periods) * round(samples_per_period), round(samples_per_period)


@dataclass
class Window:
    dc: np.ndarray
    into_cap: np.ndarray
    window_uv: np.ndarray
    middle: float


def read_window(table, record_start, step, f0, start, stop, return_capacitance, label):
    """DC levels over [start, stop), the current each capacitor takes, and the levels' change across it."""
    path = table.path
    first, samples, per_period = window_indices(path, start, stop, record_start, step, f0)
    if first + samples > len(table.scale):
        raise MeasureError(f"{path}: record ends at {table.scale[-1]:g} s, the {label} runs to {stop:g} s")
    window = slice(first, first + samples)
    early = slice(first, first + samples // 2)
    late = slice(first + samples // 2, first + samples)
    edge = EDGE_PERIODS * per_period
    _, *levels, current_in, current_out = table.vectors

    # coupling capacitors from their ESL, return capacitors from their slope
    half_span = samples / 2 * step
    into_cap = np.array([
        -np.mean(current_in[window]),
        -np.mean(current_out[window]),
        return_capacitance[0] * (np.mean(levels[2][late]) - np.mean(levels[2][early])) / half_span,
        return_capacitance[1] * (np.mean(levels[3][late]) - np.mean(levels[3][early])) / half_span,
    ])
    dc = np.array([np.mean(vector[window]) for vector in levels])
    window_uv = np.array([1e6 * (np.mean(vector[first + samples - edge:first + samples])
                                 - np.mean(vector[first:first + edge])) for vector in levels])
    return Window(dc, into_cap, window_uv, record_start + (first + (samples - 1) / 2) * step)


def analyse(record_path, cfg_path, literal=False):
    cfg = read_cfg(cfg_path, LITERAL_KEYS if literal else KEYS)
    setting = cfg.number("setting")
    if setting != round(setting) or setting < 0:
        raise MeasureError(f"{cfg_path}: setting {setting:g} is not a step in dB")
    level = cfg.number("level_dbm")
    f0 = cfg.number("f0", positive=True)
    rload = cfg.number("rload", positive=True)
    start = cfg.number("start")
    stop = cfg.number("stop")
    limit_mv = cfg.number("limit_mv", positive=True)
    runs = cfg.number("runs", positive=True)
    vb = cfg.number("vb", positive=True)
    quiet = vb + count(cfg, "quiet_from_vb", 4)
    impedance = count(cfg, "impedance", 16).reshape(4, 4)
    return_capacitance = count(cfg, "return_capacitance", 2)
    if stop <= start:
        raise MeasureError(f"{cfg_path}: stop ({stop:g} s) must lie after start ({start:g} s)")
    if np.any(return_capacitance <= 0):
        raise MeasureError(f"{cfg_path}: return capacitance must be positive")

    table, record_start, step = uniform_record(record_path)
    window = read_window(table, record_start, step, f0, start, stop, return_capacitance, "window")
    record = wrdata.Record(table.path, record_start, step, table.vectors[0])
    gain = peak_to_dbm(level_amplitude(record, f0, start, stop, "window"), rload) - level
    move_mv = 1e3 * (impedance @ window.into_cap)
    reading = Reading(str(record_path), int(setting), level, gain, 1e3 * (window.dc - quiet), move_mv,
                      window.window_uv, int(runs))

    if literal:
        reading.origin = cfg.name("origin")
        if reading.origin not in ORIGINS:
            raise MeasureError(f"{cfg_path}: origin '{reading.origin}' is not one of {', '.join(ORIGINS)}")
        early_start = cfg.number("early_start")
        early_stop = cfg.number("early_stop")
        board = cfg.number("board_capacitance", positive=True)
        if not early_start < early_stop <= start:
            raise MeasureError(f"{cfg_path}: the first window must end by the last one's start")
        early = read_window(table, record_start, step, f0, early_start, early_stop, return_capacitance,
                            "first window")

        # Movement over the run, and what the first window's drift gives over the same time
        capacitance = np.array([board, board, *return_capacitance])
        reading.change_mv = 1e3 * (window.dc - early.dc)
        reading.drift_mv = 1e3 * early.into_cap / capacitance * (window.middle - early.middle)
        if reading.origin == "quiet":
            return reading

    largest = int(np.argmax(np.abs(move_mv)))
    if abs(move_mv[largest]) >= limit_mv:
        raise MeasureError(f"{record_path}: not settled, {NODES[largest].upper()} would move "
                           f"{move_mv[largest]:+.3f} mV further, limit {limit_mv:g} mV")
    return reading


@dataclass
class Failure:
    setting: int
    message: str


def unsettled(path):
    """A level that the bench gave up on: its transient aborted, or it ran out of runs."""
    cfg = read_cfg(path, UNSETTLED_KEYS)
    setting = cfg.number("setting")
    level = cfg.number("level_dbm")
    runs = cfg.number("runs", positive=True)
    cause = cfg.name("cause")
    if cause not in CAUSES:
        raise MeasureError(f"{path}: cause '{cause}' is not one of {', '.join(CAUSES)}")
    start_mv = worst(count(cfg, "start_mv", 4))
    if cause == "aborted":
        what = f"run {runs:g} aborted"
    else:
        what = f"did not settle in {runs:g} runs"
    return Failure(int(setting), f"{Path(path).name}: {setting:g} dB at {level:+g} dBm {what}, "
                                 f"the last run starting {start_mv:+.4g} mV from the levels with no signal")


def p1db(levels, compression):
    """Input level where the compression first reaches 1 dB, or the top level if it never does."""
    for number in range(1, len(levels)):
        if compression[number] >= COMPRESSION_DB:
            fraction = (COMPRESSION_DB - compression[number - 1]) / (compression[number] - compression[number - 1])
            return levels[number - 1] + fraction * (levels[number] - levels[number - 1])
    return levels[-1]


def by_setting(readings):
    groups = {}
    for reading in readings:
        groups.setdefault(reading.setting, []).append(reading)
    for group in groups.values():
        group.sort(key=lambda reading: reading.level)
    return dict(sorted(groups.items()))


def reading_lines(prefix, reading):
    lines = [figure(f"{prefix}_gain_db_{reading.tag}", reading.gain_db)]
    for node, shift in zip(NODES, reading.shift_mv):
        lines.append(figure(f"{prefix}_shift_mv_{node}_{reading.tag}", shift))
    lines.append(figure(f"{prefix}_move_mv_{reading.tag}", worst(reading.move_mv)))
    lines.append(figure(f"{prefix}_window_uv_{reading.tag}", worst(reading.window_uv)))
    if not reading.origin:
        lines.append(figure(f"{prefix}_runs_{reading.tag}", reading.runs))
    return lines


def measure(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ruflex.settled", add_help=False)
    parser.add_argument("--literal", action="store_true")
    parser.add_argument("directory")
    try:
        options = parser.parse_args(argv)
    except SystemExit:
        raise MeasureError("usage: python3 -m ruflex.settled [--literal] DIR") from None

    # Levels that never settled void their setting's P1dB, and the post fails after the
    # figures of the levels that did.
    directory = Path(options.directory)
    failures = sorted(directory.glob("unsettled_*.cfg")) if directory.is_dir() else []
    failures = [unsettled(path) for path in failures]
    failed = {failure.setting for failure in failures}
    if failures and not any(directory.glob("settled_*.txt")):
        raise MeasureError(f"{directory}: no settled record; " + "; ".join(failure.message for failure in failures))

    readings = [analyse(record, sidecar) for record, sidecar in paired_files(directory, "settled")]
    unique_names([reading.tag for reading in readings], "settled record")
    groups = by_setting(readings)

    lines = []
    for setting, group in groups.items():
        if len(group) < 2 and setting not in failed:
            raise MeasureError(f"settled records at {setting} dB need a small-signal level and at least one more")
        reference = group[0].gain_db
        compression = [reference - reading.gain_db for reading in group]
        for reading, value in zip(group, compression):
            lines += reading_lines("settled", reading)
            if reading is not group[0]:
                lines.append(figure(f"settled_compression_db_{reading.tag}", value))
        if setting in failed:
            continue
        deviation = [abs(value) for value in compression]
        lines.append(figure(f"settled_p1db_dbm_att{setting}", p1db([reading.level for reading in group], deviation)))

    if options.literal:
        settled = {reading.tag: reading for reading in readings}
        literal = [analyse(record, sidecar, literal=True)
                   for record, sidecar in paired_files(options.directory, "literal")]
        unique_names([reading.tag for reading in literal], "literal record")
        for reading in literal:
            lines += reading_lines("literal", reading)
            for node, change, drift in zip(NODES, reading.change_mv, reading.drift_mv):
                lines.append(figure(f"literal_change_mv_{node}_{reading.tag}", change))
                lines.append(figure(f"literal_drift_mv_{node}_{reading.tag}", drift))

            # Current around the board loop moves the two coupling capacitors apart but not the ports
            lines.append(figure(f"literal_change_mv_ports_{reading.tag}", np.mean(reading.change_mv[:2])))
            lines.append(figure(f"literal_drift_mv_ports_{reading.tag}", np.mean(reading.drift_mv[:2])))
            if reading.origin != "settled":
                continue
            if reading.case not in settled:
                raise MeasureError(f"{reading.path}: no settled record at {reading.setting} dB and {reading.level:g} dBm")
            match = settled[reading.case]
            lines.append(figure(f"check_gap_mv_{reading.tag}", worst(match.shift_mv - reading.shift_mv)))
            lines.append(figure(f"check_gap_db_{reading.tag}", match.gain_db - reading.gain_db))

    if failures:
        error = MeasureError("; ".join(failure.message for failure in failures))
        error.lines = lines
        raise error
    return lines


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
