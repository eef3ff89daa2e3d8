"""Figures from the waveforms that the testbench decks write into their run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pirl import measure
from pirl.waves import read_columns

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


def tuning(args):
    vdd = supply()
    names = {"f_0v3_mhz": "v(out_0v3)", "f_1v5_mhz": "v(out_1v5)", "f_max_mhz": "v(out_max)"}
    columns = read_columns(run_folder() / "tuning.txt", ["time", *names.values()])
    for figure, column in names.items():
        edges = clock_edges(columns["time"], columns[column], vdd)
        frequency = measure.window_frequency(edges, args.start, args.stop)
        report(figure, frequency.hz / 1e6)
        if frequency.bound:
            print(f"note: {figure} is a bound, {frequency.describe()}")


def pump(args):
    columns = read_columns(run_folder() / "pump.txt", ["v(vctrl)", "iup", "idn"])
    vctrl = columns["v(vctrl)"]
    if vctrl.min() > args.low + 1e-6 or vctrl.max() < args.high - 1e-6:
        raise measure.MeasurementError(f"sweep covers {vctrl.min():.3f} to {vctrl.max():.3f} V only")
    if np.max(np.diff(np.sort(vctrl))) > 0.05 + 1e-6:
        raise measure.MeasurementError("sweep steps are wider than 50 mV")
    for up, down, voltage in zip(columns["iup"], columns["idn"], vctrl):
        print(f"note: vctrl {voltage:.3f} V  Iup {up * 1e6:.4f} uA  Idn {down * 1e6:.4f} uA")
    report("mismatch_pct", measure.mismatch_pct(columns["iup"], columns["idn"]))


def loop(args):
    columns = read_columns(run_folder() / "loop.txt", ["time", "v(out)", "v(xdut.vctrl)", "v(vdd)", "i(vdd)"])
    time = columns["time"]
    vdd = supply()
    edges = clock_edges(time, columns["v(out)"], vdd)
    start = args.stop - WINDOW_CYCLES * REFERENCE_PERIOD
    frequency = measure.mean_frequency(edges, start, args.stop)
    print(f"note: mean output frequency {frequency / 1e6:.6f} MHz over {start * 1e9:.0f} to {args.stop * 1e9:.0f} ns")
    report("freq_error_pct", abs(frequency / TARGET_HZ - 1) * 100)

    locked = measure.lock_time(edges, TARGET_HZ, REFERENCE_PERIOD, WINDOW_CYCLES, TOLERANCE_PCT, args.stop)
    if locked is None:
        print(f"note: lock_time_ns not printed, the last {WINDOW_CYCLES}-cycle window misses {TOLERANCE_PCT}%")
    else:
        report("lock_time_ns", locked * 1e9)

    vctrl = columns["v(xdut.vctrl)"]
    inside = (time >= start) & (time <= args.stop)
    print(f"note: vctrl {np.ptp(vctrl[inside]) * 1e3:.3f} mV peak to peak before averaging over each VCO period")
    report("ripple_mv", measure.ripple(time, vctrl, edges, start, args.stop) * 1e3, digits=4)
    power = -columns["v(vdd)"] * columns["i(vdd)"]
    report("power_mw", measure.window_mean(time, power, start, args.stop) * 1e3, digits=4)
    report("vctrl_v", measure.window_mean(time, vctrl, start, args.stop), digits=4)


def guarded(handler, args):
    """Runs a testbench's measurement; a measurement that cannot be made prints an error and fails."""
    try:
        handler(args)
    except measure.MeasurementError as error:
        print(f"error: {error}")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pirl.post")
    benches = parser.add_subparsers(dest="bench", required=True)
    window = benches.add_parser("tuning")
    window.add_argument("--start", type=float, required=True)
    window.add_argument("--stop", type=float, required=True)
    window.set_defaults(handler=tuning)
    sweep = benches.add_parser("pump")
    sweep.add_argument("--low", type=float, default=0.4)
    sweep.add_argument("--high", type=float, default=1.4)
    sweep.set_defaults(handler=pump)
    lock = benches.add_parser("loop")
    lock.add_argument("--stop", type=float, default=3e-6)
    lock.set_defaults(handler=loop)
    args = parser.parse_args(argv)
    return guarded(args.handler, args)


if __name__ == "__main__":
    sys.exit(main())
