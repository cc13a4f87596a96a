"""Model bench: arm sweeps, fit and the 12 dB two-tone test on model and transistors; with --trim, the trim search."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ruflex import armfit, trim, twotone, wrdata
from ruflex.common import MeasureError, figure, parse_number, run
from ruflex.trimcodes import read_codes

SETTING = 12
SPACING = 20e6
TRIM_SPACING = 3.2e6
# The tester reads one level per code. At 3.2 MHz the record's floor lies about 137 dB under
# the tones, so the level is set where IM3 of the best codes still stands clear of it.
TRIM_LEVEL = -12
# settling, then two periods of the spacing, ending 10 ns before the run's last step
SETTLE = 150e-9
STEP_FREQUENCY = 600e6
BIAS_LIMIT_MV = 20.0
COUPLING_FLOOR = 1e-16
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no such")
VB_LINE = re.compile(r"^v\(xdut\.vb\)\s*=\s*(\S+)", re.MULTILINE)


@dataclass
class Reading:
    value: float
    reasons: list
    # IM3 plus five times IM5 bounds IIP3 from below even where the reading is refused
    bound: float

    def line(self, name):
        if self.reasons:
            return f"refused: {name} " + ", ".join(self.reasons)
        return figure(name, self.value)


def worst_code(readings):
    """The code of least IIP3 on the model; a refused code counts by its lower bound."""
    values = {code: reading.bound if reading.reasons else reading.value for code, reading in readings.items()}
    worst = trim.worst_code(values)
    if readings[worst].reasons:
        raise MeasureError(f"the model's least IIP3 is the bound of a refused reading at code {worst}: "
                           + ", ".join(readings[worst].reasons))
    return worst


def error_line(name, model, transistors):
    refused = [f"{what} reading refused" for what, reading in (("model", model), ("transistor", transistors))
               if reading.reasons]
    if refused:
        return f"refused: {name} rests on a " + " and a ".join(refused)
    return figure(name, abs(model.value - transistors.value))


class Bench:
    def __init__(self, directory, header, netlist, vdd, vddh, corner, root):
        self.directory = Path(directory)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.vddh = vddh
        # VB comes from the bias cell as about 0.3 VDDH; follow() reads it from the core
        self.vb = None
        self.corner = corner
        self.root = Path(root)

    def bench_file(self, name):
        return self.root / "benches" / name

    def simulate(self, name, text):
        deck = self.directory / f"{name}.sp"
        deck.write_text(text)
        log = self.directory / f"{name}.log"
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.directory,
                                    stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise MeasureError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
        for line in text.lower().splitlines():
            if any(word in line for word in FAILURES) and "warning" not in line:
                raise MeasureError(f"{deck}: ngspice reported '{line.strip()}', see {log}")
        return text

    # Arm and node fits

    def follow_deck(self, step):
        """Node ratios and gate following at 1 GHz on transistors, every segment of the setting on."""
        gates = [gate for names in armfit.gate_names(step).values() for gate in names]
        probes = ["v(rfin)", "v(rfout)", "v(xdut.sri)", "v(xdut.sro)"] + [f"v(xdut.{gate})" for gate in gates]
        lines = [f"Ruflex gate following at {step} dB", f".include {self.header}", f".include {self.netlist}",
                 f".include {os.path.expandvars(STDCELLS)}",
                 f".include {self.root / 'spice' / 'ruflex_core.spice'}",
                 f".include {self.bench_file('drive.spice')}", f".include {self.bench_file('board.spice')}",
                 f".include {self.root / 'build' / 'trim.spice'}",
                 f".param vdd={self.vdd} vddh={self.vddh} setting={step} trim{step}={max(armfit.CODES)}",
                 "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
                 "xdrive byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0 seg_12_1 seg_12_2",
                 "+ sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1 seg_24_2 vdd 0 ruflex_drive",
                 "vsource src 0 dc 0 ac 1", "rsource src p1 50", "xb1 p1 rfin ruflex_board",
                 "xdut rfin rfout vdd vddh 0 byp sh_6 ser_6 seg_6_0 seg_6_1 seg_6_2 sh_12 ser_12 seg_12_0",
                 "+ seg_12_1 seg_12_2 sh_18 ser_18 seg_18_0 seg_18_1 seg_18_2 sh_24 ser_24 seg_24_0 seg_24_1",
                 "+ seg_24_2 ruflex_core",
                 "xb2 p2 rfout ruflex_board", "rload p2 0 50", ".options klu",
                 ".control", "set wr_singlescale", "set wr_vecnames", "op", "print v(xdut.vb)",
                 f"ac lin 1 {armfit.FIT_FREQUENCY} {armfit.FIT_FREQUENCY}",
                 f"wrdata follow_att{step}.txt " + " ".join(probes), "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def follow(self, steps):
        follow = {}
        for step in steps:
            log = self.simulate(f"follow_att{step}", self.follow_deck(step))
            match = VB_LINE.search(log)
            if not match:
                raise MeasureError(f"follow_att{step}: the operating point printed no VB")
            self.vb = parse_number(match.group(1), f"follow_att{step} VB")
            follow[step] = armfit.read_follow(wrdata.read(self.directory / f"follow_att{step}.txt"), step)
        return follow

    def fit(self, steps):
        """Fits of the arms of these settings, and of the node and pair capacitances."""
        self.following = self.follow(steps)
        self.simulate("arms", armfit.dc_deck(self.header, self.netlist, self.vb, self.vddh, self.following, steps))
        arms = {}
        for name, step, kind, _ in armfit.arm_list(steps):
            arms[name] = armfit.fit_arm(wrdata.read(self.directory / f"arm_{name}.txt"), kind,
                                        self.following[step]["ratio"])

        self.simulate("nodes", armfit.ac_deck(self.header, self.netlist, self.vb, self.vddh, steps))
        nodes = {}
        couplings = {}
        for state, _ in armfit.ac_states(steps):
            tables = [wrdata.read(self.directory / f"cv_{state}_{index}.txt")
                      for index in range(len(armfit.BIAS_OFFSETS))]
            nodes[state] = armfit.fit_node_capacitance(tables)
            driven = {node: [wrdata.read(self.directory / f"y_{state}_{node}_{index}.txt")
                             for index in range(len(armfit.BIAS_OFFSETS))] for node in armfit.NODES[:3]}
            couplings[state] = armfit.fit_couplings(driven)
        self.arms, self.nodes, self.couplings = arms, nodes, couplings

    def branches_model(self, step, code):
        """The branch array in one setting as fitted arm and node elements."""
        state = "off" if step == 0 else f"att{step}_code{code}"
        lines = [".subckt ruflex_branches_model RFIN RFOUT SRI SRO VSS"]
        pairs = [("rfin", "rfout", "ser"), ("rfin", "sri", "shi"), ("rfout", "sro", "sho")]
        pairs += [(first, second, None) for first, second in armfit.COUPLINGS]
        for first, second, kind in pairs:
            c0, c1, c2 = self.couplings[state][(first, second)]
            # An on arm's own RC phase reads as a small negative capacitance, which the arm's
            # conductance dwarfs; anywhere else a negative capacitance is a failed fit.
            if c0 < -1e-15 and not (kind and step):
                raise MeasureError(f"{state}: coupling {first}-{second} of {c0:.2e} F is negative")
            terms = [0.0] * armfit.ORDER
            if kind and step:
                name = f"ser{step}_code{code}" if kind == "ser" else f"{kind}{step}"
                terms = self.arms[name]
            elif c0 < COUPLING_FLOOR:
                continue
            values = " ".join(f"g{order}={value:.9e}" for order, value in enumerate(terms, start=1))
            label = f"{first}_{second}"
            lines += [f".model arm_{label} ruflex_arm {values} c0={max(c0, 0.0):.9e} c1={c1:.9e} c2={c2:.9e}",
                      f"narm_{label} {first.upper()} {second.upper()} arm_{label}"]
        for node, (c0, c1, c2) in self.nodes[state].items():
            lines += [f".model node_{node} ruflex_node vbias={self.vb} c0={c0:.9e} c1={c1:.9e} c2={c2:.9e}",
                      f"nnode_{node} {node.upper()} VSS node_{node}"]
        return lines + [".ends ruflex_branches_model"]

    def core_model(self, step, code):
        """The core with its branch array as the model and its level shifters as their static levels."""
        drives = {"dbyp": step == 0, "dbypb": step != 0}
        for branch in armfit.BRANCHES:
            on = step == branch
            drives[f"dsh{branch}"] = on
            drives[f"dser{branch}"] = on
            for bit in range(armfit.SEGMENTS):
                drives[f"dseg{branch}_{bit}"] = on and bool(code >> bit & 1)
        gates = ["gs1", "gs2", "gs3"] + armfit.all_gates()
        bias_ports = ["VSS", "VB", "RFIN", "RFOUT", "MID", "SRI", "SRO"] + list(drives) + gates
        lines = self.branches_model(step, code)
        lines += [".subckt ruflex_core_model RFIN RFOUT VDD VDDH VSS",
                  "xbypass RFIN RFOUT MID SRI GS1 GS2 GS3 VSS ruflex_bypass",
                  "xbranches RFIN RFOUT SRI SRO VSS ruflex_branches_model",
                  "xreturn SRI SRO VSS ruflex_return",
                  "xvref VDDH VSS VCN VCP VB ruflex_vref",
                  "xbias " + " ".join(port.upper() for port in bias_ports) + " ruflex_bias"]
        lines += [f"v{name} {name.upper()} VSS {{{'vddh' if on else 0}}}" for name, on in drives.items()]
        return lines + [".ends ruflex_core_model"]

    # Decks

    def deck_start(self, title, model):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if model:
            lines.append(f".include {self.bench_file('twotone_source.spice')}")
        else:
            lines += [f".include {os.path.expandvars(STDCELLS)}",
                      f".include {self.bench_file('twotone_circuit.spice')}"]
        return lines + [f".param vdd={self.vdd} vddh={self.vddh}"]

    def twotone_deck(self, name, model, step, code, spacing, backoffs, level=None):
        """Two-tone records of one setting and code; the model deck carries its own core."""
        lines = self.deck_start(f"Ruflex {name}", model)
        if model:
            lines += self.core_model(step, code) + ["xdut rfin rfout vdd vddh 0 ruflex_core_model"]
        window = 2.0 / spacing
        stop = SETTLE + window
        lines += [".control", "set wr_singlescale", "set wr_vecnames",
                  "save p2 envelope rfin rfout xdut.vb xdut.mid xdut.sri xdut.sro",
                  f"alterparam setting={step}", f"alterparam fspacing={spacing}"]
        if not model:
            lines.append(f"alterparam trim{step}={code}")
        if level is not None:
            lines.append(f"alterparam level{step}={level}")
        for backoff in backoffs:
            record = f"twotone_{name}" + ("_lower" if backoff else "")
            # The bias check reads the run's first point, its operating point, so that no
            # separate op is solved. The stop lies ten steps past the window.
            lines += [f"alterparam backoff={backoff}", "reset",
                      f"tran 50p {stop + 0.5e-9:.6e} 0 50p",
                      "let offset = vector(5)"]
            for index, node in enumerate(("rfin", "rfout", "xdut.mid", "xdut.sri", "xdut.sro")):
                lines.append(f"let offset[{index}] = abs(v({node})[0] - v(xdut.vb)[0])")
            lines += ["let offset_mv = 1000 * vecmax(offset)",
                      f"if offset_mv > {BIAS_LIMIT_MV}",
                      f"  echo bias check failed: a core node is more than {BIAS_LIMIT_MV:g} mV from VB",
                      "  quit 1", "end",
                      "meas tran tone_amplitude find v(envelope) at=30n",
                      "let tone_level = 10*log10(tone_amplitude^2/400*1000)",
                      f"echo \"name {name}\" > {record}.cfg",
                      f"echo \"pin_dbm $&tone_level\" >> {record}.cfg",
                      f"echo \"f1 1e9\" >> {record}.cfg",
                      f"echo \"f2 {1e9 + spacing:.6e}\" >> {record}.cfg",
                      f"echo \"rload 50\" >> {record}.cfg",
                      f"echo \"window {window:.6e}\" >> {record}.cfg",
                      f"echo \"stop {stop:.6e}\" >> {record}.cfg",
                      "linearize v(p2)", f"wrdata {record}.txt v(p2)", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def loss_deck(self, name, step, code):
        """Loss of the model at the step frequency between 50 Ohm ports."""
        lines = [f"Ruflex {name}", f".include {self.header}", f".include {self.netlist}",
                 f".include {self.bench_file('board.spice')}", f".param vdd={self.vdd} vddh={self.vddh}",
                 "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
                 "vsource src 0 dc 0 ac 1", "rsource src p1 50", "xb1 p1 rfin ruflex_board",
                 "xb2 p2 rfout ruflex_board", "rload p2 0 50"]
        lines += self.core_model(step, code) + ["xdut rfin rfout vdd vddh 0 ruflex_core_model", ".options klu"]
        lines += [".control", "set wr_singlescale", "set wr_vecnames",
                  f"ac lin 1 {STEP_FREQUENCY} {STEP_FREQUENCY}", f"wrdata {name}.txt v(p2)",
                  "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # Runs

    def iip3(self, name, model, step, code, spacing=SPACING):
        """The reading of one setting and code, and the reasons it is refused, if it is."""
        self.simulate(name, self.twotone_deck(name, model, step, code, spacing, (0, 6)))
        spectra = [twotone.analyse(self.directory / f"twotone_{name}{suffix}.txt",
                                   self.directory / f"twotone_{name}{suffix}.cfg") for suffix in ("", "_lower")]
        (setting,) = twotone.settings_of(spectra)
        value, reasons, _ = twotone.reading(setting)
        return Reading(value, reasons, setting.main.iip3)

    def tester_reading(self, step, code):
        name = f"trim_att{step}_code{code}"
        self.simulate(name, self.twotone_deck(name, True, step, code, TRIM_SPACING, (0,), TRIM_LEVEL))
        spectrum = twotone.analyse(self.directory / f"twotone_{name}.txt", self.directory / f"twotone_{name}.cfg")
        return trim.tester_iip3(spectrum)

    def loss(self, step, code):
        name = f"loss_att{step}_code{code}"
        self.simulate(name, self.loss_deck(name, step, code))
        table = wrdata.read(self.directory / f"{name}.txt")
        table.expect("frequency", ["complex"])
        return trim.loss_db(table.vectors[0][0])


def trim_search(bench):
    """Every branch's code from the model at tt, written to codes.toml in the run folder."""
    if bench.corner != "tt":
        raise MeasureError(f"the trim search runs at tt, not at {bench.corner}")
    bench.fit(armfit.BRANCHES)
    reference = bench.loss(0, 0)
    readings = {}
    for step in armfit.BRANCHES:
        readings[step] = {each: trim.Reading(bench.tester_reading(step, each),
                                             bench.loss(step, each) - reference - step)
                          for each in armfit.CODES}
    chosen = trim.choose_all(readings)
    (bench.directory / "codes.toml").write_text(trim.codes_text(chosen))
    return [figure(f"trim_code_att{step}", chosen[step]) for step in armfit.BRANCHES]


def measure(argv):
    if argv not in ([], ["--trim"]):
        raise MeasureError("usage: python3 -m ruflex.model [--trim] (run by signoff, with SIGNOFF_DIR and the rest set)")
    try:
        bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDH"]),
                      os.environ["SIGNOFF_CORNER"], Path.cwd())
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from None
    if argv:
        return trim_search(bench)

    code = read_codes(bench.root / "trim" / "codes.toml")[SETTING]
    bench.fit((SETTING,))
    lines = []

    model = {each: bench.iip3(f"model_code{each}", True, SETTING, each) for each in armfit.CODES}
    worst = worst_code(model)
    transistors = {each: bench.iip3(f"transistors_code{each}", False, SETTING, each) for each in {code, worst}}
    with open(bench.directory / "model_codes.csv", "w") as table:
        table.write("code,model_iip3_dbm,transistor_iip3_dbm\n")
        for each in armfit.CODES:
            cells = [model.get(each), transistors.get(each)]
            table.write(f"{each}," + ",".join("" if cell is None or cell.reasons else f"{cell.value:.3f}"
                                              for cell in cells) + "\n")

    lines += [figure("worst_code", worst), model[code].line("model_iip3_trim_dbm"),
              transistors[code].line("transistor_iip3_trim_dbm"), model[worst].line("model_iip3_worst_dbm"),
              transistors[worst].line("transistor_iip3_worst_dbm"),
              error_line("iip3_error_trim_db", model[code], transistors[code]),
              error_line("iip3_error_worst_db", model[worst], transistors[worst])]
    if bench.corner == "tt":
        if transistors[code].reasons or transistors[worst].reasons:
            lines.append("refused: trim_gain_db rests on a refused transistor reading")
        else:
            lines.append(figure("trim_gain_db", transistors[code].value - transistors[worst].value))
    return lines


def main(argv=None):
    return run(measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
