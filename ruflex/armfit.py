"""Arm sweeps of the branch array and the fit of the arm and node models."""

import math

import numpy as np

from ruflex import wrdata
from ruflex.common import MeasureError

BRANCHES = (6, 12, 18, 24)
CODES = range(8)
SEGMENTS = 3
NODES = ("rfin", "rfout", "sri", "sro")
ORDER = 5
SWEEP_VOLTS = 0.6
SWEEP_STEP = 0.02
BIAS_OFFSETS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
FIT_FREQUENCY = 1e9
# the worst residual of a fit, as a share of the largest current it fits
FIT_TOLERANCE = 5e-4
# the C(V) fit is quadratic over the bias span above
CV_TOLERANCE = 0.02
# couplings under this are judged against it, so a vanishing one does not fail its fit
COUPLING_SCALE = 1e-15

# terminals of each kind of arm, and the node pairs that only couple
ARM_TERMINALS = {"ser": ("rfin", "rfout"), "shi": ("rfin", "sri"), "sho": ("rfout", "sro")}
COUPLINGS = (("rfin", "sro"), ("rfout", "sri"), ("sri", "sro"))


def gate_names(step):
    return {"ser": [f"gser{step}"] + [f"gseg{step}_{bit}" for bit in range(SEGMENTS)],
            "shi": [f"gshi{step}"], "sho": [f"gsho{step}"]}


def all_gates():
    return [gate for step in BRANCHES for names in gate_names(step).values() for gate in names]


def gates_on(step, kind, code=None):
    """Gates held at VDDH for one arm, or for a whole setting when kind is None."""
    names = gate_names(step)
    on = set()
    kinds = ("ser", "shi", "sho") if kind is None else (kind,)
    for each in kinds:
        if each == "ser":
            on.add(names["ser"][0])
            on.update(names["ser"][1 + bit] for bit in range(SEGMENTS) if code >> bit & 1)
        else:
            on.update(names[each])
    return on


def gate_terminals(gate):
    """The two nodes whose mean a bootstrapped gate follows."""
    if gate.startswith("gshi"):
        return ARM_TERMINALS["shi"]
    if gate.startswith("gsho"):
        return ARM_TERMINALS["sho"]
    return ARM_TERMINALS["ser"]


def arm_list(steps=BRANCHES):
    arms = []
    for step in steps:
        arms += [(f"ser{step}_code{code}", step, "ser", code) for code in CODES]
        arms += [(f"shi{step}", step, "shi", None), (f"sho{step}", step, "sho", None)]
    return arms


def instance_line(prefix=""):
    ports = " ".join(NODES) + " " + " ".join(all_gates())
    return f"x{prefix}array {ports} 0 ruflex_branches"


def gate_sources(gates, vb, follow_first):
    """Each gate at its static level plus a share of its arm's first terminal, or the mean of both."""
    lines = []
    for gate in gates:
        first, second = gate_terminals(gate)
        moving = f"v({first})" if follow_first else f"(v({first}) + v({second}))/2"
        lines.append(f"b{gate} {gate} 0 v = {{on_{gate}*vddh}} + {{follow_{gate}}}*({moving} - {vb})")
    return lines


def terminal_ratios(kind, ratios):
    """The arm's own terminals in their in-circuit ratio, the first moving by the sweep voltage."""
    first, second = ARM_TERMINALS[kind]
    return {first: 1.0, second: ratios[second] / ratios[first]}


def dc_deck(header, netlist, vb, vddh, follow, steps=BRANCHES):
    """One deck that sweeps every arm with its gates and terminals as they move in circuit.

    follow[step] holds the in-circuit ratio of each node to RFIN and each on gate's following
    ratio, both at 1 GHz in that setting."""
    gates = all_gates()
    lines = ["Ruflex arm sweeps", f".include {header}", f".include {netlist}",
             f".param vddh={vddh} " + " ".join(f"on_{gate}=0 follow_{gate}=1" for gate in gates),
             ".param " + " ".join(f"k_{node}=0" for node in NODES),
             "vu u 0 0"]
    lines += [f"b{node} {node} 0 v = {vb} + {{k_{node}}}*v(u)" for node in NODES]
    lines += gate_sources(gates, vb, True)
    lines += [instance_line(), ".options reltol=1e-9 abstol=1e-15 vntol=1e-12 gmin=1e-15",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for name, step, kind, code in arm_list(steps):
        on = gates_on(step, kind, code)
        ratios, following = follow[step]["ratio"], follow[step]["follow"]
        lines += [f"alterparam on_{gate}={1 if gate in on else 0}" for gate in gates]
        # an off gate carries no current at DC, so its share only has to keep it off
        lines += [f"alterparam follow_{gate}={following[gate] if gate in on else 0.0:.6f}" for gate in gates]
        moving = terminal_ratios(kind, ratios)
        lines += [f"alterparam k_{node}={moving.get(node, 0.0):.6f}" for node in NODES]
        lines += ["reset", f"dc vu {-SWEEP_VOLTS} {SWEEP_VOLTS} {SWEEP_STEP}",
                  f"wrdata arm_{name}.txt i(brfin) i(brfout) i(bsri) i(bsro)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_states(steps=BRANCHES):
    """Gate states whose node capacitances the model needs: all off, then each setting and code."""
    states = [("off", set())]
    for step in steps:
        states += [(f"att{step}_code{code}", gates_on(step, None, code)) for code in CODES]
    return states


def ac_deck(header, netlist, vb, vddh, steps=BRANCHES):
    """Node capacitances at swept bias (all nodes together), then couplings with one node driven
    and lifted from the bias, so that each pair's capacitance is read against its own voltage."""
    gates = all_gates()
    lines = ["Ruflex node capacitances", f".include {header}", f".include {netlist}",
             f".param vddh={vddh} offset=0 " + " ".join(f"on_{gate}=0 follow_{gate}=1" for gate in gates),
             " ".join(f".param ac_{node}=0 lift_{node}=0" for node in NODES)]
    lines += [f"v{node} {node} 0 dc {{{vb}+offset+lift_{node}}} ac {{ac_{node}}}" for node in NODES]
    # the gates follow the mean of their terminals, so in the common-mode runs they carry no current
    lines += gate_sources(gates, vb, False)
    lines += [instance_line(), ".options reltol=1e-9 abstol=1e-15 vntol=1e-12 gmin=1e-15",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    currents = " ".join(f"i(v{node})" for node in NODES)
    for name, on in ac_states(steps):
        lines += [f"alterparam on_{gate}={1 if gate in on else 0}" for gate in gates]
        for index, offset in enumerate(BIAS_OFFSETS):
            lines += [f"alterparam offset={offset}"] + [f"alterparam ac_{node}=1" for node in NODES]
            lines += ["reset", f"ac lin 1 {FIT_FREQUENCY} {FIT_FREQUENCY}",
                      f"wrdata cv_{name}_{index}.txt {currents}", "destroy all"]
        lines.append("alterparam offset=0")
        for driven in NODES[:3]:
            lines += [f"alterparam ac_{node}={1 if node == driven else 0}" for node in NODES]
            for index, offset in enumerate(BIAS_OFFSETS):
                lines += [f"alterparam lift_{node}={offset if node == driven else 0}" for node in NODES]
                lines += ["reset", f"ac lin 1 {FIT_FREQUENCY} {FIT_FREQUENCY}",
                          f"wrdata y_{name}_{driven}_{index}.txt {currents}", "destroy all"]
            lines += [f"alterparam lift_{node}=0" for node in NODES]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Fits

def arm_current(table, kind):
    """Arm voltage and the current into its first terminal, from one DC sweep."""
    table.expect("v-sweep", ["real"] * len(NODES))
    column = NODES.index(ARM_TERMINALS[kind][0])
    # a source's current flows from its positive node through it, so the arm takes its negative
    return table.scale, -table.vectors[column]


def fit_arm(table, kind, ratios):
    """Coefficients g1 to g5 of the current against the arm voltage."""
    sweep, current = arm_current(table, kind)
    if len(sweep) < 4 * ORDER:
        raise MeasureError(f"{table.path}: {len(sweep)} sweep points, at least {4 * ORDER} needed")
    moving = terminal_ratios(kind, ratios)
    span = 1.0 - moving[ARM_TERMINALS[kind][1]]
    if span <= 0.1:
        raise MeasureError(f"{table.path}: the arm sees {span:.3f} of the RFIN swing")
    arm_volts = sweep * span
    coefficients = np.polynomial.polynomial.polyfit(arm_volts, current, ORDER)
    residual = current - np.polynomial.polynomial.polyval(arm_volts, coefficients)
    share = float(np.max(np.abs(residual)) / np.max(np.abs(current)))
    if share > FIT_TOLERANCE:
        raise MeasureError(f"{table.path}: fifth-order fit leaves {share:.1e} of the current, "
                           f"limit {FIT_TOLERANCE:g}")
    if coefficients[1] <= 0.0:
        raise MeasureError(f"{table.path}: arm conductance {coefficients[1]:.3e} S is not positive")
    if abs(coefficients[0]) > 1e-3 * coefficients[1] * SWEEP_VOLTS:
        raise MeasureError(f"{table.path}: the arm carries {coefficients[0]:.2e} A at zero arm voltage")
    return [float(value) for value in coefficients[1:]]


def admittance_row(table):
    """Currents into the array at each node for one AC run, over the driving voltage."""
    table.expect("frequency", ["complex"] * len(NODES))
    if len(table.scale) != 1 or abs(table.scale[0] - FIT_FREQUENCY) > 1e-6 * FIT_FREQUENCY:
        raise MeasureError(f"{table.path}: expected one point at {FIT_FREQUENCY:g} Hz")
    return {node: -complex(vector[0]) for node, vector in zip(NODES, table.vectors)}


def fit_node_capacitance(tables):
    """c0, c1 and c2 of each node's capacitance against the bias offset, from the common-mode runs."""
    omega = 2.0 * math.pi * FIT_FREQUENCY
    if len(tables) != len(BIAS_OFFSETS):
        raise MeasureError(f"{len(tables)} bias points, {len(BIAS_OFFSETS)} expected")
    rows = [admittance_row(table) for table in tables]
    fits = {}
    for node in NODES:
        capacitance = np.array([row[node].imag / omega for row in rows])
        if np.any(capacitance <= 0.0):
            raise MeasureError(f"{tables[0].path}: capacitance of {node} is not positive at every bias")
        coefficients = np.polynomial.polynomial.polyfit(BIAS_OFFSETS, capacitance, 2)
        residual = capacitance - np.polynomial.polynomial.polyval(BIAS_OFFSETS, coefficients)
        share = float(np.max(np.abs(residual)) / np.max(capacitance))
        if share > CV_TOLERANCE:
            raise MeasureError(f"{tables[0].path}: quadratic C(V) of {node} leaves {share:.1%}, "
                               f"limit {CV_TOLERANCE:.0%}")
        fits[node] = [float(value) for value in coefficients]
    return fits


def fit_couplings(tables):
    """c0, c1 and c2 of the capacitance between each pair of nodes against their voltage.

    tables[driven] holds the runs that drive RFIN, RFOUT and SRI in turn, one a bias offset."""
    omega = 2.0 * math.pi * FIT_FREQUENCY
    couplings = {}
    for driven, runs in tables.items():
        if len(runs) != len(BIAS_OFFSETS):
            raise MeasureError(f"{len(runs)} coupling runs driven at {driven}, {len(BIAS_OFFSETS)} expected")
        rows = [admittance_row(table) for table in runs]
        for node in NODES[NODES.index(driven) + 1:]:
            capacitance = np.array([-row[node].imag / omega for row in rows])
            coefficients = np.polynomial.polynomial.polyfit(BIAS_OFFSETS, capacitance, 2)
            residual = capacitance - np.polynomial.polynomial.polyval(BIAS_OFFSETS, coefficients)
            scale = max(float(np.max(np.abs(capacitance))), COUPLING_SCALE)
            if float(np.max(np.abs(residual))) > CV_TOLERANCE * scale:
                raise MeasureError(f"{runs[0].path}: quadratic C(V) of {driven}-{node} leaves "
                                   f"{float(np.max(np.abs(residual))) / scale:.1%}, limit {CV_TOLERANCE:.0%}")
            couplings[(driven, node)] = [float(value) for value in coefficients]
    return couplings


def read_follow(table, step):
    """In-phase ratio of each node to RFIN, and of each gate to its arm's first terminal."""
    gates = [gate for names in gate_names(step).values() for gate in names]
    table.expect("frequency", ["complex"] * (len(NODES) + len(gates)))
    if len(table.scale) != 1 or abs(table.scale[0] - FIT_FREQUENCY) > 1e-6 * FIT_FREQUENCY:
        raise MeasureError(f"{table.path}: expected one point at {FIT_FREQUENCY:g} Hz")
    volts = dict(zip(list(NODES) + gates, (complex(vector[0]) for vector in table.vectors)))
    if abs(volts["rfin"]) == 0.0:
        raise MeasureError(f"{table.path}: RFIN does not move")
    ratios = {node: (volts[node] / volts["rfin"]).real for node in NODES}
    following = {}
    for gate in gates:
        first, _ = gate_terminals(gate)
        following[gate] = (volts[gate] / volts[first]).real
        if not 0.0 <= following[gate] <= 1.05:
            raise MeasureError(f"{table.path}: {gate} moves by {following[gate]:.3f} of {first}")
    return {"ratio": ratios, "follow": following}
