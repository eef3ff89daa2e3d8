"""Icarus runs of the feedback divider's self-checking bench and of its reset test on the RTL and the routed netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from pirl import spice
from pirl.measure import MeasurementError
from pirl.run import guarded

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/div8.sv"
NETLIST = "build/div8.v"
CHECK_BENCH = "bench/div8_check.sv"
RESET_BENCH = "bench/div8_reset.sv"
CHECK_SEEDS = (1, 2)
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
SHOWN = 5

_COUNT = re.compile(r"^(\w+) (\d+)$")


@dataclass
class CheckRun:
    failures: int
    checks: int
    mismatches: list = field(default_factory=list)
    notes: list = field(default_factory=list)


@dataclass
class ResetRun:
    unknown: int
    samples: int
    initial: str
    shown: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def _lines(text, name):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{name} printed nothing")
    return lines


def _final_count(lines, key, name):
    match = _COUNT.match(lines[-1])
    if not match or match[1] != key:
        raise MeasurementError(f"{name} ends with {lines[-1]!r}, not '{key} N'")
    return int(match[2])


def _single_count(counts, key, name):
    if len(counts.get(key, [])) != 1:
        raise MeasurementError(f"{name} printed {len(counts.get(key, []))} '{key} N' lines, not one")
    return counts[key][0]


def parse_check(text, name="div8_check"):
    """Counts of the self-checking bench. Every line must be a note, a mismatch or a count."""
    lines = _lines(text, name)
    failures = _final_count(lines, "failures", name)
    run = CheckRun(failures=failures, checks=0)
    counts = {}
    for line in lines[:-1]:
        if line.startswith("note: "):
            run.notes.append(line[len("note: "):])
        elif line.startswith("mismatch: "):
            run.mismatches.append(line[len("mismatch: "):])
        elif (match := _COUNT.match(line)) and match[1] == "checks":
            counts.setdefault("checks", []).append(int(match[2]))
        else:
            raise MeasurementError(f"{name} printed a line that is not understood: {line!r}")
    run.checks = _single_count(counts, "checks", name)
    if run.checks == 0:
        raise MeasurementError(f"{name} made no comparison")
    if len(run.mismatches) != failures:
        raise MeasurementError(f"{name} counts {failures} failures but printed {len(run.mismatches)} mismatch lines")
    return run


def parse_reset(text, name="div8_reset"):
    """Counts of the reset test. The run must have started with fb unknown."""
    lines = _lines(text, name)
    unknown = _final_count(lines, "unknown_outputs", name)
    counts = {}
    initial = []
    shown = []
    notes = []
    for line in lines[:-1]:
        if line.startswith("note: "):
            notes.append(line[len("note: "):])
        elif line.startswith("unknown: "):
            shown.append(line[len("unknown: "):])
        elif (match := re.match(r"^initial_fb ([01xz])$", line)):
            initial.append(match[1])
        elif (match := _COUNT.match(line)) and match[1] == "samples":
            counts.setdefault("samples", []).append(int(match[2]))
        else:
            raise MeasurementError(f"{name} printed a line that is not understood: {line!r}")
    samples = _single_count(counts, "samples", name)
    if len(initial) != 1:
        raise MeasurementError(f"{name} printed {len(initial)} 'initial_fb' lines, not one")
    if initial[0] not in "xz":
        raise MeasurementError(f"{name} read fb as {initial[0]} before reset, so its flops did not start unknown")
    if samples == 0:
        raise MeasurementError(f"{name} took no sample of fb")
    if unknown > samples:
        raise MeasurementError(f"{name} counts {unknown} unknown samples of {samples}")
    if len(shown) > unknown or (unknown > 0 and not shown):
        raise MeasurementError(f"{name} counts {unknown} unknown samples but printed {len(shown)}")
    return ResetRun(unknown=unknown, samples=samples, initial=initial[0], shown=shown, notes=notes)


def total_failures(runs):
    return sum(run.failures for run in runs.values())


def total_unknown(runs):
    return sum(run.unknown for run in runs.values())


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH")
    return path


def source(relative):
    path = ROOT / relative
    if not path.is_file():
        raise MeasurementError(f"{relative} is missing from {ROOT}")
    return str(path)


def netlist():
    path = ROOT / NETLIST
    if not path.is_file():
        raise MeasurementError(f"{NETLIST}, the flow's final netlist, is missing from {ROOT}; run make div8")
    return str(path)


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasurementError("PDK_ROOT is not set")
    paths = [Path(kit) / CELL_MODELS / name for name in CELL_FILES]
    for path in paths:
        if not path.is_file():
            raise MeasurementError(f"cell model {path} is missing")
    return [str(path) for path in paths]


def simulate(folder, name, sources, defines=(), plusargs=()):
    """Compiles and runs one bench in the run folder and returns what it printed."""
    compiled = folder / f"{name}.vvp"
    compile_log = folder / f"{name}_compile.log"
    run_log = folder / f"{name}.log"
    steps = [
        ([tool("iverilog"), "-g2012", *defines, "-o", str(compiled), *sources], compile_log, "iverilog"),
        ([tool("vvp"), "-n", str(compiled), *plusargs], run_log, "vvp"),
    ]
    for command, log, program in steps:
        try:
            with open(log, "w") as out:
                status = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise MeasurementError(f"{name}: {program} could not run ({error})") from error
        if status != 0:
            raise MeasurementError(f"{name}: {program} failed with exit status {status}; see {log}")
    warnings = len(re.findall(r"warning", compile_log.read_text(errors="replace"), re.I))
    if warnings:
        print(f"note: {name} compiled with {warnings} warnings, see {compile_log}")
    return run_log.read_text(errors="replace")


def divider(args):
    folder = spice.run_folder().resolve()
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    print(f"note: {tool('iverilog')} and {tool('vvp')}")

    check_sources = [source(CHECK_BENCH), source(RTL)]
    parts = {
        "rtl": ([source(RESET_BENCH), source(RTL)], (), RTL),
        "gates": ([source(RESET_BENCH), *cell_models(), netlist()], CELL_DEFINES,
                  f"{NETLIST} (the flow's 6_final.v) with the cell models"),
    }

    checks = {}
    for seed in CHECK_SEEDS:
        name = f"div8_check_seed{seed}"
        run = parse_check(simulate(folder, name, check_sources, plusargs=[f"+seed={seed}"]), name)
        checks[name] = run
        print(f"note: {name} on {RTL}: {run.failures} mismatches in {run.checks} comparisons")
        for note in run.notes:
            print(f"note: {name}: {note}")
        for mismatch in run.mismatches[:SHOWN]:
            print(f"note: {name}: {mismatch}")

    resets = {}
    for part, (sources, defines, design) in parts.items():
        name = f"div8_reset_{part}"
        run = parse_reset(simulate(folder, name, sources, defines), name)
        resets[name] = run
        print(f"note: {name} on {design}: {run.unknown} of {run.samples} samples of fb unknown, fb {run.initial} before reset")
        for note in run.notes:
            print(f"note: {name}: {note}")
        for shown in run.shown[:SHOWN]:
            print(f"note: {name}: {shown}")

    print(f"failures = {total_failures(checks)}")
    print(f"unknown_outputs = {total_unknown(resets)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pirl.divider")
    args = parser.parse_args(argv)
    return guarded(divider, args)


if __name__ == "__main__":
    sys.exit(main())
