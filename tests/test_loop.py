import math

import pytest

from pirl import loop
from pirl.measure import MeasurementError


def test_margin_at_the_filter_optimum():
    # crossover placed at the geometric mean of zero and pole, where the filter's phase lead peaks
    c1, c2, resistance = 20e-12, 1e-12, 10e3
    zero = 1 / (2 * math.pi * resistance * c1)
    pole = (c1 + c2) / (2 * math.pi * resistance * c1 * c2)
    target = math.sqrt(zero * pole)
    lead = math.degrees(math.atan(target / zero) - math.atan(target / pole))
    kvco = 600e6
    gain = abs(loop.open_loop(target, 1.0, resistance, c1, c2, kvco))
    crossover, phase = loop.margin(1.0 / gain, resistance, c1, c2, kvco)
    assert crossover == pytest.approx(target, rel=1e-3)
    assert phase == pytest.approx(lead - 360 * target / (2 * loop.REFERENCE_HZ), abs=0.05)


def test_crossover_follows_kvco_and_current():
    base, _ = loop.margin(30e-6, 8.5e3, 21e-12, 0.75e-12, 670e6)
    doubled, _ = loop.margin(30e-6, 8.5e3, 21e-12, 0.75e-12, 1340e6)
    assert 1.8 < doubled / base < 2.1
    assert loop.margin(60e-6, 8.5e3, 21e-12, 0.75e-12, 670e6)[0] == pytest.approx(doubled, rel=1e-3)


def test_margin_rejects_bad_values():
    with pytest.raises(MeasurementError):
        loop.margin(30e-6, 8.5e3, 21e-12, 0.75e-12, -670e6)
    with pytest.raises(MeasurementError):
        loop.margin(1e-12, 8.5e3, 21e-12, 0.75e-12, 670e6)
