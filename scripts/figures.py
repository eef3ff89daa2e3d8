"""Draws the datasheet's tuning, lock and dead-zone figures from the run folders of a signoff run."""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

# scripts/ is not a package, so pirl is imported from the repository root
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirl import bench, loop, measure, model
from pirl.run import REFERENCE_PERIOD, TARGET_HZ, guarded
from pirl.waves import read_columns

LIMITS = ROOT / "signoff" / "pirl.limits.toml"
FIGURES = ("tuning", "lock", "deadzone", "transfer")
TUNING_POINTS = {"tuning_low": 0.3, "tuning_high": 1.5}
TRACE_START = 1e-9
SIZE = (8, 4.5)
TRANSFER_BAND = (1e4, 25e6)
SETTING_STYLES = {"wide": "-", "narrow": "--"}
DPI = 100


def read_limits():
    try:
        return tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasurementError(f"{LIMITS}: {error}") from None


def corner_table(limits, selected):
    """The chosen [[corner]] entries by name, each with its colour from its place in the limits file."""
    entries = limits.get("corner", [])
    if not entries:
        raise measure.MeasurementError(f"{LIMITS} has no [[corner]] entries")
    corners = {}
    for index, entry in enumerate(entries):
        try:
            corners[entry["name"]] = {"vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                                      "colour": f"C{index}"}
        except KeyError as error:
            raise measure.MeasurementError(f"{LIMITS}: a [[corner]] entry has no {error}") from None
    if selected is None:
        return corners
    unknown = [name for name in selected if name not in corners]
    if unknown:
        raise measure.MeasurementError(f"no corner {', '.join(unknown)} in {LIMITS} (has {', '.join(corners)})")
    return {name: corners[name] for name in corners if name in selected}


def tuning_limits(limits):
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    bounds = {}
    for name, voltage in TUNING_POINTS.items():
        row = rows.get(name)
        if row is None or ("max" in row) == ("min" in row) or row.get("unit") != "MHz":
            raise measure.MeasurementError(f"{LIMITS}: no [[spec]] row {name} in MHz with exactly one of min and max")
        bounds[name] = (voltage, "max" if "max" in row else "min", float(row.get("max", row.get("min"))))
    return bounds


def read_model_trace(path):
    """Time and vctrl of the model's own trace (columns time_s, vctrl_v, up, dn, no header)."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != 4:
        raise measure.MeasurementError(f"{path}: {table.shape[1]} columns, not time_s, vctrl_v, up and dn")
    if len(table) < 2 or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: fewer than two rows, or a value that is not finite")
    return table[:, 0], table[:, 1]


def period_means(time, value, stop, source):
    """Mean of value over each reference period from power-up to stop, at the periods' midpoints."""
    time = np.asarray(time, dtype=float)
    if time[0] > TRACE_START or time[-1] < stop:
        raise measure.MeasurementError(f"{source}: runs from {time[0] * 1e9:.3g} to {time[-1] * 1e9:.5g} ns, "
                                       f"not from power-up to {stop * 1e9:.5g} ns")
    count = round(stop / REFERENCE_PERIOD)
    edges = np.arange(count + 1) * REFERENCE_PERIOD
    # the model's first row is at 50 ps, so the first period starts at each trace's first sample
    edges[0] = time[0]
    return (np.arange(count) + 0.5) * REFERENCE_PERIOD, measure.period_averages(time, value, edges)


def net_charges(folder):
    """Net pump charge per reference cycle at each phase offset of the deadzone testbench, by setting."""
    curves = {}
    for setting, suffix in bench.SUFFIXES.items():
        charges = []
        for offset in bench.OFFSETS_PS:
            columns = read_columns(folder / f"offset{offset:+04d}{suffix}.txt", ["time", "i(vhold)"])
            charges.append(measure.window_integral(columns["time"], columns["i(vhold)"], *bench.CHARGE_WINDOW))
        curves[setting] = (np.array(bench.OFFSETS_PS, dtype=float), np.array(charges))
    return curves


def closed_loop(folder):
    """Frequency and |out phase / ref phase| over the divide ratio, in dB, of each setting."""
    frequency = np.logspace(np.log10(TRANSFER_BAND[0]), np.log10(TRANSFER_BAND[1]), 400)
    transfers = {}
    for setting, values in model.loop_values(folder / "model_params.txt").items():
        gain = loop.open_loop(frequency, *values)
        transfers[setting] = 20 * np.log10(np.abs(gain / (1 + gain)))
    return frequency, transfers


def run_folder(run, bench_name, corner):
    folder = run / "spec" / bench_name / corner
    if not folder.is_dir():
        raise measure.MeasurementError(f"{folder}: no such run folder")
    return folder


def corner_name(name, corner):
    return f"{name} ({corner['vdd']:g} V, {corner['temp']:g} °C)"


def new_figure(title, label, left_out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    run = label if not left_out else f"{label}, without {', '.join(left_out)}"
    axes.set_title(f"{title}\n{run}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    return plt, figure, axes


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    width, height = figure.canvas.get_width_height()
    print(f"wrote {path} ({width} x {height} px, {path.stat().st_size / 1024:.1f} kB)")


def draw_tuning(curves, bounds, corners, path, label, left_out):
    plt, figure, axes = new_figure("VCO tuning (model testbench sweep)", label, left_out)
    for name, (voltages, frequencies) in curves.items():
        axes.plot(voltages, frequencies / 1e6, marker=".", color=corners[name]["colour"], label=corner_name(name, corners[name]))
    axes.axhline(TARGET_HZ / 1e6, color="grey", linestyle=":", linewidth=1, label=f"{TARGET_HZ / 1e6:g} MHz")
    for voltage, side, limit in bounds.values():
        words = "at most" if side == "max" else "at least"
        axes.plot([voltage], [limit], linestyle="none", marker="v" if side == "max" else "^", markersize=9,
                  color="black", label=f"limit: {words} {limit:g} MHz at {voltage:g} V")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency of out (MHz)")
    axes.legend(fontsize=8)
    save(plt, figure, path)


def draw_lock(traces, corners, path, label, left_out):
    title = f"vctrl from power-up, mean over each {REFERENCE_PERIOD * 1e9:g} ns reference period"
    plt, figure, axes = new_figure(title, label, left_out)
    for name, (transistors, modelled) in traces.items():
        colour = corners[name]["colour"]
        axes.plot(transistors[0] * 1e6, transistors[1], color=colour, linewidth=1.2)
        axes.plot(modelled[0] * 1e6, modelled[1], color=colour, linewidth=1.2, linestyle="--")
        axes.plot([], [], color=colour, linewidth=6, label=corner_name(name, corners[name]))
    axes.plot([], [], color="black", linewidth=1.2, label="transistors (loop testbench)")
    axes.plot([], [], color="black", linewidth=1.2, linestyle="--", label="real-number model")
    axes.set_xlim(0, model.LOCK_STOP * 1e6)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("vctrl (V)")
    axes.legend(fontsize=8, loc="lower right")
    save(plt, figure, path)


def draw_deadzone(charges, corners, path, label, left_out):
    plt, figure, axes = new_figure("Net pump charge per reference cycle (deadzone testbench)", label, left_out)
    axes.axhline(0, color="grey", linewidth=0.8)
    for name, curves in charges.items():
        colour = corners[name]["colour"]
        for setting, style in SETTING_STYLES.items():
            offsets, values = curves[setting]
            axes.plot(offsets, values * 1e15, marker=".", color=colour, linestyle=style)
        axes.plot([], [], color=colour, linewidth=6, label=corner_name(name, corners[name]))
    for setting, style in SETTING_STYLES.items():
        axes.plot([], [], color="black", linestyle=style, label=f"{setting} (bw = {int(setting == 'narrow')})")
    axes.set_xlabel("phase offset, ref leading fb (ps)")
    axes.set_ylabel("net charge into vctrl (fC)")
    axes.legend(fontsize=8)
    save(plt, figure, path)


def draw_transfer(transfers, corners, path, label, left_out):
    title = "Closed-loop transfer, out phase over ref phase and the divide ratio (linear loop, model testbench figures)"
    plt, figure, axes = new_figure(title, label, left_out)
    for name, (frequency, curves) in transfers.items():
        colour = corners[name]["colour"]
        for setting, style in SETTING_STYLES.items():
            axes.semilogx(frequency, curves[setting], color=colour, linestyle=style)
        axes.plot([], [], color=colour, linewidth=6, label=corner_name(name, corners[name]))
    for setting, style in SETTING_STYLES.items():
        axes.plot([], [], color="black", linestyle=style, label=f"{setting} (bw = {int(setting == 'narrow')})")
    axes.axhline(-3, color="grey", linestyle=":", linewidth=1)
    axes.set_ylim(-30, 6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=8, loc="lower left")
    save(plt, figure, path)


def figures(args):
    if not args.label.strip():
        raise measure.MeasurementError("--label is empty; each figure must name its run")
    run = Path(args.run)
    if not (run / "spec").is_dir():
        raise measure.MeasurementError(f"{run}: no spec folder, so not the output folder of a signoff run")
    selected = args.corners.split(",") if args.corners is not None else None
    wanted = args.only.split(",") if args.only is not None else list(FIGURES)
    unknown = [name for name in wanted if name not in FIGURES]
    if unknown:
        raise measure.MeasurementError(f"no figure {', '.join(unknown)} (figures are {', '.join(FIGURES)})")

    limits = read_limits()
    corners = corner_table(limits, selected)
    left_out = [name for name in corner_table(limits, None) if name not in corners]

    # every input is read before the first figure is written
    bounds = tuning_limits(limits) if "tuning" in wanted else None
    curves, traces, charges, transfers = {}, {}, {}, {}
    for name, corner in corners.items():
        if "tuning" in wanted:
            curves[name] = model.read_vco_curve(run_folder(run, "model", name), corner["vdd"])
        if "lock" in wanted:
            loop = read_columns(run_folder(run, "loop", name) / "loop.txt", ["time", "v(xdut.vctrl)"])
            time, vctrl = read_model_trace(run_folder(run, "model", name) / "model_trace.txt")
            traces[name] = (period_means(loop["time"], loop["v(xdut.vctrl)"], model.LOCK_STOP, f"{name} loop.txt"),
                            period_means(time, vctrl, model.LOCK_STOP, f"{name} model_trace.txt"))
        if "deadzone" in wanted:
            charges[name] = net_charges(run_folder(run, "deadzone", name))
        if "transfer" in wanted:
            transfers[name] = closed_loop(run_folder(run, "model", name))

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if "tuning" in wanted:
        draw_tuning(curves, bounds, corners, out / "tuning.png", args.label, left_out)
    if "lock" in wanted:
        draw_lock(traces, corners, out / "lock.png", args.label, left_out)
    if "deadzone" in wanted:
        draw_deadzone(charges, corners, out / "deadzone.png", args.label, left_out)
    if "transfer" in wanted:
        draw_transfer(transfers, corners, out / "transfer.png", args.label, left_out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="figures.py")
    parser.add_argument("run", help="output folder of a signoff run, holding spec/BENCH/CORNER")
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures"))
    parser.add_argument("--label", required=True, help="names the run in each figure's title")
    parser.add_argument("--corners", help="these corners alone, with commas between them; the figures say which are left out")
    parser.add_argument("--only", help="these figures alone, with commas between them")
    args = parser.parse_args(argv)
    return guarded(figures, args)


if __name__ == "__main__":
    sys.exit(main())
