"""The divider's OpenROAD flow, run once in the build, and its routed layout timed at each corner's own ring period."""

import argparse
import filecmp
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from pirl.measure import MeasurementError
from pirl.run import guarded, report

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "scripts/flow/config.mk"
SDC = ROOT / "scripts/flow/div8.sdc"
FLOW_FILES = (CONFIG, SDC, ROOT / "scripts/flow/pdn.tcl", ROOT / "scripts/flow/io.tcl")
PINS_SCRIPT = ROOT / "scripts/flow/pins.py"
CORNER_SCRIPT = ROOT / "scripts/flow/corner.tcl"
SYNTHESIS = ROOT / "build/div8_synth.v"
WORK = ROOT / "build/flow"
LAYOUT = ROOT / "build/layout/div8.gds"
NETLIST = ROOT / "build/div8.v"
STAGE_FOLDER = "sky130hd/div8/base"
FINAL = ("6_final.gds", "6_final.v", "6_final.def", "6_final.odb", "6_final.spef")
NUM_CORES = 2
FLOW_MINUTES = 25
PINS_MINUTES = 2
CORNER_MINUTES = 5

# ring's shortest period against each liberty
PERIODS_NS = {"ss_n40C_1v60": 1.5, "ff_n40C_1v95": 0.889}

_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
_UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$", re.M)


def read_metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasurementError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
    return value


def route_violations(path):
    """The detailed router's violation count after its last iteration, from the stage's metrics."""
    value = read_metric(path, "detailedroute__route__drc_errors")
    if value < 0 or value != int(value):
        raise MeasurementError(f"{path}: {value} is not a count of violations")
    return int(value)


def flow_slacks(path):
    """Worst setup and hold slack of the flow's own finish report, both corners at the SDC's period."""
    return {"setup": read_metric(path, "finish__timing__setup__ws"),
            "hold": read_metric(path, "finish__timing__hold__ws")}


def corner_slacks(path):
    """Worst setup and hold slack from the log of scripts/flow/corner.tcl, every net annotated."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    annotation = _UNANNOTATED.findall(text)
    if len(annotation) != 2:
        raise MeasurementError(f"{path}: no parasitic annotation report")
    if any(int(count) for count, _ in annotation):
        raise MeasurementError(f"{path}: drivers without parasitics from the SPEF")
    found = {}
    for kind, value in _WORST.findall(text):
        if kind in found:
            raise MeasurementError(f"{path}: worst {kind} slack reported twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: worst {kind} slack {value!r} is not a number") from None
        if not math.isfinite(found[kind]):
            raise MeasurementError(f"{path}: worst {kind} slack is {value}, so no path is timed")
    missing = {"max", "min"} - set(found)
    if missing:
        raise MeasurementError(f"{path}: no worst {' or '.join(sorted(missing))} slack")
    return {"setup": found["max"], "hold": found["min"]}


def worst(corners):
    if not corners:
        raise MeasurementError("no corner was timed")
    return {kind: min(slacks[kind] for slacks in corners.values()) for kind in ("setup", "hold")}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def require(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: no such file")


def run(name, command, log, minutes, env):
    """Runs a tool in a process group of its own, so that a time-out or a signal ends make's children too."""
    with open(log, "w") as out:
        try:
            process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise MeasurementError(f"{name}: cannot start {command[0]} ({error.strerror})") from None

        def stop(number, frame):
            os.killpg(process.pid, signal.SIGKILL)
            print(f"error: {name} stopped by signal {number}")
            sys.exit(1)

        handlers = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGINT)}
        try:
            status = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasurementError(f"{name}: no end within {minutes} minutes; see {log}") from None
        finally:
            for number, handler in handlers.items():
                signal.signal(number, handler)
    if status != 0:
        raise MeasurementError(f"{name}: exit status {status}; see {log}")


def tool_environment(runtime):
    env = dict(os.environ)
    # Under make the outer make's flags and job server would reach the flow's own make.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "DIVIDER_PERIOD_NS"):
        env.pop(name, None)
    # abc hangs in a deep temporary directory
    env["TMPDIR"] = "/tmp"
    # the flow's image writer would otherwise make its runtime folder in /tmp
    runtime.mkdir(mode=0o700, exist_ok=True)
    env["XDG_RUNTIME_DIR"] = str(runtime)
    return env


def kit_liberty(corner):
    return Path(environment("PDK_ROOT")) / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"


def replace(source, target):
    """Copies beside the target first, so that a make stopped halfway leaves no partial target."""
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    shutil.copyfile(source, partial)
    partial.replace(target)


def build(args):
    flow_home = Path(environment("FLOW_HOME"))
    klayout = shutil.which("klayout")
    if klayout is None:
        raise MeasurementError("klayout is not on PATH")
    require(flow_home / "Makefile", *FLOW_FILES, PINS_SCRIPT, SYNTHESIS, *map(kit_liberty, PERIODS_NS))

    # flow
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = tool_environment(WORK / "runtime")
    start = time.monotonic()
    run("flow", ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
                 f"NUM_CORES={NUM_CORES}"], WORK / "flow.log", FLOW_MINUTES, env)
    minutes = (time.monotonic() - start) / 60
    results = WORK / "results" / STAGE_FOLDER
    for name in FINAL:
        if not (results / name).is_file():
            raise MeasurementError(f"flow wrote no {results / name}")

    # pins on drawing metal
    pinned = WORK / "div8.gds"
    run("pins", [klayout, "-b", "-r", str(PINS_SCRIPT), "-rd", f"source={results / '6_final.gds'}",
                 "-rd", f"target={pinned}"], WORK / "pins.log", PINS_MINUTES, env)
    require(pinned)

    replace(pinned, LAYOUT)
    replace(results / "6_final.v", NETLIST)
    print(f"the flow took {minutes:.1f} minutes on {NUM_CORES} cores; wrote {LAYOUT.relative_to(ROOT)} "
          f"and {NETLIST.relative_to(ROOT)} from {results.relative_to(ROOT)}")


def bench(args):
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    work = Path(args.work).resolve()
    results = work / "results" / STAGE_FOLDER
    logs = work / "logs" / STAGE_FOLDER
    for name in FINAL:
        if not (results / name).is_file():
            raise MeasurementError(f"{results / name}: no such file; the flow runs in the build (make div8)")
    if not NETLIST.is_file() or not filecmp.cmp(results / "6_final.v", NETLIST, shallow=False):
        raise MeasurementError(f"{NETLIST} is not the netlist of {results}; run make div8")
    require(SDC, CORNER_SCRIPT, *map(kit_liberty, PERIODS_NS))

    # each corner at its own period
    env = tool_environment(folder / "runtime")
    corners = {}
    for corner, period in PERIODS_NS.items():
        log = folder / f"corner_{corner}.log"
        run(f"timing at {corner}", ["openroad", "-no_init", "-exit", "-threads", "1", str(CORNER_SCRIPT)], log,
            CORNER_MINUTES, {**env, "DIVIDER_LIBERTY": str(kit_liberty(corner)), "DIVIDER_PERIOD_NS": str(period),
                             "DIVIDER_RESULTS": str(results), "DIVIDER_SDC": str(SDC)})
        corners[corner] = corner_slacks(log)

    own = flow_slacks(logs / "6_report.json")
    violations = route_violations(logs / "5_2_route.json")
    print(f"note: the routed result of the build in {work}")
    for corner, slacks in corners.items():
        print(f"note: {corner} at {PERIODS_NS[corner]} ns with 6_final.spef: setup {slacks['setup']:.4f} ns, "
              f"hold {slacks['hold']:.4f} ns")
    print(f"note: the flow's own finish report, both corners at the SDC's period: setup {own['setup']:.4f} ns, "
          f"hold {own['hold']:.4f} ns")
    print("note: route_violations is detailedroute__route__drc_errors of 5_2_route.json")
    slacks = worst(corners)
    report("setup_slack_ns", slacks["setup"], digits=4)
    report("hold_slack_ns", slacks["hold"], digits=4)
    report("route_violations", violations)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pirl.flow")
    modes = parser.add_subparsers(dest="mode")
    modes.add_parser("build", help="run the flow into build/flow and write the divider's GDS and netlist")
    parser.add_argument("--work", default=str(WORK), help="the build's flow folder, to time")
    args = parser.parse_args(argv)
    return guarded(build if args.mode == "build" else bench, args)


if __name__ == "__main__":
    sys.exit(main())
