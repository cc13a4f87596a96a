"""S-parameters of the five settings from the forward and reverse AC sweeps of the sparam bench."""

import sys
from pathlib import Path

import numpy as np
import skrf

from ruflex import wrdata
from ruflex.common import MeasureError, figure, run

SETTINGS = (0, 6, 12, 18, 24)
BAND_LOW = 50e6
BAND_HIGH = 1.2e9
STEP_FREQUENCY = 600e6
LOSS_FREQUENCY = 1.2e9
FREQUENCY_TOLERANCE = 1.0
Z0 = 50.0

# Round-off of the printed voltages only. A wrong source level or impedance is far larger.
PASSIVITY_TOLERANCE = 1e-4


def load_network(path, setting):
    path = Path(path)
    table = wrdata.read(path)
    table.expect("frequency", ["complex"] * 4)
    forward_in, forward_out, reverse_in, reverse_out = table.vectors

    # 1 V open-circuit behind Z0 makes the incident wave 0.5 V at the port node.
    s = np.empty((len(table.scale), 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * forward_in - 1.0
    s[:, 1, 0] = 2.0 * forward_out
    s[:, 0, 1] = 2.0 * reverse_in
    s[:, 1, 1] = 2.0 * reverse_out - 1.0

    column_power = np.sum(np.abs(s) ** 2, axis=1)
    worst = np.unravel_index(np.argmax(column_power), column_power.shape)
    if column_power[worst] > 1.0 + PASSIVITY_TOLERANCE:
        port = worst[1] + 1
        raise MeasureError(
            f"{path}: not passive, |S1{port}|^2 + |S2{port}|^2 is {column_power[worst]:.4f} "
            f"at {table.scale[worst[0]] / 1e6:g} MHz (expected a 1 V AC source behind {Z0:g} Ohm)")

    frequency = skrf.Frequency.from_f(table.scale, unit="hz")
    network = skrf.Network(frequency=frequency, s=s, z0=Z0, name=f"ruflex_att{setting}")
    network.source = path.name
    return network


def point(network, target):
    frequencies = network.f
    index = int(np.argmin(np.abs(frequencies - target)))
    if abs(frequencies[index] - target) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"{network.source}: no sweep point at {target / 1e6:g} MHz "
                           f"(nearest is {frequencies[index] / 1e6:.6f} MHz)")
    return index


def band(network):
    return slice(point(network, BAND_LOW), point(network, BAND_HIGH) + 1)


def db(values):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(values))


def loss_db(network):
    return -db(network.s[:, 1, 0])


def measure(argv):
    if len(argv) != 1:
        raise MeasureError("usage: python3 -m ruflex.sparam DIR")
    directory = Path(argv[0])
    networks = {setting: load_network(directory / f"sparam_att{setting}.txt", setting) for setting in SETTINGS}

    lines = []
    for setting, network in networks.items():
        lines.append(figure(f"s11_db_att{setting}", float(np.max(db(network.s[band(network), 0, 0])))))

    reference = networks[0]
    reference_loss = loss_db(reference)[point(reference, STEP_FREQUENCY)]
    for setting in SETTINGS[1:]:
        network = networks[setting]
        relative = loss_db(network)[point(network, STEP_FREQUENCY)] - reference_loss
        lines.append(figure(f"step_error_db_att{setting}", float(abs(relative - setting))))

    lines.append(figure("il_db_att0", float(loss_db(reference)[point(reference, LOSS_FREQUENCY)])))

    spans = [np.ptp(loss_db(network)[band(network)]) for network in networks.values()]
    lines.append(figure("flatness_db", float(max(spans))))

    # Touchstone copies go out only once every figure has been measured
    for network in networks.values():
        try:
            network.write_touchstone(network.name, dir=str(directory), skrf_comment=False)
        except OSError as exc:
            raise MeasureError(f"cannot write {network.name}.s2p in {directory} ({exc})") from None
    return lines


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
