import numpy as np
import pytest

from pirl.filter import fit, read_impedance
from pirl.measure import MeasurementError

R = 8.5e3
SEGMENT = 4.3e3
NODE = 0.3e-12
C1 = 17.5e-12
C2 = 0.6e-12


def sweep(stop=25e6, points_per_decade=50):
    count = int(np.ceil(points_per_decade * np.log10(stop / 10e3))) + 1
    return np.logspace(4, np.log10(stop), count)


def network(frequency, resistance=R, c1=C1, c2=C2, segment=0.0, node=0.0):
    """R, then the segment with the bottom plates' capacitance across it, then C1, with C2 across all."""
    s = 2j * np.pi * frequency
    branch = resistance + segment / (1 + s * segment * node) + 1 / (s * c1)
    return 1 / (1 / branch + s * c2)


def write(path, frequency, impedance):
    lines = [" frequency         zr                zi               "]
    lines += [f" {f:.10e}  {z.real:.10e}  {z.imag:.10e} " for f, z in zip(frequency, impedance)]
    path.write_text("\n".join(lines) + "\n")
    return path


def fitted(tmp_path, frequency, impedance):
    return fit(*read_impedance(write(tmp_path / "filter.txt", frequency, impedance)))


# known filters

def test_wide_values(tmp_path):
    frequency = sweep()
    assert fitted(tmp_path, frequency, network(frequency)) == pytest.approx((R, C1, C2), rel=0.01)


def test_narrow_resistance_with_the_node_capacitance(tmp_path):
    frequency = sweep()
    resistance, c1, c2 = fitted(tmp_path, frequency, network(frequency, segment=SEGMENT, node=NODE))
    assert resistance == pytest.approx(R + SEGMENT, rel=0.01)
    assert c1 == pytest.approx(C1, rel=0.01)


def test_doubled_resistance_reads_double(tmp_path):
    frequency = sweep()
    resistance, c1, _ = fitted(tmp_path, frequency, network(frequency, resistance=2 * R))
    assert resistance == pytest.approx(2 * R, rel=0.01)
    assert c1 == pytest.approx(C1, rel=0.01)


def test_doubled_c1_reads_double(tmp_path):
    frequency = sweep()
    resistance, c1, _ = fitted(tmp_path, frequency, network(frequency, c1=2 * C1))
    assert c1 == pytest.approx(2 * C1, rel=0.01)
    assert resistance == pytest.approx(R, rel=0.01)


# refused inputs

def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "filter.txt", sweep(), network(sweep()))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_impedance(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_impedance(tmp_path / "filter.txt")


def test_band_short_of_25_mhz_fails(tmp_path):
    frequency = sweep(stop=20e6)
    with pytest.raises(MeasurementError):
        read_impedance(write(tmp_path / "filter.txt", frequency, network(frequency)))


def test_sparse_sweep_fails(tmp_path):
    frequency = sweep(points_per_decade=5)
    with pytest.raises(MeasurementError):
        read_impedance(write(tmp_path / "filter.txt", frequency, network(frequency)))


def test_impedance_of_no_rc_filter_fails():
    frequency = sweep()
    with pytest.raises(MeasurementError):
        fit(frequency, np.full(len(frequency), 1e3 + 0j))
