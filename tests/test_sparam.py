"""S-parameter figures of resistive Pi pads, checked against circuit formulas."""

import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from conftest import CASES
from ruflex import sparam, wrdata

SETTINGS = (0, 6, 12, 18, 24)
BYPASS_LOSS_DB = 0.8
Z0 = 50.0
SWEEP = 50e6 + 25e6 * np.arange(47)

# Figures are printed to four decimals
PRINTED = 1e-4


def pad_resistors(loss_db):
    k = 10 ** (loss_db / 20)
    return Z0 * (k * k - 1) / (2 * k), Z0 * (k + 1) / (k - 1)


def pad_admittance(frequency, loss_db, port_capacitance=1e-18, return_capacitance=None):
    """Nodal admittance of a Pi pad. Nodes: port 1, port 2 and, with a return capacitor, one return node per side."""
    series, shunt = pad_resistors(loss_db)
    omega = 2 * np.pi * frequency
    nodes = 2 if return_capacitance is None else 4
    y = np.zeros((len(frequency), nodes, nodes), dtype=complex)

    def branch(a, b, admittance):
        y[:, a, a] += admittance
        if b is not None:
            y[:, b, b] += admittance
            y[:, a, b] -= admittance
            y[:, b, a] -= admittance

    branch(0, 1, 1 / series)
    branch(0, None, 1j * omega * port_capacitance)
    branch(1, None, 1j * omega * port_capacitance)
    if return_capacitance is None:
        branch(0, None, 1 / shunt)
        branch(1, None, 1 / shunt)
    else:
        branch(0, 2, 1 / shunt)
        branch(1, 3, 1 / shunt)
        branch(2, None, 1j * omega * return_capacitance)
        branch(3, None, 1j * omega * return_capacitance)
    return y


def port_voltages(y, driven):
    """Port voltages with 1 V behind Z0 at the driven port and Z0 on the other."""
    loaded = y.copy()
    loaded[:, 0, 0] += 1 / Z0
    loaded[:, 1, 1] += 1 / Z0
    current = np.zeros(y.shape[1], dtype=complex)
    current[driven] = 1 / Z0
    voltages = np.linalg.solve(loaded, np.broadcast_to(current, y.shape[:2])[..., None])[..., 0]
    return voltages[:, 0], voltages[:, 1]


def expected_s(y):
    """Reference S-parameters through skrf, after folding the inner nodes into the ports."""
    ports, inner = y[:, :2, :2], y[:, 2:, 2:]
    if inner.shape[1]:
        ports = ports - y[:, :2, 2:] @ np.linalg.solve(inner, y[:, 2:, :2])
    return skrf.network.y2s(ports, z0=Z0)


def write_setting(directory, setting, frequency, y):
    v1f, v2f = port_voltages(y, 0)
    v1r, v2r = port_voltages(y, 1)
    wrdata.write(directory / f"sparam_att{setting}.txt", "frequency", frequency,
                 [("v1f", v1f), ("v2f", v2f), ("v1r", v1r), ("v2r", v2r)])


def build(directory, losses=None, frequency=SWEEP, **options):
    """Write all five settings. options maps a setting to pad_admittance keywords."""
    losses = losses or {setting: setting + BYPASS_LOSS_DB for setting in SETTINGS}
    s = {}
    for setting in SETTINGS:
        y = pad_admittance(frequency, losses[setting], **options.get(f"att{setting}", {}))
        write_setting(directory, setting, frequency, y)
        s[setting] = expected_s(y)
    return s


def expected_figures(s, frequency=SWEEP):
    in_band = (frequency >= 50e6 - 1) & (frequency <= 1.2e9 + 1)
    at_600 = np.argmin(abs(frequency - 600e6))
    at_1200 = np.argmin(abs(frequency - 1.2e9))
    loss = {setting: -20 * np.log10(abs(s[setting][:, 1, 0])) for setting in SETTINGS}
    figures = {f"s11_db_att{setting}": np.max(20 * np.log10(abs(s[setting][in_band, 0, 0]))) for setting in SETTINGS}
    for setting in SETTINGS[1:]:
        figures[f"step_error_db_att{setting}"] = abs(loss[setting][at_600] - loss[0][at_600] - setting)
    figures["il_db_att0"] = loss[0][at_1200]
    figures["flatness_db"] = max(np.ptp(loss[setting][in_band]) for setting in SETTINGS)
    return figures


def check(outcome, expected, tolerance):
    assert outcome.code == 0 and not outcome.errors
    assert set(outcome.figures) == set(expected)
    for name, value in expected.items():
        assert outcome.figures[name] == pytest.approx(value, abs=tolerance), name


# Known answers

def test_matched_pads_give_exact_steps(tmp_path, measure):
    build(tmp_path)
    outcome = measure(sparam.main, tmp_path)
    assert outcome.figures["il_db_att0"] == pytest.approx(BYPASS_LOSS_DB, abs=PRINTED)
    for setting in SETTINGS[1:]:
        assert outcome.figures[f"step_error_db_att{setting}"] == pytest.approx(0, abs=PRINTED)
    assert outcome.figures["flatness_db"] == pytest.approx(0, abs=PRINTED)


def test_pads_with_port_capacitance(tmp_path, measure):
    options = {f"att{setting}": {"port_capacitance": 0.3e-12 + 0.1e-12 * index}
               for index, setting in enumerate(SETTINGS)}
    s = build(tmp_path, **options)
    check(measure(sparam.main, tmp_path), expected_figures(s), PRINTED)


def test_step_errors_in_both_directions(tmp_path, measure):
    offsets = {0: 0.0, 6: 0.3, 12: -0.4, 18: 0.0, 24: 0.45}
    build(tmp_path, losses={setting: setting + BYPASS_LOSS_DB + offsets[setting] for setting in SETTINGS})
    outcome = measure(sparam.main, tmp_path)
    for setting in SETTINGS[1:]:
        assert outcome.figures[f"step_error_db_att{setting}"] == pytest.approx(abs(offsets[setting]), abs=PRINTED)


def test_worst_s11_at_either_band_edge(tmp_path, measure):
    # A return capacitor spoils the low edge, port capacitance the high edge
    options = {
        "att0": {"return_capacitance": 60e-12},
        "att6": {"port_capacitance": 0.6e-12},
        "att12": {"return_capacitance": 150e-12, "port_capacitance": 0.2e-12},
        "att18": {"port_capacitance": 0.4e-12},
        "att24": {"return_capacitance": 100e-12},
    }
    s = build(tmp_path, **options)
    worst = {setting: np.argmax(abs(s[setting][:, 0, 0])) for setting in SETTINGS}
    assert worst[0] == 0 and worst[24] == 0 and worst[6] == len(SWEEP) - 1 and worst[18] == len(SWEEP) - 1
    check(measure(sparam.main, tmp_path), expected_figures(s), PRINTED)


def test_points_outside_the_band_are_ignored(tmp_path, measure):
    frequency = 25e6 + 25e6 * np.arange(60)
    s = build(tmp_path, frequency=frequency, att24={"return_capacitance": 100e-12})
    assert np.argmax(abs(s[24][:, 0, 0])) == 0
    expected = expected_figures(s, frequency)
    outcome = measure(sparam.main, tmp_path)
    check(outcome, expected, PRINTED)
    assert outcome.figures["s11_db_att24"] < 20 * np.log10(abs(s[24][0, 0, 0])) - 1


@pytest.mark.parametrize("worst", [0, 24])
def test_flatness_takes_the_worst_setting(tmp_path, measure, worst):
    options = {f"att{setting}": {"port_capacitance": 0.2e-12} for setting in SETTINGS}
    options[f"att{worst}"] = {"port_capacitance": 1.2e-12}
    s = build(tmp_path, **options)
    expected = expected_figures(s)
    spans = {setting: np.ptp(-20 * np.log10(abs(s[setting][:, 1, 0]))) for setting in SETTINGS}
    assert max(spans, key=spans.get) == worst
    assert measure(sparam.main, tmp_path).figures["flatness_db"] == pytest.approx(expected["flatness_db"], abs=PRINTED)


def test_touchstone_files(tmp_path, measure):
    s = build(tmp_path, att12={"port_capacitance": 0.5e-12})
    assert measure(sparam.main, tmp_path).code == 0
    for setting in SETTINGS:
        network = skrf.Network(str(tmp_path / f"ruflex_att{setting}.s2p"))
        np.testing.assert_allclose(network.f, SWEEP)
        np.testing.assert_allclose(network.s, s[setting], atol=1e-9)
        np.testing.assert_allclose(network.z0, Z0)


def test_pads_from_ngspice(tmp_path, measure):
    shutil.copytree(CASES / "sparam", tmp_path, dirs_exist_ok=True)
    s = {setting: expected_s(pad_admittance(SWEEP, setting + BYPASS_LOSS_DB, port_capacitance=0.3e-12))
         for setting in SETTINGS}
    check(measure(sparam.main, tmp_path), expected_figures(s), 1e-3)


def test_command_line(tmp_path):
    build(tmp_path)
    result = subprocess.run([sys.executable, "-m", "ruflex.sparam", str(tmp_path)],
                            capture_output=True, text=True, cwd=CASES.parents[1], timeout=60)
    assert result.returncode == 0
    assert "il_db_att0 = 0.8000" in result.stdout.splitlines()


# Inputs that must be refused

def test_missing_setting(tmp_path, measure):
    build(tmp_path)
    (tmp_path / "sparam_att18.txt").unlink()
    measure(sparam.main, tmp_path).assert_error("sparam_att18.txt", "missing")


@pytest.mark.parametrize("frequency, fragment", [
    (75e6 + 25e6 * np.arange(46), "no sweep point at 50 MHz"),
    (50e6 + 25e6 * np.arange(43), "no sweep point at 1200 MHz"),
    (np.r_[50e6 + 30e6 * np.arange(38), 1.2e9], "no sweep point at 600 MHz"),
    (SWEEP + 2.0, "no sweep point at 50 MHz"),
])
def test_sweep_must_hold_the_points(tmp_path, measure, frequency, fragment):
    build(tmp_path, frequency=frequency)
    measure(sparam.main, tmp_path).assert_error(fragment)


def test_sweep_within_one_hertz_is_accepted(tmp_path, measure):
    build(tmp_path, frequency=SWEEP + 0.5)
    assert measure(sparam.main, tmp_path).code == 0


def test_missing_column(tmp_path, measure):
    build(tmp_path)
    path = tmp_path / "sparam_att6.txt"
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    measure(sparam.main, tmp_path).assert_error("sparam_att6.txt line 6", "8 columns, header has 9")


def test_three_vectors(tmp_path, measure):
    build(tmp_path)
    y = pad_admittance(SWEEP, 12.8)
    v1f, v2f = port_voltages(y, 0)
    v1r, _ = port_voltages(y, 1)
    wrdata.write(tmp_path / "sparam_att12.txt", "frequency", SWEEP, [("v1f", v1f), ("v2f", v2f), ("v1r", v1r)])
    measure(sparam.main, tmp_path).assert_error("expected frequency then 4 vectors")


def test_not_a_number(tmp_path, measure):
    build(tmp_path)
    path = tmp_path / "sparam_att0.txt"
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[3] = "nan"
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    measure(sparam.main, tmp_path).assert_error("sparam_att0.txt line 11", "non-finite")


def test_source_of_two_volts_is_refused(tmp_path, measure):
    build(tmp_path)
    y = pad_admittance(SWEEP, 6.8)
    v1f, v2f = port_voltages(y, 0)
    v1r, v2r = port_voltages(y, 1)
    wrdata.write(tmp_path / "sparam_att6.txt", "frequency", SWEEP,
                 [("v1f", 2 * v1f), ("v2f", 2 * v2f), ("v1r", 2 * v1r), ("v2r", 2 * v2r)])
    measure(sparam.main, tmp_path).assert_error("sparam_att6.txt", "not passive")


def test_no_touchstone_after_an_error(tmp_path, measure):
    build(tmp_path)
    (tmp_path / "sparam_att24.txt").unlink()
    measure(sparam.main, tmp_path).assert_error("sparam_att24.txt")
    assert not list(tmp_path.glob("*.s2p"))
