"""Run-folder, supply, report and error-guard helpers of the testbench scripts, and the lock measure's constants."""

import os
from pathlib import Path

from pirl import measure

# lock measure
TARGET_HZ = 400e6
REFERENCE_PERIOD = 20e-9
WINDOW_CYCLES = 20
TOLERANCE_PCT = 0.1


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def clock_edges(time, value, vdd):
    return measure.rising_edges(time, value, vdd / 2, hysteresis=vdd / 10)


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def guarded(handler, args):
    """Runs a testbench's measurement; a measurement that cannot be made prints an error and fails."""
    try:
        handler(args)
    except measure.MeasurementError as error:
        print(f"error: {error}")
        return 1
    return 0
