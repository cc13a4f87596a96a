"""Settled-bias readings from synthetic records and from a linear pad run in ngspice."""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES
from ruflex import settled, wrdata

F0 = 1e9
STEP = 20e-12
START = 160e-9
STOP = 200e-9
END = 200e-9
VB = 0.9
QUIET = np.array([-6.5e-6, -6.5e-6, -4.5e-6, -4.5e-6])
RETURN_C = 226e-12
BOARD_C = 1e-9
# Unequal and asymmetric, so that a transposed product or a swapped node shows
IMPEDANCE = np.array([[20.4e3, 19.1e3, 7.2e3, 6.9e3],
                      [19.3e3, 20.2e3, 6.8e3, 7.3e3],
                      [7.1e3, 6.7e3, 152e3, 7.0e3],
                      [6.6e3, 7.4e3, 7.1e3, 151e3]])


def sample_times(end=END, step=STEP):
    return np.arange(round(end / step) + 1) * step


def write_case(directory, stem, level=16.0, gain_db=-25.0, setting=24, shift_mv=(5.0, -3.0, 4.0, -2.0),
               current_ua=(0.0, 0.0, 0.0, 0.0), prefix="settled", end=END, step=STEP, columns=None,
               origin="settled", **settings):
    """A record whose nodes sit at quiet + shift with RF on top, the capacitors taking current_ua.

    A return node drifts at its current over its capacitance, and in a literal record a port does too,
    over the board capacitance. The shift holds at the middle of the (last) window.
    """
    start, stop = settings.get("start", end - 40e-9), settings.get("stop", end)
    time = sample_times(end, step)
    phase = 2 * np.pi * F0 * time
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** ((level + gain_db) / 10))
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    centre = float(np.mean(time[inside])) if inside.any() else 0.0
    current = 1e-6 * np.asarray(current_ua)
    capacitance = [BOARD_C if prefix == "literal" else math.inf] * 2 + [RETURN_C] * 2
    levels = []
    for node in range(4):
        base = VB + QUIET[node] + 1e-3 * shift_mv[node] + 0.8 * np.cos(phase + node)
        levels.append(base + current[node] / capacitance[node] * (time - centre))
    vectors = [np.asarray(amplitude * np.cos(phase + 0.4))] + levels
    vectors.append(-current[0] + 0.04 * np.sin(phase))
    vectors.append(-current[1] - 0.03 * np.sin(phase + 0.2))
    names = columns or list(settled.COLUMNS)
    wrdata.write(directory / f"{prefix}_{stem}.txt", "time", time, list(zip(names, vectors)))

    cfg = {"setting": setting, "level_dbm": f"{level:g}", "f0": F0, "rload": 50, "start": start, "stop": stop,
           "limit_mv": 1, "runs": 2, "vb": VB, "quiet_from_vb": " ".join(f"{value:g}" for value in QUIET),
           "impedance": " ".join(f"{value:g}" for value in IMPEDANCE.flatten()),
           "return_capacitance": f"{RETURN_C:g} {RETURN_C:g}"}
    if prefix == "literal":
        cfg.update({"origin": origin, "early_start": START, "early_stop": STOP, "board_capacitance": BOARD_C})
    cfg.update(settings)
    (directory / f"{prefix}_{stem}.cfg").write_text("".join(f"{key} {value}\n" for key, value in cfg.items()))


def write_setting(directory, gains, levels=(-4, 6, 10, 16), setting=24, **options):
    for level, gain in zip(levels, gains):
        write_case(directory, f"att{setting}_{level}", level=level, gain_db=gain, setting=setting, **options)


# Known answers

def test_gain_and_levels(tmp_path, measure):
    write_setting(tmp_path, [-25.80, -25.81, -25.83, -25.87])
    outcome = measure(settled.main, tmp_path)
    assert outcome.code == 0
    assert outcome.figures["settled_gain_db_att24_p16"] == pytest.approx(-25.87, abs=1e-4)
    assert outcome.figures["settled_gain_db_att24_m4"] == pytest.approx(-25.80, abs=1e-4)
    assert outcome.figures["settled_compression_db_att24_p16"] == pytest.approx(0.07, abs=1e-4)
    assert outcome.figures["settled_compression_db_att24_p6"] == pytest.approx(0.01, abs=1e-4)
    assert "settled_compression_db_att24_m4" not in outcome.figures
    assert outcome.figures["settled_shift_mv_rfin_att24_p16"] == pytest.approx(5.0, abs=1e-4)
    assert outcome.figures["settled_shift_mv_rfout_att24_p16"] == pytest.approx(-3.0, abs=1e-4)
    assert outcome.figures["settled_shift_mv_sri_att24_p16"] == pytest.approx(4.0, abs=1e-4)
    assert outcome.figures["settled_shift_mv_sro_att24_p16"] == pytest.approx(-2.0, abs=1e-4)
    assert outcome.figures["settled_p1db_dbm_att24"] == 16.0
    assert outcome.figures["settled_runs_att24_p10"] == 2.0


def test_further_movement(tmp_path, measure):
    current = (0.012, -0.004, 0.0015, 0.0009)
    write_setting(tmp_path, [-1.3, -1.3], levels=(-4, 16), setting=0, current_ua=current)
    outcome = measure(settled.main, tmp_path)
    move = 1e3 * IMPEDANCE @ (1e-6 * np.array(current))
    assert 0.1 < abs(move).max() < 1
    assert outcome.figures["settled_move_mv_att0_p16"] == pytest.approx(move[np.argmax(abs(move))], rel=1e-3)

    # The return nodes drift at current / C, and the window's ends lie 35 periods apart
    drift = 1e-6 * current[2] / RETURN_C
    assert outcome.figures["settled_window_uv_att0_p16"] == pytest.approx(1e6 * drift * 35e-9, rel=1e-3)


@pytest.mark.parametrize("current, node", [((0.0, 0.0, 0.0, 0.006), 3), ((0.03, 0.0, 0.0, 0.0), 0),
                                           ((-0.03, 0.0, 0.0, -0.001), 0), ((0.0, 0.0, -0.004, 0.0), 2)])
def test_worst_movement_in_either_order(tmp_path, measure, current, node):
    write_setting(tmp_path, [-1.3, -1.3], levels=(-4, 16), setting=0, current_ua=current)
    move = 1e3 * IMPEDANCE @ (1e-6 * np.array(current))
    assert int(np.argmax(abs(move))) == node
    outcome = measure(settled.main, tmp_path)
    assert outcome.figures["settled_move_mv_att0_p16"] == pytest.approx(move[node], rel=1e-3)


@pytest.mark.parametrize("current, node", [((0.0, 0.0, 0.0015, 0.0009), 2), ((0.0, 0.0, 0.0009, 0.0015), 3),
                                           ((0.0, 0.0, 0.0009, -0.0015), 3)])
def test_worst_window_change_in_either_order(tmp_path, measure, current, node):
    write_setting(tmp_path, [-1.3, -1.3], levels=(-4, 16), setting=0, current_ua=current)
    outcome = measure(settled.main, tmp_path)
    drift = 1e-6 * current[node] / RETURN_C
    assert outcome.figures["settled_window_uv_att0_p16"] == pytest.approx(1e6 * drift * 35e-9, rel=1e-3)


def test_p1db_between_levels(tmp_path, measure):
    write_setting(tmp_path, [-1.3, -1.5, -1.9, -2.7])
    outcome = measure(settled.main, tmp_path)
    # 0.6 dB at +10 and 1.4 dB at +16 dBm cross 1 dB halfway
    assert outcome.figures["settled_p1db_dbm_att24"] == pytest.approx(13.0, abs=1e-3)


def test_settings_apart(tmp_path, measure):
    write_setting(tmp_path, [-1.30, -1.34], levels=(-4, 16), setting=0)
    write_setting(tmp_path, [-25.80, -27.30], levels=(-4, 16), setting=24)
    outcome = measure(settled.main, tmp_path)
    assert outcome.figures["settled_compression_db_att0_p16"] == pytest.approx(0.04, abs=1e-4)
    assert outcome.figures["settled_compression_db_att24_p16"] == pytest.approx(1.5, abs=1e-4)
    assert outcome.figures["settled_p1db_dbm_att0"] == 16.0
    assert outcome.figures["settled_p1db_dbm_att24"] == pytest.approx(-4 + 20 / 1.5, abs=1e-3)


@pytest.mark.parametrize("literal_shift, gap", [((4.0, -3.0, 4.0, -2.0), 1.0), ((5.0, -3.0, 4.0, -4.5), 2.5)])
def test_literal_from_settled_levels(tmp_path, measure, literal_shift, gap):
    write_setting(tmp_path, [-25.80, -25.87], levels=(-4, 16))
    write_case(tmp_path, "att24_16_settled", prefix="literal", gain_db=-25.90, shift_mv=literal_shift, end=400e-9)
    outcome = measure(settled.main, "--literal", tmp_path)
    assert outcome.figures["literal_gain_db_att24_p16_settled"] == pytest.approx(-25.90, abs=1e-4)
    assert outcome.figures["literal_shift_mv_sro_att24_p16_settled"] == pytest.approx(literal_shift[3], abs=1e-4)
    assert outcome.figures["literal_change_mv_rfin_att24_p16_settled"] == pytest.approx(0, abs=1e-6)
    assert outcome.figures["check_gap_db_att24_p16_settled"] == pytest.approx(0.03, abs=1e-4)
    assert outcome.figures["check_gap_mv_att24_p16_settled"] == pytest.approx(gap, abs=1e-4)
    assert "literal_runs_att24_p16_settled" not in outcome.figures


def test_literal_from_quiet_levels(tmp_path, measure):
    # Far from settled: the ports move 60 and 20 uV and the returns 0.18 mV in the 200 ns between the windows
    current = (0.3, -0.1, 0.2, -0.2)
    write_setting(tmp_path, [-1.30, -1.34], levels=(-4, 16), setting=0)
    write_case(tmp_path, "att0_16_quiet", prefix="literal", setting=0, current_ua=current, origin="quiet",
               end=400e-9)
    outcome = measure(settled.main, "--literal", tmp_path)
    capacitance = np.array([BOARD_C, BOARD_C, RETURN_C, RETURN_C])
    expected = 1e3 * 1e-6 * np.array(current) / capacitance * 200e-9
    for node, value in zip(settled.NODES, expected):
        assert outcome.figures[f"literal_change_mv_{node}_att0_p16_quiet"] == pytest.approx(value, rel=1e-3)
        assert outcome.figures[f"literal_drift_mv_{node}_att0_p16_quiet"] == pytest.approx(value, rel=1e-3)
    assert outcome.figures["literal_change_mv_ports_att0_p16_quiet"] == pytest.approx(expected[:2].mean(), rel=1e-3)
    assert outcome.figures["literal_drift_mv_ports_att0_p16_quiet"] == pytest.approx(0.02, rel=1e-3)
    move = 1e3 * IMPEDANCE @ (1e-6 * np.array(current))
    assert outcome.figures["literal_move_mv_att0_p16_quiet"] == pytest.approx(move[2], rel=1e-3)
    assert abs(move[2]) > 1
    assert "check_gap_mv_att0_p16_quiet" not in outcome.figures


def test_recorded_pad(measure):
    outcome = measure(settled.main, CASES / "settled")
    ac = wrdata.read(CASES / "settled" / "pad_ac.txt")
    expected = 20 * math.log10(2 * abs(ac.vectors[0][0]))
    for tag in ("att6_m4", "att6_p6"):
        assert outcome.figures[f"settled_gain_db_{tag}"] == pytest.approx(expected, abs=2e-3)

        # Linear feeds bring every node back to VB, so the movement undoes the shift
        shift = outcome.figures[f"settled_shift_mv_rfin_{tag}"]
        assert 0.5 < shift < 0.6
        assert outcome.figures[f"settled_move_mv_{tag}"] == pytest.approx(-shift, rel=0.03)
    assert outcome.figures["settled_compression_db_att6_p6"] == pytest.approx(0, abs=1e-3)
    assert outcome.figures["settled_p1db_dbm_att6"] == 6.0


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "ruflex.settled", str(CASES / "settled")],
                            capture_output=True, text=True, cwd=CASES.parents[1], timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "settled_p1db_dbm_att6 = 6.0000"


# Levels that the bench gave up on

def write_unsettled(directory, setting=0, level=16, runs=5, cause="aborted", start_mv="2.3e8 2.3e8 1.7e8 1.7e8"):
    (directory / f"unsettled_att{setting}_{level}.cfg").write_text(
        f"setting {setting}\nlevel_dbm {level}\nruns {runs}\ncause {cause}\nstart_mv {start_mv}\n")


def test_aborted_level_fails_after_the_settled_figures(tmp_path, measure):
    write_setting(tmp_path, [-1.30, -1.31, -1.33], levels=(-4, 6, 10), setting=0)
    write_setting(tmp_path, [-25.80, -25.87], levels=(-4, 16))
    write_unsettled(tmp_path)
    outcome = measure(settled.main, tmp_path)
    assert outcome.code != 0
    assert len(outcome.errors) == 1
    assert "0 dB at +16 dBm run 5 aborted" in outcome.errors[0]
    assert outcome.figures["settled_compression_db_att0_p10"] == pytest.approx(0.03, abs=1e-4)
    assert "settled_p1db_dbm_att0" not in outcome.figures
    assert outcome.figures["settled_p1db_dbm_att24"] == 16.0


def test_unsettled_small_signal_level(tmp_path, measure):
    write_setting(tmp_path, [-25.80, -25.87], levels=(-4, 16))
    write_unsettled(tmp_path, level=-4, runs=6, cause="unsettled", start_mv="0.1 -0.9 0.2 0")
    outcome = measure(settled.main, tmp_path)
    assert outcome.code != 0
    assert "0 dB at -4 dBm did not settle in 6 runs" in outcome.errors[0]
    assert "-0.9 mV" in outcome.errors[0]
    assert "settled_p1db_dbm_att24" in outcome.figures


def test_nothing_settled(tmp_path, measure):
    write_unsettled(tmp_path, level=-4)
    measure(settled.main, tmp_path).assert_error("no settled record", "-4 dBm run 5 aborted")


@pytest.mark.parametrize("text, fragment", [
    ("setting 0\nlevel_dbm 16\nruns 5\ncause crashed\nstart_mv 0 0 0 0\n", "cause 'crashed' is not one of"),
    ("setting 0\nlevel_dbm 16\nruns 5\ncause aborted\nstart_mv 0 0\n", "'start_mv' takes 4 values, got 2"),
    ("setting 0\nlevel_dbm 16\ncause aborted\nstart_mv 0 0 0 0\n", "missing key runs"),
])
def test_bad_unsettled_marker(good_case, measure, text, fragment):
    (good_case / "unsettled_att24_10.cfg").write_text(text)
    measure(settled.main, good_case).assert_error(fragment)


# Inputs that must be refused

@pytest.fixture
def good_case(tmp_path):
    write_setting(tmp_path, [-25.80, -25.87], levels=(-4, 16))
    return tmp_path


def test_good_case_passes(good_case, measure):
    assert "settled_p1db_dbm_att24" in measure(settled.main, good_case).figures


def test_not_settled(tmp_path, measure):
    write_setting(tmp_path, [-1.3, -1.3], levels=(-4, 16), setting=0, current_ua=(0.0, 0.0, 0.008, 0.0))
    measure(settled.main, tmp_path).assert_error("not settled", "SRI would move +1.2", "limit 1 mV")


@pytest.mark.parametrize("settings, fragment", [
    ({"impedance": "1 2 3"}, "'impedance' takes 16 values, got 3"),
    ({"quiet_from_vb": "0 0 0"}, "'quiet_from_vb' takes 4 values, got 3"),
    ({"return_capacitance": "226e-12 0"}, "return capacitance must be positive"),
    ({"stop": 150e-9}, "must lie after start"),
    ({"stop": 201e-9}, "not an even whole number"),
    ({"stop": 199e-9}, "not an even whole number"),
    ({"start": 160.01e-9, "stop": 200.01e-9}, "off the sample grid"),
    ({"start": 190e-9, "stop": 230e-9}, "record ends at"),
    ({"start": -20e-9, "stop": 20e-9}, "before the record starts"),
    ({"f0": 1.2e9}, "not a whole number"),
    ({"setting": 2.5}, "is not a step in dB"),
    ({"level_dbm": "x"}, "'x' is not a number"),
])
def test_bad_sidecar(tmp_path, measure, settings, fragment):
    write_case(tmp_path, "att24_-4", level=-4)
    write_case(tmp_path, "att24_16", **settings)
    measure(settled.main, tmp_path).assert_error(fragment)


def test_one_level(tmp_path, measure):
    write_case(tmp_path, "att24_16")
    measure(settled.main, tmp_path).assert_error("need a small-signal level and at least one more")


def test_repeated_level(good_case, measure):
    write_case(good_case, "att24_16b")
    measure(settled.main, good_case).assert_error("used by more than one settled record")


def test_missing_key(good_case, measure):
    path = good_case / "settled_att24_16.cfg"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("impedance")))
    measure(settled.main, good_case).assert_error("missing key impedance")


def test_missing_sidecar(good_case, measure):
    (good_case / "settled_att24_16.cfg").unlink()
    measure(settled.main, good_case).assert_error("settled_att24_16.txt has no .cfg")


def test_missing_record(good_case, measure):
    (good_case / "settled_att24_16.txt").unlink()
    measure(settled.main, good_case).assert_error("settled_att24_16.cfg has no .txt")


def test_no_records(tmp_path, measure):
    measure(settled.main, tmp_path).assert_error("no settled_*.txt records")


def test_wrong_columns(tmp_path, measure):
    write_case(tmp_path, "att24_-4", level=-4)
    write_case(tmp_path, "att24_16", columns=["v(p2)", "v(rfout)", "v(rfin)", "v(xdut.sri)", "v(xdut.sro)",
                                             "i(l.xb1.lesl)", "i(l.xb2.lesl)"])
    measure(settled.main, tmp_path).assert_error("expected columns v(p2) v(rfin) v(rfout)")


def test_garbled_record(good_case, measure):
    path = good_case / "settled_att24_16.txt"
    lines = path.read_text().splitlines()
    lines[9000] = lines[9000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    measure(settled.main, good_case).assert_error("line 9001")


def test_non_uniform_time(tmp_path, measure):
    write_case(tmp_path, "att24_-4", level=-4)
    write_case(tmp_path, "att24_16")
    path = tmp_path / "settled_att24_16.txt"
    table = wrdata.read(path)
    time = table.scale.copy()
    time[5000:] += 2e-15
    wrdata.write(path, "time", time, list(zip(table.names, table.vectors)))
    measure(settled.main, tmp_path).assert_error("time step varies")


def test_literal_missing(good_case, measure):
    measure(settled.main, "--literal", good_case).assert_error("no literal_*.txt records")


def test_literal_without_settled(good_case, measure):
    write_case(good_case, "att24_10_settled", prefix="literal", level=10, end=400e-9)
    measure(settled.main, "--literal", good_case).assert_error("no settled record at 24 dB and 10 dBm")


def test_literal_from_settled_that_moves(good_case, measure):
    write_case(good_case, "att24_16_settled", prefix="literal", current_ua=(0.0, 0.0, 0.008, 0.0), end=400e-9)
    measure(settled.main, "--literal", good_case).assert_error("not settled", "SRI would move")


@pytest.mark.parametrize("settings, fragment", [
    ({"origin": "rest"}, "origin 'rest' is not one of settled, quiet"),
    ({"early_start": 370e-9, "early_stop": 410e-9}, "must end by the last one's start"),
    ({"board_capacitance": 0}, "must be positive"),
])
def test_bad_literal_sidecar(good_case, measure, settings, fragment):
    write_case(good_case, "att24_16_settled", prefix="literal", end=400e-9, **settings)
    measure(settled.main, "--literal", good_case).assert_error(fragment)


def test_usage(measure):
    measure(settled.main).assert_error("usage")
