import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "layout" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[2]] = (fields[1], fields[3], params)
    return found


def test_fingers_of_one_switch_become_one_device():
    merged = devices(merge_fingers.merge(CASE.read_text()))
    assert set(merged) == {"G1", "G2"}
    drain, source, params = merged["G1"]
    assert (drain, source) == ("A", "B")
    assert params["ng"] == "3"
    assert float(params["w"]) == pytest.approx(6e-6)


def test_junctions_follow_the_net_not_the_finger_order():
    drain, source, params = devices(merge_fingers.merge(CASE.read_text()))["G1"]
    # net A: 0.4p + 0.3p + 0.4p, net B: 0.2p + 0.1p + 0.2p
    assert float(params["ad"]) == pytest.approx(1.1e-12)
    assert float(params["as"]) == pytest.approx(0.5e-12)
    assert float(params["pd"]) == pytest.approx(10e-6)
    assert float(params["ps"]) == pytest.approx(5e-6)


def test_lone_finger_and_other_lines_pass_through():
    text = merge_fingers.merge(CASE.read_text())
    _, _, params = devices(text)["G2"]
    assert params["ng"] == "1" and float(params["w"]) == pytest.approx(3e-6)
    assert "Cw0 A VSS 1.5e-15" in text
    assert ".ends array" in text


def test_garbled_size_fails():
    text = CASE.read_text().replace("w=3u", "w=3q")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(Path(merge_fingers.__file__)),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "error" in result.stdout


def test_netlist_without_switches_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("Cw0 A VSS 1f\n")
