"""Records too long for CI, from the model on the block figures of one run of the model testbench."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from pirl import measure, model
from pirl.run import REFERENCE_PERIOD, TARGET_HZ, guarded

CORNERS = ("tt", "ss_cold", "ff_hot")
SETTINGS = ("wide", "narrow")
NETLISTS = {"extracted": "the extracted core", "schematic": "the schematic"}
SEEDS = range(1, 21)
SPECTRUM_CORNER = "tt"
TRANSISTOR_CORNER = "tt"
SPECTRUM_STOP = 2.005e-3
SPECTRUM_SEGMENT = 200000
LINEAR_RANGE = (0.4, 1.4)


def corner_supplies():
    limits = tomllib.loads((model.ROOT / "signoff" / "pirl.limits.toml").read_text())
    return {corner["name"]: corner["vdd"] for corner in limits["corner"]}


def seed_statistics(parameters, folder, setting):
    """Lock time and jitter of each seed, from power-up with bw held in the given setting."""
    narrow = setting == "narrow"
    stop = model.NARROW_LOCK_STOP if narrow else model.LOCK_STOP
    locks, jitters = [], []
    for seed in SEEDS:
        edges, trace = model.run_model(parameters, f"{setting}{seed:02d}", model.JITTER_STOP, seed,
                                       trace_stop=stop + 10e-9, bw=int(narrow))
        _, locked, _ = model.lock_figures(edges, trace, stop)
        if locked is None:
            raise measure.MeasurementError(f"{folder}: {setting}, seed {seed} does not lock by {stop * 1e6:g} us")
        locks.append(locked)
        jitters.append(model.jitter(edges))
    return np.array(locks), np.array(jitters)


def tuning_slope(voltages, frequencies):
    """Kvco (Hz/V) between neighbouring points of the tuning curve, at their midpoints."""
    return 0.5 * (voltages[1:] + voltages[:-1]), np.diff(frequencies) / np.diff(voltages)


def spectrum(parameters):
    edges, _ = model.run_model(parameters, "spectrum", SPECTRUM_STOP, 1)
    return measure.phase_noise_spectrum(edges[edges >= model.JITTER_START], SPECTRUM_SEGMENT)


def plot_kvco(curves, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    for corner, (voltages, frequencies, locked) in curves.items():
        middle, slope = tuning_slope(voltages, frequencies)
        axes.plot(middle, slope / 1e6, marker=".", label=corner)
        axes.axvline(locked, color=axes.lines[-1].get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("Kvco (MHz/V)")
    axes.set_title(f"Kvco against vctrl, dotted at each corner's lock (model testbench)\n{label}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_spectrum(offsets, closed, free, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    axes.semilogx(offsets, 10 * np.log10(closed), linewidth=0.8, label="model, locked")
    axes.semilogx(offsets, 10 * np.log10(free), linestyle="--", label="ring alone, .noise estimate")
    axes.set_xlim(offsets[0], 200e6)
    axes.set_ylim(-160, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise of out at {SPECTRUM_CORNER} (model, estimate)\n{label}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def records(args):
    supplies = corner_supplies()
    run = Path(args.run)
    rows, curves, linearity = [], {}, []
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        parameters = folder / "model_params.txt"
        if not parameters.is_file():
            raise measure.MeasurementError(f"{parameters}: no such file")
        statistics = {setting: seed_statistics(parameters, folder, setting) for setting in SETTINGS}
        rows.append((corner, statistics))
        for setting, (locks, jitters) in statistics.items():
            print(f"note: {corner} {setting} lock {locks.mean() * 1e9:.0f} ns mean over {len(locks)} seeds, "
                  f"jitter {jitters.mean() * 1e12:.3f} ps mean")

        voltages, frequencies = model.read_vco_curve(folder, supplies[corner])
        locked = model.crossing(voltages, frequencies, TARGET_HZ)
        curves[corner] = (voltages, frequencies, locked)
        middle, slope = tuning_slope(voltages, frequencies)
        inside = (middle >= LINEAR_RANGE[0]) & (middle <= LINEAR_RANGE[1])
        linearity.append((corner, model.slope_near(voltages, frequencies, locked, model.KVCO_SPAN),
                          slope[inside].min(), slope[inside].max()))

    offsets, closed = spectrum(run / "spec" / "model" / SPECTRUM_CORNER / "model_params.txt")
    diffusion = float(next(line.split()[1] for line in
                           (run / "spec" / "model" / SPECTRUM_CORNER / "model_params.txt").read_text().splitlines()
                           if line.startswith("diffusion_s ")))
    free = TARGET_HZ**2 * diffusion / offsets**2

    transistors = narrow_lock(Path(args.narrow_loop))
    model_narrow = dict(rows)[TRANSISTOR_CORNER]["narrow"][0]
    print(f"note: {TRANSISTOR_CORNER} narrow lock from power-up {transistors * 1e9:.0f} ns on transistors, "
          f"{model_narrow.mean() * 1e9:.0f} ns mean in the model")

    figures = Path(args.figures)
    figures.mkdir(parents=True, exist_ok=True)
    plot_kvco(curves, figures / "records_kvco.png", args.label)
    plot_spectrum(offsets, closed, free, figures / "records_spectrum.png", args.label)
    write_page(Path(args.page), args.label, NETLISTS[args.netlists], rows, linearity, offsets, closed, free,
               (transistors, model_narrow))


def narrow_lock(folder):
    """Lock time (s) that the narrow loop testbench's post script printed in its run folder."""
    path = folder / "post.log"
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    found = re.findall(r"^lock_time_ns = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise measure.MeasurementError(f"{path}: {len(found)} lock_time_ns lines, not one")
    try:
        return float(found[0]) * 1e-9
    except ValueError:
        raise measure.MeasurementError(f"{path}: lock_time_ns is not a number") from None


def level_at(offsets, spectrum_values, offset):
    """Mean of L over the third of a decade around offset, in dBc/Hz."""
    inside = (offsets >= offset / 10 ** (1 / 6)) & (offsets <= offset * 10 ** (1 / 6))
    if not np.any(inside):
        raise measure.MeasurementError(f"spectrum has no point near {offset:g} Hz")
    return 10 * math.log10(np.mean(spectrum_values[inside]))


def free_level(free, offsets, offset):
    """The ring alone at any offset, from its 1/f^2 line."""
    return free[0] * (offsets[0] / offset) ** 2


def write_page(path, label, netlists, rows, linearity, offsets, closed, free, narrow):
    lines = [
        "Records",
        "=======",
        "",
        "These figures come from the real-number model, run on the block figures that the model",
        f"testbench measured at each corner on {netlists}, and are too long for CI. The page,",
        "records_kvco.png and records_spectrum.png are written by `make records` (python3 -m",
        f"pirl.records), here from {label}. The phase noise and jitter rest on the .noise estimate of",
        "the ring and are estimates.",
        "",
        "Lock time and jitter over seeds",
        "-------------------------------",
        "",
        f"Each corner ran from power-up with vctrl at ground with seeds 1 to {len(SEEDS)}, once in each",
        "setting with bw held from power-up. Lock time is the loop testbench's definition, with its last",
        f"window ending at {model.LOCK_STOP * 1e6:g} us in the wide setting and at {model.NARROW_LOCK_STOP * 1e6:g} us in the narrow one.",
        "Jitter is integrated from 10 kHz to 25 MHz over 200 us. Each cell gives the mean over the",
        "seeds and, in parentheses, their range.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Lock time, wide (ns)",
        "     - Lock time, narrow (ns)",
        "     - Jitter, wide (ps rms)",
        "     - Jitter, narrow (ps rms)",
    ]
    for corner, statistics in rows:
        lines.append(f"   * - {corner}")
        for setting in SETTINGS:
            locks = statistics[setting][0] * 1e9
            lines.append(f"     - {locks.mean():.0f} ({locks.min():.0f} to {locks.max():.0f})")
        for setting in SETTINGS:
            jitters = statistics[setting][1] * 1e12
            lines.append(f"     - {jitters.mean():.3f} ({jitters.min():.3f} to {jitters.max():.3f})")
    transistors, model_narrow = narrow
    lines += [
        "",
        f"The transistors' narrow loop from power-up at {TRANSISTOR_CORNER}, the loop testbench with bw held at 1 and run to",
        f"{model.NARROW_LOCK_STOP * 1e6:g} us on the same netlists (bench loop_narrow of crossings/pirl.toml, in the same make records),",
        f"locks in {transistors * 1e9:.0f} ns, against {model_narrow.mean() * 1e9:.0f} ns for the model over the seeds above",
        f"({(model_narrow.mean() / transistors - 1) * 100:+.1f}%).",
        "",
        "Tuning linearity",
        "----------------",
        "",
        "Kvco is the slope between neighbouring points of the model testbench's tuning sweep (100 mV",
        "steps from 0 V to the supply, and 20 mV steps around the crossing of 400 MHz). The table gives",
        f"its least and greatest value with vctrl from {LINEAR_RANGE[0]} to {LINEAR_RANGE[1]} V, where the pump is specified,",
        "beside the slope at lock that the phase margin uses. Below about 0.55 V the ring runs on the",
        "floor that its weak paths set, so Kvco there is near zero and may be slightly negative.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Kvco at lock (MHz/V)",
        f"     - Least, {LINEAR_RANGE[0]} to {LINEAR_RANGE[1]} V (MHz/V)",
        f"     - Greatest, {LINEAR_RANGE[0]} to {LINEAR_RANGE[1]} V (MHz/V)",
    ]
    for corner, at_lock, least, greatest in linearity:
        lines += [f"   * - {corner}", f"     - {at_lock / 1e6:.0f}", f"     - {least / 1e6:.0f}", f"     - {greatest / 1e6:.0f}"]
    lines += [
        "",
        ".. image:: figures/records_kvco.png",
        "",
        "Phase-noise spectrum",
        "--------------------",
        "",
        f"One run of {(SPECTRUM_STOP - model.JITTER_START) * 1e3:.0f} ms at {SPECTRUM_CORNER} after lock, Welch-averaged over segments of",
        f"{SPECTRUM_SEGMENT} periods. The dashed line is the ring alone, from the .noise estimate that the",
        "model carries.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Offset",
        "     - Locked (dBc/Hz)",
        "     - Ring alone (dBc/Hz)",
    ]
    for offset, name in ((1e4, "10 kHz"), (1e5, "100 kHz"), (1e6, "1 MHz"), (1e7, "10 MHz")):
        lines += [f"   * - {name}", f"     - {level_at(offsets, closed, offset):.1f}", f"     - {level_at(offsets, free, offset):.1f}"]
    aliases = sum(2 * free_level(free, offsets, k / REFERENCE_PERIOD) for k in range(1, 101))
    lines += [
        "",
        "Below the loop's bandwidth the locked spectrum is flat rather than falling. The detector",
        "samples the phase once a reference period, so the ring's noise near each multiple of 50 MHz",
        "folds into the loop's band. The folded noise of the ring alone, summed over both sidebands of",
        f"the first 100 multiples, is {10 * math.log10(aliases):.1f} dBc/Hz, against {level_at(offsets, closed, 1e4):.1f} dBc/Hz at 10 kHz.",
        "",
        ".. image:: figures/records_spectrum.png",
        "",
    ]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pirl.records")
    parser.add_argument("run", help="output folder of signoff sim with the model testbench at tt, ss_cold and ff_hot")
    parser.add_argument("--narrow-loop", required=True,
                        help="run folder of the narrow loop testbench at tt, whose post.log holds lock_time_ns")
    parser.add_argument("--label", required=True, help="the run that made the block figures, for the page")
    parser.add_argument("--netlists", choices=sorted(NETLISTS), default="extracted",
                        help="what that run simulated, for the page (signoff sim with --schematic: schematic)")
    parser.add_argument("--page", default="doc/records.rst")
    parser.add_argument("--figures", default="doc/figures")
    args = parser.parse_args(argv)
    return guarded(records, args)


if __name__ == "__main__":
    sys.exit(main())
