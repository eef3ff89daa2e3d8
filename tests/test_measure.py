import math
from pathlib import Path

import numpy as np
import pytest

from pirl import measure
from pirl.measure import MeasurementError
from pirl.bench import device_noise
from pirl.waves import read_columns, read_printed

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def clock(name):
    columns = read_columns(CASES / name, ["time", "v(out)"])
    return measure.rising_edges(columns["time"], columns["v(out)"], VDD / 2, hysteresis=VDD / 10)


# known clock

def test_rising_edges_of_known_clock():
    edges = clock("clock_400mhz.txt")
    assert edges[0] == pytest.approx(1.05e-9, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 2.5e-9), abs=1e-15)


def test_window_frequency_of_known_clock():
    frequency = measure.window_frequency(clock("clock_400mhz.txt"), 10e-9, 190e-9)
    assert not frequency.bound
    assert frequency.hz == pytest.approx(400e6, rel=1e-9)


def test_mean_frequency_of_known_clock():
    assert measure.mean_frequency(clock("clock_400mhz.txt"), 50e-9, 150e-9) == pytest.approx(400e6, rel=1e-9)


def test_window_without_edges_gives_bound():
    frequency = measure.window_frequency(np.array([5e-9]), 10e-9, 40e-9)
    assert frequency.bound
    assert frequency.hz == pytest.approx(2 / 30e-9)
    assert "bound" in frequency.describe()


# known phase step

def test_mean_frequency_across_phase_step():
    edges = clock("phase_step.txt")
    assert measure.mean_frequency(edges, 20e-9, 90e-9) == pytest.approx(400e6, rel=1e-9)
    assert measure.mean_frequency(edges, 50e-9, 150e-9) == pytest.approx(39.9 / 100e-9, rel=1e-9)


def test_window_must_lie_within_edges():
    with pytest.raises(measure.MeasurementError):
        measure.mean_frequency(clock("clock_400mhz.txt"), 0.0, 100e-9)


# lock time

def edges_with_step(before, after, switch, stop):
    first = np.arange(0.0, switch, 1 / before)
    return np.concatenate((first, np.arange(first[-1] + 1 / after, stop, 1 / after)))


def test_lock_time_after_frequency_step():
    edges = edges_with_step(390e6, 400e6, 1e-6, 3.01e-6)
    assert measure.lock_time(edges, 400e6, 20e-9, 20, 0.1, 3e-6) == pytest.approx(1.4e-6)


def test_lock_time_counts_a_late_miss():
    edges = edges_with_step(390e6, 400e6, 1e-6, 3.01e-6)
    slip = np.clip((edges - 2.0e-6) / 0.1e-6, 0.0, 1.0) * 1.1e-9
    assert measure.lock_time(edges + slip, 400e6, 20e-9, 20, 0.1, 3e-6) == pytest.approx(2.48e-6)


def test_lock_time_is_none_when_never_locked():
    edges = np.arange(0.0, 3.01e-6, 1 / 390e6)
    assert measure.lock_time(edges, 400e6, 20e-9, 20, 0.1, 3e-6) is None


def test_largest_window_error_after_the_start():
    # 400 MHz with a slip of 0.8 ns spread over 100 ns from 1.4 us: a window holding the whole slip
    # is 0.8 ns / 400 ns = 0.2% slow, and windows that begin before 1.0 us are not counted
    edges = np.arange(0.0, 2.51e-6, 2.5e-9)
    slip = np.clip((edges - 1.4e-6) / 0.1e-6, 0.0, 1.0) * 0.8e-9
    early = np.clip((edges - 0.4e-6) / 0.1e-6, 0.0, 1.0) * 1.6e-9
    error = measure.largest_window_error(edges + slip + early, 400e6, 20e-9, 20, 1.0e-6, 2.5e-6)
    assert error == pytest.approx(0.2, rel=1e-3)
    assert measure.largest_window_error(edges + early, 400e6, 20e-9, 20, 1.0e-6, 2.5e-6) == pytest.approx(0.0, abs=1e-9)
    assert measure.largest_window_error(edges + early, 400e6, 20e-9, 20, 0.3e-6, 2.5e-6) == pytest.approx(0.4, rel=1e-3)


def test_largest_window_error_needs_a_window():
    with pytest.raises(MeasurementError):
        measure.largest_window_error(np.arange(0.0, 2.51e-6, 2.5e-9), 400e6, 20e-9, 20, 2.2e-6, 2.5e-6)


def test_peak_excursion_keeps_its_sign():
    time = np.linspace(0, 1e-6, 100001)
    edges = np.arange(0.1e-9, 1e-6, 2.5e-9)
    for bump in (2e-3, -3e-3):
        vctrl = 0.9 + bump * np.exp(-(((time - 0.6e-6) / 30e-9) ** 2)) + 0.05 * np.sin(2 * np.pi * 400e6 * time)
        excursion = measure.peak_excursion(time, vctrl, edges, (0.1e-6, 0.4e-6), (0.5e-6, 0.8e-6))
        assert excursion == pytest.approx(bump, rel=0.02)


def test_peak_excursion_needs_edges_in_both_windows():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        measure.peak_excursion(time, np.zeros_like(time), np.arange(0.1e-9, 0.45e-6, 2.5e-9), (0.1e-6, 0.4e-6),
                               (0.5e-6, 0.8e-6))


# ripple and power

def test_ripple_averages_each_period():
    time = np.linspace(0, 400e-9, 400001)
    vctrl = 0.9 + 0.005 * np.sin(2 * np.pi * 50e6 * time) + 0.05 * np.sin(2 * np.pi * 400e6 * time)
    edges = np.arange(0.1e-9, 400e-9, 2.5e-9)
    value = measure.ripple(time, vctrl, edges, 0.0, 400e-9)
    assert 0.0090 < value < 0.0098


def test_window_mean():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.window_mean(time, np.array([0.0, 2.0, 2.0, 0.0]), 1.0, 2.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, time, 1.0, 4.0)


# phase settling, duty and spur

REFERENCE = np.arange(100e-9, 500e-9, 20e-9)


def test_phase_offset_sign_and_size():
    offsets = measure.phase_offsets(REFERENCE, REFERENCE + 37e-12, 0.0, 1e-6)
    assert offsets == pytest.approx(np.full(len(REFERENCE), 37e-12), abs=1e-18)
    assert measure.phase_offsets(REFERENCE + 37e-12, REFERENCE, 0.0, 1e-6) == pytest.approx(np.full(len(REFERENCE), -37e-12), abs=1e-18)


def test_phase_drift_over_window():
    drift = np.linspace(0.0, 6.4e-12, len(REFERENCE))
    offsets = measure.phase_offsets(REFERENCE, REFERENCE - 10e-12 + drift, 0.0, 1e-6)
    assert np.ptp(offsets) == pytest.approx(6.4e-12, abs=1e-18)
    assert np.mean(offsets) == pytest.approx(-10e-12 + 3.2e-12, abs=1e-18)


def test_phase_offset_needs_feedback_edges():
    with pytest.raises(measure.MeasurementError):
        measure.phase_offsets(REFERENCE, REFERENCE[:1], 0.0, 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.phase_offsets(REFERENCE, REFERENCE[::2], 0.0, 1e-6)


def square(period, duty, stop, delays=None):
    rises = np.arange(1e-9, stop - period, period)
    if delays is not None:
        rises = rises + delays(rises)
    time, value = [0.0], [0.0]
    for rise in rises:
        for t, v in [(rise, 0.0), (rise + 20e-12, VDD), (rise + period * duty, VDD), (rise + period * duty + 20e-12, 0.0)]:
            time.append(t)
            value.append(v)
    return np.array(time), np.array(value), rises


def test_duty_cycle_of_known_clocks():
    for duty in (0.4, 0.5, 0.55):
        time, value, _ = square(2.5e-9, duty, 200e-9)
        assert measure.duty_cycle(time, value, VDD / 2, 10e-9, 190e-9) == pytest.approx(duty, abs=1e-9)


def test_duty_cycle_needs_pulses():
    time, value, _ = square(2.5e-9, 0.5, 200e-9)
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(time, value, VDD / 2, 300e-9, 400e-9)


def test_spur_of_known_modulation():
    levels = []
    for amplitude in (0.5e-12, 1e-12):
        _, _, rises = square(2.5e-9, 0.5, 420e-9, lambda t: amplitude * np.sin(2 * np.pi * 50e6 * t + 0.3))
        spur = measure.timing_spur_dbc(rises, 10e-9, 410e-9 - 1e-12, 50e6)
        assert spur == pytest.approx(20 * np.log10(np.pi * amplitude / 2.5e-9), abs=0.01)
        levels.append(spur)
    assert levels[1] - levels[0] == pytest.approx(6.02, abs=0.01)


def test_spur_ignores_other_frequencies():
    _, _, rises = square(2.5e-9, 0.5, 420e-9, lambda t: 1e-12 * np.sin(2 * np.pi * 100e6 * t))
    assert measure.timing_spur_dbc(rises, 10e-9, 410e-9 - 1e-12, 50e6) < -100


def test_spur_needs_edges():
    with pytest.raises(measure.MeasurementError):
        measure.timing_spur_dbc(np.arange(5) * 2.5e-9, 0.0, 1e-6, 50e6)


# divider count

def test_cycles_per_period_of_a_divide_by_eight():
    clock = np.arange(0.0, 100e-9, 1e-9)
    divided = np.arange(0.3e-9, 100e-9, 8e-9)
    assert list(measure.cycles_per_period(clock, divided, 0.0)) == [8] * 12


def test_cycles_per_period_shows_a_missed_count():
    clock = np.arange(0.0, 100e-9, 1e-9)
    divided = np.concatenate((np.arange(0.3e-9, 40e-9, 8e-9), np.arange(39.3e-9, 100e-9, 8e-9)))
    counts = measure.cycles_per_period(clock, divided, 0.0)
    assert counts.min() == 7 and counts.max() == 8
    with pytest.raises(measure.MeasurementError):
        measure.cycles_per_period(clock, divided, 99e-9)


# up and down pulses

def test_updown_offset_of_known_pulses():
    columns = read_columns(CASES / "updown_offset.txt", ["time", "v(up)", "v(dn)"])
    offset = measure.updown_offset(columns["time"], columns["v(up)"], columns["v(dn)"], VDD / 2)
    assert offset == pytest.approx(100e-12, abs=1e-15)
    assert measure.mean_width(columns["time"], columns["v(dn)"], VDD / 2) == pytest.approx(200e-12, abs=1e-15)


def test_mean_width_counts_only_pulses_that_rise_in_the_window():
    time = np.linspace(0, 40e-9, 40001)
    level = np.zeros_like(time)
    for rise, width in ((1e-9, 20e-12), (20e-9, 180e-12), (30e-9, 190e-12)):
        level[(time >= rise) & (time < rise + width)] = VDD
    assert measure.mean_width(time, level, VDD / 2, 15e-9, 35e-9) == pytest.approx(185e-12, abs=2e-12)
    assert measure.mean_width(time, level, VDD / 2) == pytest.approx(130e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        measure.mean_width(time, level, VDD / 2, 35e-9, 40e-9)


# net charge curve

OFFSETS = np.array([-100, -75, -50, -25, -20, -15, -10, -5, 0, 5, 10, 15, 20, 25, 50, 75, 100]) * 1e-12
ICP = 20e-6


def test_linear_charge_curve():
    charges = ICP * OFFSETS
    assert measure.reversals(OFFSETS, charges) == 0
    assert measure.slope_ratio(OFFSETS, charges) == pytest.approx(1.0)
    assert measure.wrong_sign(OFFSETS, charges) == 0


def test_swapped_charge_curve_has_wrong_sign():
    charges = -ICP * OFFSETS
    assert measure.wrong_sign(OFFSETS, charges) == 8
    assert measure.reversals(OFFSETS, charges) == len(OFFSETS) - 1
    assert measure.slope_ratio(OFFSETS, charges) == pytest.approx(1.0)


def test_flat_charge_curve_has_no_slope_ratio():
    with pytest.raises(measure.MeasurementError):
        measure.slope_ratio(OFFSETS, np.zeros_like(OFFSETS))


def test_dead_zone_gives_low_slope_ratio():
    charges = ICP * np.sign(OFFSETS) * np.maximum(np.abs(OFFSETS) - 15e-12, 0.0)
    assert measure.slope_ratio(OFFSETS, charges) == pytest.approx(0.0)


def test_offset_curve_shows_wrong_sign_near_zero():
    charges = ICP * (OFFSETS - 30e-12)
    assert measure.wrong_sign(OFFSETS, charges) == 1


def test_half_slope_is_measured():
    charges = ICP * np.where(np.abs(OFFSETS) <= 10e-12, 0.5 * OFFSETS, np.sign(OFFSETS) * (5e-12 + (np.abs(OFFSETS) - 10e-12)))
    assert measure.slope_ratio(OFFSETS, charges) == pytest.approx(0.5)


def test_charge_curve_in_either_order():
    charges = ICP * OFFSETS
    charges[OFFSETS == 50e-12] = ICP * 80e-12
    forward = (measure.reversals(OFFSETS, charges), measure.slope_ratio(OFFSETS, charges))
    backward = (measure.reversals(OFFSETS[::-1], charges[::-1]), measure.slope_ratio(OFFSETS[::-1], charges[::-1]))
    assert forward == backward
    assert forward[0] == 1


def test_slope_ratio_takes_the_smaller_side():
    charges = ICP * np.where(OFFSETS > 0, OFFSETS, 0.5 * OFFSETS)
    charges = np.where((OFFSETS < 0) & (OFFSETS >= -10e-12), ICP * 0.1 * OFFSETS, charges)
    assert measure.slope_ratio(OFFSETS, charges) == pytest.approx(0.2, rel=1e-6)
    assert measure.slope_ratio(-OFFSETS, -charges) == pytest.approx(0.2, rel=1e-6)


def test_resample_reads_a_line_at_the_nominal_offsets():
    drift = 0.1e-12 * np.arange(len(OFFSETS)) - 1.2e-12
    lags = OFFSETS + drift
    charges = ICP * (lags + 7e-12)
    assert measure.resample(lags, charges, OFFSETS, 2.5e-12) == pytest.approx(ICP * (OFFSETS + 7e-12), abs=1e-22)


def test_resample_reads_between_points_of_a_bent_curve():
    lags = np.array([-100, -51, 0, 52, 100]) * 1e-12
    charges = np.array([-4.0, -1.0, 0.0, 2.0, 3.0]) * 1e-15
    read = measure.resample(lags, charges, np.array([-102, -50, 26, 101]) * 1e-12, 2.5e-12)
    expected = np.array([-4.0 - 2 * 3.0 / 49, -1.0 + 1 / 51, 1.0, 3.0 + 1 / 48]) * 1e-15
    assert read == pytest.approx(expected, abs=1e-21)


def test_resample_refuses_to_reach_far_past_the_ends():
    lags = OFFSETS * 0.9
    with pytest.raises(measure.MeasurementError):
        measure.resample(lags, ICP * lags, OFFSETS, 2.5e-12)


def test_zero_crossing_of_offset_curve():
    assert measure.zero_crossing(OFFSETS, ICP * (OFFSETS + 7e-12)) == pytest.approx(-7e-12)
    assert measure.zero_crossing(OFFSETS[::-1], ICP * (OFFSETS[::-1] - 30e-12)) == pytest.approx(30e-12)
    with pytest.raises(measure.MeasurementError):
        measure.zero_crossing(OFFSETS, ICP * (OFFSETS + 200e-12))


def test_charge_curve_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.reversals(OFFSETS, ICP * OFFSETS[:-1])
    with pytest.raises(measure.MeasurementError):
        measure.reversals(OFFSETS, np.where(OFFSETS == 0, np.nan, ICP * OFFSETS))
    with pytest.raises(measure.MeasurementError):
        measure.slope_ratio(OFFSETS[2:-2], ICP * OFFSETS[2:-2])


# pump mismatch

def test_mismatch_picks_the_worst_in_either_order():
    up = np.array([20.0, 20.5, 21.0, 20.2]) * 1e-6
    down = np.array([20.0, 20.0, 20.0, 20.1]) * 1e-6
    expected = 1.0 / 20.5 * 100
    assert measure.mismatch_pct(up, down) == pytest.approx(expected)
    assert measure.mismatch_pct(up[::-1], down[::-1]) == pytest.approx(expected)
    assert measure.mismatch_pct(down, up) == pytest.approx(expected)


def test_signed_mismatch_keeps_the_sign():
    assert measure.signed_mismatch_pct(20.5e-6, 20e-6) == pytest.approx(0.5 / 20.25 * 100)
    assert measure.signed_mismatch_pct(20e-6, 20.5e-6) == pytest.approx(-0.5 / 20.25 * 100)
    with pytest.raises(measure.MeasurementError):
        measure.signed_mismatch_pct(20e-6, -20e-6)


def test_mismatch_rejects_bad_currents():
    with pytest.raises(measure.MeasurementError):
        measure.mismatch_pct([20e-6], [-20e-6])
    with pytest.raises(measure.MeasurementError):
        measure.mismatch_pct([20e-6, np.nan], [20e-6, 20e-6])
    with pytest.raises(measure.MeasurementError):
        measure.mismatch_pct([20e-6, 20e-6], [20e-6])


# locked control voltage

def linear_vco(voltage):
    return measure.Frequency(400e6 + 700e6 * (voltage - 0.9))


def test_locate_finds_locked_control():
    voltage, log = measure.locate(linear_vco, 0.5, 1.5, 400e6, 0.5e-3)
    assert voltage == pytest.approx(0.9, abs=1e-6)
    assert len(log) <= 5


def bent_vco(lock):
    """A ring with a floor below 0.5 V and a curve above it that meets 400 MHz at lock."""
    gain = 175e6 / (lock - 0.5) ** 1.2

    def probe(voltage):
        if voltage < 0.35:
            return measure.Frequency(225e6, bound=True)
        return measure.Frequency(225e6 + gain * max(voltage - 0.5, 0.0) ** 1.2)
    return probe


@pytest.mark.parametrize("lock", [0.7, 0.85, 0.94, 1.07, 1.25, 1.4])
def test_locate_on_a_bent_curve_within_the_tolerance(lock):
    voltage, log = measure.locate(bent_vco(lock), 0.3, 1.5, 400e6, 0.5e-3)
    assert voltage == pytest.approx(lock, abs=0.25e-3)
    # fewer probes than halving 1.2 V to the same bracket would take (2 ends and 12 halvings)
    assert len(log) <= 10


def test_locate_fails_when_not_bracketed():
    with pytest.raises(measure.NotBracketed):
        measure.locate(linear_vco, 0.95, 1.5, 400e6, 0.5e-3)
    with pytest.raises(measure.NotBracketed):
        measure.locate(linear_vco, 0.5, 0.85, 400e6, 0.5e-3)


def test_locate_fails_after_its_probes():
    with pytest.raises(measure.MeasurementError):
        measure.locate(bent_vco(0.94), 0.3, 1.5, 400e6, 1e-9, most=6)
    with pytest.raises(measure.MeasurementError):
        measure.locate(linear_vco, 0.5, 1.5, 400e6, 0.0)


def test_locate_uses_a_bound_only_where_it_decides():
    def stalled_below(voltage):
        return measure.Frequency(66e6, bound=True) if voltage < 0.6 else linear_vco(voltage)

    voltage, _ = measure.locate(stalled_below, 0.3, 1.5, 400e6, 0.5e-3)
    assert voltage == pytest.approx(0.9, abs=0.25e-3)

    def loose_bound(voltage):
        return measure.Frequency(1e9, bound=True) if voltage < 0.6 else linear_vco(voltage)

    with pytest.raises(measure.MeasurementError):
        measure.locate(loose_bound, 0.3, 1.5, 400e6, 0.5e-3)


# phase noise

def test_phase_noise_of_known_jitter():
    expected = 10 * np.log10((400e6) ** 3 * 6 * (1e-12) ** 2 / (1e6) ** 2)
    assert measure.dbc(measure.ring_phase_noise(400e6, 1e6, 1e-12, 3)) == pytest.approx(expected)
    assert measure.dbc(measure.ring_phase_noise(400e6, 1e6, 2e-12, 3)) == pytest.approx(expected + 20 * np.log10(2))
    assert measure.dbc(measure.ring_phase_noise(400e6, 2e6, 1e-12, 3)) == pytest.approx(expected - 20 * np.log10(2))


def test_tuning_noise_of_known_density():
    assert measure.dbc(measure.tuning_phase_noise(100e6, 10e-9, 1e6)) == pytest.approx(10 * np.log10(0.5e-12))
    assert measure.dbc(measure.tuning_phase_noise(200e6, 10e-9, 1e6)) == pytest.approx(10 * np.log10(2e-12))
    with pytest.raises(measure.MeasurementError):
        measure.dbc(0.0)


# garbled input

def test_missing_file_fails():
    with pytest.raises(measure.MeasurementError):
        read_columns(CASES / "no_such_file.txt", ["time"])


def test_truncated_column_fails():
    with pytest.raises(measure.MeasurementError):
        read_columns(CASES / "truncated_column.txt", ["time", "v(out)"])


def test_not_a_number_fails():
    with pytest.raises(measure.MeasurementError):
        read_columns(CASES / "not_a_number.txt", ["time", "v(out)"])


def test_missing_column_fails():
    with pytest.raises(measure.MeasurementError):
        read_columns(CASES / "clock_400mhz.txt", ["time", "v(clk)"])


# noise summary

def test_resistor_share_of_known_summary():
    values = read_printed(CASES / "stage_noise.txt")
    devices = device_noise(values)
    assert sorted(devices) == ["onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8", "onoise_r.xvco.xrw1.rbody"]
    assert measure.noise_share(devices, values["onoise_spectrum"], ["onoise_r.xvco.xrw1.rbody"]) == pytest.approx(0.36)
    assert measure.noise_share(devices, values["onoise_spectrum"], ["onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8"]) == pytest.approx(0.64)


def test_noise_share_must_add_up():
    devices = {"onoise_r.a": 3e-7, "onoise.m.b": 4e-7}
    with pytest.raises(measure.MeasurementError):
        measure.noise_share(devices, 6e-7, ["onoise_r.a"])
    with pytest.raises(measure.MeasurementError):
        measure.noise_share(devices, 5e-7, [])
    with pytest.raises(measure.MeasurementError):
        measure.noise_share(devices, 5e-7, ["onoise_r.c"])


def test_noise_summary_must_parse(tmp_path):
    with pytest.raises(measure.MeasurementError):
        read_printed(tmp_path / "missing.txt")
    (tmp_path / "garbled.txt").write_text("onoise_spectrum = 5e-7\nonoise_r.a 3e-7\n")
    with pytest.raises(measure.MeasurementError):
        read_printed(tmp_path / "garbled.txt")


PERIOD_400MHZ = 2.5e-9


def test_jitter_of_a_tone_inside_and_outside_the_band():
    index = np.arange(80000)
    for frequency, expected in ((1e6, 1e-12 / math.sqrt(2)), (50e6, 0.0)):
        edges = index * PERIOD_400MHZ + 1e-12 * np.sin(2 * math.pi * frequency * index * PERIOD_400MHZ)
        assert measure.integrated_jitter(edges, 10e3, 25e6) == pytest.approx(expected, abs=1e-15)


def test_jitter_scales_with_the_error_and_ignores_a_frequency_offset():
    index = np.arange(80000)
    tone = np.sin(2 * math.pi * 2e6 * index * PERIOD_400MHZ)
    small = measure.integrated_jitter(index * PERIOD_400MHZ + 1e-12 * tone, 10e3, 25e6)
    large = measure.integrated_jitter(index * 1.01 * PERIOD_400MHZ + 2e-12 * tone, 10e3, 25e6)
    assert large == pytest.approx(2 * small, rel=1e-3)


def test_jitter_needs_a_long_enough_record():
    edges = np.arange(1000) * PERIOD_400MHZ
    with pytest.raises(MeasurementError):
        measure.integrated_jitter(edges, 10e3, 25e6)
    with pytest.raises(MeasurementError):
        measure.integrated_jitter(edges[::-1], 1e6, 25e6)


def test_phase_noise_of_white_timing_error():
    index = np.arange(200000)
    sigma = 1e-12
    edges = index * PERIOD_400MHZ + np.random.default_rng(3).normal(0, sigma, len(index))
    offsets, level = measure.phase_noise_spectrum(edges, 20000)
    expected = (2 * math.pi / PERIOD_400MHZ) ** 2 * sigma**2 * PERIOD_400MHZ
    assert np.mean(level) == pytest.approx(expected, rel=0.03)
    assert offsets[0] == pytest.approx(1 / (20000 * PERIOD_400MHZ))


def test_phase_noise_needs_two_segments():
    with pytest.raises(MeasurementError):
        measure.phase_noise_spectrum(np.arange(30000) * PERIOD_400MHZ, 20000)
