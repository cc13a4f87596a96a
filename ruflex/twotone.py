"""IIP3 from a coherent FFT of the two-tone records, bounded for a fifth-order share.

The window holds whole periods of f1, f2 and their spacing, so every product near the tones falls on
a bin a multiple of window * (f2 - f1) away from f1, and the bins in between hold only the floor.
A fifth-order term puts five times its IM5 amplitude at the IM3 frequency, with either sign, so we
read IIP3 from |IM3| + 5 |IM5|. A seventh-order term can null IM5, so where IM5 is less than 40 dB
under IM3 the setting must also have a record 6 dB lower with a third-order IM3 slope.
"""

import math
import sys
from dataclasses import dataclass

import numpy as np

from ruflex import wrdata
from ruflex.common import MeasureError, figure, paired_files, peak_to_dbm, read_cfg, run, unique_names

KEYS = ("pin_dbm", "f1", "f2", "rload", "window", "name")
COHERENCE_TOLERANCE = 1e-6
FIFTH_ORDER_SHARE = 5.0
IM5_MARGIN_DB = 26.0
SECOND_LEVEL_MARGIN_DB = 40.0
FLOOR_MARGIN_DB = 10.0
FLOOR_SPAN = 5
SLOPE_STEP_DB = 6.0
SLOPE_STEP_TOLERANCE_DB = 0.01
IM3_SLOPE = 3.0
IM3_SLOPE_TOLERANCE = 0.3


def amplitude_of(dbm):
    """Amplitude on the common dBm scale, so that products of one record add as amplitudes."""
    return 10.0 ** (dbm / 20.0)


def dbm_of(amplitude):
    return 20.0 * math.log10(amplitude)


@dataclass
class Spectrum:
    name: str
    pin_dbm: float
    f1: float
    f2: float
    fundamentals: tuple
    im3: tuple
    im5: tuple
    floor: float

    @property
    def weaker_fundamental(self):
        return min(self.fundamentals)

    @property
    def im5_level(self):
        """The larger IM5 product, or the floor where both lie under it."""
        return max(max(self.im5), self.floor)

    @property
    def bounded_im3(self):
        return dbm_of(amplitude_of(max(self.im3)) + FIFTH_ORDER_SHARE * amplitude_of(self.im5_level))

    @property
    def iip3(self):
        return self.pin_dbm + (self.weaker_fundamental - self.bounded_im3) / 2.0

    @property
    def im5_margin(self):
        return min(self.im3) - self.im5_level

    @property
    def floor_margin(self):
        return min(self.im3) - self.floor

    def faults(self):
        """Reasons why this record cannot carry a figure, if any."""
        at = f" at {self.pin_dbm:.1f} dBm"
        reasons = []
        if self.im5_margin < IM5_MARGIN_DB:
            reasons.append(f"IM5 margin {self.im5_margin:.1f} dB under the lower IM3 product{at} "
                           f"({IM5_MARGIN_DB:g} dB needed)")
        for label, level in zip(("low", "high"), self.im3):
            if level - self.floor < FLOOR_MARGIN_DB:
                reasons.append(f"IM3 {label} margin {level - self.floor:.1f} dB over the floor{at} "
                               f"({FLOOR_MARGIN_DB:g} dB needed)")
        return reasons


def whole_count(value, what, path, tolerance):
    count = round(value)
    if abs(value - count) > tolerance:
        raise MeasureError(f"{path}: window holds {value:.7f} {what}, not a whole number")
    return int(count)


def without_drift(values, tone, spacing):
    """The record less a quadratic drift fitted to its off-product bins alone."""
    count = len(values)
    position = np.linspace(-1.0, 1.0, count)
    basis = np.vstack([np.ones(count), position, position**2])
    bins = np.arange(count // 2 + 1)
    empty = (bins - tone) % spacing != 0

    def off_grid(signal):
        spectrum = np.fft.rfft(signal)[empty]
        return np.concatenate([spectrum.real, spectrum.imag])

    design = np.stack([off_grid(column) for column in basis], axis=1)
    weights, *_ = np.linalg.lstsq(design, off_grid(values), rcond=None)
    return values - weights @ basis


def analyse(record_path, cfg_path):
    cfg = read_cfg(cfg_path, KEYS)
    name = cfg.name()
    pin_dbm = cfg.number("pin_dbm")
    f1 = cfg.number("f1", positive=True)
    f2 = cfg.number("f2", positive=True)
    rload = cfg.number("rload", positive=True)
    window = cfg.number("window", positive=True)
    if f2 <= f1:
        raise MeasureError(f"{cfg_path}: f2 ({f2:g} Hz) must lie above f1 ({f1:g} Hz)")

    record = wrdata.read_record(record_path)
    # The sample count only has to match to print precision. Periods must match to 1e-6 of a
    # period, because a fractional period leaks into the empty bins next to the tones.
    in_samples = window / record.step
    samples = whole_count(in_samples, "samples", record_path, COHERENCE_TOLERANCE * in_samples)
    # The window ends at `stop` when the sidecar gives it, short of the run's last step, which
    # ngspice cuts to land on the stop time and so carries a different truncation error.
    end = len(record.values)
    if "stop" in cfg.entries:
        stop = cfg.number("stop", positive=True)
        end = whole_count((stop - record.start) / record.step, "samples to the stop time", record_path,
                          COHERENCE_TOLERANCE * stop / record.step)
        if not samples <= end <= len(record.values):
            raise MeasureError(f"{record_path}: a window of {window:g} s up to {stop:g} s "
                               f"does not lie inside the record")
    if samples > end:
        raise MeasureError(f"{record_path}: record holds {end} samples, "
                           f"the {window:g} s window needs {samples}")

    # Bins of the tones and their spacing
    tone = whole_count(window * f1, "periods of f1", record_path, COHERENCE_TOLERANCE)
    whole_count(window * f2, "periods of f2", record_path, COHERENCE_TOLERANCE)
    spacing = whole_count(window * (f2 - f1), "periods of f2 - f1", record_path, COHERENCE_TOLERANCE)
    if spacing < 2:
        raise MeasureError(f"{record_path}: window holds {spacing} period of f2 - f1, at least 2 needed")
    lowest = tone - (1 + FLOOR_SPAN) * spacing
    highest = tone + (2 + FLOOR_SPAN) * spacing
    if lowest < 1:
        raise MeasureError(f"{record_path}: the floor search reaches below DC, the tone spacing is too wide")
    if highest >= samples // 2:
        raise MeasureError(f"{record_path}: a {record.step:g} s step puts Nyquist below "
                           f"{highest / window / 1e9:.3f} GHz, where the floor search ends")

    # The bias feeds settle over microseconds, so the record drifts. Its leakage would fill the empty
    # bins, so we remove a quadratic drift that is fitted away from the product grid.
    steady = without_drift(np.asarray(record.values[end - samples:end], dtype=float), tone, spacing)
    amplitude = 2.0 * np.abs(np.fft.rfft(steady)) / samples

    def power(order):
        return peak_to_dbm(amplitude[tone + order * spacing], rload)

    # Products sit at tone + n * spacing. Take the floor from every other bin in the span.
    span = np.arange(lowest, highest + 1)
    empty = span[(span - tone) % spacing != 0]
    floor = max(peak_to_dbm(amplitude[index], rload) for index in empty)

    return Spectrum(name=name, pin_dbm=pin_dbm, f1=f1, f2=f2,
                    fundamentals=(power(0), power(1)),
                    im3=(power(-1), power(2)),
                    im5=(power(-2), power(3)),
                    floor=floor)


def analyse_directory(directory):
    return [analyse(record, sidecar) for record, sidecar in paired_files(directory, "twotone")]


@dataclass
class Setting:
    """One setting's records under one figure name: its level, and optionally 6 dB lower."""
    main: Spectrum
    lower: Spectrum = None

    @property
    def name(self):
        return self.main.name


def settings_of(spectra):
    """Pair the records that share a figure name, the louder one first."""
    by_name = {}
    for spectrum in spectra:
        by_name.setdefault(spectrum.name, []).append(spectrum)

    settings = []
    for name, records in by_name.items():
        if len(records) > 2:
            raise MeasureError(f"figure name {name} is used by more than two twotone records")
        records.sort(key=lambda spectrum: spectrum.pin_dbm, reverse=True)
        if len(records) == 2:
            loud, quiet = records
            if (loud.f1, loud.f2) != (quiet.f1, quiet.f2):
                raise MeasureError(f"{name}: tones differ between its two records")
            if abs(loud.pin_dbm - quiet.pin_dbm - SLOPE_STEP_DB) > SLOPE_STEP_TOLERANCE_DB:
                raise MeasureError(f"{name}: records at {loud.pin_dbm:g} and {quiet.pin_dbm:g} dBm "
                                   f"are not {SLOPE_STEP_DB:g} dB apart")
        settings.append(Setting(*records))
    return settings


def im3_slopes(quiet, loud):
    step = loud.pin_dbm - quiet.pin_dbm
    return [(high - low) / step for low, high in zip(quiet.im3, loud.im3)]


def reading(setting):
    """The setting's IIP3, the reasons it is refused, and the figures of its lower level if used."""
    main, lower = setting.main, setting.lower
    reasons = main.faults()
    if reasons or main.im5_margin >= SECOND_LEVEL_MARGIN_DB:
        return main.iip3, reasons, []
    if lower is None:
        return None, [f"IM5 margin {main.im5_margin:.1f} dB is under {SECOND_LEVEL_MARGIN_DB:g} dB "
                      f"and there is no reading {SLOPE_STEP_DB:g} dB lower"], []

    lines = [figure(f"{setting.name}_lower_im5_margin_db", lower.im5_margin)]
    reasons = lower.faults()
    if reasons:
        return None, reasons, lines

    slope = max(im3_slopes(lower, main), key=lambda value: abs(value - IM3_SLOPE))
    lines += [figure(f"{setting.name}_im3_slope", slope), figure(f"{setting.name}_lower_dbm", lower.iip3)]
    if abs(slope - IM3_SLOPE) > IM3_SLOPE_TOLERANCE:
        reasons.append(f"IM3 slope {slope:.2f} dB/dB between {lower.pin_dbm:.1f} and {main.pin_dbm:.1f} dBm "
                       f"({IM3_SLOPE:g} +- {IM3_SLOPE_TOLERANCE:g} needed)")
    return min(main.iip3, lower.iip3), reasons, lines


def judge(setting):
    """Figure lines of one setting, ending in its IIP3 or in the reason it is refused."""
    main = setting.main
    name = setting.name
    value, reasons, extra = reading(setting)
    lines = [
        figure(f"{name}_im3_dbc", max(main.im3) - main.weaker_fundamental),
        figure(f"{name}_floor_dbc", main.floor - main.weaker_fundamental),
        figure(f"{name}_im5_margin_db", main.im5_margin),
    ] + extra
    if reasons:
        lines.append(f"refused: {name} " + ", ".join(reasons))
    else:
        lines.append(figure(name, value))
    return lines


def slopes(low_directory, high_directory):
    low_spectra = analyse_directory(low_directory)
    high_spectra = analyse_directory(high_directory)
    for spectra in (low_spectra, high_spectra):
        unique_names([spectrum.name for spectrum in spectra], "twotone record")
    low = {spectrum.name: spectrum for spectrum in low_spectra}
    high = {spectrum.name: spectrum for spectrum in high_spectra}
    if set(low) != set(high):
        raise MeasureError(f"{low_directory} and {high_directory} hold different settings: "
                           f"{', '.join(sorted(set(low) ^ set(high)))}")

    lines = []
    for name in sorted(low):
        quiet, loud = low[name], high[name]
        if (quiet.f1, quiet.f2) != (loud.f1, loud.f2):
            raise MeasureError(f"{name}: tones differ between the two runs")
        step = loud.pin_dbm - quiet.pin_dbm
        if abs(step - SLOPE_STEP_DB) > SLOPE_STEP_TOLERANCE_DB:
            raise MeasureError(f"{name}: input levels {quiet.pin_dbm:g} and {loud.pin_dbm:g} dBm "
                               f"are not {SLOPE_STEP_DB:g} dB apart with the lower one first")

        fundamental_change = np.mean(np.subtract(loud.fundamentals, quiet.fundamentals))
        lines.append(figure(f"{name}_fund_slope", float(fundamental_change / step)))

        buried = [spectrum for spectrum in (quiet, loud) if spectrum.floor_margin < FLOOR_MARGIN_DB]
        if buried:
            lines.append(f"refused: {name}_im3_slope IM3 margin {buried[0].floor_margin:.1f} dB "
                         f"over the floor at {buried[0].pin_dbm:g} dBm ({FLOOR_MARGIN_DB:g} dB needed)")
        else:
            lines.append(figure(f"{name}_im3_slope", float(np.mean(im3_slopes(quiet, loud)))))
    return lines


def worst(settings, request):
    """NAME=PREFIX: the lowest IIP3 of the settings whose names start with PREFIX, if none was refused."""
    name, _, prefix = request.partition("=")
    if not name or not prefix:
        raise MeasureError(f"--worst takes NAME=PREFIX, not {request!r}")
    chosen = [setting for setting in settings if setting.name.startswith(prefix)]
    if not chosen:
        raise MeasureError(f"--worst {request}: no record is named {prefix}...")
    readings = {setting.name: reading(setting) for setting in chosen}
    rejected = [setting_name for setting_name, (_, reasons, _) in readings.items() if reasons]
    if rejected:
        return [f"refused: {name} rests on refused records {', '.join(rejected)}"]
    return [figure(name, min(value for value, _, _ in readings.values()))]


def measure(argv):
    if len(argv) == 3 and argv[0] == "--slope":
        return slopes(argv[1], argv[2])
    usage = "usage: python3 -m ruflex.twotone DIR [--worst NAME=PREFIX ...], or --slope DIR_LOW DIR_HIGH"
    if not argv or argv[0].startswith("-") or len(argv) % 2 == 0 or any(flag != "--worst" for flag in argv[1::2]):
        raise MeasureError(usage)

    settings = settings_of(analyse_directory(argv[0]))
    lines = []
    for setting in settings:
        lines += judge(setting)
    for request in argv[2::2]:
        lines += worst(settings, request)
    return lines


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
