import re

import numpy as np
import pytest

from pirl import bench, spice
from pirl.measure import MeasurementError

VDD = 1.8
RING = 2.52e-9
NETLIST = """* extracted
.subckt pirl ref out vdd vss
X0 vdd vctrl clk vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 vctrl vss 1e-15
.ends pirl
"""


def test_probe_port_is_added_and_the_cell_renamed(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    lines = spice.with_ports(source, tmp_path / "probe.spice", "pirl", "pirl_probe", ["vctrl"]).read_text().splitlines()
    assert lines[1] == ".subckt pirl_probe ref out vdd vss vctrl"
    assert lines[-1] == ".ends pirl_probe"
    assert lines[2:4] == NETLIST.splitlines()[2:4]


@pytest.mark.parametrize("cell, nets, text", [
    ("pfd", ["vctrl"], NETLIST),
    ("pirl", ["fb"], NETLIST),
    ("pirl", ["out"], NETLIST),
    ("pirl", ["vctrl"], NETLIST + NETLIST),
    ("pirl", ["vctrl"], NETLIST.replace(".ends pirl\n", "")),
])
def test_probe_port_refuses_what_it_cannot_reach(tmp_path, cell, nets, text):
    source = tmp_path / "cells.spice"
    source.write_text(text)
    with pytest.raises(MeasurementError):
        spice.with_ports(source, tmp_path / "probe.spice", cell, "pirl_probe", nets)


def test_reference_ramps_are_centred_on_the_edges():
    source = bench.reference_source([40e-9, 60.0001e-9], VDD)
    points = [float(value) for value in re.fullmatch(r"vref refsrc 0 pwl\((.*)\)", source)[1].split()]
    times, levels = points[0::2], points[1::2]
    assert times[1:5] == pytest.approx([39.95e-9, 40.05e-9, 49.95e-9, 50.05e-9], abs=1e-18)
    assert levels[1:5] == [0, VDD, VDD, 0]
    assert np.interp(60.0001e-9, times, levels) == pytest.approx(VDD / 2)
    assert bench.reference_source([], VDD) == "vref refsrc 0 0"


def test_reference_refuses_edges_closer_than_half_a_period():
    with pytest.raises(MeasurementError):
        bench.reference_source([40e-9, 49e-9], VDD)


def cycle_wave(charges, lead=0.0):
    """A held node's current: a ring kickback of 50 uA at the ring's period and a pulse of the given
    charge 300 ps after each reference edge, which falls 2.2 ns after an out edge."""
    out = 1e-9 + RING * np.arange(200)
    reference = out[8::8][:len(charges)] + 2.2e-9 + lead
    time = np.union1d(np.linspace(0, out[-1], 400001), out)
    current = 50e-6 * np.sin(2 * np.pi * (time - out[0]) / RING + 0.4)
    width = 80e-12
    for edge, charge in zip(reference, charges):
        current += charge / (width * np.sqrt(np.pi)) * np.exp(-(((time - edge - 300e-12) / width) ** 2))
    return time, current, reference, out


def test_cycle_charges_of_known_pulses():
    charges = [3e-15, -1.5e-15, 0.2e-15, -4e-15]
    time, current, reference, out = cycle_wave(charges)
    assert bench.cycle_charges(time, current, reference, out) == pytest.approx(charges, abs=2e-18)


def test_cycle_charges_cancel_the_kickback_only_over_whole_periods():
    time, current, reference, out = cycle_wave([0.0] * 3)
    whole = bench.cycle_charges(time, current, reference, out)
    assert max(abs(charge) for charge in whole) < 2e-18
    fixed = [abs(bench.measure.window_integral(time, current, edge - 2e-9, edge + 18e-9)) for edge in reference]
    assert max(fixed) > 1e-16


def test_cycle_charges_need_whole_periods_around_each_edge():
    time, current, reference, out = cycle_wave([1e-15] * 3)
    with pytest.raises(MeasurementError):
        bench.cycle_charges(time, current, reference, out[:30])
    with pytest.raises(MeasurementError):
        bench.cycle_charges(time, current, reference - 21e-9, out)


def fake_sweep(monkeypatch, drift):
    """macro_sweep replaced by a wave whose fb lands drift(k) from the k-th offset of the sequence,
    with a net charge of 1 fC per 25 ps of lag."""
    sequence = np.array(bench.MACRO_SEQUENCE_PS) * 1e-12
    lags = sequence + drift(np.arange(len(sequence)))
    time, current, reference, out = cycle_wave(list(lags / 25e-12 * 1e-15))

    def sweep(netlist, name, vctrl, setting, rises):
        return {"time": time, "i(vhold)": current}, reference, lags, out
    monkeypatch.setattr(bench, "macro_sweep", sweep)
    return sequence, lags


def test_charge_curve_keeps_the_measured_lags_and_carries_the_error(monkeypatch):
    sequence, lags = fake_sweep(monkeypatch, lambda k: -0.1e-12 * k)
    rises = np.arange(len(sequence)) * 20e-9
    charges, measured, carried = bench.macro_charge_curve("netlist", 0.9, rises, "wide")
    assert measured == pytest.approx(lags[bench.MACRO_WARMUP:])
    assert charges == pytest.approx(lags[bench.MACRO_WARMUP:] / 25e-12 * 1e-15, abs=2e-18)
    assert carried == pytest.approx(rises - 0.1e-12 * np.arange(len(sequence)))


def test_charge_curve_refuses_fb_placed_too_far_from_an_offset(monkeypatch):
    fake_sweep(monkeypatch, lambda k: np.where(k == 5, bench.MACRO_PLACEMENT * 1.2, 0.0))
    with pytest.raises(MeasurementError):
        bench.macro_charge_curve("netlist", 0.9, np.zeros(len(bench.MACRO_SEQUENCE_PS)), "wide")
