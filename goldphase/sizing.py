"""Device widths of each block from its gm/ID targets."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import gmid

SPICE = Path(__file__).resolve().parents[1] / "spice"


@dataclass(frozen=True)
class Target:
    instance: str
    device: str
    length: float
    gm_id: float
    current: float
    reason: str


# Instances inside a block's own subcircuits are named subcircuit.instance.
TARGETS = {
    "vga_pair": [
        Target("vga_unit.xtail", "nfet_01v8", 0.5, 8, 0.8e-3, "unit tail, long for matching, 8x the reference"),
        Target("vga_unit.xpair_p", "nfet_01v8_lvt", 0.15, 13, 0.4e-3, "unit pair side, low VT for headroom at 1.62 V"),
        Target("vga_unit.xsteer_p_on", "nfet_01v8_lvt", 0.15, 12, 0.4e-3, "steering cascode"),
        Target("vga_pair.xreference", "nfet_01v8", 0.5, 8, 0.1e-3, "diode on the 100 uA reference, tail density"),
        Target("vga_pair.xreplica_tail", "nfet_01v8", 0.5, 8, 0.4e-3, "half-unit replica that sets the pair gate bias"),
        Target("vga_pair.xreplica_pair", "nfet_01v8_lvt", 0.15, 13, 0.4e-3, "replica of one pair side"),
    ],
    "buffer": [
        Target("xcs", "nfet_01v8", 0.15, 10.75, 8e-3, "gm near 80 mS for +6 dB into 25 ohm"),
        Target("xcas", "nfet_01v8", 0.15, 10.75, 8e-3, "cascode as wide as the input device"),
        Target("xref", "nfet_01v8", 0.15, 10.75, 100e-6, "1:80 replica on the 100 uA reference"),
    ],
    "driver": [
        Target("xcs", "nfet_01v8", 0.15, 9.5, 14e-3, "gm near 117 mS for +9 dB into 25 ohm, output P1dB past the VGA pair"),
        Target("xcas", "nfet_01v8", 0.15, 9.5, 14e-3, "cascode as wide as the input device"),
        Target("xref", "nfet_01v8", 0.15, 9.5, 100e-6, "1:140 replica on the 100 uA reference"),
    ],
    "bias": [
        Target("xm1", "nfet_01v8", 1.0, 14, 50e-6, "beta-multiplier unit device"),
        Target("xm3", "pfet_01v8", 1.0, 12, 50e-6, "core mirror"),
        Target("xm4", "pfet_01v8", 1.0, 12, 50e-6, "core mirror"),
        Target("xout_buf", "pfet_01v8", 1.0, 12, 100e-6, "2x mirror output to the buffer"),
        Target("xout_dac", "pfet_01v8", 1.0, 12, 100e-6, "2x mirror output to the VGA pair"),
        Target("xout_drv", "pfet_01v8", 1.0, 12, 100e-6, "2x mirror output to the driver"),
        Target("xsense_copy", "pfet_01v8", 1.0, 12, 12.5e-6, "1:4 copy that arms the start-up"),
    ],
}


def width(target):
    """Width in um that carries the target current at the target gm/ID."""
    point = gmid.point(target.device, target.length, target.gm_id)
    return target.current / point["id_per_um"]


def netlist_width(block, instance):
    """Width of an instance in spice/BLOCK.sp, in um; subcircuit.instance reaches inside a helper subcircuit."""
    text = (SPICE / f"{block}.sp").read_text()
    scope, _, name = instance.rpartition(".")
    if scope:
        match = re.search(rf"(?ms)^\.subckt\s+{re.escape(scope)}\b(.*?)^\.ends", text)
        if not match:
            raise KeyError(f"spice/{block}.sp has no subcircuit {scope}")
        text = match[1]
    match = re.search(rf"(?im)^{re.escape(name)}\s.*?\bw=\{{?([0-9.]+)", text)
    if not match:
        raise KeyError(f"spice/{block}.sp has no instance {instance} with a width")
    return float(match[1])


def main():
    print(f"{'block':10} {'device':24} {'model':14} {'L um':>6} {'gm/ID':>6} {'ID':>9} {'W um':>8} {'netlist':>8}  reason")
    for block, targets in TARGETS.items():
        for target in targets:
            try:
                drawn = f"{netlist_width(block, target.instance):8.2f}"
            except (KeyError, FileNotFoundError) as error:
                print(f"sizing: {error}", file=sys.stderr)
                return 1
            print(f"{block:10} {target.instance:24} {target.device:14} {target.length:6.2f} {target.gm_id:6.2f} "
                  f"{target.current * 1e3:7.3f}mA {width(target):8.2f} {drawn}  {target.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
