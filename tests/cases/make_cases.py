"""Writes the synthetic waveforms in this folder. Run from the project root: python3 tests/cases/make_cases.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
EDGE = 100e-12


def clock_corners(period, rises, stop):
    """Corner points of a trapezoidal clock with the given rising-edge starts and 50% duty."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    points.append((stop, 0.0))
    return np.array(points)


def write(name, header, columns):
    table = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    (HERE / name).write_text(f"\n".join(lines) + "\n")


def main():
    period = 2.5e-9
    stop = 200e-9
    rises = np.arange(1e-9, stop - period, period)
    clock = clock_corners(period, rises, stop)
    write("clock_400mhz.txt", ["time", "v(out)"], [clock[:, 0], clock[:, 1]])

    delayed = np.where(rises > 100e-9, rises + 250e-12, rises)
    stepped = clock_corners(period, delayed[:-1], stop)
    write("phase_step.txt", ["time", "v(out)"], [stepped[:, 0], stepped[:, 1]])

    reference = 20e-9
    reset = 200e-12
    offset = 100e-12
    edge = 20e-12
    time, up, down = [0.0], [0.0], [0.0]
    for cycle in range(5):
        start = 5e-9 + cycle * reference
        end = start + offset + reset
        for t, u, d in [(start, 0, 0), (start + edge, VDD, 0), (start + offset, VDD, 0), (start + offset + edge, VDD, VDD),
                        (end, VDD, VDD), (end + edge, 0, 0)]:
            time.append(t)
            up.append(u)
            down.append(d)
    time.append(5 * reference + 5e-9)
    up.append(0.0)
    down.append(0.0)
    write("updown_offset.txt", ["time", "v(up)", "v(dn)"], [time, up, down])

    window = 40e-9
    clock_500 = clock_corners(2e-9, np.arange(1e-9, window - 2e-9, 2e-9), window)
    clock_600 = clock_corners(1e-9 / 0.6, np.arange(1e-9, window - 2e-9, 1e-9 / 0.6), window)
    grid = np.union1d(clock_500[:, 0], clock_600[:, 0])
    write("tuning.txt", ["time", "v(out_0v3)", "v(out_1v5)", "v(out_max)"],
          [grid, np.zeros_like(grid), np.interp(grid, clock_500[:, 0], clock_500[:, 1]), np.interp(grid, clock_600[:, 0], clock_600[:, 1])])

    vctrl = np.arange(0.4, 1.4 + 1e-9, 0.05)
    iup = 20e-6 * (1.0 - 0.02 * (vctrl - 0.4))
    idn = 20e-6 * (1.0 + 0.01 * (vctrl - 0.4))
    write("pump.txt", ["v(vctrl)", "iup", "idn"], [vctrl, iup, idn])

    slow_until = 500e-9
    stop = 1.21e-6
    rises = list(np.arange(1e-9, slow_until, 1 / 390e6))
    rises += list(np.arange(rises[-1] + 2.5e-9, stop - 2.5e-9, 2.5e-9))
    out = clock_corners(2.5e-9, rises, stop)
    vctrl = 0.9 + 0.002 * np.sin(2 * np.pi * 50e6 * out[:, 0])
    write("loop.txt", ["time", "v(out)", "v(xdut.vctrl)", "v(vdd)", "i(vdd)"],
          [out[:, 0], out[:, 1], vctrl, np.full(len(out), VDD), np.full(len(out), -0.5e-3)])


if __name__ == "__main__":
    main()
