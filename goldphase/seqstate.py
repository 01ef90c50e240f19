"""Initial conditions that start the gate-level sequencer in keep-alive.

The wake bench starts the sequencer as if its start wait had ended long before: .ic lines set the
slave latch of each flip-flop, and the operating point then gives the chain its settled keep-alive
bias. The clock starts low, so every master latch follows its D input at the operating point and
the clock gate's latch follows its enable; only the slave latches need a value.

Usage: python3 -m goldphase.seqstate build/sequencer/sequencer.spice build/sequencer/keepalive.ic
"""

import argparse
import re
import sys
from pathlib import Path

# Register state of keep-alive once the start wait has ended, by the flip-flop's output net
# (rtl/sequencer.sv: reset released, bias_en high, the wait counted out, nothing else set)
KEEPALIVE = {
    r"reset_sync0": 1,
    r"reset_n": 1,
    r"bias_en": 1,
    r"rf_en": 0,
    r"precharge": 0,
    r"ready": 0,
    r"start_left\d+": 0,
    r"step\d+": 0,
}

# Storage nodes of the kit's flip-flops: the slave latch node that Q follows, and its complement
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),
}

# Flip-flops and latches of the kit. The clock gate (dlclkp) is left out: its latch is
# transparent while the clock is low, so it needs no value.
SEQUENTIAL = re.compile(r"sky130_fd_sc_hd__(s?e?df|dlx|dlr)")


class StateError(ValueError):
    """A netlist whose registers cannot be given the requested state."""


def instances(text, subckt="sequencer"):
    """(instance, nodes, cell) of every cell in the named subcircuit."""
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not body:
        raise StateError(f"no .subckt {subckt}")
    found = []
    for line in body.group(1).split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found.append((words[0], words[1:-1], words[-1]))
    if not found:
        raise StateError(f".subckt {subckt} holds no cells")
    return found


def initial_conditions(text, state=None, instance="xsequencer"):
    """.ic lines that put every flip-flop of the sequencer in the given state."""
    state = KEEPALIVE if state is None else state
    used = {pattern: 0 for pattern in state}
    lines = []
    for name, nodes, cell in instances(text):
        if not SEQUENTIAL.match(cell):
            continue
        if cell not in STORAGE:
            raise StateError(f"{name}: no storage nodes are known for {cell}")
        output = nodes[-1]
        matches = [pattern for pattern in state if re.fullmatch(pattern, output)]
        if len(matches) != 1:
            raise StateError(f"{name}: output {output} matches {len(matches)} entries of the state, not one")
        used[matches[0]] += 1
        value = state[matches[0]]
        node, complement = STORAGE[cell]
        high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
        lines.append(f".ic v({instance}.{name}.{node})={high} v({instance}.{name}.{complement})={low}")
    unused = [pattern for pattern, count in used.items() if count == 0]
    if unused:
        raise StateError(f"no flip-flop drives {', '.join(unused)}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write .ic lines that start the gate-level sequencer in keep-alive.")
    parser.add_argument("spice", help="the sequencer subcircuit from goldphase.gates")
    parser.add_argument("output")
    parser.add_argument("--instance", default="xsequencer", help="the sequencer's instance name in the bench")
    arguments = parser.parse_args()
    path = Path(arguments.spice)
    try:
        if not path.is_file():
            raise StateError(f"{path}: missing")
        lines = initial_conditions(path.read_text(), instance=arguments.instance)
    except StateError as error:
        sys.exit(f"seqstate: {error}")
    header = [f"* Keep-alive state of the gate-level sequencer, written by python3 -m goldphase.seqstate from {path}",
              "* Each flip-flop's slave latch node and its complement."]
    Path(arguments.output).write_text("\n".join(header + lines) + "\n")
    print(f"wrote {arguments.output}: {len(lines)} flip-flops")


if __name__ == "__main__":
    main()
