import re

import numpy as np
import pytest

from pirl import bench
from pirl.measure import MeasurementError

VDD = 1.8
EDGE = 50e-12
NARROW_START, NARROW_STOP = bench.MODE_SWITCHES
STOP = bench.MODE_STOP + bench.MODE_MARGIN


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def square(rises, period, grid):
    """A clock with the given rising edges, 50% duty and linear edges, sampled on grid."""
    level = np.zeros_like(grid)
    for rise in rises:
        level += np.clip((grid - rise) / EDGE, 0, 1) - np.clip((grid - rise - period / 2) / EDGE, 0, 1)
    return VDD * level


def write_run(path, slip=0.2e-9, wide_error=0.0):
    """A mode run: out at 400 MHz (off by wide_error before the first switch) with a slip of out's
    phase over 1.20 to 1.25 us, vctrl with 0.1 mV of 50 MHz ripple, a -1 mV bump after the first
    switch and a +0.5 mV bump after the second, fb 10 ps late in the wide setting and 5 ps early
    in the narrow one."""
    period = 2.5e-9
    rises = np.arange(10e-9, STOP + period, period)
    rises = rises - np.clip(NARROW_START - rises, 0, None) * wide_error
    rises = rises + np.clip((rises - 1.20e-6) / 0.05e-6, 0, 1) * slip
    references = np.arange(100e-9, STOP, 20e-9)
    lag = np.where((references > NARROW_START) & (references < NARROW_STOP), -5e-12, 10e-12)
    grid = np.union1d(np.linspace(0, STOP, 200001), np.concatenate([references, references + lag]))
    out = np.zeros_like(grid)
    for start in range(0, len(rises), 200):
        out += square(rises[start:start + 200], period, grid)
    vctrl = (0.9 + 1e-4 * np.sin(2 * np.pi * 50e6 * grid) - 1e-3 * np.exp(-(((grid - 1.1e-6) / 30e-9) ** 2))
             + 0.5e-3 * np.exp(-(((grid - 1.8e-6) / 30e-9) ** 2)))
    columns = [grid, out, vctrl, square(references, 20e-9, grid), square(references + lag, 20e-9, grid)]
    lines = ["time v(out) v(xdut.vctrl) v(ref) v(xdut.fb)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_mode_figures_of_known_run(tmp_path, supply, capsys):
    bench.mode_figures(write_run(tmp_path / "mode.txt"))
    found = figures(capsys.readouterr().out)
    assert found["wide_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["freq_error_pct"] == pytest.approx(0.2e-9 / 400e-9 * 100, rel=1e-3)
    assert 0.18 < found["ripple_narrow_mv"] < 0.2
    assert found["phase_offset_wide_ps"] == pytest.approx(10, abs=0.01)
    assert found["phase_offset_narrow_ps"] == pytest.approx(-5, abs=0.01)
    assert found["excursion_narrow_mv"] == pytest.approx(-1.0, abs=0.1)
    assert found["excursion_wide_mv"] == pytest.approx(0.5, abs=0.1)


def test_mode_error_doubles_with_the_slip(tmp_path, supply, capsys):
    bench.mode_figures(write_run(tmp_path / "mode.txt", slip=0.4e-9))
    assert figures(capsys.readouterr().out)["freq_error_pct"] == pytest.approx(0.1, rel=1e-3)


def test_mode_run_unlocked_before_the_switch_fails(tmp_path, supply):
    with pytest.raises(MeasurementError):
        bench.mode_figures(write_run(tmp_path / "mode.txt", wide_error=0.002))


def test_mode_run_cut_short_fails(tmp_path, supply):
    path = write_run(tmp_path / "mode.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 9 // 10]) + "\n")
    with pytest.raises(MeasurementError):
        bench.mode_figures(path)
