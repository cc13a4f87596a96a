"""Worst slack over the corners and the routing violations of the decoder's flow run."""

import json
import re
import sys

from ruflex.common import MeasureError, figure, parse_number, run
from ruflex.common import read_text as read_any_text

USAGE = "usage: python3 -m ruflex.flowreport --timing LOG [--timing LOG ...] --drc REPORT --metrics JSON"
CHECKS = {"max": "setup", "min": "hold"}
DRC_METRIC = "detailedroute__route__drc_errors"
BBOX = re.compile(r"bbox = \(([^,]*), ([^)]*)\) - \(([^,]*), ([^)]*)\) on Layer \S+")


def read_text(path):
    return read_any_text(path, "utf-8")


def worst_slacks(path):
    """Setup and hold slack in ns from the `worst slack max|min VALUE` lines of one corner."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.startswith("worst slack "):
            continue
        where = f"{path} line {number}"
        fields = line.split()
        if len(fields) != 4 or fields[2] not in CHECKS:
            raise MeasureError(f"{where}: cannot read '{line.strip()}'")
        kind, text = fields[2], fields[3]
        if kind in found:
            raise MeasureError(f"{where}: a second worst {CHECKS[kind]} slack")
        # OpenSTA prints INF when no path is constrained, for example when the SDC was not read.
        if text.upper() == "INF":
            raise MeasureError(f"{where}: no constrained {CHECKS[kind]} path")
        found[kind] = parse_number(text, where)

    missing = [CHECKS[kind] for kind in CHECKS if kind not in found]
    if missing:
        raise MeasureError(f"{path}: no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


def read_violation(lines, start, path):
    """Check one entry of the DRC report and return the line after it."""
    number = start + 1
    body = []
    while number < len(lines) and lines[number].startswith("\t"):
        body.append((number, lines[number].strip()))
        number += 1

    boxes = [(index, text) for index, text in body if text.startswith("bbox = ")]
    if len(boxes) != 1:
        raise MeasureError(f"{path} line {start + 1}: violation without exactly one bbox")
    index, text = boxes[0]
    match = BBOX.fullmatch(text)
    if not match:
        raise MeasureError(f"{path} line {index + 1}: cannot read '{text}'")
    for value in match.groups():
        parse_number(value, f"{path} line {index + 1}")
    return number


def drc_entries(path):
    """Count the violations that detailed_route wrote with -output_drc."""
    lines = read_text(path).splitlines()
    count = 0
    number = 0
    while number < len(lines):
        line = lines[number]
        if not line.strip():
            number += 1
        elif line.startswith("violation type: "):
            number = read_violation(lines, number, path)
            count += 1
        else:
            raise MeasureError(f"{path} line {number + 1}: not part of a violation: '{line.strip()}'")
    return count


def drc_metric(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as exc:
        raise MeasureError(f"{path}: not JSON ({exc})") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise MeasureError(f"{path}: no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"{path}: {DRC_METRIC} is {value!r}, not a count")
    return value


def parse_arguments(argv):
    options = {"--timing": [], "--drc": [], "--metrics": []}
    if len(argv) % 2:
        raise MeasureError(USAGE)
    for flag, value in zip(argv[::2], argv[1::2]):
        if flag not in options:
            raise MeasureError(USAGE)
        options[flag].append(value)
    if not options["--timing"] or len(options["--drc"]) != 1 or len(options["--metrics"]) != 1:
        raise MeasureError(USAGE)
    return options["--timing"], options["--drc"][0], options["--metrics"][0]


def measure(argv):
    timing_paths, drc_path, metrics_path = parse_arguments(argv)

    slacks = [worst_slacks(path) for path in timing_paths]

    # A clean route leaves an empty DRC report, which cannot be told from one that was never
    # filled in, so the count must agree with the one in the flow's route metrics.
    listed = drc_entries(drc_path)
    counted = drc_metric(metrics_path)
    if listed != counted:
        raise MeasureError(f"{drc_path} lists {listed} violations, {metrics_path} counts {counted}")

    return [
        figure("setup_slack_ns", min(setup for setup, _ in slacks)),
        figure("hold_slack_ns", min(hold for _, hold in slacks)),
        figure("drc_violations", listed),
    ]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
