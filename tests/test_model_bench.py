# ==============================================================================
# test_model_bench.py  tests of the model parameter fits and loop checks
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model_bench
import trip_error
from model_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "model_bench.py"
VT   = 0.025852


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_are_read():
    text = "noise\ntau_ns = 525.04\nshare = -0.5e0\n"
    assert model_bench.read_figures(text, ["tau_ns", "share"]) == {"tau_ns": 525.04, "share": -0.5}


@pytest.mark.parametrize("text", [
    "tau_ns = 5x25\n",
    "tau_ns = nan\n",
    "tau_ns = inf\n",
    "taus_ns = 525\n",
    "",
])
def test_garbled_or_missing_figure_fails(text):
    with pytest.raises(BenchError):
        model_bench.read_figures(text, ["tau_ns"])


def test_columns_are_read(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep sg tail\n 1 0.5 2e-8\n 2 0.6 3e-8\n")
    source_gate, tail = model_bench.read_columns(path, ["sg", "tail"])
    assert list(source_gate) == [0.5, 0.6]
    assert list(tail) == [2e-8, 3e-8]


@pytest.mark.parametrize("content", [
    "",
    " v-sweep sg\n 1 0.5\n",
    " v-sweep sg tail\n 1 0.5\n",
    " v-sweep sg tail\n 1 0.5 abc\n",
    " v-sweep sg tail\n 1 0.5 nan\n",
])
def test_short_or_garbled_columns_fail(tmp_path, content):
    path = tmp_path / "sweep.dat"
    path.write_text(content)
    with pytest.raises(BenchError):
        model_bench.read_columns(path, ["sg", "tail"])


def test_missing_column_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_columns(tmp_path / "absent.dat", ["sg"])


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_tail_fit_recovers_kappa():
    source_gate = np.arange(0.3, 1.0, 0.01)
    floor = 24e-9
    tail = floor + 80e-9 * np.exp(0.6 * (source_gate - 0.64) / VT)
    kappa, i_zero, v_zero = model_bench.fit_tail(source_gate, tail, floor, VT, (20e-9, 400e-9))
    assert kappa == pytest.approx(0.6, rel=1e-3)
    assert i_zero * math.exp(0.6 * (0.64 - v_zero) / VT) == pytest.approx(80e-9, rel=1e-3)


def test_tail_fit_needs_points_in_range():
    source_gate = np.array([0.3, 0.4, 0.5])
    with pytest.raises(BenchError):
        model_bench.fit_tail(source_gate, np.full(3, 30e-9), 24e-9, VT, (20e-9, 400e-9))


def test_clamp_fit_recovers_ratio_and_onset():
    tail = np.linspace(0.1e-6, 3e-6, 60)
    lift = 0.04 * np.clip(tail - 1e-6, 0, None)
    ratio, onset = model_bench.fit_clamp(tail, lift)
    assert ratio == pytest.approx(0.04, rel=1e-3)
    assert onset == pytest.approx(1e-6, rel=1e-2)


def test_clamp_that_never_lifts_fails():
    tail = np.linspace(0.1e-6, 3e-6, 60)
    with pytest.raises(BenchError):
        model_bench.fit_clamp(tail, np.zeros_like(tail))


def test_delay_and_charge_are_inverse():
    delay = model_bench.ota_delay(40e-15, 80e-9, 0.5e6, 1.5, VT)
    assert model_bench.ota_charge(delay, 80e-9, 0.5e6, 1.5, VT) == pytest.approx(40e-15, rel=1e-9)


def test_delay_tends_to_slewing_at_fast_ramps():
    # Qsw / I plus half the linear-range time, thesis section 2.3.1
    delay = model_bench.ota_delay(40e-15, 80e-9, 100e6, 1.5, VT)
    linear = 2 * 1.5 * VT / 100e6
    assert delay == pytest.approx(40e-15 / 80e-9 + linear * math.log(2), rel=1e-6)


def test_comparator_fit_recovers_charge_and_slope_factor():
    points = [(0.5e6, tail, model_bench.ota_delay(40e-15, tail, 0.5e6, 2.4, VT))
              for tail in (80e-9, 140e-9)]
    q_sw, n_pair = model_bench.fit_comparator(points, VT)
    assert n_pair == pytest.approx(2.4, rel=1e-4)
    assert q_sw == pytest.approx(40e-15, rel=1e-4)


def test_comparator_fit_out_of_range_fails():
    # a larger tail that takes longer fits no slope factor
    with pytest.raises(BenchError):
        model_bench.fit_comparator([(0.5e6, 80e-9, 400e-9), (0.5e6, 140e-9, 500e-9)], VT)


def test_s_crit_as_written():
    parameters = {"c_comp": 1.8e-12, "kappa": 0.5, "c_samp": 200e-15}
    derived = {"vt": 0.025, "tau": 500e-9, "share": 0.5}
    assert model_bench.s_crit(parameters, derived, False) == pytest.approx(1.8)
    assert model_bench.s_crit(parameters, derived, True) == pytest.approx(3.6)


# ------------------------------------------------------------------------------
# Loop gain and the stability sweep
# ------------------------------------------------------------------------------

def geometric(gain, count=20, first=8.0, final=1.5):
    return [final + first * gain ** step for step in range(count)]


@pytest.mark.parametrize("gain", [-0.5, 0.8, -0.9])
def test_cycle_gain_of_a_geometric_error(gain):
    assert model_bench.cycle_gain(geometric(gain)) == pytest.approx(gain, abs=0.06)


def test_settled_errors_give_zero_gain():
    assert model_bench.cycle_gain([1.2] * 20) == 0.0


def test_cycle_gain_needs_three_errors():
    with pytest.raises(BenchError):
        model_bench.cycle_gain([1.0, 2.0])


def cycles_of(errors):
    cycles = []
    for number, error in enumerate(errors, 1):
        cycle = trip_error.Cycle(number, 1 if error is not None else 0)
        if error is not None:
            cycle.error = error
        cycles.append(cycle)
    return cycles


def test_growing_oscillation_is_unstable():
    assert model_bench.is_unstable(cycles_of(geometric(-1.1, first=0.1)))
    assert model_bench.is_unstable(cycles_of([1.0 + 3.0 * (-1) ** step for step in range(20)]))


def test_decaying_errors_are_stable():
    assert not model_bench.is_unstable(cycles_of(geometric(-0.8)))
    assert not model_bench.is_unstable(cycles_of(geometric(0.99)))


def test_a_missed_trip_is_unstable():
    errors = geometric(-0.5)
    errors[-3] = None
    assert model_bench.is_unstable(cycles_of(errors))


def test_sweep_finds_the_first_unstable_slope():
    checked = []

    def check(slope):
        checked.append(slope)
        return slope >= 2.3

    found = model_bench.first_unstable(check)
    assert 2.3 <= found <= 2.3 * 1.025
    assert len(checked) == 6 + model_bench.BISECTIONS


def test_sweep_unstable_at_its_first_slope_reports_that_slope():
    assert model_bench.first_unstable(lambda slope: True) == model_bench.SWEEP_SLOPES[0]


def test_sweep_that_never_goes_unstable_fails():
    with pytest.raises(BenchError):
        model_bench.first_unstable(lambda slope: False)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_without_its_environment_fails_and_prints_no_figure():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(TOOL), "model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "SIGNOFF_DIR" in result.stderr


def test_garbled_saved_parameters_fail(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text("{\"parameters\": 3")
    with pytest.raises(BenchError):
        model_bench.read_parameters(path)


def test_window_without_a_single_trip_fails():
    errors = [1.0] * 10 + [None] * 10
    with pytest.raises(BenchError):
        model_bench.settled_error(cycles_of(errors), 20)


def test_settled_error_takes_the_worst_of_the_last_window():
    errors = [5.0] * 10 + [0.5, -0.7, 0.2, 0.1, 0.3, 0.0, -0.1, 0.2, 0.4, 0.6]
    worst, bad, drift = model_bench.settled_error(cycles_of(errors), 20)
    assert worst == pytest.approx(-0.7)
    assert bad == 0
    assert drift == pytest.approx(np.mean(errors[10:]) - 5.0)
