"""Command testbenches that first find the locked control voltage of their corner or sample."""

import argparse
import sys

import numpy as np

from pirl import measure, spice
from pirl.run import TARGET_HZ, clock_edges, guarded, report, supply
from pirl.waves import read_columns, read_printed

PROBE_WINDOW = (10e-9, 40e-9)
SEARCH_LOW = 0.3
SEARCH_HIGH = 1.5
SEARCH_STEPS = 10
OFFSETS_PS = [-100, -75, -50, -25, -20, -15, -10, -5, 0, 5, 10, 15, 20, 25, 50, 75, 100]
CHARGE_WINDOW = (55e-9, 75e-9)
NOISE_OFFSET = 1e6
STAGES = 3


def probe_frequency(voltage, name):
    spice.simulate("bench/vco_probe.sp", name, {"vctrl_probe": voltage})
    columns = read_columns(spice.run_folder() / "probe.txt", ["time", "v(out)"])
    frequency = measure.window_frequency(clock_edges(columns["time"], columns["v(out)"], supply()), *PROBE_WINDOW)
    print(f"note: {name} vctrl {voltage:.4f} V gives {frequency.describe()}")
    return frequency


def locked_control():
    probes = []

    def probe(voltage):
        probes.append(voltage)
        return probe_frequency(voltage, f"probe{len(probes):02d}")

    voltage, _ = measure.bisect(probe, SEARCH_LOW, min(SEARCH_HIGH, supply()), TARGET_HZ, SEARCH_STEPS)
    report("vctrl_lock_v", voltage, digits=4)
    return voltage


def pump_currents(vctrl):
    values = spice.simulate("bench/pump_lock.sp", "pump_lock", {"vctrl_lock": vctrl})
    missing = {"iup", "idn"} - set(values)
    if missing:
        raise measure.MeasurementError(f"pump_lock printed no {', '.join(sorted(missing))}")
    return values["iup"], values["idn"]


def reset_pulses(columns):
    """Reset delay (the shorter of the up and dn pulses) and skew (up less dn) at zero offset."""
    threshold = supply() / 2
    up_width = measure.mean_width(columns["time"], columns["v(up)"], threshold)
    down_width = measure.mean_width(columns["time"], columns["v(dn)"], threshold)
    return min(up_width, down_width), up_width - down_width


def deadzone(args):
    vctrl = locked_control()
    charges = []
    for offset in OFFSETS_PS:
        name = f"offset{offset:+04d}"
        spice.simulate("bench/deadzone.sp", name, {"vctrl_lock": vctrl, "offset": f"{offset}p"})
        columns = read_columns(spice.run_folder() / "deadzone.txt", ["time", "i(vhold)", "v(up)", "v(dn)"])
        (spice.run_folder() / "deadzone.txt").rename(spice.run_folder() / f"{name}.txt")
        charge = measure.window_integral(columns["time"], columns["i(vhold)"], *CHARGE_WINDOW)
        charges.append(charge)
        print(f"note: offset {offset:+d} ps net charge {charge * 1e15:+.4f} fC")
        if offset == 0:
            reset_delay, skew = reset_pulses(columns)
            report("reset_delay_ps", reset_delay * 1e12, digits=4)
            report("skew_ps", skew * 1e12, digits=3)

    offsets = np.array(OFFSETS_PS) * 1e-12
    report("zero_charge_fc", charges[OFFSETS_PS.index(0)] * 1e15, digits=4)
    report("zero_crossing_ps", measure.zero_crossing(offsets, charges) * 1e12, digits=3)
    report("reversals", measure.reversals(offsets, charges))
    report("slope_ratio", measure.slope_ratio(offsets, charges), digits=4)
    report("wrong_sign", measure.wrong_sign(offsets, charges))

    up, down = pump_currents(vctrl)
    report("iup_ua", up * 1e6, digits=5)
    report("idn_ua", down * 1e6, digits=5)


def pump_mc(args):
    vctrl = locked_control()
    up, down = pump_currents(vctrl)
    report("iup_ua", up * 1e6, digits=5)
    report("idn_ua", down * 1e6, digits=5)
    report("mismatch_pct", measure.mismatch_pct(up, down), digits=4)
    report("signed_mismatch_pct", measure.signed_mismatch_pct(up, down), digits=4)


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
    benches = {"deadzone": deadzone, "pump_mc": pump_mc, "pnoise": pnoise}
    parser.add_argument("bench", choices=sorted(benches))
    args = parser.parse_args(argv)
    return guarded(benches[args.bench], args)


if __name__ == "__main__":
    sys.exit(main())
