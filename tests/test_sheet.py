"""Datasheet table from a made-up configuration and run."""

import shutil

import pytest

from conftest import CASES
from ruflex import sheet
from ruflex.common import MeasureError

DEMO = CASES / "sheet"


def parse(text):
    """The list-table's rows as lists of cells, header first."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def demo_table(run_directory=DEMO / "run"):
    text = sheet.table("the demo run", [(DEMO / "demo.toml", run_directory)], root=DEMO)
    header, *rows = parse(text)
    return text, header, {row[0]: dict(zip(header, row)) for row in rows}


@pytest.fixture
def run_copy(tmp_path):
    shutil.copytree(DEMO / "run", tmp_path / "run")
    return tmp_path / "run"


# Known answers

def test_figures_limits_and_sources():
    text, header, rows = demo_table()
    assert header == ["Row", "Limit", "tt", "ss_hot", "Bench, netlist", "Status"]
    assert "from the demo run" in text and "make datasheet-table" in text

    s11 = rows["S11, worst setting"]
    assert (s11["Limit"], s11["tt"], s11["ss_hot"], s11["Status"]) == ("at most -12 dB", "-13.20", "-12.41", "met")
    assert s11["Bench, netlist"] == "``sparam``, extracted array, other blocks schematic"

    iip3 = rows["IIP3 at 1 GHz"]
    assert (iip3["Limit"], iip3["tt"], iip3["ss_hot"]) == ("at least +20 dBm", "+39.1", "+24.5")

    loss = rows["Loss of the 24 dB branch"]
    assert (loss["Limit"], loss["tt"], loss["ss_hot"]) == ("25 to 26.1 dB", "25.53", "26.02")
    assert loss["Bench, netlist"] == "``branches``, extracted array"

    logic = rows["Decoder bench mismatches"]
    assert (logic["tt"], logic["ss_hot"], logic["Bench, netlist"]) == ("0", "n/a", "``logic``, RTL in Icarus")


def test_rows_without_a_figure_never_pass():
    _, _, rows = demo_table()
    model = rows["Model against transistors"]
    assert (model["tt"], model["ss_hot"], model["Status"]) == ("not yet measured",) * 3
    assert "model" in model["Bench, netlist"]

    # The twotone bench ran, so its stretch row that printed nothing has no figure
    stretch = rows["IIP3 at 1.2 GHz"]
    assert (stretch["tt"], stretch["ss_hot"], stretch["Status"]) == ("no figure", "no figure", "no figure (stretch)")


def test_one_corner_rows_give_their_reason():
    text, _, rows = demo_table()
    assert rows["Quiescent current"]["ss_hot"] == "n/a"
    assert "- Quiescent current: the current is stated at the typical corner." in text
    assert rows["IIP3, every mismatch sample"]["ss_hot"] == "n/a"


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_worst_mismatch_sample_in_any_order(run_copy, order):
    path = run_copy / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    samples = {line.split(",")[1]: line for line in lines if line.startswith("iip3_mismatch")}
    others = [line for line in lines if not line.startswith("iip3_mismatch")]
    path.write_text("\n".join(others + [samples[f"tt sample {index}"] for index in order]) + "\n")
    _, _, rows = demo_table(run_copy)
    assert rows["IIP3, every mismatch sample"]["tt"] == "+34.9, worst of 3 samples"


@pytest.mark.parametrize("values, expected", [
    ([25.1, 26.05], 26.05), ([26.05, 25.1], 26.05),
    ([25.02, 26.0], 25.02), ([26.0, 25.02], 25.02),
])
def test_worst_of_a_window_is_nearest_a_bound(values, expected):
    row = sheet.Row("loss", "Loss", "branches.loss_db", "dB", low=25.0, high=26.1)
    assert sheet.worst(row, values) == expected


@pytest.mark.parametrize("low, high, values, expected", [
    (20, None, [35.2, 24.5], 24.5), (20, None, [24.5, 35.2], 24.5),
    (None, -12, [-13.2, -12.4], -12.4), (None, -12, [-12.4, -13.2], -12.4),
])
def test_worst_of_a_bound(low, high, values, expected):
    row = sheet.Row("row", "Row", "bench.figure", "dB", low=low, high=high)
    assert sheet.worst(row, values) == expected


def test_command_line_writes_the_table(tmp_path, monkeypatch):
    monkeypatch.chdir(DEMO)
    out = tmp_path / "table.rst"
    assert sheet.main(["--run", "the demo run", "--out", str(out), f"demo.toml={DEMO / 'run'}"]) == 0
    assert out.read_text() == demo_table()[0]


# Inputs that must be refused

def refused(run_directory, *fragments):
    with pytest.raises(MeasureError) as caught:
        demo_table(run_directory)
    for fragment in fragments:
        assert fragment in str(caught.value)


def test_missing_values(run_copy):
    (run_copy / "spec" / "values.csv").unlink()
    refused(run_copy, "values.csv", "missing")


def test_missing_signoff_table(run_copy):
    (run_copy / "spec" / "table.md").unlink()
    refused(run_copy, "table.md", "missing")


def test_garbled_header(run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value", "row,corner,value"))
    refused(run_copy, "header")


def test_value_that_is_no_number(run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text().replace("39.07", "39.07x"))
    refused(run_copy, "not a number")


def test_row_that_the_configuration_lacks(run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text() + "gain,tt,12.0,dB,schematic\n")
    refused(run_copy, "gain", "not in")


def test_unknown_corner(run_copy):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text() + "s11,ff_cold,-14.0,dB,schematic\n")
    refused(run_copy, "ff_cold")


def test_row_missing_from_signoff_table(run_copy):
    path = run_copy / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "Quiescent" not in line) + "\n")
    refused(run_copy, "Quiescent current")


def test_met_status_without_a_figure(run_copy):
    path = run_copy / "spec" / "table.md"
    path.write_text(path.read_text().replace("|  |  |  | not measured |", "|  |  |  | met |"))
    refused(run_copy, "model_error", "no figure")


def test_unknown_status(run_copy):
    path = run_copy / "spec" / "table.md"
    path.write_text(path.read_text().replace("0.781 | met on the schematic", "0.781 | waived"))
    refused(run_copy, "waived")


def test_no_table_written_after_an_error(tmp_path, monkeypatch, run_copy):
    (run_copy / "spec" / "values.csv").unlink()
    monkeypatch.chdir(DEMO)
    out = tmp_path / "table.rst"
    assert sheet.main(["--run", "the demo run", "--out", str(out), f"demo.toml={run_copy}"]) == 1
    assert not out.exists()


def test_model_bench_as_a_command(tmp_path, run_copy):
    # The model bench will be a command bench with figures of its own
    config = (DEMO / "demo.toml").read_text() + '\n[[bench]]\nname = "model"\ncommand = "make model"\n'
    (tmp_path / "demo.toml").write_text(config)
    shutil.copy(DEMO / "demo.limits.toml", tmp_path)
    with open(run_copy / "spec" / "values.csv", "a") as values:
        values.write("model_error,tt,1.2,dB,configured\nmodel_error,ss_hot,2.1,dB,configured\n")
    table = run_copy / "spec" / "table.md"
    table.write_text(table.read_text().replace("|  |  |  | not measured |", "| 2.1 | dB | ss_hot | met |"))
    header, *rows = parse(sheet.table("the demo run", [(tmp_path / "demo.toml", run_copy)], root=tmp_path))
    model = {row[0]: dict(zip(header, row)) for row in rows}["Model against transistors"]
    assert (model["tt"], model["ss_hot"], model["Status"]) == ("1.20", "2.10", "met")
    assert model["Bench, netlist"] == "``model``, model against extracted array"
