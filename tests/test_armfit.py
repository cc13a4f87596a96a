"""Arm and node fits from sweep tables with known polynomial content."""

import math

import numpy as np
import pytest

from ruflex import armfit, wrdata
from ruflex.common import MeasureError

RATIOS = {"rfin": 1.0, "rfout": 0.25, "sri": 0.02, "sro": 0.005}
OMEGA = 2 * math.pi * armfit.FIT_FREQUENCY


def sweep_table(path, kind, terms, ratios=RATIOS, points=61):
    """A DC sweep whose arm draws sum(g_k v^k) from its first terminal."""
    sweep = np.linspace(-armfit.SWEEP_VOLTS, armfit.SWEEP_VOLTS, points)
    first, second = armfit.ARM_TERMINALS[kind]
    arm_volts = sweep * (1.0 - ratios[second] / ratios[first])
    current = sum(value * arm_volts ** order for order, value in enumerate(terms, start=1))
    columns = {node: np.zeros_like(sweep) for node in armfit.NODES}
    # the source's current is the arm current with its sign turned
    columns[first] = -current
    wrdata.write(path, "v-sweep", sweep, [(f"i(b{node})", columns[node]) for node in armfit.NODES])
    return wrdata.read(path)


@pytest.mark.parametrize("kind", ["ser", "shi", "sho"])
def test_arm_terms_come_back(tmp_path, kind):
    terms = [1e-2, -2e-4, -1.2e-4, -4e-5, 1e-6]
    fitted = armfit.fit_arm(sweep_table(tmp_path / "arm.txt", kind, terms), kind, RATIOS)
    assert fitted == pytest.approx(terms, rel=1e-6, abs=1e-12)


def test_series_arm_voltage_is_its_share_of_the_sweep(tmp_path):
    # the series arm sees 0.75 of the RFIN sweep, so a fit against the sweep itself would
    # read g1 low by 0.75 and g3 low by 0.42
    terms = [1e-2, 0.0, -1e-4, 0.0, 0.0]
    fitted = armfit.fit_arm(sweep_table(tmp_path / "arm.txt", "ser", terms), "ser", RATIOS)
    assert fitted[0] == pytest.approx(1e-2, rel=1e-9)
    assert fitted[2] == pytest.approx(-1e-4, rel=1e-6)


def test_shunt_out_arm_is_normalised_to_rfout():
    moving = armfit.terminal_ratios("sho", RATIOS)
    assert moving == {"rfout": 1.0, "sro": pytest.approx(0.02)}


def test_arm_sign(tmp_path):
    table = sweep_table(tmp_path / "arm.txt", "shi", [-1e-2, 0, 0, 0, 0])
    with pytest.raises(MeasureError, match="not positive"):
        armfit.fit_arm(table, "shi", RATIOS)


def test_seventh_order_leaves_a_residual(tmp_path):
    sweep = np.linspace(-0.6, 0.6, 61)
    current = 1e-2 * sweep + 1e-2 * sweep ** 7
    columns = [-current, np.zeros(61), np.zeros(61), np.zeros(61)]
    path = tmp_path / "arm.txt"
    wrdata.write(path, "v-sweep", sweep, list(zip(["i(brfin)", "i(brfout)", "i(bsri)", "i(bsro)"], columns)))
    with pytest.raises(MeasureError, match="fifth-order fit leaves"):
        armfit.fit_arm(wrdata.read(path), "shi", RATIOS)


def test_arm_with_current_at_zero_fails(tmp_path):
    table = sweep_table(tmp_path / "arm.txt", "shi", [1e-2, 0, 0, 0, 0])
    table.vectors[0] = table.vectors[0] - 1e-4
    with pytest.raises(MeasureError, match="at zero arm voltage"):
        armfit.fit_arm(table, "shi", RATIOS)


def test_short_sweep_fails(tmp_path):
    table = sweep_table(tmp_path / "arm.txt", "ser", [1e-2, 0, 0, 0, 0], points=11)
    with pytest.raises(MeasureError, match="sweep points"):
        armfit.fit_arm(table, "ser", RATIOS)


def test_sweep_of_the_wrong_kind_fails(tmp_path):
    path = tmp_path / "arm.txt"
    wrdata.write(path, "time", np.linspace(0, 1, 30), [("i(brfin)", np.zeros(30))])
    with pytest.raises(MeasureError, match="expected v-sweep"):
        armfit.fit_arm(wrdata.read(path), "ser", RATIOS)


# Node capacitances and couplings

def ac_table(path, currents):
    wrdata.write(path, "frequency", [armfit.FIT_FREQUENCY],
                 [(f"i(v{node})", np.array([-complex(currents.get(node, 0.0))])) for node in armfit.NODES])
    return wrdata.read(path)


def test_node_cv_comes_back(tmp_path):
    c0, c1, c2 = 330e-15, -9e-15, -5e-15
    tables = []
    for index, offset in enumerate(armfit.BIAS_OFFSETS):
        capacitance = c0 + c1 * offset + c2 * offset ** 2
        currents = {node: 1j * OMEGA * capacitance * (1 + 0.5 * number)
                    for number, node in enumerate(armfit.NODES)}
        tables.append(ac_table(tmp_path / f"cv_{index}.txt", currents))
    fits = armfit.fit_node_capacitance(tables)
    assert fits["rfin"] == pytest.approx([c0, c1, c2], rel=1e-6)
    assert fits["sro"] == pytest.approx([2.5 * c0, 2.5 * c1, 2.5 * c2], rel=1e-6)


def test_node_cv_needs_every_bias(tmp_path):
    tables = [ac_table(tmp_path / "cv.txt", {node: 1j * OMEGA * 1e-13 for node in armfit.NODES})]
    with pytest.raises(MeasureError, match="bias points"):
        armfit.fit_node_capacitance(tables)


def test_negative_node_capacitance_fails(tmp_path):
    tables = [ac_table(tmp_path / f"cv_{index}.txt", {node: -1j * OMEGA * 1e-13 for node in armfit.NODES})
              for index in range(len(armfit.BIAS_OFFSETS))]
    with pytest.raises(MeasureError, match="not positive"):
        armfit.fit_node_capacitance(tables)


def test_coupling_cv_from_driven_nodes(tmp_path):
    tables = {}
    for driven in armfit.NODES[:3]:
        tables[driven] = []
        for index, offset in enumerate(armfit.BIAS_OFFSETS):
            currents = {}
            for node in armfit.NODES[armfit.NODES.index(driven) + 1:]:
                c0 = 1e-15 * (10 * armfit.NODES.index(driven) + armfit.NODES.index(node))
                currents[node] = -1j * OMEGA * c0 * (1 - 0.2 * offset + 0.05 * offset ** 2)
            tables[driven].append(ac_table(tmp_path / f"y_{driven}_{index}.txt", currents))
    couplings = armfit.fit_couplings(tables)
    assert couplings[("rfin", "rfout")] == pytest.approx([1e-15, -0.2e-15, 0.05e-15], rel=1e-6)
    assert couplings[("rfin", "sro")] == pytest.approx([3e-15, -0.6e-15, 0.15e-15], rel=1e-6)
    assert couplings[("rfout", "sri")][0] == pytest.approx(12e-15)
    assert couplings[("sri", "sro")][0] == pytest.approx(23e-15)
    assert len(couplings) == 6


def test_coupling_needs_every_offset(tmp_path):
    table = ac_table(tmp_path / "y.txt", {"rfout": -1j * OMEGA * 1e-15})
    with pytest.raises(MeasureError, match="coupling runs"):
        armfit.fit_couplings({"rfin": [table]})


def test_ac_table_at_another_frequency_fails(tmp_path):
    path = tmp_path / "y.txt"
    wrdata.write(path, "frequency", [2e9], [(f"i(v{node})", np.array([1j])) for node in armfit.NODES])
    with pytest.raises(MeasureError, match="one point"):
        armfit.admittance_row(wrdata.read(path))


# Gate following

def follow_table(path, step, gate_ratio):
    gates = [gate for names in armfit.gate_names(step).values() for gate in names]
    volts = {"rfin": 0.5 + 0.01j, "rfout": 0.125, "sri": 0.01, "sro": 0.001}
    vectors = [(f"v({node})", np.array([complex(volts[node])])) for node in armfit.NODES]
    for gate in gates:
        first, _ = armfit.gate_terminals(gate)
        vectors.append((f"v(xdut.{gate})", np.array([complex(gate_ratio * volts[first])])))
    wrdata.write(path, "frequency", [armfit.FIT_FREQUENCY], vectors)
    return wrdata.read(path)


def test_follow_ratios(tmp_path):
    follow = armfit.read_follow(follow_table(tmp_path / "f.txt", 12, 0.6), 12)
    assert follow["ratio"]["rfout"] == pytest.approx(0.25, rel=1e-3)
    assert follow["follow"]["gseg12_2"] == pytest.approx(0.6)
    assert follow["follow"]["gsho12"] == pytest.approx(0.6)


def test_gate_that_moves_against_its_channel_fails(tmp_path):
    with pytest.raises(MeasureError, match="moves by"):
        armfit.read_follow(follow_table(tmp_path / "f.txt", 12, -0.3), 12)
