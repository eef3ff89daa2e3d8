#!/usr/bin/env python3
"""Write the routed divider as a SPICE subcircuit of sky130_fd_sc_hd cells.

The flow's final Verilog leaves out its physical cells, so the DEF of the same
run adds those that hold devices (decaps), and the layout and this netlist then
have the same devices. Each instance takes its pin order from the kit's
.subckt line.
"""

import argparse
import re
import sys

PORTS = ["clk", "rst_n", "fb", "vdd", "vss"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = ("X", "Y", "Q", "Q_N")

# the drive of the dfrtp_2 that scripts/div8.tcl puts on fb
FB_DRIVE = 2

_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|\S")
_DRIVE = re.compile(r"_(\d+)$")


class NetlistError(Exception):
    pass


def read_kit_text(text):
    """Pin order and device count of every subcircuit in the kit's netlist."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "mxrcdq":
            cells[name]["devices"] += 1
    return cells


def read_kit(kit_spice):
    with open(kit_spice) as handle:
        return read_kit_text(handle.read())


def identifier(token):
    return token[1:] if token.startswith("\\") else token


def statements(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    statement = []
    for token in _TOKEN.findall(text):
        if token == ";":
            yield statement
            statement = []
        elif token == "endmodule":
            if statement:
                raise NetlistError(f"statement without ';' before endmodule: {' '.join(statement)}")
            yield [token]
        else:
            statement.append(token)
    if statement:
        raise NetlistError(f"statement without ';' at the end: {' '.join(statement)}")


def net_reference(tokens):
    """A net from the tokens inside .PIN( ), as name or name[index]; None when unconnected."""
    if not tokens:
        return None
    if len(tokens) == 1 and re.match(r"\\|[A-Za-z_]", tokens[0]):
        return identifier(tokens[0])
    if len(tokens) == 4 and tokens[1] == "[" and tokens[2].isdigit() and tokens[3] == "]":
        return f"{identifier(tokens[0])}[{tokens[2]}]"
    raise NetlistError(f"connection {' '.join(tokens)} is not a single net")


def parse_instance(tokens):
    cell, name = tokens[0], identifier(tokens[1])
    if len(tokens) < 4 or tokens[2] != "(" or tokens[-1] != ")":
        raise NetlistError(f"instance {name} of {cell} is not written as CELL NAME (.PIN(net), ...)")
    pins = {}
    body = tokens[3:-1]
    position = 0
    while position < len(body):
        if body[position] == ",":
            position += 1
            continue
        if body[position] != "." or body[position + 2] != "(":
            raise NetlistError(f"instance {name}: pins are not connected by name")
        pin = body[position + 1]
        end = body.index(")", position + 3)
        if pin in pins:
            raise NetlistError(f"instance {name}: pin {pin} connected twice")
        pins[pin] = net_reference(body[position + 3:end])
        position = end + 1
    return {"name": name, "cell": cell, "pins": pins}


def parse_verilog(text, top):
    """Ports and instances of one flat module of cells, as OpenROAD's write_verilog puts it."""
    module = None
    ports = []
    instances = []
    for tokens in statements(text):
        keyword = tokens[0] if tokens else ""
        if keyword == "module":
            if module is not None:
                raise NetlistError(f"module {identifier(tokens[1])} inside module {module}")
            module = identifier(tokens[1])
        elif module != top:
            continue
        elif keyword == "endmodule":
            module = None
        elif keyword in ("input", "output", "inout"):
            if "[" in tokens:
                raise NetlistError(f"bus port in {' '.join(tokens)}")
            ports += [(identifier(token), keyword) for token in tokens[1:] if token != ","]
        elif keyword in ("wire", "supply0", "supply1"):
            continue
        elif keyword == "assign":
            raise NetlistError(f"assign in the netlist: {' '.join(tokens)}")
        elif tokens:
            instances.append(parse_instance(tokens))
    if not ports and not instances:
        raise NetlistError(f"no module {top}")
    return ports, instances


def parse_def_components(text):
    """Instance name and cell of every component in a DEF, its escapes removed."""
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise NetlistError("no COMPONENTS section in the DEF")
    components = []
    for entry in section[1].split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise NetlistError(f"component entry {entry.strip()!r} is not understood")
        components.append((words[1].replace("\\", ""), words[2]))
    return components


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def net_name(name):
    """A net's SPICE name, which starts with a letter: signoff's extraction named the net _0_
    of the divider 0, which ngspice takes for ground."""
    node = spice_name(name)
    return node if node[:1].isalpha() else f"n{node}"


def drive(cell):
    match = _DRIVE.search(cell)
    return int(match[1]) if match else 0


def fb_driver(instances):
    drivers = [instance for instance in instances
               if any(net == "fb" for pin, net in instance["pins"].items() if pin in OUTPUT_PINS)]
    if len(drivers) != 1:
        raise NetlistError(f"fb has {len(drivers)} drivers, not one")
    return drivers[0]


def subcircuit(ports, instances, components, kit, top):
    if sorted(name for name, _ in ports) != sorted(PORTS[:3]):
        raise NetlistError(f"ports {sorted(name for name, _ in ports)} are not {sorted(PORTS[:3])}")

    # physical cells that the final Verilog leaves out
    written = {instance["name"] for instance in instances}
    added = []
    for name, cell in components:
        if name in written:
            continue
        if cell not in kit:
            raise NetlistError(f"{cell} of {name} in the DEF is not a cell of the kit")
        if not kit[cell]["devices"]:
            continue
        signals = [pin for pin in kit[cell]["pins"] if pin not in SUPPLIES]
        if signals:
            raise NetlistError(f"{name} ({cell}) is in the DEF but not in the netlist, and has pins {signals}")
        added.append({"name": name, "cell": cell, "pins": {}})
    placed = {name for name, _ in components}
    missing = sorted(written - placed)
    if missing:
        raise NetlistError(f"instances {missing[:5]} of the netlist are not in the DEF")

    nets = {}
    lines = [f".subckt {top} {' '.join(PORTS)}"]
    names = set()
    for instance in instances + added:
        name, cell = instance["name"], instance["cell"]
        if cell not in kit:
            raise NetlistError(f"{cell} of {name} is not a cell of the kit")
        if "conb" in cell:
            raise NetlistError(f"tie cell {name} in the netlist")
        extra = set(instance["pins"]) - set(kit[cell]["pins"])
        if extra:
            raise NetlistError(f"{name} ({cell}) has pins {sorted(extra)} that the kit cell lacks")
        pins = []
        for pin in kit[cell]["pins"]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            net = instance["pins"].get(pin)
            if net is None:
                raise NetlistError(f"pin {pin} of {name} ({cell}) is not connected")
            node = net_name(net)
            if nets.setdefault(node, net) != net:
                raise NetlistError(f"nets {nets[node]} and {net} are both {node} in SPICE")
            pins.append(node)
        label = f"x{spice_name(name)}"
        if label in names:
            raise NetlistError(f"two instances are {label} in SPICE")
        names.add(label)
        lines.append(f"{label} {' '.join(pins)} {cell}")
    for supply in ("vdd", "vss"):
        if supply in nets:
            raise NetlistError(f"signal net {nets[supply]} would short to {supply}")
    lines.append(".ends")
    return lines, added


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="the flow's final Verilog")
    parser.add_argument("def_file", help="the flow's final DEF")
    parser.add_argument("kit_spice", help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("output")
    parser.add_argument("--top", default="div8")
    args = parser.parse_args()

    try:
        with open(args.netlist) as handle:
            ports, instances = parse_verilog(handle.read(), args.top)
        with open(args.def_file) as handle:
            components = parse_def_components(handle.read())
        kit = read_kit(args.kit_spice)
        lines, added = subcircuit(ports, instances, components, kit, args.top)
        driver = fb_driver(instances)
    except (NetlistError, OSError) as error:
        sys.exit(f"div8_spice: {error}")

    # a weaker driver would slow fb's edge, which moves the detector's balance
    if drive(driver["cell"]) < FB_DRIVE:
        sys.exit(f"div8_spice: fb is driven by {driver['name']} ({driver['cell']}), weaker than a dfrtp_{FB_DRIVE}")

    header = ["* generated by scripts/div8_spice.py from the flow's final netlist of rtl/div8.sv, do not edit",
              f"* fb is driven by {driver['name']} ({driver['cell']}); {len(added)} physical cells with devices"]
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"div8_spice: {len(instances) + len(added)} instances, fb driven by {driver['cell']}")


if __name__ == "__main__":
    main()
