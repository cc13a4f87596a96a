"""Specification table of the datasheet, from the rows of the configurations and one signoff run."""

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ruflex.common import MeasureError, csv_rows, parse_number, read_text, run

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Command benches print figures that no netlist of ours made
COMMAND_SOURCES = {
    "logic": "RTL in Icarus",
    "flow": "routed decoder, OpenROAD",
}

STATUS_WORDS = {"met": "met", "missed": "missed", "not measured": "not yet measured"}

# A row whose bench ran but printed no figure for it, such as a refused reading
NO_FIGURE = "no figure"


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    corners: list = None
    reason: str = ""
    samples: int = 0

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Configuration:
    path: Path
    corners: list
    rows: list
    drawn: list
    commands: set


def load_toml(path):
    try:
        return tomllib.loads(read_text(path, encoding="utf-8"))
    except tomllib.TOMLDecodeError as exc:
        raise MeasureError(f"{path}: not TOML ({exc})") from None


def load_configuration(path, root="."):
    """Rows, corners and drawn cells of a configuration and the files that it includes."""
    path = Path(path)
    own = load_toml(path)
    includes = own.get("include", [])
    documents = [load_toml(Path(root) / include) for include in ([includes] if isinstance(includes, str) else includes)]
    documents.append(own)

    corners, rows, drawn, commands = [], [], [], set()
    for document in documents:
        corners += [corner["name"] for corner in document.get("corner", [])]
        drawn += [cell["name"] for cell in document.get("cell", []) if "layout" in cell or "extracted" in cell]
        commands |= {bench["name"] for bench in document.get("bench", []) if "command" in bench}
        for spec in document.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise MeasureError(f"{path}: row {spec.get('name')} has neither min nor max")
            rows.append(Row(name=spec["name"], about=spec.get("about", spec["name"]), figure=spec["figure"],
                            unit=spec.get("unit", ""), low=spec.get("min"), high=spec.get("max"),
                            stretch=spec.get("stretch", False), corners=spec.get("corners"),
                            reason=spec.get("reason", ""), samples=spec.get("samples", 0)))
    if not corners:
        raise MeasureError(f"{path}: no [[corner]] in the configuration or its includes")

    # signoff draws mismatch samples at the typical corner alone
    for row in rows:
        if row.samples and row.corners is None:
            row.corners = corners[:1]
            row.reason = f"{row.samples} mismatch samples, drawn at the typical corner"
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a row name is given twice")
    return Configuration(path, corners, rows, drawn, commands)


def read_values(path):
    """Figures of a run's values.csv as {row: [(corner, where, value, netlist), ...]}."""
    values = {}
    for number, fields in csv_rows(path, VALUE_COLUMNS):
        row, where, value, _, netlist = fields
        if not where.split():
            raise MeasureError(f"{path} line {number}: no corner for row {row}")
        corner = where.split()[0]
        values.setdefault(row, []).append((corner, where, parse_number(value, f"{path} line {number}"), netlist))
    return values


def read_statuses(path):
    """signoff's status of each row in its table.md, by the row's about text."""
    lines = [line.strip() for line in read_text(path, encoding="utf-8").splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise MeasureError(f"{path}: the table has no Row and Status columns")

    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasureError(f"{path}: row '{line}' has {len(cells)} cells, the header {len(header)}")
        about, status = cells[header.index("Row")], cells[header.index("Status")]
        if about in statuses:
            raise MeasureError(f"{path}: row '{about}' is given twice")
        statuses[about] = status
    return statuses


def status_words(row, status, has_values, bench_ran, where):
    stretch = status.endswith("(stretch)")
    base = status.removesuffix("(stretch)").strip()
    for key, words in STATUS_WORDS.items():
        if base == key or base.startswith(key + " "):
            break
    else:
        raise MeasureError(f"{where}: row {row.name} has the unknown status '{status}'")
    if has_values == (words == "not yet measured"):
        raise MeasureError(f"{where}: row {row.name} is '{status}' but the run has "
                           f"{'figures' if has_values else 'no figure'} for it")
    if words == "not yet measured" and bench_ran:
        words = NO_FIGURE
    return words + (" (stretch)" if stretch or row.stretch else "")


def worst(row, values):
    """The value of least margin: the lowest for a min row, the highest for a max row."""
    if row.low is not None and row.high is not None:
        return min(values, key=lambda value: min(value - row.low, row.high - value))
    if row.low is not None:
        return min(values)
    return max(values)


def number_text(value, unit):
    if unit == "dBm":
        return f"{value:+.1f}"
    if unit in ("dB", "uA", "ns"):
        return f"{value:.2f}"
    if value == round(value):
        return f"{value:.0f}"
    return f"{value:.2f}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""

    def bound(value):
        return f"{value:+g}" if row.unit == "dBm" else f"{value:g}"

    if row.low is not None and row.high is not None:
        return f"{bound(row.low)} to {bound(row.high)}{unit}"
    if row.low is not None:
        return f"at least {bound(row.low)}{unit}"
    return f"at most {bound(row.high)}{unit}"


def source_text(row, configuration, netlists):
    # The model bench is a command that simulates the model and the transistors both
    if row.bench == "model":
        return "model against extracted array"
    if row.bench in configuration.commands:
        if row.bench not in COMMAND_SOURCES:
            raise MeasureError(f"{configuration.path}: no words for the netlist of command bench {row.bench}")
        return COMMAND_SOURCES[row.bench]
    if not netlists:
        return "not run"
    if len(netlists) > 1:
        raise MeasureError(f"row {row.name}: figures from more than one netlist ({', '.join(sorted(netlists))})")
    netlist = netlists.pop()
    if netlist == "layout":
        return "extracted array"
    if netlist == "schematic":
        return "extracted array, other blocks schematic" if configuration.drawn else "schematic"
    raise MeasureError(f"row {row.name}: unknown netlist '{netlist}'")


def table_rows(configuration, values, statuses, corners, where):
    netlists_of_bench = {}
    for row in configuration.rows:
        netlists_of_bench.setdefault(row.bench, set()).update(netlist for *_, netlist in values.get(row.name, []))

    lines = []
    for row in configuration.rows:
        if row.about not in statuses:
            raise MeasureError(f"{where}: signoff's table has no row '{row.about}' ({row.name})")
        figures = values.get(row.name, [])
        unknown = {corner for corner, *_ in figures} - set(corners)
        if unknown:
            raise MeasureError(f"{where}: row {row.name} has figures at unknown corners {', '.join(sorted(unknown))}")
        bench_ran = bool(netlists_of_bench[row.bench])

        cells = []
        for corner in corners:
            at_corner = [entry for entry in figures if entry[0] == corner]
            if not at_corner:
                if row.corners is not None and corner not in row.corners:
                    cells.append("n/a")
                else:
                    cells.append(NO_FIGURE if bench_ran else "not yet measured")
                continue
            text = number_text(worst(row, [value for _, _, value, _ in at_corner]), row.unit)
            samples = [entry for entry in at_corner if "sample" in entry[1]]
            if samples:
                text += f", worst of {len(samples)} samples"
            cells.append(text)

        netlists = {netlist for *_, netlist in figures} or set(netlists_of_bench[row.bench])
        lines.append([row.about, limit_text(row), *cells, f"``{row.bench}``, {source_text(row, configuration, netlists)}",
                      status_words(row, statuses[row.about], bool(figures), bench_ran, where)])
    return lines


def list_table(header, rows, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + rows:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def table(run_name, pairs, root="."):
    """RST of every row of the configurations, with the figures of the run folder given for each."""
    corners = None
    body = []
    one_corner = []
    for config_path, run_directory in pairs:
        configuration = load_configuration(config_path, root)
        if corners is None:
            corners = configuration.corners
        elif configuration.corners != corners:
            raise MeasureError(f"{config_path}: corners {configuration.corners} differ from {corners}")
        spec = Path(run_directory) / "spec"
        values = read_values(spec / "values.csv")
        statuses = read_statuses(spec / "table.md")
        known = {row.name for row in configuration.rows}
        stray = sorted(set(values) - known)
        if stray:
            raise MeasureError(f"{spec / 'values.csv'}: rows {', '.join(stray)} are not in {config_path}")
        body += table_rows(configuration, values, statuses, corners, spec)
        one_corner += [row for row in configuration.rows if row.corners is not None]

    header = ["Row", "Limit", *corners, "Bench, netlist", "Status"]
    lines = [
        ".. Generated by `make datasheet-table` (ruflex/sheet.py). Edit the generator, not this file.",
        "",
        f"Generated by ``make datasheet-table`` (``ruflex/sheet.py``) from {run_name}. Each corner's cell "
        "holds the worst figure there, and the status is signoff's own verdict on the row.",
        "",
    ]
    lines += list_table(header, body, [30, 12] + [8] * len(corners) + [18, 12])
    if one_corner:
        lines += ["", "Rows with n/a run at fewer corners, for these reasons:", ""]
        lines += [f"- {row.about}: {row.reason}." for row in one_corner]
    return "\n".join(lines) + "\n"


def measure(argv):
    usage = "usage: python3 -m ruflex.sheet --run 'NAME OF THE RUN' --out FILE CONFIG=RUN_DIR [CONFIG=RUN_DIR ...]"
    if len(argv) < 5 or argv[0] != "--run" or argv[2] != "--out" or not argv[1].strip():
        raise MeasureError(usage)
    pairs = []
    for argument in argv[4:]:
        config, separator, directory = argument.partition("=")
        if not separator or not config or not directory:
            raise MeasureError(usage)
        pairs.append((config, directory))

    # The file is written only once every row has been read
    text = table(argv[1], pairs)
    try:
        Path(argv[3]).write_text(text, encoding="utf-8")
    except OSError as exc:
        raise MeasureError(f"cannot write {argv[3]} ({exc})") from None
    return [f"wrote {argv[3]}, {text.count(chr(10) + '   * - ') - 1} rows"]


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
