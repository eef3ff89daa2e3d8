"""Linear phase margin of the charge-pump loop from measured block figures."""

import argparse
import math
import sys

import numpy as np

from pirl.measure import MeasurementError

DIVIDE = 8
REFERENCE_HZ = 50e6


def open_loop(frequency, icp, resistance, c1, c2, kvco, divide=DIVIDE, reference=REFERENCE_HZ):
    """Open-loop gain at the given frequencies (Hz), with kvco in Hz/V.

    The filter is R in series with C1, in parallel with C2. The tri-state detector and pump sample
    once a reference period, taken as a delay of half a period.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    filter_impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    return icp / (2 * np.pi) * filter_impedance * 2 * np.pi * kvco / (s * divide) * np.exp(-s / (2 * reference))


def margin(icp, resistance, c1, c2, kvco, divide=DIVIDE, reference=REFERENCE_HZ):
    """Crossover frequency (Hz) and phase margin (degrees), sampling delay included."""
    for name, value in (("icp", icp), ("resistance", resistance), ("c1", c1), ("c2", c2), ("kvco", kvco)):
        if not value > 0:
            raise MeasurementError(f"{name} must be positive")
    frequency = np.logspace(3, math.log10(reference / 2), 20001)
    gain = np.abs(open_loop(frequency, icp, resistance, c1, c2, kvco, divide, reference))
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("no unity-gain crossing below half the reference frequency")
    k = below[0]
    share = math.log(gain[k - 1]) / (math.log(gain[k - 1]) - math.log(gain[k]))
    crossover = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase = np.angle(open_loop(crossover, icp, resistance, c1, c2, kvco, divide, reference), deg=True)
    return crossover, 180.0 + float(phase)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pirl.loop")
    parser.add_argument("--icp-ua", type=float, required=True)
    parser.add_argument("--r-kohm", type=float, required=True)
    parser.add_argument("--c1-pf", type=float, required=True)
    parser.add_argument("--c2-pf", type=float, required=True, help="C2 with the gate and wire load on vctrl")
    parser.add_argument("--kvco-mhz-per-v", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        crossover, phase = margin(args.icp_ua * 1e-6, args.r_kohm * 1e3, args.c1_pf * 1e-12, args.c2_pf * 1e-12,
                                  args.kvco_mhz_per_v * 1e6)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    print(f"crossover_mhz = {crossover / 1e6:.4g}")
    print(f"phase_margin_deg = {phase:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
