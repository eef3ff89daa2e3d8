import subprocess

import numpy as np
import pytest

from pirl import measure, model
from pirl.run import REFERENCE_PERIOD, TARGET_HZ, TOLERANCE_PCT, WINDOW_CYCLES

CASES = model.ROOT / "tests" / "cases"

# loop testbench at tt on the extracted core of the same design (signoff sim of commit 2307058)
TRANSISTOR_LOCK_TT = 1680e-9


def test_crossing_between_points():
    voltages = np.array([0.0, 0.5, 1.0, 1.5])
    frequencies = np.array([200e6, 300e6, 500e6, 700e6])
    assert model.crossing(voltages, frequencies, 400e6) == pytest.approx(0.75)


def test_crossing_takes_the_lowest_voltage():
    voltages = np.array([0.0, 0.5, 1.0, 1.5])
    assert model.crossing(voltages, np.array([300e6, 500e6, 300e6, 500e6]), 400e6) == pytest.approx(0.25)
    assert model.crossing(voltages, np.array([300e6, 350e6, 450e6, 300e6]), 400e6) == pytest.approx(0.75)


def test_crossing_not_bracketed_fails():
    voltages = np.array([0.0, 0.5, 1.0])
    with pytest.raises(measure.NotBracketed):
        model.crossing(voltages, np.array([100e6, 200e6, 300e6]), 400e6)
    with pytest.raises(measure.NotBracketed):
        model.crossing(voltages, np.array([500e6, 600e6, 700e6]), 400e6)


def test_slope_of_known_line():
    voltages = np.linspace(0.7, 1.2, 26)
    frequencies = 150e6 + 750e6 * voltages
    assert model.slope_near(voltages, frequencies, 0.93, 0.05) == pytest.approx(750e6, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        model.slope_near(voltages, frequencies, 2.0, 0.05)


def test_settling_time():
    time = np.arange(6) * 1e-9
    assert model.settling_time(time, [0, 0.2, 0.6, 0.4, 0.9, 1.0], 0.5) == pytest.approx(4e-9)
    assert model.settling_time(time, [1, 1, 1, 1, 1, 1], 0.5) == 0.0
    with pytest.raises(measure.MeasurementError):
        model.settling_time(time, [0, 0.6, 0.6, 0.6, 0.6, 0.4], 0.5)


def run_case(tmp_path, text):
    parameters = tmp_path / "params.txt"
    parameters.write_text(text)
    return model.run_model(parameters, "case", 3.01e-6, 1)


def test_model_locks_near_the_transistors(tmp_path):
    edges, _ = run_case(tmp_path, (CASES / "model_params_tt.txt").read_text())
    locked = measure.lock_time(edges, TARGET_HZ, REFERENCE_PERIOD, WINDOW_CYCLES, TOLERANCE_PCT, 3e-6)
    assert locked is not None
    assert abs(locked / TRANSISTOR_LOCK_TT - 1) < 0.15


def test_model_is_repeatable(tmp_path):
    text = (CASES / "model_params_tt.txt").read_text()
    first, _ = run_case(tmp_path, text)
    second, _ = run_case(tmp_path, text)
    assert np.array_equal(first, second)


def test_model_rejects_a_truncated_curve(tmp_path):
    text = (CASES / "model_params_tt.txt").read_text()
    cut = text[: text.index("pump_curve")] + "pump_curve 91\n0.0 1e-5 1e-5\n"
    with pytest.raises(measure.MeasurementError):
        run_case(tmp_path, cut)


def test_model_rejects_an_unknown_key(tmp_path):
    with pytest.raises(measure.MeasurementError):
        run_case(tmp_path, "r_ohn 8500\n" + (CASES / "model_params_tt.txt").read_text())
