"""IIP3 from a coherent FFT of the twotone bench's output record.

We transform `window` seconds of each record, ending at `stop` or else at the record's end, with a
rectangular window after removing a slow drift. The window holds
whole periods of f1, f2 and their spacing, so every product near the tones falls on a bin a multiple
of M = window * (f2 - f1) away from f1, and the bins in between hold only the run's floor. A figure is
printed only when both IM5 products sit 40 dB under the lower IM3 product and both IM3 products stand
10 dB over the floor.
"""

import sys
from dataclasses import dataclass

import numpy as np

from ruflex import wrdata
from ruflex.common import MeasureError, figure, paired_files, peak_to_dbm, read_cfg, run, unique_names

KEYS = ("pin_dbm", "f1", "f2", "rload", "window", "name")
COHERENCE_TOLERANCE = 1e-6
IM5_MARGIN_DB = 40.0
FLOOR_MARGIN_DB = 10.0
FLOOR_SPAN = 5
SLOPE_STEP_DB = 6.0
SLOPE_STEP_TOLERANCE_DB = 0.01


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
    def iip3(self):
        return self.pin_dbm + (min(self.fundamentals) - max(self.im3)) / 2.0

    @property
    def im5_margin(self):
        return min(self.im3) - max(self.im5)

    @property
    def floor_margin(self):
        return min(self.im3) - self.floor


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
    spectra = [analyse(record, sidecar) for record, sidecar in paired_files(directory, "twotone")]
    unique_names([spectrum.name for spectrum in spectra], "twotone record")
    return spectra


def report(spectrum):
    name = spectrum.name
    lines = [
        figure(f"{name}_im3_dbc", max(spectrum.im3) - spectrum.weaker_fundamental),
        figure(f"{name}_floor_dbc", spectrum.floor - spectrum.weaker_fundamental),
        figure(f"{name}_im5_margin_db", spectrum.im5_margin),
    ]

    reasons = []
    if spectrum.im5_margin < IM5_MARGIN_DB:
        reasons.append(f"IM5 margin {spectrum.im5_margin:.1f} dB under the lower IM3 product "
                       f"({IM5_MARGIN_DB:g} dB needed)")
    for label, level in zip(("low", "high"), spectrum.im3):
        if level - spectrum.floor < FLOOR_MARGIN_DB:
            reasons.append(f"IM3 {label} margin {level - spectrum.floor:.1f} dB over the floor "
                           f"({FLOOR_MARGIN_DB:g} dB needed)")

    if reasons:
        lines.append(f"refused: {name} " + ", ".join(reasons))
    else:
        lines.append(figure(name, spectrum.iip3))
    return lines


def slopes(low_directory, high_directory):
    low = {spectrum.name: spectrum for spectrum in analyse_directory(low_directory)}
    high = {spectrum.name: spectrum for spectrum in analyse_directory(high_directory)}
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
            im3_change = np.mean(np.subtract(loud.im3, quiet.im3))
            lines.append(figure(f"{name}_im3_slope", float(im3_change / step)))
    return lines


def worst(spectra, request):
    """NAME=PREFIX: the lowest IIP3 of the records whose names start with PREFIX, if none was refused."""
    name, _, prefix = request.partition("=")
    if not name or not prefix:
        raise MeasureError(f"--worst takes NAME=PREFIX, not {request!r}")
    chosen = [spectrum for spectrum in spectra if spectrum.name.startswith(prefix)]
    if not chosen:
        raise MeasureError(f"--worst {request}: no record is named {prefix}...")
    refused = [spectrum.name for spectrum in chosen if report(spectrum)[-1].startswith("refused:")]
    if refused:
        return [f"refused: {name} rests on refused records {', '.join(refused)}"]
    return [figure(name, min(spectrum.iip3 for spectrum in chosen))]


def measure(argv):
    if len(argv) == 3 and argv[0] == "--slope":
        return slopes(argv[1], argv[2])
    usage = "usage: python3 -m ruflex.twotone DIR [--worst NAME=PREFIX ...], or --slope DIR_LOW DIR_HIGH"
    if not argv or argv[0].startswith("-") or len(argv) % 2 == 0 or any(flag != "--worst" for flag in argv[1::2]):
        raise MeasureError(usage)

    spectra = analyse_directory(argv[0])
    lines = []
    for spectrum in spectra:
        lines += report(spectrum)
    for request in argv[2::2]:
        lines += worst(spectra, request)
    return lines


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
