"""Admittance runs of each leaf block, as the model takes its parameters from."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import netlist
from .waves import WaveError, read

SWEEP = (91, 0.5e9, 5e9)
COUPLING_F = 1.0
HOLD_H = 1.0

# VGA states of the runs: every bit off, one bit on at a time, and every bit on
BITS = ("wa3", "wa2", "wa1", "wa0", "wb3", "wb2", "wb1", "wb0")
VGA_STATES = ("code0", *BITS, "full")

# Kit devices at two sizes each, so that area and edge terms come apart
RESISTOR_SIZES = ((2.0, 2.0), (4.0, 8.0))
MIM_SIZES = ((10.0, 10.0), (70.0, 70.0))


@dataclass
class Fixture:
    """One block between AC-grounded ports.

    rf ports are driven in turn through a large capacitor, which leaves the block's own
    DC operating point alone. held ports sit at 0 V in the chain and have no DC path of
    their own, so a large inductor holds them there.
    """

    name: str
    cell: str
    rf: list
    held: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    parameters: str = ""
    instance: str = ""
    parts: tuple = ()


FIXTURES = (
    Fixture("lumped_inductor", "lumped_inductor", ["a", "b"], ["a", "b"], parameters="l=1n"),
    Fixture("hybrid90_lp", "hybrid90_lp", ["p1", "p2", "p3", "p4"], ["p1", "p2", "p3", "p4"], {"vss": "0"}),
    Fixture("hybrid90_hp", "hybrid90_hp", ["p1", "p2", "p3", "p4"], ["p2", "p3"], {"vdd": "vdd", "vss": "0"}),
    Fixture("hybrid180", "hybrid180", ["diff", "sum", "out_p", "out_n"], ["diff", "sum", "out_p", "out_n"], {"vss": "0"}),
    Fixture("spdt_sel0", "spdt", ["common", "throw0", "throw1"], ["common", "throw0", "throw1"],
            {"sel": "0", "vdd": "vdd", "vss": "0"}),
    Fixture("spdt_sel1", "spdt", ["common", "throw0", "throw1"], ["common", "throw0", "throw1"],
            {"sel": "vdd", "vdd": "vdd", "vss": "0"}),
    Fixture("buffer", "buffer", ["in", "out"], [],
            {"ibias": "ibuf", "gbias": "buffer_gbias", "rf_en": "rf_en", "precharge": "0", "vdd": "vdd", "vss": "0"},
            instance="xbuffer", parts=("xtune_buffer", "xshunt_buffer")),
    Fixture("driver", "driver", ["in", "out"], [],
            {"ibias": "idrv", "gbias": "driver_gbias", "rf_en": "rf_en", "precharge": "0", "vdd": "vdd", "vss": "0"},
            instance="xdriver", parts=("xtune_driver", "xshunt_driver")),
)

# The parent's lumped inductors that belong to a stage, which its block run and its module carry
STAGE_PARTS = {part: one.instance for one in FIXTURES for part in one.parts}
VGA = Fixture("vga_pair", "vga_pair", ["in_p", "in_n", "gate_bias", "a_p", "a_n", "b_p", "b_n"], [],
              {**{bit: bit for bit in BITS}, "idac": "idac", "rf_en": "rf_en", "vdd": "vdd", "vss": "0"})

# A single bit changes the transconductance, so those states drive the inputs only
VGA_INPUTS = 2


def source(fixture, port):
    return f"vd_{fixture.name}_{port}"


def node(fixture, port):
    return f"{fixture.name}_{port}"


def kit_sources():
    names = [f"vd_res_{index}" for index in range(len(RESISTOR_SIZES))]
    return names + [f"vd_mim_{index}" for index in range(len(MIM_SIZES))]


def instance_line(one, spice_folder=None):
    order = netlist.ports(one.cell, spice_folder)
    nodes = []
    for port in order:
        if port in one.rf:
            nodes.append(node(one, port))
        elif port in one.pins:
            nodes.append(one.pins[port])
        else:
            raise netlist.NetlistError(f"fixture {one.name} leaves port {port} of {one.cell} unconnected")
    return f"x{one.name} {' '.join(nodes)} {one.cell} {one.parameters}".rstrip()


def part_lines(one, spice_folder=None, parent=None):
    """The parent's instances that the stage carries, on the fixture's nodes."""
    if not one.parts:
        return []
    _, found = netlist.instances(parent or netlist.ROOT / "spice" / "goldphase.sp", "goldphase")
    by_name = {instance.name: instance for instance in found}
    missing = [name for name in (one.instance, *one.parts) if name not in by_name]
    if missing:
        raise netlist.NetlistError(f"fixture {one.name}: the parent has no instance {', '.join(missing)}")
    to_port = dict(zip(by_name[one.instance].nodes, netlist.ports(one.cell, spice_folder)))
    lines = []
    for name in one.parts:
        part = by_name[name]
        nodes = []
        for net in part.nodes:
            if net not in to_port:
                raise netlist.NetlistError(f"fixture {one.name}: {name} reaches {net}, which is no port of {one.instance}")
            port = to_port[net]
            nodes.append(node(one, port) if port in one.rf else one.pins[port])
        words = [f"{key}={value}" for key, value in part.parameters.items()]
        lines.append(" ".join([name, *nodes, part.cell, *words]))
    return lines


def _fixture_lines(one, spice_folder):
    lines = [f"* {one.name}", instance_line(one, spice_folder), *part_lines(one, spice_folder)]
    for port in one.rf:
        lines.append(f"{source(one, port)} s_{node(one, port)} 0 dc 0 ac 0")
        lines.append(f"cb_{node(one, port)} s_{node(one, port)} {node(one, port)} {COUPLING_F:g}")
        if port in one.held:
            lines.append(f"lh_{node(one, port)} {node(one, port)} 0 {HOLD_H:g}")
    return lines + [""]


def _supply_lines(header, cells, title):
    return [title, f'.include "{header}"', f'.include "{cells}"', "",
            "* supply, mode and bias as in the chain",
            "vsupply vdd 0 {vdd}", "vbias_en bias_en 0 {vdd}", "vrf_en rf_en 0 {vdd}",
            "xbias bias_en rf_en 0 ibuf idac idrv vdd 0 bias",
            "cwire_ibuf ibuf 0 80f", "cwire_idac idac 0 80f", "cwire_idrv idrv 0 80f", ""]


def _drive_lines(fixtures, drive, data, kit=False):
    lines = []
    for one in fixtures:
        lines += [f"alter {source(one, port)} acmag = {int(index == drive)}" for index, port in enumerate(one.rf)]
    columns = [source(one, port) for one in fixtures for port in one.rf] + (kit_sources() if kit else [])
    lines += [f"ac lin {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}", f"wrdata {data} " + " ".join(f"i({name})" for name in columns),
              "destroy all"]
    return lines


def deck(header, cells, spice_folder=None):
    """Every block but the VGA pair, and the kit devices, as one ngspice deck."""
    lines = _supply_lines(header, cells, "goldphase model block runs")
    for one in FIXTURES:
        lines += _fixture_lines(one, spice_folder)

    # kit devices, driven in every run
    lines.append("* kit devices at two sizes each")
    for index, (width, length) in enumerate(RESISTOR_SIZES):
        lines += [f"vd_res_{index} res_{index} 0 dc 0 ac 1",
                  f"xres_{index} res_{index} 0 sky130_fd_pr__res_generic_po w={width:g} l={length:g}"]
    for index, (width, length) in enumerate(MIM_SIZES):
        lines += [f"vd_mim_{index} mim_{index} 0 dc 0 ac 1",
                  f"xmim_{index} mim_{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for drive in range(max(len(one.rf) for one in FIXTURES)):
        lines += _drive_lines(FIXTURES, drive, block_data(drive), kit=True)
    lines += ['echo "model block runs done"', ".endc", ".end", ""]
    return "\n".join(lines)


def vga_deck(header, cells, vdd, spice_folder=None):
    """The VGA pair in each of its states, as one ngspice deck."""
    lines = _supply_lines(header, cells, "goldphase model VGA runs")
    lines += ["* DAC bits, set by the loop below"] + [f"v{bit} {bit} 0 0" for bit in BITS] + [""]
    lines += _fixture_lines(VGA, spice_folder)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for state in VGA_STATES:
        lines.append(f"* state {state}")
        lines += [f"alter v{bit} dc = {vdd if state in ('full', bit) else 0:g}" for bit in BITS]
        for drive in range(VGA_INPUTS if state in BITS else len(VGA.rf)):
            lines += _drive_lines((VGA,), drive, vga_data(state, drive))
    lines += ['echo "model VGA runs done"', ".endc", ".end", ""]
    return "\n".join(lines)


def block_data(drive):
    return f"blocks_{drive + 1}.dat"


def vga_data(state, drive):
    return f"vga_{state}_{drive + 1}.dat"


def _same_frequencies(path, scale, frequency):
    if len(scale) != len(frequency) or np.any(np.abs(scale - frequency) > 1e-6 * frequency):
        raise WaveError(f"{path}: not run at the frequencies of the first run")


def _matrix(tables, one, drives, frequency):
    result = np.zeros((len(frequency), len(one.rf), len(one.rf)), dtype=complex)
    for drive in range(drives):
        vectors = tables[drive]
        for row, port in enumerate(one.rf):
            result[:, row, drive] = -vectors[f"i({source(one, port)})"]
    return result


def load(folder):
    """Every fixture's admittance, the VGA pair in each of its states, and the kit devices.

    Returns (frequency, {fixture: Y}, {VGA state: Y}, {kit source: admittance}). The
    current into a block is minus the current that ngspice gives for its drive source.
    A single-bit state has its input columns measured and takes the others from the
    state with every bit off.
    """
    folder = Path(folder)
    columns = [f"i({source(one, port)})" for one in FIXTURES for port in one.rf] + [f"i({name})" for name in kit_sources()]
    tables, frequency = [], None
    for drive in range(max(len(one.rf) for one in FIXTURES)):
        scale, vectors = read(folder / block_data(drive), columns, complex_data=True)
        if frequency is None:
            frequency = scale
        _same_frequencies(block_data(drive), scale, frequency)
        tables.append(vectors)
    blocks = {one.name: _matrix(tables, one, len(one.rf), frequency) for one in FIXTURES}
    kit = {name: -tables[0][f"i({name})"] for name in kit_sources()}

    vga_columns = [f"i({source(VGA, port)})" for port in VGA.rf]
    vga = {}
    for state in VGA_STATES:
        drives = VGA_INPUTS if state in BITS else len(VGA.rf)
        state_tables = []
        for drive in range(drives):
            scale, vectors = read(folder / vga_data(state, drive), vga_columns, complex_data=True)
            _same_frequencies(vga_data(state, drive), scale, frequency)
            state_tables.append(vectors)
        vga[state] = _matrix(state_tables, VGA, drives, frequency)
        if state in BITS:
            vga[state][:, :, drives:] = vga["code0"][:, :, drives:]
    return frequency, blocks, vga, kit
