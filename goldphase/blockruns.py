"""Admittance runs of each leaf block, as the model takes its parameters from."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import netlist
from .waves import WaveError, read

SWEEP = (91, 0.5e9, 5e9)
COUPLING_F = 1.0
HOLD_H = 1.0

# VGA states of the runs: every bit off, one bit on at a time, and every bit on as a check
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
            {"ibias": "ibuf", "rf_en": "rf_en", "precharge": "0", "vdd": "vdd", "vss": "0"}),
    Fixture("driver", "driver", ["in", "out"], [],
            {"ibias": "idrv", "rf_en": "rf_en", "precharge": "0", "vdd": "vdd", "vss": "0"}),
    Fixture("vga_pair", "vga_pair", ["in_p", "in_n", "gate_bias", "a_p", "a_n", "b_p", "b_n"], [],
            {**{bit: bit for bit in BITS}, "idac": "idac", "rf_en": "rf_en", "vdd": "vdd", "vss": "0"}),
)

DRIVES = max(len(fixture.rf) for fixture in FIXTURES)


def fixture(name):
    for one in FIXTURES:
        if one.name == name:
            return one
    raise KeyError(name)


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
            raise WaveError(f"fixture {one.name} leaves port {port} of {one.cell} unconnected")
    return f"x{one.name} {' '.join(nodes)} {one.cell} {one.parameters}".rstrip()


def deck(header, cells, vdd, spice_folder=None):
    """The block runs as one ngspice deck, with its control loop over VGA states and drives."""
    lines = ["goldphase model block runs", f'.include "{header}"', f'.include "{cells}"', ""]

    # supply, mode and the chain's bias network
    lines += ["* supply, mode and bias as in the chain",
              "vsupply vdd 0 {vdd}", "vbias_en bias_en 0 {vdd}", "vrf_en rf_en 0 {vdd}",
              "xbias bias_en rf_en 0 ibuf idac idrv vdd 0 bias",
              "cwire_ibuf ibuf 0 80f", "cwire_idac idac 0 80f", "cwire_idrv idrv 0 80f", ""]
    lines += ["* DAC bits, set by the loop below"] + [f"v{bit} {bit} 0 0" for bit in BITS] + [""]

    # blocks between their drive sources
    for one in FIXTURES:
        lines.append(f"* {one.name}")
        lines.append(instance_line(one, spice_folder))
        for port in one.rf:
            lines.append(f"{source(one, port)} s_{node(one, port)} 0 dc 0 ac 0")
            lines.append(f"cb_{node(one, port)} s_{node(one, port)} {node(one, port)} {COUPLING_F:g}")
            if port in one.held:
                lines.append(f"lh_{node(one, port)} {node(one, port)} 0 {HOLD_H:g}")
        lines.append("")

    # kit devices, driven in every run
    lines.append("* kit devices at two sizes each")
    for index, (width, length) in enumerate(RESISTOR_SIZES):
        lines += [f"vd_res_{index} res_{index} 0 dc 0 ac 1",
                  f"xres_{index} res_{index} 0 sky130_fd_pr__res_generic_po w={width:g} l={length:g}"]
    for index, (width, length) in enumerate(MIM_SIZES):
        lines += [f"vd_mim_{index} mim_{index} 0 dc 0 ac 1",
                  f"xmim_{index} mim_{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"]
    lines.append("")

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    vga = fixture("vga_pair")
    everything = [source(one, port) for one in FIXTURES for port in one.rf] + kit_sources()
    for state in VGA_STATES:
        lines.append(f"* state {state}")
        for bit in BITS:
            level = vdd if state == "full" or state == bit else 0.0
            lines.append(f"alter v{bit} dc = {level:g}")
        for drive in range(DRIVES):
            for one in FIXTURES:
                for index, port in enumerate(one.rf):
                    lines.append(f"alter {source(one, port)} acmag = {1 if index == drive else 0}")
            lines.append(f"ac lin {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}")
            columns = everything if state == "code0" else [source(vga, port) for port in vga.rf]
            lines.append(f"wrdata {data_name(state, drive)} " + " ".join(f"i({name})" for name in columns))
            lines.append("destroy all")
    lines += ['echo "model block runs done"', ".endc", ".end", ""]
    return "\n".join(lines)


def data_name(state, drive):
    return f"blocks_{state}_{drive + 1}.dat"


def run_columns(state):
    if state == "code0":
        return [f"i({name})" for name in [source(one, port) for one in FIXTURES for port in one.rf] + kit_sources()]
    vga = fixture("vga_pair")
    return [f"i({source(vga, port)})" for port in vga.rf]


def load(folder):
    """Every fixture's admittance, the VGA in each of its states, and the kit devices.

    Returns (frequency, {fixture: Y}, {vga state: Y}, {kit source: admittance}).
    """
    folder = Path(folder)
    tables = {}
    for state in VGA_STATES:
        for drive in range(DRIVES if state == "code0" else len(fixture("vga_pair").rf)):
            columns = run_columns(state)
            tables[state, drive] = read(folder / data_name(state, drive), columns, complex_data=True)
    frequency = tables["code0", 0][0]
    for (state, drive), (scale, _) in tables.items():
        if len(scale) != len(frequency) or np.any(np.abs(scale - frequency) > 1e-6 * frequency):
            raise WaveError(f"{data_name(state, drive)}: not run at the frequencies of the first run")

    def matrix(one, state):
        ports = len(one.rf)
        result = np.zeros((len(frequency), ports, ports), dtype=complex)
        for drive in range(ports):
            vectors = tables[state, drive][1]
            for row, port in enumerate(one.rf):
                result[:, row, drive] = -vectors[f"i({source(one, port)})"]
        return result

    blocks = {one.name: matrix(one, "code0") for one in FIXTURES}
    vga = {state: matrix(fixture("vga_pair"), state) for state in VGA_STATES}
    kit = {name: -tables["code0", 0][1][f"i({name})"] for name in kit_sources()}
    return frequency, blocks, vga, kit
