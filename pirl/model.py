"""Command testbench of the real-number model: the blocks in ngspice at this corner, then the model."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pirl import loop, measure, spice
from pirl.bench import PROBE_WINDOW, phase_noise, reset_pulses
from pirl.run import (REFERENCE_PERIOD, TARGET_HZ, TOLERANCE_PCT, WINDOW_CYCLES, clock_edges, guarded,
                       report, supply)
from pirl.waves import read_columns

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "pirl_model"
LOCK_STOP = 3e-6
RUN_STOP = 3.01e-6
JITTER_START = 5e-6
JITTER_STOP = 205e-6
JITTER_BAND = (10e3, 25e6)
FINE_BAND = (0.7, 1.2)
KVCO_SPAN = 0.05
NOISE_OFFSET = 1e6
START_SETTLED = 350e-9
START_STEP = 2e-9
DEFAULT_SEED = 1


def vco_curve():
    """f(vctrl) of the loaded ring from one ngspice session, as (vctrl, Hz) in rising vctrl."""
    spice.simulate("bench/model_vco.sp", "vco_curve")
    return read_vco_curve(spice.run_folder(), supply())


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
    spice.simulate("bench/model_pump.sp", "pump_curve")
    folder = spice.run_folder()
    up = read_columns(folder / "pump_up.txt", ["v(vctrl)", "iup"])
    down = read_columns(folder / "pump_down.txt", ["v(vctrl)", "idn"])
    if len(up["v(vctrl)"]) != len(down["v(vctrl)"]) or np.any(np.abs(up["v(vctrl)"] - down["v(vctrl)"]) > 1e-6):
        raise measure.MeasurementError("pump sweeps up and down differ in their control voltages")
    if up["v(vctrl)"].max() < supply() - 1e-3:
        raise measure.MeasurementError("pump sweep stops short of the supply")
    return up["v(vctrl)"], up["iup"], down["idn"]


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


def filter_values():
    values = spice.simulate("bench/filter.sp", "filter")
    missing = {"r_kohm", "c1_pf", "c2_pf"} - set(values)
    if missing:
        raise measure.MeasurementError(f"filter testbench printed no {', '.join(sorted(missing))}")
    return values["r_kohm"] * 1e3, values["c1_pf"] * 1e-12, values["c2_pf"] * 1e-12


def control_load(vctrl):
    values = spice.simulate("bench/model_load.sp", "load", {"vctrl_lock": vctrl})
    if "load_ff" not in values or not values["load_ff"] > 0:
        raise measure.MeasurementError("load testbench printed no positive load_ff")
    return values["load_ff"] * 1e-15


def pfd_pulses(vctrl):
    spice.simulate("bench/deadzone.sp", "reset", {"vctrl_lock": vctrl, "offset": "0p"})
    return reset_pulses(read_columns(spice.run_folder() / "deadzone.txt", ["time", "v(up)", "v(dn)"]))


def write_parameters(path, blocks):
    lines = [f"{key} {blocks[key]:.9e}" for key in ("r_ohm", "c1_f", "c2_f", "reset_delay_s", "skew_s", "diffusion_s")]
    lines.append(f"vco_curve {len(blocks['tuning'][0])}")
    lines += [f"{v:.6f} {f:.9e}" for v, f in zip(*blocks["tuning"])]
    lines.append(f"pump_start {len(blocks['pump_start'][0])}")
    lines += [f"{t:.6e} {up:.6f} {down:.6f}" for t, up, down in zip(*blocks["pump_start"])]
    lines.append(f"pump_curve {len(blocks['pump'][0])}")
    lines += [f"{v:.6f} {up:.9e} {down:.9e}" for v, up, down in zip(*blocks["pump"])]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(parameters, name, stop, seed, trace_stop=RUN_STOP):
    """Runs the model from power-up; returns its rising edges and its trace of vctrl."""
    if not MODEL.is_file():
        raise measure.MeasurementError(f"{MODEL} is missing; run make model")
    parameters = Path(parameters).resolve()
    folder = parameters.parent
    edges_path, trace_path = folder / f"{name}_edges.txt", folder / f"{name}_trace.txt"
    command = [str(MODEL), f"+params={parameters}", f"+edges={edges_path}", f"+trace={trace_path}",
               f"+stop={stop:.6e}", f"+trace_stop={trace_stop:.6e}", f"+seed={seed}"]
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise measure.MeasurementError(f"model run {name} failed with status {status}; see {folder / f'{name}.log'}")
    edges = np.loadtxt(edges_path, ndmin=1)
    trace = np.loadtxt(trace_path, ndmin=2)
    if len(edges) < 2 or trace.shape[1] != 4:
        raise measure.MeasurementError(f"model run {name} wrote too little")
    return edges, trace


def lock_figures(edges, trace):
    """Lock figures of a model run, by the loop testbench's definitions."""
    start = LOCK_STOP - WINDOW_CYCLES * REFERENCE_PERIOD
    error = measure.frequency_error_pct(edges, start, LOCK_STOP, TARGET_HZ)
    locked = measure.lock_time(edges, TARGET_HZ, REFERENCE_PERIOD, WINDOW_CYCLES, TOLERANCE_PCT, LOCK_STOP)
    vctrl = measure.window_mean(trace[:, 0], trace[:, 1], start, LOCK_STOP)
    return error, locked, vctrl


def jitter(edges):
    """Integrated jitter of a model run over its settled part, as the jitter_ps figure defines it."""
    return measure.integrated_jitter(edges[edges >= JITTER_START], *JITTER_BAND)


def characterise():
    """Every block figure that the model reads, from this corner's netlists."""
    tuning = vco_curve()
    vctrl = crossing(*tuning, TARGET_HZ)
    if not FINE_BAND[0] + KVCO_SPAN <= vctrl <= FINE_BAND[1] - KVCO_SPAN:
        raise measure.MeasurementError(f"400 MHz at {vctrl:.3f} V, outside the fine steps of the sweep")
    kvco = slope_near(*tuning, vctrl, KVCO_SPAN)
    pump = pump_curves()
    start = pump_start()
    r, c1, c2 = filter_values()
    load = control_load(vctrl)
    reset_delay, skew = pfd_pulses(vctrl)
    noise = phase_noise(vctrl)
    return {"tuning": tuning, "vctrl_lock": vctrl, "kvco": kvco, "pump": pump, "pump_start": start, "r_ohm": r, "c1_f": c1,
            "c2_filter_f": c2, "load_f": load, "c2_f": c2 + load, "reset_delay_s": reset_delay, "skew_s": skew,
            "l_1mhz": noise["l_1mhz"], "l_1mhz_dbc": noise["l_1mhz_dbc"],
            "diffusion_s": noise["l_1mhz"] * NOISE_OFFSET**2 / noise["frequency_hz"] ** 2}


def model(args):
    blocks = characterise()
    voltages, up, down = blocks["pump"]
    icp = 0.5 * (np.interp(blocks["vctrl_lock"], voltages, up) + np.interp(blocks["vctrl_lock"], voltages, down))
    print(f"note: vco 400 MHz at {blocks['vctrl_lock']:.4f} V, Kvco {blocks['kvco'] / 1e6:.1f} MHz/V over "
          f"+-{KVCO_SPAN * 1e3:g} mV; {len(voltages)} pump points, Icp {icp * 1e6:.3f} uA there")
    print(f"note: filter R {blocks['r_ohm'] / 1e3:.4g} kOhm, C1 {blocks['c1_f'] * 1e12:.4g} pF, "
          f"C2 {blocks['c2_filter_f'] * 1e12:.4g} pF and {blocks['load_f'] * 1e15:.4g} fF of pump and vco on vctrl")
    half = [settling_time(blocks["pump_start"][0], share, 0.5) for share in blocks["pump_start"][1:]]
    print(f"note: after power-up the source reaches half its current at {half[0] * 1e9:.4g} ns, the sink at {half[1] * 1e9:.4g} ns")
    print(f"note: reset delay {blocks['reset_delay_s'] * 1e12:.4g} ps, skew {blocks['skew_s'] * 1e12:.3g} ps; "
          f"phase noise {blocks['l_1mhz_dbc']:.4g} dBc/Hz at 1 MHz (estimate from .noise)")
    parameters = spice.run_folder() / "model_params.txt"
    write_parameters(parameters, blocks)

    seed = int(os.environ.get("SIGNOFF_SEED") or DEFAULT_SEED)
    edges, trace = run_model(parameters, "model", JITTER_STOP, seed)
    error, locked, vctrl = lock_figures(edges, trace)
    print(f"note: model from power-up with vctrl at ground, seed {seed}, to {JITTER_STOP * 1e6:g} us")
    report("freq_error_pct", error)
    if locked is None:
        print(f"note: lock_time_ns not printed, the last {WINDOW_CYCLES}-cycle window misses {TOLERANCE_PCT}%")
    else:
        report("lock_time_ns", locked * 1e9)
    report("vctrl_v", vctrl, digits=4)

    crossover, margin = loop.margin(icp, blocks["r_ohm"], blocks["c1_f"], blocks["c2_f"], blocks["kvco"])
    report("crossover_mhz", crossover / 1e6, digits=4)
    report("phase_margin_deg", margin, digits=4)

    settled = jitter(edges)
    print(f"note: jitter integrated from {JITTER_BAND[0] / 1e3:g} kHz to {JITTER_BAND[1] / 1e6:g} MHz over "
          f"{(JITTER_STOP - JITTER_START) * 1e6:g} us of the run; it rests on the .noise estimate of the ring")
    report("jitter_ps", settled * 1e12, digits=4)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pirl.model")
    args = parser.parse_args(argv)
    return guarded(model, args)


if __name__ == "__main__":
    sys.exit(main())
