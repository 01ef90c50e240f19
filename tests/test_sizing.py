"""Netlist widths against the gm/ID targets."""

import pytest

from goldphase import sizing

TARGETS = [(block, target) for block, targets in sizing.TARGETS.items() for target in targets]


@pytest.mark.parametrize("block,target", TARGETS, ids=[f"{block}-{target.instance}" for block, target in TARGETS])
def test_netlist_carries_the_sized_width(block, target):
    # finger counts round the width, so allow 5 percent
    assert sizing.netlist_width(block, target.instance) == pytest.approx(sizing.width(target), rel=0.05)


def test_unknown_instance_fails():
    with pytest.raises(KeyError):
        sizing.netlist_width("buffer", "xnothing")
