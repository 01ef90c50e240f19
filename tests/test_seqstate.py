"""Keep-alive initial conditions of the gate-level sequencer."""

import subprocess
import sys
from pathlib import Path

import pytest

from goldphase import seqstate

SMALL = Path(__file__).parent / "cases" / "seqstate" / "small.spice"


def test_keepalive_state_of_a_known_netlist():
    lines = seqstate.initial_conditions(SMALL.read_text())
    assert len(lines) == 9
    # reset released and bias on: the slave node high
    assert lines[0] == ".ic v(xsequencer.x_1_.a_1108_47#)={vdd} v(xsequencer.x_1_.a_1283_21#)=0"
    assert lines[2] == ".ic v(xsequencer.x_3_.a_1108_47#)={vdd} v(xsequencer.x_3_.a_1283_21#)=0"
    # rf_en, the counters and the step low
    assert lines[3] == ".ic v(xsequencer.x_4_.a_1108_47#)=0 v(xsequencer.x_4_.a_1283_21#)={vdd}"
    assert all("x_10_" not in line and "clock_gate" not in line for line in lines)


def test_instance_name_is_used():
    lines = seqstate.initial_conditions(SMALL.read_text(), instance="xseq")
    assert lines[0].startswith(".ic v(xseq.x_1_.")


def test_register_outside_the_state_fails():
    text = SMALL.read_text().replace("vdd step0 sky130", "vdd mystery sky130")
    with pytest.raises(seqstate.StateError, match="mystery matches 0 entries"):
        seqstate.initial_conditions(text)


def test_state_entry_without_a_register_fails():
    text = SMALL.read_text().replace("x_9_ gated_clk _6_ reset_n vss vss vdd vdd step0 sky130_fd_sc_hd__dfrtp_1\n", "")
    with pytest.raises(seqstate.StateError, match=r"no flip-flop drives step"):
        seqstate.initial_conditions(text)


def test_flip_flop_without_known_storage_nodes_fails():
    text = SMALL.read_text().replace("step0 sky130_fd_sc_hd__dfrtp_1", "step0 sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(seqstate.StateError, match="no storage nodes are known for sky130_fd_sc_hd__dfxtp_1"):
        seqstate.initial_conditions(text)


def test_missing_subcircuit_fails():
    with pytest.raises(seqstate.StateError, match="no .subckt sequencer"):
        seqstate.initial_conditions(SMALL.read_text().replace(".subckt sequencer", ".subckt other"))


def test_command_fails_on_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, "-m", "goldphase.seqstate", str(tmp_path / "none.spice"),
                           str(tmp_path / "out.ic")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.ic").exists()
