"""Plots of the datasheet, each drawn from the output folder of one run."""

import re
import sys
from pathlib import Path

import numpy as np

from ruflex import sheet, twotone
from ruflex.common import MeasureError, csv_rows, parse_number, read_text, run

SETTINGS = (0, 6, 12, 18, 24)
CODES = range(8)
IIP3_LIMIT_DBM = 20.0
S11_LIMIT_DB = -12.0
MODEL_COLUMNS = ["code", "model_iip3_dbm", "transistor_iip3_dbm"]

# 700 x 450 pixels
SIZE_INCHES = (7.0, 4.5)
DPI = 100

BAND_NAME = re.compile(r"iip3_dbm_att(\d+)_f(\d+)")
LEVEL_NAME = re.compile(r"iip3_dbm_att(\d+)_[mp]\d+")
TRIM_NAME = re.compile(r"iip3_dbm_code(\d)_s20mhz")


# Readers

def read_networks(directory):
    """The Touchstone files that ruflex.sparam writes, by setting."""
    import skrf

    networks = {}
    for setting in SETTINGS:
        path = Path(directory) / f"ruflex_att{setting}.s2p"
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
        try:
            networks[setting] = skrf.Network(str(path))
        except Exception as exc:
            raise MeasureError(f"{path}: not a Touchstone file ({exc})") from None
        if networks[setting].nports != 2:
            raise MeasureError(f"{path}: {networks[setting].nports} ports, expected 2")
    return networks


def iip3_by_corner(values_path):
    """IIP3 at 1 GHz of every setting, by corner, from a run's values.csv."""
    values = sheet.read_values(values_path)
    corners = {}
    for setting in SETTINGS:
        row = f"iip3_att{setting}"
        if row not in values:
            raise MeasureError(f"{values_path}: no figure of row {row}")
        for corner, where, value, _ in values[row]:
            readings = corners.setdefault(corner, {})
            if setting in readings:
                raise MeasureError(f"{values_path}: row {row} has two figures at {where}")
            readings[setting] = value
    for corner, readings in corners.items():
        missing = [setting for setting in SETTINGS if setting not in readings]
        if missing:
            raise MeasureError(f"{values_path}: no IIP3 of {', '.join(map(str, missing))} dB at {corner}")
    return corners


def readings_by_name(directory, pattern):
    """(match, IIP3 or None, reasons) of every two-tone setting in directory whose name fits pattern."""
    found = []
    for setting in twotone.settings_of(twotone.analyse_directory(directory)):
        match = pattern.fullmatch(setting.name)
        if not match:
            raise MeasureError(f"{directory}: record name {setting.name} does not fit {pattern.pattern}")
        value, reasons, _ = twotone.reading(setting)
        found.append((match, None if reasons else value, reasons))
    return found


def band_readings(directory):
    """{setting: [(lower tone in Hz, IIP3 or None), ...]} of the band sweep, by frequency."""
    spectra = {spectrum.name: spectrum for spectrum in twotone.analyse_directory(directory)}
    readings = {}
    for match, value, _ in readings_by_name(directory, BAND_NAME):
        setting = int(match.group(1))
        frequency = spectra[match.group(0)].f1
        if abs(frequency / 1e6 - int(match.group(2))) > 1e-6 * frequency / 1e6:
            raise MeasureError(f"{directory}: {match.group(0)} has its lower tone at {frequency:g} Hz")
        readings.setdefault(setting, []).append((frequency, value))
    return {setting: sorted(points) for setting, points in sorted(readings.items())}


def level_readings(directory):
    """{setting: [(input dBm per tone, weaker fundamental, larger IM3, floor), ...]} at the load, by level."""
    readings = {}
    for spectrum in twotone.analyse_directory(directory):
        match = LEVEL_NAME.fullmatch(spectrum.name)
        if not match:
            raise MeasureError(f"{directory}: record name {spectrum.name} does not fit {LEVEL_NAME.pattern}")
        readings.setdefault(int(match.group(1)), []).append(
            (spectrum.pin_dbm, spectrum.weaker_fundamental, max(spectrum.im3), spectrum.floor))
    for setting, points in readings.items():
        levels = [point[0] for point in points]
        if len(set(levels)) != len(levels):
            raise MeasureError(f"{directory}: two records of {setting} dB at one level")
        if len(points) < 2:
            raise MeasureError(f"{directory}: {setting} dB has one level, a sweep needs two")
    return {setting: sorted(points) for setting, points in sorted(readings.items())}


def model_codes(path):
    """{code: (model IIP3, transistor IIP3 or None)} of the model bench's model_codes.csv."""
    codes = {}
    for number, fields in csv_rows(path, MODEL_COLUMNS):
        where = f"{path} line {number}"
        code_text, model_text, transistor_text = (field.strip() for field in fields)
        if code_text not in [str(code) for code in CODES]:
            raise MeasureError(f"{where}: code '{code_text}' is not 0 to 7")
        code = int(code_text)
        if code in codes:
            raise MeasureError(f"{where}: code {code} is given twice")
        transistor = parse_number(transistor_text, where) if transistor_text else None
        codes[code] = (parse_number(model_text, where), transistor)

    missing = [str(code) for code in CODES if code not in codes]
    if missing:
        raise MeasureError(f"{path}: no row for code {', '.join(missing)}")
    return codes


def trim_readings(directory):
    """{code: IIP3 or None} at 20 MHz spacing from a trim-iip3 run, one folder per code or all in one."""
    directory = Path(directory)
    if not directory.is_dir():
        raise MeasureError(f"{directory}: no such directory")
    folders = sorted({path.parent for path in directory.rglob("twotone_*.cfg")})
    if not folders:
        raise MeasureError(f"{directory}: no twotone records")

    readings = {}
    for folder in folders:
        for setting in twotone.settings_of(twotone.analyse_directory(folder)):
            match = TRIM_NAME.fullmatch(setting.name)
            if not match:
                continue
            code = int(match.group(1))
            if code in readings:
                raise MeasureError(f"{directory}: code {code} is read twice")
            value, reasons, _ = twotone.reading(setting)
            readings[code] = None if reasons else value
    if not readings:
        raise MeasureError(f"{directory}: no record named iip3_dbm_codeN_s20mhz")
    return dict(sorted(readings.items()))


# Figures

def new_figure(columns=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, columns, figsize=SIZE_INCHES, dpi=DPI)
    return figure, axes


def label(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=10)


def save(figure, out):
    """Write the figure to out and close it; with out None, only close it."""
    from matplotlib import pyplot

    if out is None:
        pyplot.close(figure)
        return []
    figure.tight_layout()
    try:
        figure.savefig(out, dpi=DPI)
    except OSError as exc:
        raise MeasureError(f"cannot write {out} ({exc})") from None
    finally:
        pyplot.close(figure)
    return [f"wrote {out}"]


def sparam_plot(directory, out, title):
    networks = read_networks(directory)
    figure, (transmission, reflection) = new_figure(2)
    for setting, network in networks.items():
        frequency = network.f / 1e6
        transmission.plot(frequency, network.s_db[:, 1, 0], label=f"{setting} dB")
        reflection.plot(frequency, network.s_db[:, 0, 0], label=f"{setting} dB")
    reflection.axhline(S11_LIMIT_DB, color="black", linestyle="--", linewidth=1, label="limit")
    transmission.set_ylabel("S21 (dB)")
    reflection.set_ylabel("S11 (dB)")
    for axes in (transmission, reflection):
        axes.set_xlabel("Frequency (MHz)")
        axes.grid(True, alpha=0.3)
    reflection.legend(fontsize=8, loc="lower right")
    figure.suptitle(title, fontsize=10)
    return save(figure, out)


def iip3_plot(values_path, out, title):
    corners = iip3_by_corner(values_path)
    figure, axes = new_figure()
    for corner, readings in corners.items():
        axes.plot(list(readings), list(readings.values()), marker="o", label=corner)
    axes.axhline(IIP3_LIMIT_DBM, color="black", linestyle="--", linewidth=1, label="limit")
    axes.set_xticks(SETTINGS)
    label(axes, "Setting (dB)", "IIP3 at 1 GHz (dBm)", title)
    return save(figure, out)


def band_plot(runs, out, title):
    figure, axes = new_figure()
    refused = []
    frequencies = set()
    for style, (corner, directory) in zip(("-", "--", ":", "-."), runs):
        for setting, points in band_readings(directory).items():
            frequency = np.array([point[0] for point in points]) / 1e6
            value = np.array([np.nan if point[1] is None else point[1] for point in points])
            axes.plot(frequency, value, linestyle=style, marker="o", color=f"C{SETTINGS.index(setting)}",
                      label=f"{setting} dB, {corner}")
            frequencies.update(frequency[np.isfinite(value)])
            refused += [f"{setting} dB at {point[0] / 1e6:g} MHz, {corner}" for point in points if point[1] is None]
    if not frequencies:
        save(figure, None)
        raise MeasureError("every band reading was refused, so there is nothing to plot")
    axes.axhline(IIP3_LIMIT_DBM, color="black", linestyle="--", linewidth=1, label="limit")
    axes.set_xscale("log")
    axes.set_xticks(sorted(frequencies), [f"{x:g}" for x in sorted(frequencies)])
    axes.minorticks_off()
    axes.set_ylim(IIP3_LIMIT_DBM - 10, None)
    axes.set_xlabel("Lower tone (MHz)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=3, loc="lower right")
    axes.set_title(title, fontsize=10)
    return save(figure, out) + [f"refused, left out: {text}" for text in refused]


def intercept(points):
    """IIP3 extrapolated with slopes 1 and 3 from the lowest level whose IM3 clears the floor by 10 dB."""
    for pin, fundamental, im3, floor in points:
        if im3 - floor >= twotone.FLOOR_MARGIN_DB:
            return pin, fundamental, im3, pin + (fundamental - im3) / 2
    raise MeasureError("no level of the sweep has IM3 10 dB over the floor")


def levels_plot(directory, out, title):
    figure, axes = new_figure()
    lines = []
    offsets = iter([(-100, 4), (-40, -18), (-100, -30), (-40, 8), (-100, 16)])
    for setting, points in level_readings(directory).items():
        color = f"C{SETTINGS.index(setting)}"
        pin, fundamental, im3, floor = (np.array(column) for column in zip(*points))
        axes.plot(pin, fundamental, marker="o", color=color, label=f"{setting} dB, fundamental")
        axes.plot(pin, im3, marker="s", color=color, linestyle="none", label=f"{setting} dB, IM3")
        axes.plot(pin, floor, color=color, linestyle=":", linewidth=1, label=f"{setting} dB, floor")

        # Extrapolation to the intercept
        start, start_fundamental, start_im3, iip3 = intercept(points)
        reach = np.array([start, iip3])
        axes.plot(reach, start_fundamental + (reach - start), color=color, linestyle="--", linewidth=0.8)
        axes.plot(reach, start_im3 + 3 * (reach - start), color=color, linestyle="--", linewidth=0.8)
        axes.annotate(f"IIP3 {iip3:+.1f} dBm", (iip3, start_fundamental + iip3 - start), fontsize=8,
                      xytext=next(offsets), textcoords="offset points", color=color)
        lines.append(f"{setting} dB: IIP3 {iip3:+.2f} dBm extrapolated from {start:+.1f} dBm")
    top = max(line.get_ydata().max() for line in axes.lines)
    axes.set_ylim(None, top + 15)
    axes.set_xlabel("Input power per tone (dBm)")
    axes.set_ylabel("Output power per tone (dBm)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    axes.set_title(title, fontsize=10)
    return save(figure, out) + lines


def trim_plot(codes_path, out, title, sweep_directory=None):
    codes = model_codes(codes_path)
    figure, axes = new_figure()
    axes.plot(list(codes), [model for model, _ in codes.values()], marker="o", label="model")
    measured = [(code, transistor) for code, (_, transistor) in codes.items() if transistor is not None]
    if measured:
        axes.plot(*zip(*measured), linestyle="none", marker="s", markersize=8, label="transistors, model bench")
    if sweep_directory is not None:
        sweep = [(code, value) for code, value in trim_readings(sweep_directory).items() if value is not None]
        if sweep:
            axes.plot(*zip(*sweep), linestyle="none", marker="^", fillstyle="none", markersize=8,
                      label="transistors, make trim-iip3")
    axes.set_xticks(list(CODES))
    label(axes, "Trim code of the 12 dB branch", "IIP3 at 1 GHz (dBm)", title)
    return save(figure, out)


USAGE = """usage: python3 -m ruflex.plots KIND OUT.png 'TITLE' INPUT...
  sparam OUT TITLE DIR                 ruflex_attN.s2p of one corner
  iip3 OUT TITLE VALUES.csv            a signoff run's spec/values.csv
  band OUT TITLE CORNER=DIR ...        iip3band run folders
  levels OUT TITLE DIR                 levels run folder
  trim OUT TITLE MODEL_CODES.csv [DIR] model bench codes, and optionally a trim-iip3 run"""


def measure(argv):
    if len(argv) < 4:
        raise MeasureError(USAGE)
    kind, out, title, inputs = argv[0], argv[1], argv[2], argv[3:]
    if kind == "sparam" and len(inputs) == 1:
        return sparam_plot(inputs[0], out, title)
    if kind == "iip3" and len(inputs) == 1:
        return iip3_plot(inputs[0], out, title)
    if kind == "band":
        runs = [argument.partition("=")[::2] for argument in inputs]
        if any(not corner or not directory for corner, directory in runs):
            raise MeasureError(USAGE)
        return band_plot(runs, out, title)
    if kind == "levels" and len(inputs) == 1:
        return levels_plot(inputs[0], out, title)
    if kind == "trim" and len(inputs) in (1, 2):
        return trim_plot(inputs[0], out, title, inputs[1] if len(inputs) == 2 else None)
    raise MeasureError(USAGE)


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
