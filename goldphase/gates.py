"""Gate-level netlist to ngspice subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RAILS = ("vdd", "vss")


class NetlistError(ValueError):
    """A gate-level netlist or kit file that cannot be turned into SPICE."""


class KitCell:
    def __init__(self, name, pins, text):
        self.name = name
        self.pins = pins
        self.text = text
        self.inputs = gate_only_pins(pins, text)


def gate_only_pins(pins, text):
    """Pins that reach nothing but MOSFET gates: the cell's inputs."""
    roles = {pin: set() for pin in pins}
    for line in text.split("\n")[1:]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or words[0].lower() == ".ends" or words[0].startswith("*"):
            continue
        model, nodes = words[-1].lower(), words[1:-1]
        mosfet = "fet" in model and len(nodes) == 4
        for place, node in enumerate(nodes):
            if node in roles:
                roles[node].add("gate" if mosfet and place == 1 else "other")
    return {pin for pin, role in roles.items() if role == {"gate"}}


def read_kit(path):
    """Every .subckt of the kit's cell netlist, by name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: the kit's cell netlist is missing")
    cells = {}
    for block in re.findall(r"(?ims)^\.subckt\s.*?^\.ends\b[^\n]*", path.read_text(errors="replace")):
        header = block.split("\n", 1)[0].split()
        cells[header[1]] = KitCell(header[1], header[2:], block)
    if not cells:
        raise NetlistError(f"{path}: holds no .subckt")
    return cells


# Verilog reader for Yosys's write_verilog -noattr -noexpr output

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\d+\])?)"


def plain(name):
    name = name.strip()
    return name[1:].strip() if name.startswith("\\") else name


def strip_comments(text):
    text = re.sub(r"(?s)/\*.*?\*/", " ", text)
    return re.sub(r"//[^\n]*", "", text)


def bits(declaration):
    """The bits of a declaration such as '[1:0] mode', most significant first."""
    match = re.fullmatch(rf"\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?({IDENTIFIER})\s*", declaration)
    if not match:
        raise NetlistError(f"unparsed declaration {declaration.strip()!r}")
    name = plain(match[3])
    if match[1] is None:
        return [name]
    high, low = int(match[1]), int(match[2])
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def net_name(reference):
    """One bit of a net as written in a connection, or an error for constants and concatenations."""
    reference = reference.strip()
    if re.fullmatch(r"\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+", reference):
        raise NetlistError(f"constant {reference} met where a net was expected: map constants to tie cells")
    if reference.startswith("{"):
        raise NetlistError(f"concatenation {reference} is not handled: split the nets in synthesis")
    match = re.fullmatch(rf"({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?", reference)
    if not match:
        raise NetlistError(f"unparsed net {reference!r}")
    name = plain(match[1])
    return name if match[2] is None else f"{name}[{match[2]}]"


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.inputs = []
        self.outputs = []
        self.wires = set()
        self.instances = []
        self.aliases = []


def read_verilog(path):
    """The one module of a flat gate-level netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = strip_comments(path.read_text(errors="replace"))
    modules = re.findall(r"(?s)\bmodule\b(.*?)\bendmodule\b", text)
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one module, found {len(modules)}")
    if text.count("endmodule") != 1:
        raise NetlistError(f"{path}: unbalanced module and endmodule")
    header, _, body = modules[0].partition(";")
    match = re.fullmatch(rf"\s*({IDENTIFIER})\s*\(([^()]*)\)\s*", header)
    if not match:
        raise NetlistError(f"{path}: unparsed module header")
    module = Module(plain(match[1]))
    order = [plain(word) for word in match[2].split(",") if word.strip()]

    widths = {}
    for statement in split_statements(body, path):
        keyword = statement.split(None, 1)[0]
        if keyword in ("input", "output", "wire", "inout"):
            if keyword == "inout":
                raise NetlistError(f"{path}: inout port in {statement!r} is not handled")
            names = bits(statement[len(keyword):])
            widths[names[0].split("[")[0]] = names
            if keyword == "input":
                module.inputs += names
            elif keyword == "output":
                module.outputs += names
            module.wires.update(names)
        elif keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, re.S)
            if not match:
                raise NetlistError(f"{path}: unparsed {statement!r}")
            module.aliases.append((net_name(match[1]), net_name(match[2])))
        else:
            module.instances.append(read_instance(statement, path))

    for name in order:
        if name not in widths:
            raise NetlistError(f"{path}: port {name} is never declared")
        module.ports += widths[name]
    for instance, cell, pins in module.instances:
        for net in pins.values():
            if net is not None and net not in module.wires:
                raise NetlistError(f"{path}: {instance} uses the undeclared net {net}")
    for left, right in module.aliases:
        for net in (left, right):
            if net not in module.wires:
                raise NetlistError(f"{path}: assign uses the undeclared net {net}")
    return module


def split_statements(body, path):
    statements = [" ".join(part.split()) for part in body.split(";")]
    if statements[-1]:
        raise NetlistError(f"{path}: the module ends without a semicolon ({statements[-1][:40]!r})")
    return [statement for statement in statements[:-1] if statement] if statements else []


def read_instance(statement, path):
    match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
    if not match:
        raise NetlistError(f"{path}: unparsed statement {statement[:60]!r}")
    cell, instance, connections = plain(match[1]), plain(match[2]), match[3]
    pins = {}
    for part in split_connections(connections, statement, path):
        pin = re.fullmatch(r"\.\s*(\w+)\s*\((.*)\)", part.strip(), re.S)
        if not pin:
            raise NetlistError(f"{path}: {instance}: connection {part.strip()!r} is not by name")
        if pin[1] in pins:
            raise NetlistError(f"{path}: {instance} connects {pin[1]} twice")
        pins[pin[1]] = net_name(pin[2]) if pin[2].strip() else None
    return instance, cell, pins


def split_connections(text, statement, path):
    parts, depth, current = [], 0, ""
    for character in text:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            raise NetlistError(f"{path}: unbalanced brackets in {statement[:60]!r}")
        if character == "," and depth == 0:
            parts.append(current)
            current = ""
        else:
            current += character
    if depth:
        raise NetlistError(f"{path}: unbalanced brackets in {statement[:60]!r}")
    return [part for part in parts + [current] if part.strip()]


# SPICE writer

def spice_node(name):
    """A bus bit mode[1] becomes mode1, and any other character outside [A-Za-z0-9_] becomes _."""
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^\w]", "_", name)


def merge_aliases(module):
    """A map from each net to the net that stands for it once assign statements are merged."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    ports = set(module.ports)
    for left, right in module.aliases:
        first, second = find(left), find(right)
        if first == second:
            continue
        if first in ports and second in ports:
            raise NetlistError(f"assign joins the ports {first} and {second}, which one subcircuit node cannot be")
        if first in ports:
            parent[second] = first
        else:
            parent[first] = second
    return find


def to_spice(module, kit, source_name="the gate-level netlist"):
    """The module as one .subckt with vdd and vss added as its last ports, followed by the kit cells it uses."""
    find = merge_aliases(module)
    nodes = {}
    for net in sorted(module.wires):
        node = spice_node(find(net))
        if node.lower() in RAILS:
            raise NetlistError(f"the net {net} would take the name of the rail {node}")
        nodes[net] = node
    if len({nodes[net] for net in module.ports}) != len(module.ports):
        raise NetlistError("two ports map to the same SPICE node")
    taken = {}
    for net, node in nodes.items():
        if taken.setdefault(node.lower(), find(net)) != find(net):
            raise NetlistError(f"the nets {taken[node.lower()]} and {net} both map to the node {node}")

    used, lines, drivers, loads, names = {}, [], {}, {}, set()
    for instance, cell_name, pins in module.instances:
        name = f"x{spice_node(instance)}"
        if name.lower() in names:
            raise NetlistError(f"two instances map to the SPICE name {name}")
        names.add(name.lower())
        cell = kit.get(cell_name)
        if cell is None:
            raise NetlistError(f"{instance}: the cell {cell_name} is not in the kit's SPICE")
        used[cell_name] = cell
        unknown = [pin for pin in pins if pin not in cell.pins]
        if unknown:
            raise NetlistError(f"{instance}: {cell_name} has no pin {', '.join(unknown)}")
        connected = []
        for pin in cell.pins:
            if pin in POWER:
                if pin in pins:
                    raise NetlistError(f"{instance}: the power pin {pin} is connected in the netlist")
                connected.append(POWER[pin])
                continue
            net = pins.get(pin)
            if net is None:
                if pin in cell.inputs:
                    raise NetlistError(f"{instance}: the input {pin} of {cell_name} is left open")
                connected.append(spice_node(f"open_{instance}_{pin}"))
                continue
            node = nodes[net]
            connected.append(node)
            (loads if pin in cell.inputs else drivers).setdefault(node, []).append(f"{instance}.{pin}")
        lines.append(f"{name} {' '.join(connected)} {cell_name}")

    # Check that every load has exactly one driver
    for port in module.inputs:
        drivers.setdefault(nodes[port], []).append(f"input {port}")
    for node, where in drivers.items():
        if len(where) > 1:
            raise NetlistError(f"the node {node} has more than one driver: {', '.join(where)}")
    for node, where in loads.items():
        if node not in drivers:
            raise NetlistError(f"the node {node} drives {', '.join(where)} but nothing drives it")
    for port in module.outputs:
        if nodes[port] not in drivers:
            raise NetlistError(f"the output {port} is driven by nothing")

    ports = [nodes[port] for port in module.ports] + list(RAILS)
    out = [f"* {module.name}, gate level",
           f"* Generated by goldphase/gates.py from {source_name}. Do not edit.",
           "",
           f".subckt {module.name} {' '.join(ports)}",
           *lines,
           f".ends {module.name}",
           "",
           "* kit cells",
           # The kit's cell netlists carry no junction areas or perimeters (ad, as, pd, ps), so
           # the drain junction capacitance inside each cell is left out. They are written
           # unchanged, and signoff puts in its own copy of each kit cell anyway.
           ]
    for name in sorted(used):
        out += [used[name].text, ""]
    return "\n".join(out)


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell netlist cannot be found")
    return Path(root) / KIT_SPICE


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys gate-level netlist as an ngspice subcircuit with the kit's cells.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--kit", help="the kit's cell netlist (default: the sky130_fd_sc_hd SPICE under $PDK_ROOT)")
    arguments = parser.parse_args()
    try:
        kit = read_kit(arguments.kit or kit_path())
        print(f"reading {arguments.verilog}", flush=True)
        module = read_verilog(arguments.verilog)
        text = to_spice(module, kit, arguments.verilog)
    except NetlistError as error:
        sys.exit(f"gates: {error}")
    Path(arguments.spice).write_text(text)
    print(f"wrote {arguments.spice}: {len(module.instances)} cells, ports {' '.join(spice_node(port) for port in module.ports)}")


if __name__ == "__main__":
    main()
