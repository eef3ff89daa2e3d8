"""Figures from the waveforms that the testbench decks write into their run folder."""

import argparse
import sys

import numpy as np

from pirl import measure
from pirl.run import (REFERENCE_PERIOD, TARGET_HZ, TOLERANCE_PCT, WINDOW_CYCLES, clock_edges, guarded, report,
                       run_folder, supply)
from pirl.waves import read_columns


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
    settings = {"": ("iup", "idn"), "_narrow": ("iup_narrow", "idn_narrow")}
    columns = read_columns(run_folder() / "pump.txt", ["v(vctrl)", *(name for pair in settings.values() for name in pair)])
    vctrl = columns["v(vctrl)"]
    high = supply() - args.headroom if args.headroom is not None else args.high
    if vctrl.min() > args.low + 1e-3 or vctrl.max() < high - 1e-3:
        raise measure.MeasurementError(f"sweep covers {vctrl.min():.3f} to {vctrl.max():.3f} V only, not {args.low} to {high:.3f} V")
    if np.max(np.diff(np.sort(vctrl))) > 0.05 + 1e-6:
        raise measure.MeasurementError("sweep steps are wider than 50 mV")
    inside = (vctrl >= args.low - 1e-3) & (vctrl <= high + 1e-3)
    print(f"note: judged over {args.low} to {high:.3f} V")
    for suffix, (up_name, down_name) in settings.items():
        up, down = columns[up_name][inside], columns[down_name][inside]
        for current_up, current_down, voltage in zip(up, down, vctrl[inside]):
            print(f"note: {suffix.strip('_') or 'wide'} vctrl {voltage:.3f} V  Iup {current_up * 1e6:.4f} uA  "
                  f"Idn {current_down * 1e6:.4f} uA")
        report(f"mismatch{suffix}_pct", measure.mismatch_pct(up, down))


def loop(args):
    columns = read_columns(run_folder() / "loop.txt",
                           ["time", "v(out)", "v(xdut.vctrl)", "v(vdd)", "i(vdd)", "v(ref)", "v(xdut.fb)"])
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

    # phase settling and output quality, figures with no row
    offsets = measure.phase_offsets(clock_edges(time, columns["v(ref)"], vdd), clock_edges(time, columns["v(xdut.fb)"], vdd),
                                    start, args.stop)
    report("phase_offset_ps", np.mean(offsets) * 1e12, digits=4)
    report("phase_drift_ps", np.ptp(offsets) * 1e12, digits=4)
    report("duty_pct", measure.duty_cycle(time, columns["v(out)"], vdd / 2, start, args.stop) * 100, digits=4)
    report("spur_dbc", measure.timing_spur_dbc(edges, start, args.stop, 1 / REFERENCE_PERIOD), digits=4)


def divider_count(args):
    columns = read_columns(run_folder() / "divider.txt", ["time", "v(div_clk)", "v(fb)"])
    vdd = supply()
    clock = clock_edges(columns["time"], columns["v(div_clk)"], vdd)
    counts = measure.cycles_per_period(clock, clock_edges(columns["time"], columns["v(fb)"], vdd), args.start)
    frequency = measure.window_frequency(clock, args.start, columns["time"][-1])
    print(f"note: vco at {frequency.describe()}, {len(counts)} fb periods counted from {args.start * 1e9:.0f} ns")
    report("fb_periods", len(counts))
    report("f_vco_mhz", frequency.hz / 1e6)
    report("cycles_min", int(counts.min()))
    report("cycles_max", int(counts.max()))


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
    sweep.add_argument("--headroom", type=float, help="judge up to this far below the supply, in place of --high")
    sweep.set_defaults(handler=pump)
    lock = benches.add_parser("loop")
    lock.add_argument("--stop", type=float, default=3e-6)
    lock.set_defaults(handler=loop)
    count = benches.add_parser("divider_count")
    count.add_argument("--start", type=float, default=20e-9)
    count.set_defaults(handler=divider_count)
    args = parser.parse_args(argv)
    return guarded(args.handler, args)


if __name__ == "__main__":
    sys.exit(main())
