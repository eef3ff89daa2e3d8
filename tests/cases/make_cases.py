"""Writes the synthetic waveforms in this folder. Run from the project root: python3 tests/cases/make_cases.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD = 1.8
EDGE = 100e-12


def clock_corners(period, rises, stop, duty=0.5):
    """Corner points of a trapezoidal clock with the given rising-edge starts."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period * duty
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
    iup_narrow = 10e-6 * (1.0 + 0.03 * (vctrl - 0.4))
    idn_narrow = 10e-6 * (1.0 - 0.01 * (vctrl - 0.4))
    write("pump.txt", ["v(vctrl)", "iup", "idn", "iup_narrow", "idn_narrow"], [vctrl, iup, idn, iup_narrow, idn_narrow])

    # loop from power-up: 390 MHz, then 400 MHz from 500 ns with 45% duty and 0.5 ps of edge timing
    # modulation at 50 MHz (a spur of 20 log10(pi * 0.5 ps / 2.5 ns) = -64.04 dBc); fb lags ref by 30 ps
    slow_until = 500e-9
    stop = 1.21e-6
    rises = list(np.arange(1e-9, slow_until, 1 / 390e6))
    locked = np.arange(rises[-1] + 2.5e-9, stop - 2.5e-9, 2.5e-9)
    rises = np.array(rises + list(locked + 0.5e-12 * np.sin(2 * np.pi * 50e6 * locked)))
    out = clock_corners(2.5e-9, rises, stop, duty=0.45)
    reference_rises = np.arange(100e-9, stop - 20e-9, 20e-9)
    reference = clock_corners(20e-9, reference_rises, stop)
    feedback = clock_corners(20e-9, reference_rises + 30e-12, stop)
    grid = np.union1d(np.union1d(out[:, 0], reference[:, 0]), feedback[:, 0])
    vctrl = 0.9 + 0.002 * np.sin(2 * np.pi * 50e6 * grid)
    write("loop.txt", ["time", "v(out)", "v(xdut.vctrl)", "v(vdd)", "i(vdd)", "v(ref)", "v(xdut.fb)"],
          [grid, np.interp(grid, out[:, 0], out[:, 1]), vctrl, np.full(len(grid), VDD), np.full(len(grid), -0.5e-3),
           np.interp(grid, reference[:, 0], reference[:, 1]), np.interp(grid, feedback[:, 0], feedback[:, 1])])

    # noise summary of one delay stage at 1 MHz: a resistor of 3 and a transistor of 4 (1e-7 V/rtHz),
    # each with one inner source, adding up to 5
    summary = {"frequency": 1e6, "inoise_spectrum": 5e-7, "onoise_spectrum": 5e-7,
               "onoise_r.xvco.xrw1.rbody": 3e-7, "onoise_r.xvco.xrw1.rbody_thermal": 3e-7,
               "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8": 4e-7, "onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8.id": 4e-7}
    (HERE / "stage_noise.txt").write_text("".join(f"{name} = {value:e}\n" for name, value in summary.items()))


if __name__ == "__main__":
    main()
