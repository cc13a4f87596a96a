"""Pieces shared by the bench measurements."""

import csv
import io
import math
import re
import sys
import traceback
from pathlib import Path

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)

# Clamp powers at -270 dBm so an empty bin of a noiseless record stays finite.
WATTS_FLOOR = 1e-30


class MeasureError(Exception):
    """Input that cannot be measured: missing, garbled or inconsistent."""


def parse_number(text, where):
    if NOT_FINITE.fullmatch(text):
        raise MeasureError(f"{where}: '{text}' is not finite")
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is out of range")
    return value


def read_text(path, encoding="ascii"):
    """The file's text, or a MeasureError that names it."""
    try:
        return Path(path).read_text(encoding=encoding)
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot be read ({exc})") from None


def read_cfg(path, keys):
    """Read a sidecar of `key value...` lines and check that every key in keys is there."""
    path = Path(path)
    text = read_text(path)

    entries = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith(("#", "*")):
            continue
        if len(fields) < 2:
            raise MeasureError(f"{path} line {number}: key '{fields[0]}' has no value")
        if fields[0] in entries:
            raise MeasureError(f"{path} line {number}: key '{fields[0]}' given twice")
        entries[fields[0]] = fields[1:]

    missing = [key for key in keys if key not in entries]
    if missing:
        raise MeasureError(f"{path}: missing key {', '.join(missing)}")
    return Config(path, entries)


class Config:
    def __init__(self, path, entries):
        self.path = path
        self.entries = entries

    def _single(self, key):
        values = self.entries[key]
        if len(values) != 1:
            raise MeasureError(f"{self.path}: key '{key}' takes one value, got {len(values)}")
        return values[0]

    def number(self, key, positive=False):
        value = parse_number(self._single(key), f"{self.path} key '{key}'")
        if positive and value <= 0:
            raise MeasureError(f"{self.path}: key '{key}' must be positive, got {value:g}")
        return value

    def numbers(self, key):
        return [parse_number(text, f"{self.path} key '{key}'") for text in self.entries[key]]

    def name(self, key="name"):
        text = self._single(key)
        if not NAME_PATTERN.fullmatch(text):
            raise MeasureError(f"{self.path}: '{text}' is not a valid figure name")
        return text


def paired_files(directory, prefix):
    """Return (record, sidecar) pairs for every PREFIX_*.txt and PREFIX_*.cfg in directory."""
    directory = Path(directory)
    if not directory.is_dir():
        raise MeasureError(f"{directory}: no such directory")
    records = {path.stem: path for path in directory.glob(f"{prefix}_*.txt")}
    sidecars = {path.stem: path for path in directory.glob(f"{prefix}_*.cfg")}

    lonely = sorted(set(records) ^ set(sidecars))
    if lonely:
        described = [f"{records[stem].name} has no .cfg" if stem in records else f"{sidecars[stem].name} has no .txt"
                     for stem in lonely]
        raise MeasureError(f"{directory}: {', '.join(described)}")
    if not records:
        raise MeasureError(f"{directory}: no {prefix}_*.txt records")
    return [(records[stem], sidecars[stem]) for stem in sorted(records)]


def unique_names(names, what):
    seen = set()
    for name in names:
        if name in seen:
            raise MeasureError(f"figure name {name} is used by more than one {what}")
        seen.add(name)


def csv_rows(path, columns):
    """(line number, fields) of each data row of a CSV file whose header must be columns."""
    reader = csv.reader(io.StringIO(read_text(path, encoding="utf-8")))
    header = next(reader, None)
    if header != columns:
        raise MeasureError(f"{path}: header is {header}, expected {','.join(columns)}")
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(columns):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(columns)}")
        yield number, fields


def watts_to_dbm(watts):
    return 10.0 * math.log10(max(watts, WATTS_FLOOR) / 1e-3)


def peak_to_dbm(amplitude, rload):
    return watts_to_dbm(abs(amplitude) ** 2 / (2.0 * rload))


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    return f"{name} = {value:.4f}"


def run(measure, argv=None):
    """Print the lines that measure(argv) returns, or one error line, and give the exit code."""
    if argv is None:
        argv = sys.argv[1:]
    try:
        lines = measure(argv)
    except MeasureError as exc:
        # figures measured before the failure, such as the settled levels below one that never settled
        for line in getattr(exc, "lines", ()):
            print(line)
        print(f"error: {exc}")
        return 1
    except Exception as exc:
        # A fault in the measurement itself still ends in an error line, so a run never passes silently.
        traceback.print_exc()
        print(f"error: {type(exc).__name__}: {exc}")
        return 1
    for line in lines:
        print(line)
    return 0
