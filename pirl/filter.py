"""Loop filter element values, R, C1 and C2 in each setting, fitted to the filter's impedance at vctrl inside the loop band."""

import argparse
import sys

import numpy as np

from pirl import measure, spice
from pirl.bench import SUFFIXES, locked_control
from pirl.run import guarded, report
from pirl.waves import read_columns

BAND = (10e3, 25e6)
POINTS_PER_DECADE = 10
SETTINGS = {"wide": 0, "narrow": 1}
COLUMNS = ["frequency", "zr", "zi"]
START_PASSES = 5
ITERATIONS = 200
STEP_TOLERANCE = 1e-10
MISFIT_LIMIT = 0.05


def impedance(frequency, resistance, c1, c2):
    """Impedance of R in series with C1, with C2 across both."""
    return _impedance(2j * np.pi * np.asarray(frequency, dtype=float), (resistance, c1, c2))


def _impedance(s, values):
    resistance, c1, c2 = values
    return (1 + s * resistance * c1) / (s * (c1 + c2 + s * resistance * c1 * c2))


def read_impedance(path):
    """Frequency and complex impedance in the band from a filter deck's wrdata file."""
    columns = read_columns(path, COLUMNS)
    frequency = columns["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError(f"{path}: frequency does not rise from above zero")
    low, high = BAND
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise measure.MeasurementError(f"{path}: sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                                       f"does not cover {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    decades = np.log10(frequency[inside])
    widest = 1.0 / POINTS_PER_DECADE + 1e-9
    if (len(decades) < 2 or decades[0] - np.log10(low) > widest or np.log10(high) - decades[-1] > widest
            or np.max(np.diff(decades)) > widest):
        raise measure.MeasurementError(f"{path}: fewer than {POINTS_PER_DECADE} points a decade "
                                       f"from {low:.4g} to {high:.4g} Hz")
    return frequency[inside], columns["zr"][inside] + 1j * columns["zi"][inside]


def _start(s, admittance):
    """R, C1 and C2 from the linear form Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2.

    Each pass weights the equations by the last pass's 1 / |Y (1 + s R C1)|, so that their errors
    approach the relative error of the admittance.
    """
    time_constant = 0.0
    for _ in range(START_PASSES):
        weight = 1.0 / np.abs(admittance * (1 + s * time_constant))
        basis = np.column_stack((-s * admittance, s, s * s)) * weight[:, None]
        basis = np.vstack((basis.real, basis.imag))
        target = admittance * weight
        scale = np.linalg.norm(basis, axis=0)
        solution, *_ = np.linalg.lstsq(basis / scale, np.concatenate((target.real, target.imag)), rcond=None)
        time_constant, total, product = solution / scale
        if not (np.all(np.isfinite(solution)) and time_constant > 0 and total > 0 and product > 0):
            raise measure.MeasurementError("the impedance gives no positive first estimate of R, C1 and C2")
    c2 = product / time_constant
    c1 = total - c2
    if not c1 > 0:
        raise measure.MeasurementError("the impedance gives no positive first estimate of C1")
    return np.array([time_constant / c1, c1, c2])


def _residual(s, measured, values):
    error = (_impedance(s, values) - measured) / np.abs(measured)
    return np.concatenate((error.real, error.imag))


def _jacobian(s, measured, values):
    """Derivatives of the residual by the logarithms of R, C1 and C2."""
    resistance, c1, c2 = values
    numerator = 1 + s * resistance * c1
    denominator = s * (c1 + c2 + s * resistance * c1 * c2)
    derivatives = [
        (s * c1, s * s * c1 * c2),
        (s * resistance, s * (1 + s * resistance * c2)),
        (0 * s, s * (1 + s * resistance * c1)),
    ]
    columns = []
    for value, (d_numerator, d_denominator) in zip(values, derivatives):
        column = value * (d_numerator * denominator - numerator * d_denominator) / denominator**2 / np.abs(measured)
        columns.append(np.concatenate((column.real, column.imag)))
    return np.column_stack(columns)


def fit(frequency, measured):
    """R, C1 and C2 by least squares on the impedance error relative to its magnitude at each point.

    Levenberg-Marquardt steps on the logarithms of the values start from the linear estimate. A fit
    that does not converge, or whose rms misfit exceeds MISFIT_LIMIT, fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(measured))) or np.any(measured == 0):
        raise measure.MeasurementError("impedance holds a zero or a value that is not finite")
    s = 2j * np.pi * frequency
    values = _start(s, 1.0 / measured)
    cost = np.sum(_residual(s, measured, values) ** 2)
    damping = 1e-3
    for _ in range(ITERATIONS):
        residual = _residual(s, measured, values)
        jacobian = _jacobian(s, measured, values)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = values * np.exp(step)
            trial_cost = np.sum(_residual(s, measured, trial) ** 2)
            if np.isfinite(trial_cost) and trial_cost <= cost * (1 + 1e-12):
                break
            damping *= 10
            if damping > 1e12:
                raise measure.MeasurementError("the filter fit does not converge")
        values, cost = trial, trial_cost
        damping = max(damping / 10, 1e-12)
        if np.max(np.abs(step)) < STEP_TOLERANCE:
            break
    else:
        raise measure.MeasurementError(f"the filter fit does not converge in {ITERATIONS} steps")
    misfit = np.sqrt(cost / len(frequency))
    if not misfit <= MISFIT_LIMIT:
        raise measure.MeasurementError(f"the impedance does not follow R in series with C1 and C2 across "
                                       f"(rms misfit {misfit * 100:.3g}%)")
    return tuple(float(value) for value in values)


def misfit_pct(frequency, measured, values):
    error = np.abs(impedance(frequency, *values) - measured) / np.abs(measured)
    return float(np.sqrt(np.mean(error**2)) * 100)


def element_values(vctrl):
    """{"wide": (r_ohm, c1_f, c2_f), "narrow": (...)} of the filter at vctrl, one ac run a setting."""
    folder = spice.run_folder()
    values = {}
    for setting, narrow in SETTINGS.items():
        written, kept = folder / "filter.txt", folder / f"filter_{setting}.txt"
        written.unlink(missing_ok=True)
        kept.unlink(missing_ok=True)
        spice.simulate("bench/filter.sp", f"filter_{setting}", {"vctrl_lock": vctrl, "narrow": narrow})
        if written.is_file():
            written.rename(kept)
        frequency, measured = read_impedance(kept)
        values[setting] = fit(frequency, measured)
        print(f"note: {setting} filter fitted over {BAND[0] / 1e3:.4g} kHz to {BAND[1] / 1e6:.4g} MHz "
              f"({len(frequency)} points), rms misfit {misfit_pct(frequency, measured, values[setting]):.3g}%")
    return values


def filter_bench(args):
    for setting, (resistance, c1, c2) in element_values(locked_control()).items():
        suffix = SUFFIXES[setting]
        report(f"r{suffix}_kohm", resistance / 1e3, digits=5)
        report(f"c1{suffix}_pf", c1 * 1e12, digits=5)
        report(f"c2{suffix}_pf", c2 * 1e12, digits=5)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pirl.filter")
    return guarded(filter_bench, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
