"""Command testbenches that first find the locked control voltage of their corner or sample."""

import argparse
import sys

import numpy as np

from pirl import measure, spice
from pirl.run import REFERENCE_PERIOD, TARGET_HZ, TOLERANCE_PCT, WINDOW_CYCLES, clock_edges, guarded, report, supply
from pirl.waves import read_columns, read_printed

PROBE_WINDOW = (10e-9, 40e-9)
SEARCH_LOW = 0.3
SEARCH_HIGH = 1.5
SEARCH_TOLERANCE = 0.5e-3
OFFSETS_PS = [-100, -75, -50, -25, -20, -15, -10, -5, 0, 5, 10, 15, 20, 25, 50, 75, 100]
CHARGE_WINDOW = (15e-9, 35e-9)
OFFSET_TOLERANCE = 0.5e-12
NOISE_OFFSET = 1e6
STAGES = 3
SUFFIXES = {"wide": "", "narrow": "_narrow"}
MODE_RELEASE = 90e-9
MODE_SWITCHES = (1.0e-6, 1.7e-6)
MODE_STOP = 2.5e-6
MODE_MARGIN = 10e-9
EXCURSION_SPAN = 300e-9
MACRO_RELEASE = 10e-9
MACRO_TIMING = (40e-9, 130e-9)
MACRO_WARMUP = 1
MACRO_PLACEMENT = 2.5e-12
# the offsets of a macro sweep, in ps: its warm-up cycles at the first offset, then OFFSETS_PS
MACRO_SEQUENCE_PS = [OFFSETS_PS[0]] * MACRO_WARMUP + OFFSETS_PS
MACRO_LEAD = 2e-9
MACRO_STOP_MARGIN = 22e-9
REFERENCE_RAMP = 100e-12
RING_PERIODS = 8


def probe_frequency(voltage, name):
    spice.simulate("bench/vco_probe.sp", name, {"vctrl_probe": voltage})
    columns = read_columns(spice.run_folder() / "probe.txt", ["time", "v(out)"])
    frequency = measure.window_frequency(clock_edges(columns["time"], columns["v(out)"], supply()), *PROBE_WINDOW)
    print(f"note: {name} vctrl {voltage:.4f} V gives {frequency.describe()}")
    return frequency


def locked_control(probe_at=None):
    probes = []

    def probe(voltage):
        probes.append(voltage)
        return (probe_at or probe_frequency)(voltage, f"probe{len(probes):02d}")

    voltage, _ = measure.locate(probe, SEARCH_LOW, min(SEARCH_HIGH, supply()), TARGET_HZ, SEARCH_TOLERANCE)
    report("vctrl_lock_v", voltage, digits=4)
    return voltage


def pump_currents(vctrl):
    """Iup and Idn at vctrl from one pump, as {setting: (up, down)} for the wide and narrow settings."""
    values = spice.simulate("bench/pump_lock.sp", "pump_lock", {"vctrl_lock": vctrl})
    names = {"wide": ("iup", "idn"), "narrow": ("iup_narrow", "idn_narrow")}
    missing = {name for pair in names.values() for name in pair} - set(values)
    if missing:
        raise measure.MeasurementError(f"pump_lock printed no {', '.join(sorted(missing))}")
    return {setting: (values[up], values[down]) for setting, (up, down) in names.items()}


def reset_pulses(columns):
    """Reset delay (the shorter of the up and dn pulses) and skew (up less dn) at zero offset.

    Only pulses in the charge window count, because the detector can leave its operating point with
    a short pulse of either output before the first edges.
    """
    threshold = supply() / 2
    up_width = measure.mean_width(columns["time"], columns["v(up)"], threshold, *CHARGE_WINDOW)
    down_width = measure.mean_width(columns["time"], columns["v(dn)"], threshold, *CHARGE_WINDOW)
    return min(up_width, down_width), up_width - down_width


def deadzone_run(name, vctrl, offset_ps, clock_lead, setting):
    """One deadzone run; its columns and fb's lag behind ref at mid-supply in the charge window."""
    spice.simulate("bench/deadzone.sp", name, {"vctrl_lock": vctrl, "offset": f"{offset_ps}p", "clock_lead": clock_lead,
                                               "narrow": int(setting == "narrow")})
    columns = read_columns(spice.run_folder() / "deadzone.txt", ["time", "i(vhold)", "v(up)", "v(dn)", "v(ref)", "v(fb)"])
    (spice.run_folder() / "deadzone.txt").rename(spice.run_folder() / f"{name}.txt")
    threshold = supply() / 2
    reference, feedback = (measure.rising_edges(columns["time"], columns[column], threshold) for column in ("v(ref)", "v(fb)"))
    reference = reference[(reference >= CHARGE_WINDOW[0]) & (reference <= CHARGE_WINDOW[1])]
    if len(reference) != 1 or len(feedback) == 0:
        raise measure.MeasurementError(f"{name}: {len(reference)} reference edges in the charge window, not one, "
                                       f"or no feedback edge")
    lag = float(feedback[np.argmin(np.abs(feedback - reference[0]))] - reference[0])
    if abs(lag) > REFERENCE_PERIOD / 2:
        raise measure.MeasurementError(f"{name}: no feedback edge within half a period of the reference edge")
    return columns, lag


def fb_clock_lead(vctrl):
    """Delay from the fb flop's clock source to fb at mid-supply, measured at zero lead."""
    _, lag = deadzone_run("clock_lead", vctrl, 0, 0.0, "wide")
    print(f"note: fb lags its clock source by {lag * 1e12:.2f} ps")
    return lag


def charge_curve(vctrl, clock_lead, setting):
    """Net pump charge per reference cycle at each offset of OFFSETS_PS, and the reset pulses at zero offset."""
    suffix = SUFFIXES[setting]
    charges = []
    for offset in OFFSETS_PS:
        name = f"offset{offset:+04d}{suffix}"
        columns, lag = deadzone_run(name, vctrl, offset, clock_lead, setting)
        if abs(lag - offset * 1e-12) > OFFSET_TOLERANCE:
            raise measure.MeasurementError(f"{name}: fb lags ref by {lag * 1e12:.2f} ps, not {offset} ps")
        charge = measure.window_integral(columns["time"], columns["i(vhold)"], *CHARGE_WINDOW)
        charges.append(charge)
        print(f"note: {setting} offset {offset:+d} ps net charge {charge * 1e15:+.4f} fC")
        if offset == 0:
            pulses = reset_pulses(columns)
    return charges, pulses


def deadzone(args):
    vctrl = locked_control()
    offsets = np.array(OFFSETS_PS) * 1e-12
    currents = pump_currents(vctrl)
    clock_lead = fb_clock_lead(vctrl)
    for setting in args.setting or SUFFIXES:
        suffix = SUFFIXES[setting]
        charges, (reset_delay, skew) = charge_curve(vctrl, clock_lead, setting)
        report(f"reset_delay{suffix}_ps", reset_delay * 1e12, digits=4)
        report(f"skew{suffix}_ps", skew * 1e12, digits=3)
        report(f"zero_charge{suffix}_fc", charges[OFFSETS_PS.index(0)] * 1e15, digits=4)
        report(f"zero_crossing{suffix}_ps", measure.zero_crossing(offsets, charges) * 1e12, digits=3)
        report(f"reversals{suffix}", measure.reversals(offsets, charges))
        report(f"slope_ratio{suffix}", measure.slope_ratio(offsets, charges), digits=4)
        report(f"wrong_sign{suffix}", measure.wrong_sign(offsets, charges))
        up, down = currents[setting]
        report(f"iup{suffix}_ua", up * 1e6, digits=5)
        report(f"idn{suffix}_ua", down * 1e6, digits=5)


def reference_source(rises, vdd):
    """vref as a PWL clock whose ramps are centred on the given rising edges, 50% duty at 50 MHz."""
    if len(rises) == 0:
        return "vref refsrc 0 0"
    half = REFERENCE_RAMP / 2
    points = [(0.0, 0.0)]
    for rise in rises:
        for time, level in ((rise - half, 0.0), (rise + half, vdd), (rise + REFERENCE_PERIOD / 2 - half, vdd),
                            (rise + REFERENCE_PERIOD / 2 + half, 0.0)):
            if time <= points[-1][0]:
                raise measure.MeasurementError("reference edges closer than half a period")
            points.append((time, level))
    return "vref refsrc 0 pwl(" + " ".join(f"{time:.15g} {level:.6g}" for time, level in points) + ")"


def macro_run(netlist, name, vctrl, setting, rises, release, stop):
    """One run of the macro with vctrl held, and its columns."""
    spice.simulate("bench/deadzone_macro.sp", name,
                   {"vctrl_lock": vctrl, "narrow": int(setting == "narrow"), "release": release, "stop": stop},
                   netlist=netlist, lines_after=[reference_source(rises, supply())])
    path = spice.run_folder() / f"{name}.txt"
    (spice.run_folder() / "deadzone_macro.txt").rename(path)
    return read_columns(path, ["time", "i(vhold)", "v(out)", "v(ref)", "v(xdut.fb)"])


def feedback_timing(netlist, vctrl, probed):
    """fb's first settled rising edge and its period with vctrl held, and ref's delay to mid-supply.

    ref is placed on the fb edges that the last probe of the ring saw, because the period that the
    detector's pulses pull fb to depends on the phase between the two.
    """
    if len(probed) == 0:
        raise measure.MeasurementError("the last probe of the ring saw no fb edge")
    start, stop = MACRO_TIMING
    first = probed[-1] + REFERENCE_PERIOD * np.ceil((start - probed[-1]) / REFERENCE_PERIOD)
    rises = np.arange(first, stop - REFERENCE_PERIOD, REFERENCE_PERIOD)
    columns = macro_run(netlist, "timing", vctrl, "wide", rises, MACRO_RELEASE, stop)
    vdd = supply()
    feedback = clock_edges(columns["time"], columns["v(xdut.fb)"], vdd)
    feedback = feedback[feedback >= start]
    if len(feedback) < 3:
        raise measure.MeasurementError(f"timing: {len(feedback)} fb edges after {start * 1e9:.0f} ns, not three")
    count = np.arange(len(feedback))
    period, first = np.polyfit(count, feedback, 1)
    residual = np.max(np.abs(feedback - (first + period * count)))
    if residual > OFFSET_TOLERANCE / 2:
        raise measure.MeasurementError(f"timing: fb edges stray {residual * 1e12:.3f} ps from a fixed period")
    reference = clock_edges(columns["time"], columns["v(ref)"], vdd)
    if len(reference) != len(rises):
        raise measure.MeasurementError(f"timing: {len(reference)} ref edges for {len(rises)} placed")
    delay = float(np.mean(reference - rises))
    print(f"note: fb period {period * 1e9:.6f} ns, ref at mid-supply {delay * 1e12:.3f} ps after its ramp's centre")
    return first, period, delay


def macro_charge_curve(netlist, vctrl, rises, setting):
    """Net charge into vctrl over RING_PERIODS out periods around each edge pair, fb's measured lag
    behind ref at each, and the ref edges that would have placed fb on OFFSETS_PS exactly.

    The detector's edges pull fb by a few tenths of a picosecond a cycle, so fb lands near, not on,
    each offset; the curve is taken at the measured lags, and a lag more than MACRO_PLACEMENT from
    its offset fails the run.
    """
    offsets = MACRO_SEQUENCE_PS
    name = f"sweep_{setting}"
    columns, reference, lags, out = macro_sweep(netlist, name, vctrl, setting, rises)
    error = lags - np.array(offsets) * 1e-12
    worst = int(np.argmax(np.abs(error)))
    print(f"note: {name} places fb within {abs(error[worst]) * 1e12:.3f} ps of its offsets")
    if abs(error[worst]) > MACRO_PLACEMENT:
        raise measure.MeasurementError(f"{name}: fb lags ref by {lags[worst] * 1e12:.2f} ps, not {offsets[worst]} ps")

    charges = cycle_charges(columns["time"], columns["i(vhold)"], reference[MACRO_WARMUP:], out)
    for offset, lag, charge in zip(OFFSETS_PS, lags[MACRO_WARMUP:], charges):
        print(f"note: {setting} offset {offset:+d} ps (measured {lag * 1e12:+.2f}) net charge {charge * 1e15:+.4f} fC")
    return charges, lags[MACRO_WARMUP:], rises + error


def cycle_charges(time, current, reference, out):
    """Charge of current over RING_PERIODS periods of out, from the last out edge MACRO_LEAD or more
    before each reference edge. Over whole periods the ring's own kickback into the held node cancels.
    """
    charges = []
    for edge in reference:
        begin = int(np.searchsorted(out, edge - MACRO_LEAD)) - 1
        if begin < 0 or begin + RING_PERIODS >= len(out):
            raise measure.MeasurementError(f"no {RING_PERIODS} out periods around the ref edge at {edge * 1e9:.3f} ns")
        charges.append(measure.window_integral(time, current, out[begin], out[begin + RING_PERIODS]))
    return charges


def macro_sweep(netlist, name, vctrl, setting, rises):
    """One sweep run; its columns and the edges of ref, fb's lag at each of them, and out's edges."""
    columns = macro_run(netlist, name, vctrl, setting, rises, MACRO_RELEASE, rises[-1] + MACRO_STOP_MARGIN)
    time = columns["time"]
    vdd = supply()
    reference = clock_edges(time, columns["v(ref)"], vdd)
    if len(reference) != len(rises):
        raise measure.MeasurementError(f"{name}: {len(reference)} ref edges for {len(rises)} placed")
    feedback = clock_edges(time, columns["v(xdut.fb)"], vdd)
    lags = measure.phase_offsets(reference, feedback, reference[0], reference[-1])
    return columns, reference, lags, clock_edges(time, columns["v(out)"], vdd)


def probe_netlist():
    """The macro's extracted netlist with vctrl as a port, in the run folder."""
    return spice.with_ports(spice.environment("SIGNOFF_NETLIST"), spice.run_folder() / "pirl_probe.spice",
                            "pirl", "pirl_probe", ["vctrl"])


def macro_ring_probe(netlist, feedback=None):
    """A probe of the macro's ring at a held vctrl, with ref low; the fb edges of the last probe go
    into feedback, where given."""
    def probe(voltage, name):
        columns = macro_run(netlist, name, voltage, "wide", [], MACRO_RELEASE, PROBE_WINDOW[1] + 2e-9)
        frequency = measure.window_frequency(clock_edges(columns["time"], columns["v(out)"], supply()), *PROBE_WINDOW)
        print(f"note: {name} vctrl {voltage:.4f} V gives {frequency.describe()}")
        if feedback is not None:
            feedback[:] = clock_edges(columns["time"], columns["v(xdut.fb)"], supply())
        return frequency
    return probe


def deadzone_macro(args):
    netlist = probe_netlist()
    probed = []
    vctrl = locked_control(macro_ring_probe(netlist, probed))
    first, period, delay = feedback_timing(netlist, vctrl, probed)
    sequence = np.array(MACRO_SEQUENCE_PS) * 1e-12
    rises = first + period * np.arange(len(sequence)) - sequence - delay
    offsets = np.array(OFFSETS_PS) * 1e-12
    # each setting starts from the ref edges that would have placed the one before exactly
    for setting in args.setting or SUFFIXES:
        suffix = SUFFIXES[setting]
        charges, lags, rises = macro_charge_curve(netlist, vctrl, rises, setting)
        # the zero crossing from the measured lags, the rest from the curve read at OFFSETS_PS
        curve = measure.resample(lags, charges, offsets, MACRO_PLACEMENT)
        report(f"zero_charge{suffix}_fc", curve[OFFSETS_PS.index(0)] * 1e15, digits=4)
        report(f"zero_crossing{suffix}_ps", measure.zero_crossing(lags, charges) * 1e12, digits=3)
        report(f"reversals{suffix}", measure.reversals(offsets, curve))
        report(f"slope_ratio{suffix}", measure.slope_ratio(offsets, curve), digits=4)
        report(f"wrong_sign{suffix}", measure.wrong_sign(offsets, curve))


def pump_mc(args):
    vctrl = locked_control()
    for setting, (up, down) in pump_currents(vctrl).items():
        suffix = SUFFIXES[setting]
        report(f"iup{suffix}_ua", up * 1e6, digits=5)
        report(f"idn{suffix}_ua", down * 1e6, digits=5)
        report(f"mismatch{suffix}_pct", measure.mismatch_pct(up, down), digits=4)
        report(f"signed_mismatch{suffix}_pct", measure.signed_mismatch_pct(up, down), digits=4)


def mode(args):
    vctrl = locked_control(macro_ring_probe(probe_netlist()) if args.macro else None)
    narrow_start, narrow_stop = MODE_SWITCHES
    spice.simulate("bench/mode_macro.sp" if args.macro else "bench/mode.sp", "mode",
                   {"vctrl_lock": vctrl, "release": MODE_RELEASE, "narrow_start": narrow_start,
                    "narrow_stop": narrow_stop, "stop": MODE_STOP + MODE_MARGIN})
    mode_figures(spice.run_folder() / "mode.txt")


def mode_figures(path):
    """Figures of a mode run: lock before the first switch, window errors after it, narrow ripple."""
    narrow_start, narrow_stop = MODE_SWITCHES
    columns = read_columns(path, ["time", "v(out)", "v(xdut.vctrl)", "v(ref)", "v(xdut.fb)"])
    time, vctrl_wave = columns["time"], columns["v(xdut.vctrl)"]
    vdd = supply()
    edges = clock_edges(time, columns["v(out)"], vdd)
    width = WINDOW_CYCLES * REFERENCE_PERIOD

    # locked before the first switch
    settled = measure.frequency_error_pct(edges, narrow_start - width, narrow_start, TARGET_HZ)
    report("wide_error_pct", settled)
    if settled > TOLERANCE_PCT:
        raise measure.MeasurementError(f"the wide loop is {settled:.4g}% off over the {WINDOW_CYCLES} reference cycles "
                                       f"before the first switch, not within {TOLERANCE_PCT}%")

    report("freq_error_pct", measure.largest_window_error(edges, TARGET_HZ, REFERENCE_PERIOD, WINDOW_CYCLES,
                                                          narrow_start, MODE_STOP))
    report("ripple_narrow_mv", measure.ripple(time, vctrl_wave, edges, narrow_stop - width, narrow_stop) * 1e3, digits=4)

    # figures with no row
    windows = {"wide": (narrow_start - width, narrow_start), "narrow": (narrow_stop - width, narrow_stop),
               "back": (MODE_STOP - width, MODE_STOP)}
    reference = clock_edges(time, columns["v(ref)"], vdd)
    feedback = clock_edges(time, columns["v(xdut.fb)"], vdd)
    for name, (start, stop) in windows.items():
        offsets = measure.phase_offsets(reference, feedback, start, stop)
        report(f"phase_offset_{name}_ps", np.mean(offsets) * 1e12, digits=4)
        report(f"vctrl_{name}_v", measure.window_mean(time, vctrl_wave, start, stop), digits=5)
    for name, before, switch in (("narrow", windows["wide"], narrow_start), ("wide", windows["narrow"], narrow_stop)):
        excursion = measure.peak_excursion(time, vctrl_wave, edges, before, (switch, switch + EXCURSION_SPAN))
        report(f"excursion_{name}_mv", excursion * 1e3, digits=4)


def device_noise(values):
    """Each device's output noise density from a noise summary, without the sources inside a device."""
    names = [name for name in values if name.startswith("onoise") and name != "onoise_spectrum"]
    return {name: values[name] for name in names
            if not any(name != other and name.startswith((other + ".", other + "_")) for other in names)}


def pnoise(args):
    estimate = phase_noise(locked_control())
    report("stage_jitter_fs", estimate["stage_jitter_fs"], digits=4)
    report("ring_part_dbc", estimate["ring_part_dbc"], digits=4)
    report("drive_part_dbc", estimate["drive_part_dbc"], digits=4)
    report("l_1mhz_dbc", estimate["l_1mhz_dbc"], digits=4)
    report("resistor_share_pct", estimate["resistor_share_pct"], digits=4)


def phase_noise(vctrl):
    """Phase-noise estimate at 1 MHz offset from .noise of one stage and of the gate drive at vctrl."""
    values = spice.simulate("bench/pnoise.sp", "pnoise", {"vctrl_lock": vctrl})
    needed = ["f_lock_mhz", "slew_v_per_ns", "noise_vrms", "kb_mhz_per_v", "drive_noise_nv"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise measure.MeasurementError(f"pnoise printed no {', '.join(missing)}")
    frequency = values["f_lock_mhz"] * 1e6
    stage_jitter = values["noise_vrms"] / (values["slew_v_per_ns"] * 1e9)
    ring = measure.ring_phase_noise(frequency, NOISE_OFFSET, stage_jitter, STAGES)
    drive = measure.tuning_phase_noise(values["kb_mhz_per_v"] * 1e6, values["drive_noise_nv"] * 1e-9, NOISE_OFFSET)
    print("note: an estimate from .noise of one delay stage and of the gate drive at the locked bias, "
          "not a periodic noise analysis")

    summary = read_printed(spice.run_folder() / "stage_noise.txt")
    devices = device_noise(summary)
    resistors = [name for name in devices if name.startswith("onoise_r.xvco.")]
    if "onoise_spectrum" not in summary:
        raise measure.MeasurementError("stage noise summary has no total")
    share = measure.noise_share(devices, summary["onoise_spectrum"], resistors)
    print(f"note: {len(resistors)} res_high_po bodies and heads of the ring make noise in .noise")
    return {"frequency_hz": frequency, "l_1mhz": ring + drive, "stage_jitter_fs": stage_jitter * 1e15,
            "ring_part_dbc": measure.dbc(ring), "drive_part_dbc": measure.dbc(drive),
            "l_1mhz_dbc": measure.dbc(ring + drive), "resistor_share_pct": share * 100}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pirl.bench")
    benches = {"deadzone": deadzone, "deadzone_macro": deadzone_macro, "mode": mode, "pump_mc": pump_mc,
               "pnoise": pnoise}
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--setting", action="append", choices=sorted(SUFFIXES),
                        help="deadzone, deadzone_macro: the setting to sweep, repeated for both (default both)")
    parser.add_argument("--macro", action="store_true", help="mode: on the macro's flat extraction")
    args = parser.parse_args(argv)
    return guarded(benches[args.bench], args)


if __name__ == "__main__":
    sys.exit(main())
