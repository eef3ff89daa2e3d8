import importlib.util
from pathlib import Path

import numpy as np
import pytest

from pirl import measure

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "figures.py"
spec = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def test_period_means_of_a_ramp():
    time = np.linspace(0.0, 100e-9, 1001)
    middles, means = figures.period_means(time, time * 1e6, 100e-9, "ramp")
    assert middles == pytest.approx([10e-9, 30e-9, 50e-9, 70e-9, 90e-9])
    assert means == pytest.approx(middles * 1e6)


def test_period_means_need_power_up_to_stop():
    with pytest.raises(measure.MeasurementError):
        figures.period_means(np.linspace(5e-9, 100e-9, 96), np.zeros(96), 100e-9, "late start")
    with pytest.raises(measure.MeasurementError):
        figures.period_means(np.linspace(0.0, 50e-9, 51), np.zeros(51), 100e-9, "early stop")


def test_model_trace_needs_four_columns(tmp_path):
    path = tmp_path / "model_trace.txt"
    path.write_text("0 0 0\n1e-9 0.1 0\n")
    with pytest.raises(measure.MeasurementError):
        figures.read_model_trace(path)
    with pytest.raises(measure.MeasurementError):
        figures.read_model_trace(tmp_path / "missing.txt")


def test_unknown_corner_fails():
    limits = {"corner": [{"name": "tt", "vdd": 1.8, "temp": 25}]}
    assert list(figures.corner_table(limits, ["tt"])) == ["tt"]
    with pytest.raises(measure.MeasurementError):
        figures.corner_table(limits, ["ff_hot"])


def test_closed_loop_of_the_case_parameters(tmp_path):
    (tmp_path / "model_params.txt").write_text((Path(__file__).parent / "cases" / "model_params_tt.txt").read_text())
    frequency, transfers = figures.closed_loop(tmp_path)
    corners = {}
    for setting, gain in transfers.items():
        assert gain[0] == pytest.approx(0.0, abs=0.01)
        corners[setting] = frequency[np.nonzero(gain < -3)[0][0]]
    assert 0.3 < corners["narrow"] / corners["wide"] < 0.6


def test_closed_loop_needs_the_parameters(tmp_path):
    with pytest.raises(measure.MeasurementError):
        figures.closed_loop(tmp_path)
