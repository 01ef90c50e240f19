"""Gate-level netlist to SPICE, on hand-written netlists and the kit's cell netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

from goldphase import gates
from goldphase.gates import NetlistError

CASES = Path(__file__).parent / "cases" / "gates"


@pytest.fixture(scope="module")
def kit():
    return gates.read_kit(gates.kit_path())


def convert(name, kit):
    return gates.to_spice(gates.read_verilog(CASES / name), kit)


def damaged(folder, old, new):
    """small.v with one slip written into it, as a file of its own."""
    text = (CASES / "small.v").read_text()
    assert text.count(old) == 1
    path = folder / "damaged.v"
    path.write_text(text.replace(old, new))
    return path


def garbled(folder):
    # cut the netlist short inside an instance, with a stray pin after it
    text = (CASES / "small.v").read_text()
    path = folder / "garbled.v"
    path.write_text(text[:text.index("    .B(sel[0]),")] + "    .B(sel[0]) .C(\n")
    return path


def test_known_netlist(kit):
    text = convert("small.v", kit)
    start = text.index(".subckt pair")
    body = text[start:text.index(".ends pair")].strip().split("\n")
    # port order of each cell as in the kit: nand2 A B, inv A, conb HI LO, dfrtp CLK D RESET_B ... Q
    assert body == [
        ".subckt pair clk sel1 sel0 y z vdd vss",
        "x_1_ sel1 sel0 vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1",
        "x_2_ _0_ vss vss vdd vdd y sky130_fd_sc_hd__inv_1",
        "x_3_ vss vss vdd vdd tie open__3__LO sky130_fd_sc_hd__conb_1",
        "xflop0 clk tie sel1 vss vss vdd vdd z sky130_fd_sc_hd__dfrtp_1",
    ]
    written = [line.split()[1] for line in text.split("\n") if line.startswith(".subckt ")]
    assert written == ["pair", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1",
                       "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert kit["sky130_fd_sc_hd__dfrtp_1"].text in text


def test_cell_inputs_come_from_the_kit(kit):
    assert kit["sky130_fd_sc_hd__dlclkp_1"].inputs == {"CLK", "GATE"}
    assert kit["sky130_fd_sc_hd__dfrtp_1"].inputs == {"CLK", "D", "RESET_B"}
    assert kit["sky130_fd_sc_hd__conb_1"].inputs == set()


def test_cell_missing_from_the_kit_fails(kit, tmp_path):
    path = damaged(tmp_path, "sky130_fd_sc_hd__inv_1 _2_", "sky130_fd_sc_hd__nokit_1 _2_")
    with pytest.raises(NetlistError, match="nokit_1 is not in the kit"):
        gates.to_spice(gates.read_verilog(path), kit)


def test_garbled_netlist_fails(kit, tmp_path):
    with pytest.raises(NetlistError):
        gates.to_spice(gates.read_verilog(garbled(tmp_path)), kit)


def test_constant_without_tie_cell_fails(kit, tmp_path):
    path = damaged(tmp_path, ".D(\\tie ),", ".D(1'b1),")
    with pytest.raises(NetlistError, match="constant 1'b1"):
        gates.to_spice(gates.read_verilog(path), kit)


def test_open_input_fails(kit):
    module = gates.read_verilog(CASES / "small.v")
    instance, cell, pins = module.instances[1]
    module.instances[1] = (instance, cell, {"Y": pins["Y"]})
    with pytest.raises(NetlistError, match="input A of sky130_fd_sc_hd__inv_1 is left open"):
        gates.to_spice(module, kit)


def test_undriven_net_fails(kit):
    module = gates.read_verilog(CASES / "small.v")
    module.aliases = []
    with pytest.raises(NetlistError, match="output z is driven by nothing"):
        gates.to_spice(module, kit)


def test_command_fails_on_a_garbled_netlist(tmp_path):
    out = tmp_path / "garbled.spice"
    done = subprocess.run([sys.executable, "-m", "goldphase.gates", str(garbled(tmp_path)), str(out)],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert not out.exists()


def test_missing_kit_file_fails():
    with pytest.raises(NetlistError, match="missing"):
        gates.read_kit(CASES / "nokit.spice")
