"""ngspice runs for the command testbenches, on the corner's header and netlist that signoff writes."""

import os
import re
import subprocess
from pathlib import Path

from pirl.measure import MeasurementError

_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small"
                    r"|no such command|unable to open|undefined parameter|could not find a valid modelname|failed!", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class SimulationError(MeasurementError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this testbench through signoff")
    return value


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


def simulate(template, name, params=None, root=None, netlist=None, lines_after=()):
    """Runs a deck template with the corner's header, netlist and the given .param values.

    netlist replaces the corner's netlist, and lines_after are placed after the parameters.
    Returns the "name = value" lines that the run printed. Any error in the log fails the run.
    """
    root = Path(root or Path(__file__).resolve().parent.parent)
    # $ROOT in a template is the project root, for the levels above the listed cells
    lines = (root / template).read_text().replace("$ROOT", str(root)).splitlines()
    if not lines:
        raise SimulationError(f"{template}: empty deck")
    folder = run_folder()
    deck = [
        lines[0],
        f'.include "{environment("SIGNOFF_HEADER")}"',
        f'.include "{netlist or environment("SIGNOFF_NETLIST")}"',
        *(f".param {key}={value:.9g}" if isinstance(value, float) else f".param {key}={value}"
          for key, value in (params or {}).items()),
        *lines_after,
        *lines[1:],
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failure = _ERROR.search(text)
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {status}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
    return {key: float(value) for key, value in _VALUE.findall(text) if _is_number(value)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def with_ports(source, target, cell, renamed, nets):
    """Copies a netlist with cell renamed and the inner nets added to the end of its ports.

    Each net must appear inside the cell, so that a probe never lands on a new, unconnected node.
    """
    lines = Path(source).read_text().splitlines()
    header = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(header) != 1:
        raise SimulationError(f"{source}: {len(header)} definitions of subcircuit {cell}, not one")
    start = header[0]
    ends = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1] == [".ends"]), None)
    if ends is None:
        raise SimulationError(f"{source}: subcircuit {cell} has no .ends")
    ports = lines[start].split()[2:]
    body = {node for line in lines[start + 1:ends] for node in line.split()[1:]}
    for net in nets:
        if net in ports:
            raise SimulationError(f"{source}: {net} is already a port of {cell}")
        if net not in body:
            raise SimulationError(f"{source}: subcircuit {cell} has no net {net}")
    lines[start] = " ".join([".subckt", renamed, *ports, *nets])
    lines[ends] = f".ends {renamed}"
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)
