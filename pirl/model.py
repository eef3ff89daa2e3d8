"""Command testbench of the real-number model: the blocks in ngspice at this corner, then the model."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pirl import loop, measure, spice
from pirl.bench import PROBE_WINDOW, SUFFIXES, deadzone_run, fb_clock_lead, phase_noise, reset_pulses
from pirl.filter import element_values
from pirl.run import (REFERENCE_PERIOD, TARGET_HZ, TOLERANCE_PCT, WINDOW_CYCLES, clock_edges, guarded,
                       report, supply)
from pirl.waves import read_columns

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "pirl_model"
LOCK_STOP = 3e-6
RUN_STOP = 3.01e-6
NARROW_LOCK_STOP = 6e-6
NARROW_RUN_STOP = 6.01e-6
MODE_SWITCHES = (3.2e-6, 4.2e-6)
MODE_STOP = 5.2e-6
MODE_RUN_STOP = 5.21e-6
JITTER_START = 5e-6
JITTER_STOP = 205e-6
JITTER_BAND = (10e3, 25e6)
COARSE_STEP = 0.1
FINE_STEP = 0.02
FINE_REACH = 0.11
KVCO_SPAN = 0.05
NOISE_OFFSET = 1e6
START_SETTLED = 350e-9
START_STEP = 2e-9
DEFAULT_SEED = 1


def vco_curve():
    """f(vctrl) of the loaded ring, as (vctrl, Hz) in rising vctrl, and the ends of its fine steps.

    A coarse session sweeps 0 to the supply in 100 mV steps, and a fine one sweeps 20 mV steps
    around the coarse crossing of 400 MHz.
    """
    vdd = supply()
    folder = spice.run_folder()
    spice.simulate("bench/model_vco.sp", "vco_coarse",
                   {"sweep_low": 0.0, "sweep_high": vdd, "sweep_step": COARSE_STEP, "first_index": 1})
    coarse = read_vco_curve(folder, vdd)
    low, high = fine_band(*coarse)
    spice.simulate("bench/model_vco.sp", "vco_fine",
                   {"sweep_low": low, "sweep_high": high, "sweep_step": FINE_STEP, "first_index": len(coarse[0]) + 1})
    tuning = read_vco_curve(folder, vdd)
    if len(tuning[0]) == len(coarse[0]):
        raise measure.MeasurementError(f"fine sweep from {low:.2f} to {high:.2f} V wrote no point")
    return tuning, (low, high)


def fine_band(voltages, frequencies):
    """Ends of the fine steps: the points of the 20 mV grid within FINE_REACH of the coarse crossing."""
    centre = crossing(voltages, frequencies, TARGET_HZ)
    low = round(math.ceil((centre - FINE_REACH) / FINE_STEP - 1e-9) * FINE_STEP, 6)
    high = round(math.floor((centre + FINE_REACH) / FINE_STEP + 1e-9) * FINE_STEP, 6)
    if low < voltages[0] or high > voltages[-1]:
        raise measure.MeasurementError(f"400 MHz at {centre:.3f} V leaves no room for the fine steps inside the sweep")
    return low, high


def read_vco_curve(folder, vdd):
    """The tuning sweep's points in a run folder of the model testbench."""
    paths = sorted(Path(folder).glob("sweep*.txt"), key=lambda path: int(re.sub(r"\D", "", path.stem)))
    if len(paths) < 10:
        raise measure.MeasurementError(f"tuning sweep wrote {len(paths)} points")
    points = []
    for path in paths:
        columns = read_columns(path, ["time", "v(out)", "v(vctrl)"])
        vctrl = float(columns["v(vctrl)"][-1])
        frequency = measure.window_frequency(clock_edges(columns["time"], columns["v(out)"], vdd), *PROBE_WINDOW)
        if frequency.bound:
            raise measure.MeasurementError(f"ring at {vctrl:.3f} V is {frequency.describe()}; the model needs a frequency")
        points.append((vctrl, frequency.hz))
    points.sort()
    voltages = np.array([v for v, _ in points])
    if np.any(np.diff(voltages) < 1e-6):
        raise measure.MeasurementError("tuning sweep holds one control voltage twice")
    if voltages[0] > 1e-3 or voltages[-1] < vdd - 1e-3:
        raise measure.MeasurementError(f"tuning sweep covers {voltages[0]:.3f} to {voltages[-1]:.3f} V, not 0 to {vdd} V")
    return voltages, np.array([f for _, f in points])


def crossing(voltages, frequencies, target):
    """Lowest control voltage where the curve reaches target, interpolated between points."""
    above = np.nonzero(frequencies >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise measure.NotBracketed(f"tuning curve does not cross {target / 1e6:g} MHz inside its sweep")
    k = above[0]
    share = (target - frequencies[k - 1]) / (frequencies[k] - frequencies[k - 1])
    return float(voltages[k - 1] + share * (voltages[k] - voltages[k - 1]))


def slope_near(voltages, frequencies, centre, span):
    """Least-squares slope (Hz/V) of the curve's points within span of centre."""
    inside = np.abs(voltages - centre) <= span + 1e-9
    if np.count_nonzero(inside) < 3:
        raise measure.MeasurementError(f"fewer than three tuning points within {span * 1e3:g} mV of {centre:.3f} V")
    return float(np.polyfit(voltages[inside], frequencies[inside], 1)[0])


def pump_curves():
    """Iup and Idn against vctrl in each setting from one ngspice session, as {setting: (vctrl, up, down)}."""
    spice.simulate("bench/model_pump.sp", "pump_curve")
    folder = spice.run_folder()
    curves = {}
    for setting, suffix in SUFFIXES.items():
        up = read_columns(folder / f"pump_up{suffix}.txt", ["v(vctrl)", "iup"])
        down = read_columns(folder / f"pump_down{suffix}.txt", ["v(vctrl)", "idn"])
        if len(up["v(vctrl)"]) != len(down["v(vctrl)"]) or np.any(np.abs(up["v(vctrl)"] - down["v(vctrl)"]) > 1e-6):
            raise measure.MeasurementError(f"{setting} pump sweeps up and down differ in their control voltages")
        if up["v(vctrl)"].max() < supply() - 1e-3:
            raise measure.MeasurementError(f"{setting} pump sweep stops short of the supply")
        curves[setting] = (up["v(vctrl)"], up["iup"], down["idn"])
    return curves


def pump_start():
    """Share of its final current that the source and the sink give after power-up, against time."""
    spice.simulate("bench/model_startup.sp", "pump_start")
    columns = read_columns(spice.run_folder() / "startup.txt", ["time", "iup", "idn"])
    time, up, down = columns["time"], columns["iup"], columns["idn"]
    if time[-1] < START_SETTLED:
        raise measure.MeasurementError("pump start-up run is too short")
    settled = time >= START_SETTLED
    final_up, final_down = np.mean(up[settled]), np.mean(down[settled])
    if not (final_up > 0 and final_down > 0):
        raise measure.MeasurementError("pump gives no current after power-up")
    grid = np.arange(0.0, START_SETTLED + 1e-12, START_STEP)
    shares = [np.clip(np.interp(grid, time, current) / final, 0.0, 1.0) for current, final in ((up, final_up), (down, final_down))]
    return grid, shares[0], shares[1]


def settling_time(time, share, level):
    """First time after which share stays at or above level."""
    below = np.nonzero(np.asarray(share) < level)[0]
    if len(below) == 0:
        return float(time[0])
    if below[-1] == len(share) - 1:
        raise measure.MeasurementError(f"share ends below {level}")
    return float(time[below[-1] + 1])


def filter_values(vctrl):
    """R, C1 and C2 of the filter in each setting at vctrl, as {setting: (ohm, F, F)}."""
    values = element_values(vctrl)
    for setting in SUFFIXES:
        if setting not in values or len(values[setting]) != 3 or not all(value > 0 for value in values[setting]):
            raise measure.MeasurementError(f"filter testbench gave no positive R, C1 and C2 in the {setting} setting")
    return {setting: tuple(values[setting]) for setting in SUFFIXES}


def control_load(vctrl):
    values = spice.simulate("bench/model_load.sp", "load", {"vctrl_lock": vctrl})
    if "load_ff" not in values or not values["load_ff"] > 0:
        raise measure.MeasurementError("load testbench printed no positive load_ff")
    return values["load_ff"] * 1e-15


def pfd_pulses(vctrl):
    """Reset delay and up/down skew of the detector at zero offset, with fb from the divider's flop."""
    columns, _ = deadzone_run("reset", vctrl, 0, fb_clock_lead(vctrl), "wide")
    return reset_pulses(columns)


def write_parameters(path, blocks):
    """The model's parameter file; C2 carries the load of the pump and the ring on vctrl.

    C1 and C2 are the same capacitors in both settings, so both take the wide fit's values. The
    narrow fit reads C2 about 0.2% larger, because the segment's node capacitance sits in series with
    C1, a pole far above the loop's band, and carrying that difference into the model would step
    vctrl at every switch.
    """
    r, c1, c2 = blocks["filter"]["wide"]
    lines = [f"r_ohm {r:.9e}", f"r_narrow_ohm {blocks['filter']['narrow'][0]:.9e}", f"c1_f {c1:.9e}",
             f"c2_f {c2 + blocks['load_f']:.9e}"]
    lines += [f"{key} {blocks[key]:.9e}" for key in ("reset_delay_s", "skew_s", "diffusion_s")]
    lines.append(f"vco_curve {len(blocks['tuning'][0])}")
    lines += [f"{v:.6f} {f:.9e}" for v, f in zip(*blocks["tuning"])]
    lines.append(f"pump_start {len(blocks['pump_start'][0])}")
    lines += [f"{t:.6e} {up:.6f} {down:.6f}" for t, up, down in zip(*blocks["pump_start"])]
    for setting, suffix in SUFFIXES.items():
        curve = blocks["pump"][setting]
        lines.append(f"pump_curve{suffix} {len(curve[0])}")
        lines += [f"{v:.6f} {up:.9e} {down:.9e}" for v, up, down in zip(*curve)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file as write_parameters writes it: its values by key, and each curve as columns."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    values, curves, index = {}, {}, 0
    try:
        while index < len(lines):
            key, value = lines[index]
            if key.startswith(("vco_curve", "pump_start", "pump_curve")):
                count = int(value)
                rows = np.array(lines[index + 1:index + 1 + count], dtype=float)
                if rows.shape[0] != count:
                    raise ValueError
                curves[key] = rows.T
                index += count + 1
            else:
                values[key] = float(value)
                index += 1
    except ValueError:
        raise measure.MeasurementError(f"{path}:{index + 1}: not a parameter line") from None
    return values, curves


def loop_values(path):
    """Icp at lock, R, C1, C2 with the load, and Kvco at lock of each setting, from a parameter file."""
    values, curves = read_parameters(path)
    try:
        voltages, frequencies = curves["vco_curve"]
        vctrl = crossing(voltages, frequencies, TARGET_HZ)
        kvco = slope_near(voltages, frequencies, vctrl, KVCO_SPAN)
        result = {}
        for setting, suffix in SUFFIXES.items():
            pump_voltages, up, down = curves[f"pump_curve{suffix}"]
            icp = 0.5 * (np.interp(vctrl, pump_voltages, up) + np.interp(vctrl, pump_voltages, down))
            result[setting] = (icp, values[f"r{suffix}_ohm"], values["c1_f"], values["c2_f"], kvco)
    except KeyError as error:
        raise measure.MeasurementError(f"{path}: no {error}") from None
    return result


def run_model(parameters, name, stop, seed, trace_stop=RUN_STOP, bw=0, switches=()):
    """Runs the model from power-up with bw at power-up and changed at each of the switching times;
    returns its rising edges and its trace of vctrl."""
    if not MODEL.is_file():
        raise measure.MeasurementError(f"{MODEL} is missing; run make model")
    parameters = Path(parameters).resolve()
    folder = parameters.parent
    edges_path, trace_path = folder / f"{name}_edges.txt", folder / f"{name}_trace.txt"
    schedule = ",".join([str(int(bw))] + [f"{time:.9e}" for time in switches])
    command = [str(MODEL), f"+params={parameters}", f"+edges={edges_path}", f"+trace={trace_path}",
               f"+stop={stop:.6e}", f"+trace_stop={trace_stop:.6e}", f"+seed={seed}", f"+bw={schedule}"]
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise measure.MeasurementError(f"model run {name} failed with status {status}; see {folder / f'{name}.log'}")
    edges = np.loadtxt(edges_path, ndmin=1)
    trace = np.loadtxt(trace_path, ndmin=2)
    if len(edges) < 2 or trace.shape[1] != 4:
        raise measure.MeasurementError(f"model run {name} wrote too little")
    return edges, trace


def lock_figures(edges, trace, stop=LOCK_STOP):
    """Lock figures of a model run, by the loop testbench's definitions, with the last window ending at stop."""
    start = stop - WINDOW_CYCLES * REFERENCE_PERIOD
    error = measure.frequency_error_pct(edges, start, stop, TARGET_HZ)
    locked = measure.lock_time(edges, TARGET_HZ, REFERENCE_PERIOD, WINDOW_CYCLES, TOLERANCE_PCT, stop)
    vctrl = measure.window_mean(trace[:, 0], trace[:, 1], start, stop)
    return error, locked, vctrl


def jitter(edges):
    """Integrated jitter of a model run over its settled part, as the jitter_ps figure defines it."""
    return measure.integrated_jitter(edges[edges >= JITTER_START], *JITTER_BAND)


def characterise():
    """Every block figure that the model reads, from this corner's netlists."""
    tuning, band = vco_curve()
    vctrl = crossing(*tuning, TARGET_HZ)
    if not band[0] + KVCO_SPAN <= vctrl <= band[1] - KVCO_SPAN:
        raise measure.MeasurementError(f"400 MHz at {vctrl:.3f} V, less than {KVCO_SPAN * 1e3:g} mV inside the fine steps "
                                       f"from {band[0]:.2f} to {band[1]:.2f} V")
    kvco = slope_near(*tuning, vctrl, KVCO_SPAN)
    pump = pump_curves()
    start = pump_start()
    values = filter_values(vctrl)
    load = control_load(vctrl)
    reset_delay, skew = pfd_pulses(vctrl)
    noise = phase_noise(vctrl)
    return {"tuning": tuning, "fine_band": band, "vctrl_lock": vctrl, "kvco": kvco, "pump": pump, "pump_start": start,
            "filter": values, "load_f": load, "reset_delay_s": reset_delay, "skew_s": skew,
            "l_1mhz": noise["l_1mhz"], "l_1mhz_dbc": noise["l_1mhz_dbc"],
            "diffusion_s": noise["l_1mhz"] * NOISE_OFFSET**2 / noise["frequency_hz"] ** 2}


def model(args):
    blocks = characterise()
    parameters = spice.run_folder() / "model_params.txt"
    write_parameters(parameters, blocks)
    values = loop_values(parameters)
    print(f"note: vco 400 MHz at {blocks['vctrl_lock']:.4f} V, Kvco {blocks['kvco'] / 1e6:.1f} MHz/V over "
          f"+-{KVCO_SPAN * 1e3:g} mV; fine steps from {blocks['fine_band'][0]:.2f} to {blocks['fine_band'][1]:.2f} V, "
          f"{len(blocks['tuning'][0])} tuning points")
    for setting, (r, c1, c2) in blocks["filter"].items():
        print(f"note: {setting}: {len(blocks['pump'][setting][0])} pump points, Icp {values[setting][0] * 1e6:.3f} uA "
              f"at lock; filter R {r / 1e3:.4g} kOhm, C1 {c1 * 1e12:.4g} pF, C2 {c2 * 1e12:.4g} pF as fitted")
    print(f"note: {blocks['load_f'] * 1e15:.4g} fF of pump and vco on vctrl, added to C2; the model and the margins take "
          f"the wide fit's C1 and C2 in both settings")
    half = [settling_time(blocks["pump_start"][0], share, 0.5) for share in blocks["pump_start"][1:]]
    print(f"note: after power-up the source reaches half its current at {half[0] * 1e9:.4g} ns, the sink at {half[1] * 1e9:.4g} ns")
    print(f"note: reset delay {blocks['reset_delay_s'] * 1e12:.4g} ps, skew {blocks['skew_s'] * 1e12:.3g} ps; "
          f"phase noise {blocks['l_1mhz_dbc']:.4g} dBc/Hz at 1 MHz (estimate from .noise)")

    seed = int(os.environ.get("SIGNOFF_SEED") or DEFAULT_SEED)
    edges, trace = run_model(parameters, "model", JITTER_STOP, seed)
    error, locked, vctrl = lock_figures(edges, trace)
    print(f"note: model from power-up with vctrl at ground, wide, seed {seed}, to {JITTER_STOP * 1e6:g} us")
    report("freq_error_pct", error)
    if locked is None:
        print(f"note: lock_time_ns not printed, the last {WINDOW_CYCLES}-cycle window misses {TOLERANCE_PCT}%")
    else:
        report("lock_time_ns", locked * 1e9)
    report("vctrl_v", vctrl, digits=4)

    margins = {setting: loop.margin(*values[setting]) for setting in SUFFIXES}
    report("crossover_mhz", margins["wide"][0] / 1e6, digits=4)
    report("phase_margin_deg", margins["wide"][1], digits=4)

    settled = jitter(edges)
    print(f"note: jitter integrated from {JITTER_BAND[0] / 1e3:g} kHz to {JITTER_BAND[1] / 1e6:g} MHz over "
          f"{(JITTER_STOP - JITTER_START) * 1e6:g} us of the run; it rests on the .noise estimate of the ring")
    report("jitter_ps", settled * 1e12, digits=4)

    edges, trace = run_model(parameters, "narrow", NARROW_RUN_STOP, seed, trace_stop=NARROW_RUN_STOP, bw=1)
    error, locked, vctrl = lock_figures(edges, trace, NARROW_LOCK_STOP)
    print(f"note: model from power-up with vctrl at ground, narrow, seed {seed}, to {NARROW_RUN_STOP * 1e6:g} us: "
          f"{error:.3g}% and {vctrl:.4f} V over the last {WINDOW_CYCLES} cycles before {NARROW_LOCK_STOP * 1e6:g} us")
    if locked is None:
        print(f"note: lock_time_narrow_ns not printed, the last {WINDOW_CYCLES}-cycle window misses {TOLERANCE_PCT}%")
    else:
        report("lock_time_narrow_ns", locked * 1e9)
    report("crossover_narrow_mhz", margins["narrow"][0] / 1e6, digits=4)
    report("phase_margin_narrow_deg", margins["narrow"][1], digits=4)
    report("crossover_ratio", margins["narrow"][0] / margins["wide"][0], digits=4)

    edges, _ = run_model(parameters, "mode", MODE_RUN_STOP, seed, trace_stop=MODE_RUN_STOP, switches=MODE_SWITCHES)
    first = MODE_SWITCHES[0]
    before = measure.frequency_error_pct(edges, first - WINDOW_CYCLES * REFERENCE_PERIOD, first, TARGET_HZ)
    if before > TOLERANCE_PCT:
        raise measure.MeasurementError(f"mode run is {before:.3g}% from 400 MHz in the window before the switch, "
                                       f"beyond {TOLERANCE_PCT}%")
    print(f"note: model from power-up, wide, bw to narrow at {first * 1e6:g} us and back at {MODE_SWITCHES[1] * 1e6:g} us, "
          f"to {MODE_STOP * 1e6:g} us; {before:.3g}% in the {WINDOW_CYCLES} cycles before the first switch")
    report("mode_error_pct", measure.largest_window_error(edges, TARGET_HZ, REFERENCE_PERIOD, WINDOW_CYCLES, first,
                                                         MODE_STOP))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pirl.model")
    args = parser.parse_args(argv)
    return guarded(model, args)


if __name__ == "__main__":
    sys.exit(main())
