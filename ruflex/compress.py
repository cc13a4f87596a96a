"""Input P1dB from the compress bench's stepped-level record.

Each level's output power comes from a single-bin DFT at f0 over the whole periods that fit in its
step after the settling time. The gain of the lowest level is the reference, and P1dB is the input
level where the gain has moved 1 dB from it, interpolated between the two levels around the crossing.
"""

import math
import sys

import numpy as np

from ruflex import wrdata
from ruflex.common import MeasureError, figure, paired_files, peak_to_dbm, read_cfg, run, unique_names

KEYS = ("f0", "rload", "levels_dbm", "step", "start", "settle", "name")
COMPRESSION_DB = 1.0
GRID_TOLERANCE = 1e-6


def level_amplitude(record, f0, begin, end, label):
    """Peak amplitude at f0 over the whole periods in [begin, end) that span a whole number of samples."""
    first = math.ceil((begin - record.start) / record.step - GRID_TOLERANCE)
    if first < 0:
        raise MeasureError(f"{record.path}: {label} begins at {begin:g} s, before the record starts")
    available = (end - (record.start + first * record.step)) * f0
    samples_per_period = 1.0 / (f0 * record.step)

    # Fewer periods may be needed when a period is not a whole number of samples
    for periods in range(math.floor(available + GRID_TOLERANCE), 0, -1):
        samples = periods * samples_per_period
        if abs(samples - round(samples)) <= GRID_TOLERANCE * samples:
            samples = round(samples)
            break
    else:
        raise MeasureError(f"{record.path}: {label} holds no whole number of f0 periods on the sample grid")

    if first + samples > len(record.values):
        raise MeasureError(f"{record.path}: record ends at {record.end:g} s, {label} runs to {end:g} s")
    index = np.arange(first, first + samples)
    phase = 2.0 * np.pi * f0 * (record.start + index * record.step)
    return 2.0 * abs(np.sum(record.values[index] * np.exp(-1j * phase))) / samples


def analyse(record_path, cfg_path):
    cfg = read_cfg(cfg_path, KEYS)
    name = cfg.name()
    f0 = cfg.number("f0", positive=True)
    rload = cfg.number("rload", positive=True)
    step = cfg.number("step", positive=True)
    start = cfg.number("start")
    settle = cfg.number("settle")
    levels = cfg.numbers("levels_dbm")
    if len(levels) < 2:
        raise MeasureError(f"{cfg_path}: levels_dbm needs at least two levels")
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise MeasureError(f"{cfg_path}: levels_dbm must rise from one level to the next")
    if not 0 <= settle < step:
        raise MeasureError(f"{cfg_path}: settle ({settle:g} s) must lie within one step ({step:g} s)")

    record = wrdata.read_record(record_path)
    gains = []
    for number, level in enumerate(levels):
        begin = start + number * step + settle
        end = start + (number + 1) * step
        amplitude = level_amplitude(record, f0, begin, end, f"level {number} ({level:g} dBm)")
        gains.append(peak_to_dbm(amplitude, rload) - level)

    reference = gains[0]
    deviation = [abs(gain - reference) for gain in gains]
    p1db = levels[-1]
    for number in range(1, len(levels)):
        if deviation[number] >= COMPRESSION_DB:
            fraction = (COMPRESSION_DB - deviation[number - 1]) / (deviation[number] - deviation[number - 1])
            p1db = levels[number - 1] + fraction * (levels[number] - levels[number - 1])
            break
    return name, p1db, reference


def measure(argv):
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m ruflex.compress DIR")
    results = [analyse(record, sidecar) for record, sidecar in paired_files(argv[0], "compress")]
    unique_names([name for name, _, _ in results], "compress record")

    lines = []
    for name, p1db, gain in results:
        lines.append(figure(f"{name}_gain_db", gain))
        lines.append(figure(name, p1db))
    return lines


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
