import subprocess

import numpy as np
import pytest

from pirl import measure, model
from pirl.run import REFERENCE_PERIOD, TARGET_HZ, TOLERANCE_PCT, WINDOW_CYCLES

CASES = model.ROOT / "tests" / "cases"

# loop testbench at tt on the extracted core of the same netlists, in the run that wrote the case
TRANSISTOR_LOCK_TT = 1700e-9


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


def run_case(tmp_path, text, stop=3.01e-6, bw=0, switches=()):
    parameters = tmp_path / "params.txt"
    parameters.write_text(text)
    return model.run_model(parameters, "case", stop, 1, trace_stop=stop, bw=bw, switches=switches)


def without(text, keys):
    """The parameter file less the given keys, with the points of any curve among them."""
    kept, skip = [], 0
    for line in text.splitlines():
        fields = line.split()
        if skip:
            skip -= 1
        elif fields and fields[0] in keys:
            skip = int(fields[1]) if fields[0].startswith("pump_curve") else 0
        else:
            kept.append(line)
    return "\n".join(kept) + "\n"


def stalled_ring(up_wide, up_narrow):
    """A loop whose ring runs at 1.5 MHz, so fb stays low to 2.6 us and up stays asserted after the
    first reference edge; flat pump curves and the same C1 and C2 in both settings."""
    lines = ["r_ohm 8500", "c1_f 17.5e-12", "c2_f 0.8e-12", "r_narrow_ohm 12800", "reset_delay_s 180e-12", "skew_s 0", "diffusion_s 0",
             "vco_curve 2", "0 1.5e6", "1.8 1.5e6", "pump_start 2", "0 1 1", "1e-6 1 1"]
    for key, current in (("pump_curve", up_wide), ("pump_curve_narrow", up_narrow)):
        lines += [f"{key} 2", f"0 {current} {current}", f"1.8 {current} {current}"]
    return "\n".join(lines) + "\n"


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


@pytest.mark.parametrize("keys", [{"r_narrow_ohm"}, {"pump_curve_narrow"}])
def test_model_rejects_a_file_without_the_narrow_values(tmp_path, keys):
    text = without((CASES / "model_params_tt.txt").read_text(), keys)
    with pytest.raises(measure.MeasurementError):
        run_case(tmp_path, text)
    assert "of bw = 1 missing" in (tmp_path / "case.log").read_text()


@pytest.mark.parametrize("bw, switches", [(2, ()), (0, (2e-6, 1e-6)), (0, (0.0,))])
def test_model_rejects_a_wrong_schedule(tmp_path, bw, switches):
    with pytest.raises(measure.MeasurementError):
        run_case(tmp_path, (CASES / "model_params_tt.txt").read_text(), bw=bw, switches=switches)
    assert "+bw=" in (tmp_path / "case.log").read_text()


def line(trace, start, stop):
    inside = (trace[:, 0] >= start) & (trace[:, 0] <= stop)
    return np.polyfit(trace[inside, 0], trace[inside, 1], 1)


def slew(trace, start, stop):
    return line(trace, start, stop)[0]


def test_narrow_setting_slews_at_the_current_ratio(tmp_path):
    _, trace = run_case(tmp_path, stalled_ring(30e-6, 10.4e-6), stop=1.9e-6, switches=(1e-6,))
    assert slew(trace, 0.5e-6, 0.95e-6) == pytest.approx(30e-6 / 18.3e-12, rel=1e-3)
    assert slew(trace, 1.4e-6, 1.85e-6) / slew(trace, 0.5e-6, 0.95e-6) == pytest.approx(10.4 / 30, rel=1e-3)


def test_switch_keeps_the_charge_and_takes_the_narrow_resistance(tmp_path):
    # settled, vctrl is the charge over C1 + C2 plus i R C1^2 / (C1 + C2)^2, so the lines before and
    # after the switch meet at the switch less the change of i R alone
    _, trace = run_case(tmp_path, stalled_ring(30e-6, 10.4e-6), stop=1.9e-6, switches=(1e-6,))
    before, after = np.polyval(line(trace, 0.5e-6, 0.95e-6), 1e-6), np.polyval(line(trace, 1.4e-6, 1.85e-6), 1e-6)
    share = 17.5 / 18.3
    assert after - before == pytest.approx((10.4e-6 * 12800 - 30e-6 * 8500) * share**2, rel=1e-3)


def test_narrow_setting_from_power_up(tmp_path):
    _, trace = run_case(tmp_path, stalled_ring(30e-6, 10.4e-6), stop=1.9e-6, bw=1)
    assert slew(trace, 0.5e-6, 1.85e-6) == pytest.approx(10.4e-6 / 18.3e-12, rel=1e-3)


def test_switch_keeps_vctrl_continuous(tmp_path):
    # while slewing, about 0.24 V lies across R, which a switch must not drop
    _, trace = run_case(tmp_path, stalled_ring(30e-6, 10.4e-6), stop=1.9e-6, switches=(1e-6,))
    after = np.searchsorted(trace[:, 0], 1e-6)
    assert abs(trace[after, 1] - trace[after - 1, 1]) < 3e-3

    # locked
    _, trace = run_case(tmp_path, (CASES / "model_params_tt.txt").read_text(), stop=3.01e-6, switches=(2.5e-6,))
    steps = np.abs(np.diff(trace[:, 1]))
    around = (trace[1:, 0] >= 2.49e-6) & (trace[1:, 0] <= 2.51e-6)
    before = (trace[1:, 0] >= 2.3e-6) & (trace[1:, 0] < 2.49e-6)
    assert steps[around].max() < 1e-3
    assert steps[around].max() < 3 * steps[before].max()


def test_loop_stays_locked_through_both_switches(tmp_path):
    edges, _ = run_case(tmp_path, (CASES / "model_params_tt.txt").read_text(), stop=5.21e-6, switches=(3.2e-6, 4.2e-6))
    assert measure.largest_window_error(edges, TARGET_HZ, REFERENCE_PERIOD, WINDOW_CYCLES, 3.2e-6, 5.2e-6) < TOLERANCE_PCT


def coarse_curve(vdd, centre, kvco=700e6):
    voltages = np.append(np.arange(0, vdd - 1e-6, model.COARSE_STEP), vdd)
    return voltages, 400e6 + kvco * (voltages - centre)


@pytest.mark.parametrize("vdd, centre", [(1.98, 0.734), (1.8, 0.825), (1.62, 1.074), (1.8, 0.9)])
def test_fine_band_follows_the_coarse_crossing(vdd, centre):
    low, high = model.fine_band(*coarse_curve(vdd, centre))
    assert low <= centre - model.KVCO_SPAN - 2 * model.FINE_STEP
    assert high >= centre + model.KVCO_SPAN + 2 * model.FINE_STEP
    assert high - low <= 2 * model.FINE_REACH
    for end in (low, high):
        assert end / model.FINE_STEP == pytest.approx(round(end / model.FINE_STEP), abs=1e-6)


def test_fine_band_needs_room_inside_the_sweep():
    with pytest.raises(measure.MeasurementError):
        model.fine_band(*coarse_curve(1.8, 1.75))
