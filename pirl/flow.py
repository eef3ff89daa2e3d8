"""The divider's OpenROAD flow, with the routed layout timed again at each corner's own ring period."""

import argparse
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
CORNER_SCRIPT = ROOT / "scripts/flow/corner.tcl"
STAGE_FOLDER = "sky130hd/div8/base"
NUM_CORES = 2
FLOW_MINUTES = 25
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


def flow_environment(work):
    env = dict(os.environ)
    # Under make check the outer make's flags and job server would reach the flow's own make.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "DIVIDER_PERIOD_NS"):
        env.pop(name, None)
    # abc hangs in a deep temporary directory
    env["TMPDIR"] = "/tmp"
    # the flow's image writer would otherwise make its runtime folder in /tmp
    runtime = work / "runtime"
    runtime.mkdir(mode=0o700)
    env["XDG_RUNTIME_DIR"] = str(runtime)
    return env


def kit_liberty(corner):
    return Path(environment("PDK_ROOT")) / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"


def flow(args):
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    flow_home = Path(environment("FLOW_HOME"))
    for path in (flow_home / "Makefile", CONFIG, SDC, CORNER_SCRIPT, *map(kit_liberty, PERIODS_NS)):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")

    # flow
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = flow_environment(work)
    start = time.monotonic()
    run("flow", ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                 f"NUM_CORES={NUM_CORES}"], folder / "flow.log", FLOW_MINUTES, env)
    minutes = (time.monotonic() - start) / 60
    results = work / "results" / STAGE_FOLDER
    logs = work / "logs" / STAGE_FOLDER
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasurementError(f"flow wrote no {results / name}")

    # each corner at its own period
    corners = {}
    for corner, period in PERIODS_NS.items():
        log = folder / f"corner_{corner}.log"
        run(f"timing at {corner}", ["openroad", "-no_init", "-exit", "-threads", "1", str(CORNER_SCRIPT)], log,
            CORNER_MINUTES, {**env, "DIVIDER_LIBERTY": str(kit_liberty(corner)), "DIVIDER_PERIOD_NS": str(period),
                             "DIVIDER_RESULTS": str(results), "DIVIDER_SDC": str(SDC)})
        corners[corner] = corner_slacks(log)

    own = flow_slacks(logs / "6_report.json")
    violations = route_violations(logs / "5_2_route.json")
    for corner, slacks in corners.items():
        print(f"note: {corner} at {PERIODS_NS[corner]} ns with 6_final.spef: setup {slacks['setup']:.4f} ns, "
              f"hold {slacks['hold']:.4f} ns")
    print(f"note: the flow's own finish report, both corners at the SDC's period: setup {own['setup']:.4f} ns, "
          f"hold {own['hold']:.4f} ns")
    print(f"note: route_violations is detailedroute__route__drc_errors of 5_2_route.json; "
          f"the flow took {minutes:.1f} minutes")
    slacks = worst(corners)
    report("setup_slack_ns", slacks["setup"], digits=4)
    report("hold_slack_ns", slacks["hold"], digits=4)
    report("route_violations", violations)


def main(argv=None):
    args = argparse.ArgumentParser(prog="python3 -m pirl.flow").parse_args(argv)
    return guarded(flow, args)


if __name__ == "__main__":
    sys.exit(main())
