# ==============================================================================
# test_trip_error.py  tests of the per-cycle trip error tool
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases
import trip_error

ROOT  = Path(__file__).resolve().parent.parent
TOOL  = ROOT / "tools" / "trip_error.py"
CASES = ROOT / "tests" / "cases"

START  = "1e-6"
PERIOD = "1e-5"

KNOWN_ERRORS = [3.0, -2.5, 7.25, -4.0, 0.5, -6.75, 1.0, 2.0]

# a line signoff would take for a figure
FIGURE_LINE = re.compile(r"^\s*\w+\s*=\s*\S+\s*$", re.MULTILINE)


def run(*arguments, environment=None):
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDL")}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE_LINE.fullmatch(line) for line in lines), result.stdout
    return [(name, float(value)) for name, value in
            (line.split(" = ") for line in lines)]


def assert_failed(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not FIGURE_LINE.search(result.stdout)
    assert not FIGURE_LINE.search(result.stderr)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_edges_rise_only_and_interpolate():
    time = np.arange(8.0)
    signal = np.array([0.0, 1.0, 3.0, 1.0, 2.0, 1.0, 2.5, 3.0])
    edges = trip_error.rising_edges(time, signal, 2.0)
    np.testing.assert_allclose(edges, [1.5, 4.0, 5.0 + 1.0 / 1.5])


def test_known_cycle_errors():
    waveform = trip_error.read_waveform(CASES / "known.dat")
    cycles = trip_error.cycle_errors(waveform, 3.3 / 2, 1e-6, 1e-5)

    assert [cycle.number for cycle in cycles] == list(range(1, 9))
    assert [cycle.edges for cycle in cycles] == [1] * 8
    np.testing.assert_allclose([cycle.error for cycle in cycles], KNOWN_ERRORS, rtol=0, atol=1e-6)

    crossings = 1e-6 + np.arange(8) * 1e-5 + 2e-6
    expected = crossings + np.array(KNOWN_ERRORS) * 1e-3 / 0.5e6
    np.testing.assert_allclose([cycle.time for cycle in cycles], expected, rtol=0, atol=1e-15)


def test_known_figures():
    result = run(CASES / "known.dat", "--vdd", 3.3, "--start", START,
                 "--first", "first_trip", "--drift", "drift_mv=1:4,5:8",
                 "--p2p", "p2p_mv=1:8", "--bad", "bad_cycles=1:8", "--error", "error_mv=1:8",
                 "--error", "late_mv=6:8")
    names = [name for name, _ in figures(result)]
    values = dict(figures(result))

    assert names == ["error_mv", "late_mv", "bad_cycles", "p2p_mv", "drift_mv", "first_trip"]
    assert values["error_mv"] == pytest.approx(7.25, abs=1e-4)
    assert values["late_mv"] == pytest.approx(-6.75, abs=1e-4)
    assert values["bad_cycles"] == 0
    assert values["p2p_mv"] == pytest.approx(14.0, abs=1e-4)
    assert values["drift_mv"] == pytest.approx(-1.75, abs=1e-4)
    assert values["first_trip"] == 1


def test_worst_and_p2p_in_both_orders():
    windows = {"a": ("1:3", -8.0, 13.0), "b": ("4:6", -8.0, 13.0),
               "c": ("7:9", 8.0, 13.0), "d": ("10:12", 8.0, 13.0),
               "e": ("13:14", -4.0, 8.0), "f": ("15:16", 4.0, 8.0),
               "g": ("4:7", 8.0, 16.0)}
    arguments = [CASES / "orders.dat", "--vdd", 3.3, "--start", START, "--period", PERIOD]
    for label, (window, _, _) in windows.items():
        arguments += ["--error", f"worst_{label}={window}", "--p2p", f"p2p_{label}={window}"]
    values = dict(figures(run(*arguments)))

    for label, (_, worst, spread) in windows.items():
        assert values[f"worst_{label}"] == pytest.approx(worst, abs=1e-4), label
        assert values[f"p2p_{label}"] == pytest.approx(spread, abs=1e-4), label


# ------------------------------------------------------------------------------
# Bad cycles
# ------------------------------------------------------------------------------

def test_bad_cycles():
    result = run(CASES / "bad.dat", "--vdd", 3.3, "--start", START, "--period", PERIOD,
                 "--error", "error_mv=1:6", "--bad", "bad_cycles=1:6", "--bad", "middle=2:3",
                 "--p2p", "p2p_mv=1:6", "--first", "first_trip")
    values = dict(figures(result))

    assert values == pytest.approx({"error_mv": -3.0, "bad_cycles": 3, "middle": 2,
                                    "p2p_mv": 5.0, "first_trip": 1}, abs=1e-4)

    cycles = trip_error.cycle_errors(trip_error.read_waveform(CASES / "bad.dat"), 1.65, 1e-6, 1e-5)
    assert [cycle.edges for cycle in cycles] == [1, 2, 0, 1, 2, 1]


@pytest.mark.parametrize("start", [11e-6, 21e-6])
def test_first_cycle_without_single_trip(start):
    # a late start makes cycle 1 the one that trips twice, or the one that never trips
    result = run(CASES / "bad.dat", "--vdd", 3.3, "--start", start, "--first", "first_trip",
                 "--error", "error_mv=1:4")
    assert dict(figures(result)) == pytest.approx({"first_trip": 0, "error_mv": -3.0}, abs=1e-4)


def test_window_without_good_cycle():
    result = run(CASES / "bad.dat", "--vdd", 3.3, "--start", START,
                 "--bad", "bad_cycles=2:3", "--error", "error_mv=2:3")
    assert_failed(result, "no cycle with exactly one trip")


def test_several_windows():
    result = run(CASES / "bad.dat", "--vdd", 3.3, "--start", START,
                 "--bad", "bad_cycles=5:6,1:2", "--error", "error_mv=1:1,4:4",
                 "--error", "skips_bad_mv=5:6,1:2")
    assert dict(figures(result)) == pytest.approx(
        {"bad_cycles": 2, "error_mv": -3.0, "skips_bad_mv": 2.0}, abs=1e-4)


def test_every_window_must_measure():
    result = run(CASES / "bad.dat", "--vdd", 3.3, "--start", START,
                 "--error", "error_mv=2:3,6:6")
    assert_failed(result, "cycles 2:3 hold no cycle with exactly one trip")


@pytest.mark.parametrize("option", ["--error", "--bad", "--extra"])
def test_overlapping_windows(option):
    result = run(CASES / "rings.dat", "--vdd", 3.3, "--vddl", 1.2, "--start", START,
                 option, "figure=1:3,3:4")
    assert result.returncode != 0
    assert "overlapping windows" in result.stderr


# ------------------------------------------------------------------------------
# ZC_L edges
# ------------------------------------------------------------------------------

def test_extra_edges():
    result = run(CASES / "rings.dat", "--vdd", 3.3, "--vddl", 1.2, "--start", START,
                 "--extra", "extra_edges=1:6", "--extra", "late_extra=3:4,6:6",
                 "--bad", "bad_cycles=1:6", "--error", "error_mv=1:6")
    assert dict(figures(result)) == pytest.approx(
        {"extra_edges": 3, "late_extra": 1, "bad_cycles": 0, "error_mv": 4.0}, abs=1e-4)


def test_extra_edges_table(tmp_path):
    table = tmp_path / "cycles.txt"
    result = run(CASES / "rings.dat", "--vdd", 3.3, "--vddl", 1.2, "--start", START,
                 "--extra", "extra_edges=1:6", "--table", table)
    assert dict(figures(result)) == {"extra_edges": 3}

    lines = table.read_text().splitlines()
    assert lines[0].split()[-1] == "zc_l_edges"
    assert [int(line.split()[-1]) for line in lines[1:]] == [1, 3, 1, 2, 1, 1]


def test_extra_edges_from_environment():
    result = run(CASES / "rings.dat", "--vdd", 3.3, "--start", START,
                 "--extra", "extra_edges=1:6", environment={"SIGNOFF_VDDL": "1.2"})
    assert dict(figures(result)) == {"extra_edges": 3}


@pytest.mark.parametrize("case, arguments, message", [
    ("known.dat", ["--vddl", 1.2], "lacks column v(zc_l), which --extra needs"),
    ("rings.dat", [], "SIGNOFF_VDDL is not set"),
    ("rings.dat", ["--vddl", 0], "is not positive"),
])
def test_extra_edges_inputs(case, arguments, message):
    result = run(CASES / case, "--vdd", 3.3, "--start", START, *arguments,
                 "--extra", "extra_edges=1:6")
    assert_failed(result, message)


# ------------------------------------------------------------------------------
# Windows beyond the data
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("option, figure", [
    ("--error", "error_mv=1:9"),
    ("--bad", "late_bad_cycles=9:9"),
    ("--p2p", "p2p_mv=5:12"),
    ("--drift", "drift_mv=1:4,6:9"),
    ("--error", "error_mv=1:2,9:9"),
])
def test_window_beyond_data(option, figure):
    # cycle 9 trips but is cut short, so it is not complete
    result = run(CASES / "known.dat", "--vdd", 3.3, "--start", START,
                 "--bad", "bad_cycles=1:8", option, figure)
    assert_failed(result, "beyond the 8 complete cycles")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("empty.dat", "is empty"),
    ("header_only.dat", "no data rows"),
    ("garbled.dat", "line 4: not a row of numbers"),
    ("short_row.dat", "line 4: 3 fields"),
    ("no_zc.dat", "lacks column v(zc)"),
    ("backwards.dat", "line 5: time does not increase"),
    ("nan.dat", "line 4: NaN"),
    ("missing.dat", "cannot open"),
])
def test_bad_input(case, message):
    result = run(CASES / case, "--vdd", 3.3, "--start", 0, "--period", 1e-6,
                 "--bad", "bad_cycles=1:1")
    assert_failed(result, message)


def test_environment_defaults(tmp_path):
    (tmp_path / "trip.dat").write_bytes((CASES / "known.dat").read_bytes())
    result = run("--start", START, "--error", "error_mv=1:8",
                 environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert dict(figures(result)) == pytest.approx({"error_mv": 7.25}, abs=1e-4)


@pytest.mark.parametrize("arguments, message", [
    (["--vdd", 3.3], "SIGNOFF_DIR is not set"),
    ([CASES / "known.dat"], "SIGNOFF_VDD is not set"),
])
def test_missing_defaults(arguments, message):
    result = run(*arguments, "--start", START, "--error", "error_mv=1:8")
    assert_failed(result, message)


def test_table_file(tmp_path):
    table = tmp_path / "cycles.txt"
    result = run(CASES / "bad.dat", "--vdd", 3.3, "--start", START, "--table", table,
                 "--bad", "bad_cycles=1:6")
    assert dict(figures(result)) == {"bad_cycles": 3}

    rows = [line.split() for line in table.read_text().splitlines()[1:]]
    assert [row[:2] for row in rows] == [["1", "1"], ["2", "2"], ["3", "0"],
                                         ["4", "1"], ["5", "2"], ["6", "1"]]
    assert float(rows[3][3]) == pytest.approx(-3.0, abs=1e-4)


def test_cases_match_generator(tmp_path):
    make_cases.write_cases(tmp_path)
    for name in make_cases.CASES:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
