"""Tables in reStructuredText from the run logs of the breakdown and bypassvb sweeps."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(_bypass_um_(?P<width>[0-9.]+))?$")

CASES = {
    "whole": "nothing (0 dB setting as built)",
    "no_array": "off branch array",
    "no_gates": "gate resistors (all 27)",
    "no_feeds": "bias feeds",
    "no_return": "return capacitors",
    "no_board": "board parts",
    "no_junctions": "bypass junctions",
    "no_wires": "bypass wire loads",
    "bypass_only": "all of the above but the junctions",
    "channel_only": "all of the above",
}
LEVELS = ("vb750", "vb850", "vb950", "vb1050", "vb1150", "vb1250", "vb1350")
FRACTIONS = ("k25", "k30", "k35")


def read_runs(folder):
    """Figures of every run under a bench folder, keyed by (corner, width)."""
    runs = {}
    for log in sorted(Path(folder).glob("*/run.log")):
        match = RUN_FOLDER.match(log.parent.name)
        if not match:
            continue
        width = match.group("width")
        key = (match.group("corner"), int(float(width)) if width else None)
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE.match(line.strip())
            if found:
                try:
                    figures[found.group(1)] = float(found.group(2))
                except ValueError:
                    pass
        runs[key] = figures
    return runs


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def breakdown(folder, corners):
    runs = read_runs(folder)
    loss_rows, match_rows = [], []
    for case, words in CASES.items():
        loss_row, match_row = [words], [words]
        for corner in corners:
            figures = runs[(corner, None)]
            loss = figures[f"il_db_1g2_{case}"]
            share = figures["il_db_1g2_whole"] - loss
            loss_row += [f"{loss:.2f}", f"{figures[f'il_db_600m_{case}']:.2f}",
                         "" if case == "whole" else f"{share:+.2f}"]
            match_row += [f"{figures[f's11_db_1g2_{case}']:.1f}", f"{figures[f'mismatch_db_1g2_{case}']:.2f}",
                          f"{figures[f'cport_pf_{case}']:.2f}", f"{figures[f'gport_ms_{case}']:.1f}"]
        loss_rows.append(loss_row)
        match_rows.append(match_row)
    loss_header = ["Removed"] + [f"{corner} {what}" for corner in corners for what in ("1.2 GHz", "600 MHz", "share")]
    match_header = ["Removed"] + [f"{corner} {what}" for corner in corners for what in ("S11", "mism.", "C pF", "G mS")]
    return table(loss_header, loss_rows) + "\n\n" + table(match_header, match_rows)


def grid(folder, corner, figure, digits):
    runs = read_runs(folder)
    widths = sorted(width for (where, width) in runs if where == corner and width)
    rows = []
    for width in widths:
        figures = runs[(corner, width)]
        rows.append([f"{width} um"] + [f"{figures[f'{figure}_{label}']:.{digits}f}" for label in LEVELS])
    header = ["Width"] + [f"{int(label[2:]) / 1000:.2f} V" for label in LEVELS]
    return table(header, rows)


def worst_steps(figures, label):
    return max(figures[f"step_error_db_att{step}_{label}"] for step in (6, 12, 18, 24))


def fractions(folder, corners, widths=None):
    runs = read_runs(folder)
    chosen = sorted({width for (_, width) in runs if width and (not widths or width in widths)})
    rows = []
    for width in chosen:
        for label in FRACTIONS:
            row = [f"{width} um", f"0.{label[1:]}"]
            for corner in corners:
                figures = runs.get((corner, width))
                if figures is None:
                    row += ["", "", ""]
                    continue
                row += [f"{figures[f'il_db_att0_{label}']:.2f}", f"{figures[f's11_db_att0_{label}']:.2f}",
                        f"{worst_steps(figures, label):.2f}"]
            rows.append(row)
    header = ["Width", "k"] + [f"{corner} {what}" for corner in corners for what in ("IL", "S11", "step")]
    return table(header, rows)


def port_load(folder, label):
    runs = read_runs(folder)
    rows = []
    for (corner, width), figures in sorted(runs.items(), key=lambda item: (item[0][0], item[0][1] or 0)):
        rows.append([corner, f"{width} um", f"{figures[f'cport_pf_100m_{label}']:.2f}",
                     f"{figures[f'cport_pf_{label}']:.2f}", f"{figures[f'gport_ms_{label}']:.2f}"])
    return table(["Corner", "Width", "C 100 MHz pF", "C 1.2 GHz pF", "G 1.2 GHz mS"], rows)


def compression(folders, levels=(6.0, 16.0)):
    """Gain change of every setting at the given input levels, from the compress records."""
    from ruflex import wrdata
    from ruflex.common import paired_files, peak_to_dbm, read_cfg
    from ruflex.compress import KEYS, level_amplitude

    rows = []
    for folder in folders:
        for record_path, cfg_path in paired_files(folder, "compress"):
            cfg = read_cfg(cfg_path, KEYS)
            f0, rload = cfg.number("f0"), cfg.number("rload")
            step, start, settle = cfg.number("step"), cfg.number("start"), cfg.number("settle")
            steps = cfg.numbers("levels_dbm")
            record = wrdata.read_record(record_path)

            def gain(number):
                begin = start + number * step + settle
                amplitude = level_amplitude(record, f0, begin, begin - settle + step, f"level {number}")
                return peak_to_dbm(amplitude, rload) - steps[number]

            reference = gain(0)
            changes = [gain(steps.index(level)) - reference for level in levels]
            setting = int(cfg.name().rsplit("att", 1)[1])
            rows.append([Path(folder).name, setting, f"{setting} dB"] + [f"{change:+.3f}" for change in changes])
    rows = [row[:1] + row[2:] for row in sorted(rows, key=lambda row: (row[0], row[1]))]
    header = ["Run", "Setting"] + [f"{level:+g} dBm" for level in levels]
    return table(header, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruflex.sweeptable")
    parser.add_argument("kind", choices=["breakdown", "grid", "fractions", "port", "compression"])
    parser.add_argument("folder", nargs="+", help="the bench folder under spec/, one run folder a corner or width; "
                        "for compression, the run folders themselves")
    parser.add_argument("--corners", default="ss_hot,sf_cold,tt")
    parser.add_argument("--figure", default="il_db_att0")
    parser.add_argument("--digits", type=int, default=2)
    parser.add_argument("--widths", default="", help="widths in um, with commas, for fractions")
    parser.add_argument("--label", default="k30", help="VB point for port")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    if arguments.kind == "compression":
        print(compression(arguments.folder))
        return 0
    folder = arguments.folder[0]
    if arguments.kind == "breakdown":
        print(breakdown(folder, corners))
    elif arguments.kind == "grid":
        for corner in corners:
            print(f"{corner}\n")
            print(grid(folder, corner, arguments.figure, arguments.digits))
            print()
    elif arguments.kind == "port":
        print(port_load(folder, arguments.label))
    else:
        widths = {int(width) for width in arguments.widths.split(",") if width}
        print(fractions(folder, corners, widths))
    return 0


if __name__ == "__main__":
    sys.exit(main())
