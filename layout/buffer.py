# Cascode stage layout, drawn as the buffer

import sys

import gdstk

from draw import (LI, LICON, M1, M2, M3, M4, MCON, NSDM, NWELL, PSDM, TAP, VIA1, VIA2, VIA3, Mirror, box, label,
                  place, read_devices, snap, square, stack13, tap_row, tap_tie, via1, via2, write)

ROLES = ["amp", "ref", "bypass", "filter", "term", "decouple", "back", "inv1p", "inv1n", "inv2p", "inv2n", "cascode"]


class Rows:
    """heights of the stacked common-source (below) and cascode (above) rows, from the finger cell"""

    def __init__(self, amp):
        (_, _), (_, top) = amp.cell.bounding_box()
        half = amp.diff[3]
        pad = min(p[1] for p in amp.top_pads)
        self.row = top + 0.3
        self.bar = round(0.6 * half, 2)
        self.gate = self.row + pad + 0.16
        self.bus0 = self.gate + 0.65
        self.bus1 = self.bus0 + 1.4
        self.bus = (self.bus0 + self.bus1) / 2
        self.left = amp.stripes[0] - 0.14
        self.right = amp.stripes[-1] + 0.14
        self.gates = [amp.stripes[i] + 0.24 for i in range(3, amp.fingers - 2, 8)]


def via_row(cell, layer, x0, x1, y, pitch=0.8):
    count = int((x1 - x0) / pitch) + 1
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        square(cell, layer, snap(start + index * pitch), snap(y), 0.2 if layer != VIA1 else 0.15)


def tap_column(cell, x, y0, y1):
    """p+ tap strip along y with its li and an m1 strap"""
    box(cell, PSDM, x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
    box(cell, TAP, x - 0.205, y0, x + 0.205, y1)
    box(cell, LI, x - 0.085, y0, x + 0.085, y1)
    box(cell, M1, x - 0.15, y0, x + 0.15, y1)

    # keep the contacts clear of a tap row's own at y0
    count = int((y1 - y0 - 0.7) / 0.51) + 1
    for index in range(count):
        square(cell, LICON, x, y0 + 0.45 + index * 0.51, 0.17)
        square(cell, MCON, x, y0 + 0.45 + index * 0.51, 0.17)


def amplifier_row(draw, amp, rows, exit_x, bus_layers):
    """one row in the upper frame: mid bar below, gate line and outer bus above"""
    place(draw, amp, 0, rows.row)
    amp.sd_bar(draw, 0, rows.row, 1, -rows.bar)
    amp.sd_bar(draw, 0, rows.row, 0, rows.bar)

    # stack the outer gate bar to an m3 line every eight fingers
    amp.grow_pads(draw, 0, rows.row, -1)
    y0, _, _, _ = amp.gate_bars(draw, 0, rows.row, +1)
    for gx in rows.gates:
        box(draw, M1, gx - 0.16, y0, gx + 0.16, y0 + 0.32)
        stack13(draw, gx, rows.gate)
    box(draw, M3, exit_x, rows.gate - 0.2, rows.gates[-1] + 0.2, rows.gate + 0.2)

    # strap the outer stripes to the bus between the gate stacks
    # The straps are wide m2, which needs 0.28 um to the stacks' own m2.
    edges = [rows.left] + [e for gx in rows.gates for e in (gx - 0.5, gx + 0.5)] + [rows.right]
    for x0, x1 in zip(edges[0::2], edges[1::2]):
        box(draw, M2, x0, rows.row + rows.bar, x1, rows.bus1)
    for layer in bus_layers:
        box(draw, layer, rows.left, rows.bus0, rows.right, rows.bus1)
    for y in (rows.bus - 0.35, rows.bus + 0.35):
        via_row(draw, VIA2, rows.left + 0.3, rows.right - 0.3, y)
        if M4 in bus_layers:
            via_row(draw, VIA3, rows.left + 0.3, rows.right - 0.3, y)

    # draw half of the mid plate
    box(draw, M2, rows.left, -0.1, rows.right, rows.row - rows.bar + 0.17)


def stack14(cell, x, y):
    stack13(cell, x, y)
    square(cell, M3, x, y, 0.5)
    square(cell, VIA3, x, y, 0.2)
    square(cell, M4, x, y, 0.4)


def contact_vias(cell, device, x, y, sign, layer_top):
    """via stacks on a resistor's top (sign +1) or bottom contact; returns the contact's centre y"""
    pads = sorted(device.rects[M1], key=lambda r: r[1])
    x0, y0, x1, y1 = pads[-1] if sign > 0 else pads[0]
    cy = snap(y + (y0 + y1) / 2)
    for dx in (-1.2, 0.0, 1.2):
        (stack14 if layer_top == M4 else stack13)(cell, x + dx, cy)
    box(cell, M1, x + x0, y + y0, x + x1, y + y1)
    return cy


def bias(top, devices, rows, x_diff):
    """replica beside the common-source row, bypass, filter and input termination

    Returns the block's left edge, the x of the tap column beside the rows and the x of the termination.
    """
    y = -rows.row
    x_tap = x_diff - 0.8
    x_ref = x_tap - 1.0
    x_bypass = x_ref - 1.4
    x_filter = x_bypass - 2.0
    x_term = x_filter - 3.7
    y_ibias = y + rows.bar

    # place the replica with its drain tied to its gate pad
    ref = devices["ref"]
    place(top, ref, x_ref, y)
    ref.grow_pads(top, x_ref, y, -1)
    pad = ref.top_pads[0]
    box(top, M1, x_ref + 0.105, y + ref.diff[3] - 0.1, x_ref + 0.335, y + pad[3])
    via1(top, x_ref + 0.22, y_ibias)
    via1(top, x_ref - 0.22, y - rows.bar)
    box(top, M2, x_ref - 0.42, -rows.bus1, x_ref - 0.02, y - rows.bar + 0.17)

    # place the precharge bypass, gbias on its left stripe
    bypass = devices["bypass"]
    place(top, bypass, x_bypass, y)
    bypass.grow_pads(top, x_bypass, y, -1)
    via1(top, x_bypass + 0.22, y_ibias)
    stack14(top, x_bypass - 0.22, y - rows.bar)
    gate = bypass.top_pads[0]
    gate_y = snap(y + gate[1] + 0.16)
    via1(top, x_bypass, gate_y, (0.29, 0.32))
    box(top, M2, x_bypass - 0.2, gate_y - 0.2, x_bypass + 0.2, gate_y + 1.5)
    label(top, M2, "precharge", x_bypass, gate_y + 1.2)

    # place the filter between ibias and gbias
    filter_ = devices["filter"]
    place(top, filter_, x_filter, y)
    via1(top, x_filter, y_ibias)
    stack14(top, x_filter, y - rows.bar)
    box(top, M2, x_filter - 0.2, y_ibias - 0.17, x_ref + 0.42, y_ibias + 0.17)
    label(top, M2, "ibias", x_filter, y_ibias)

    # place the input termination with in on its bottom contact
    term = devices["term"]
    (_, _), (_, term_top) = term.cell.bounding_box()
    y_term = -rows.bus0 + term_top
    place(top, term, x_term, y_term)
    y_in = contact_vias(top, term, x_term, y_term, -1, M3)
    box(top, M3, x_term - 1.4, min(y_in, -rows.gate) - 0.2, x_term + 1.4, max(y_in, -rows.gate) + 0.2)
    label(top, M3, "in", x_term, -rows.gate)
    y_gbias = contact_vias(top, term, x_term, y_term, +1, M4)
    x_drop = x_term - 2.6
    box(top, M4, x_drop - 0.3, y_gbias - 0.3, x_term + 1.4, y_gbias + 0.3)
    label(top, M4, "gbias", x_drop, y_gbias)

    # drop gbias onto the decoupling capacitor's top plate
    for x, y_top in ((x_drop, y_gbias), (x_filter, y - rows.bar), (x_bypass - 0.22, y - rows.bar)):
        box(top, M4, x - 0.3, -rows.bus1 - 0.8, x + 0.3, y_top + 0.2)
    return x_term - 4.0, x_tap, x_term


def decoupling(top, devices, rows, x_left):
    """10 pF under the stage; its bottom plate joins the vss bus in m3"""
    mim = devices["decouple"]
    (x0, _), (_, y1) = mim.cell.bounding_box()
    place(top, mim, x_left - x0, -rows.bus1 + 0.1 - y1)


# Cascode gate switch

Y_VSS_RAIL, Y_NROW, Y_PROW, Y_VDD_RAIL = 0.6, 3.0, 8.0, 11.2


def inverter_pair(top, devices, x, y, p_name, n_name, input_x):
    """one inverter, PMOS above NMOS sharing the drain stripe; returns where its output meets m2"""
    p, n = devices[p_name], devices[n_name]
    y_n, y_p = y + Y_NROW, y + Y_PROW
    place(top, n, x, y_n)
    place(top, p, x, y_p)

    # join the gates between the rows, input via on the left
    n.grow_pads(top, x, y_n, -1)
    p.grow_pads(top, x, y_p, +1)
    ny0, _, nx0, nx1 = n.gate_bars(top, x, y_n, +1)
    _, py1, px0, px1 = p.gate_bars(top, x, y_p, -1)
    box(top, M1, min(nx0, px0), ny0, max(nx1, px1), py1)
    y_mid = snap((ny0 + py1) / 2)
    box(top, M1, input_x - 0.16, y_mid - 0.16, min(nx0, px0) + 0.1, y_mid + 0.16)
    via1(top, input_x, y_mid, (0.32, 0.32))
    square(top, M2, input_x, y_mid, 0.4)

    # run the sources to the rails and join the drains in m2
    drain = n.stripes[len(n.stripes) // 2] if len(n.stripes) % 2 else n.stripes[-1]
    for s in n.stripes:
        if s == drain:
            continue
        via1(top, x + s, y_n)
        box(top, M2, x + s - 0.13, y + Y_VSS_RAIL, x + s + 0.13, y_n + 0.16)
        via1(top, x + s, y_p)
        box(top, M2, x + s - 0.13, y_p - 0.16, x + s + 0.13, y + Y_VDD_RAIL)
    via1(top, x + drain, y_n)
    via1(top, x + drain, y_p)
    box(top, M2, x + drain - 0.13, y_n - 0.16, x + drain + 0.13, y_p + 0.16)
    return x + drain, y_mid


def switch(top, devices, x0, y0):
    """rf_en inverter driving the cascode-gate inverter; returns the cascode node and the right edge"""
    x1 = x0 + 8.0

    # draw the rails with their taps
    tap_row(top, x0 + 0.3, x1 - 0.3, y0 + Y_VSS_RAIL)
    tap_row(top, x0 + 0.3, x1 - 0.3, y0 + Y_VDD_RAIL, NSDM)
    box(top, NWELL, x0, y0 + Y_PROW - 2.8, x1, y0 + Y_VDD_RAIL + 0.7)
    for rail in (Y_VSS_RAIL, Y_VDD_RAIL):
        box(top, M2, x0, y0 + rail - 0.4, x1, y0 + rail + 0.4)
        for index in range(int((x1 - x0 - 1.0) / 1.02) + 1):
            tap_tie(top, x0 + 0.6 + index * 1.02, y0 + rail)
            via1(top, x0 + 0.6 + index * 1.02, y0 + rail, (0.3, 0.32))

    # place both inverters, the first driven by rf_en
    enable_x, enable_y = inverter_pair(top, devices, x0 + 2.2, y0, "inv1p", "inv1n", x0 + 1.3)
    box(top, M2, x0 + 0.3, enable_y - 0.2, x0 + 1.5, enable_y + 0.2)
    label(top, M2, "rf_en", x0 + 0.6, enable_y)
    cascode_x, cascode_y = inverter_pair(top, devices, x0 + 5.6, y0, "inv2p", "inv2n", x0 + 4.3)
    box(top, M2, enable_x - 0.13, min(enable_y, cascode_y) - 0.2, x0 + 4.5, max(enable_y, cascode_y) + 0.2)
    label(top, M2, "vdd", x1 - 0.6, y0 + Y_VDD_RAIL)
    return cascode_x, cascode_y, x1


def build(block):
    needed = [f"{block}_{role}" for role in ROLES]
    found = read_devices(f"build/gds/devices/{block}", needed)
    devices = {role: found[f"{block}_{role}"] for role in ROLES}
    amp = devices["amp"]
    rows = Rows(amp)
    x_diff = amp.diff[0]
    top = gdstk.Cell(block)

    # stack the cascode row above the common-source row
    x_drop = x_diff - 1.0
    amplifier_row(Mirror(top, +1), amp, rows, x_drop - 0.2, (M2, M3, M4))
    x_left, x_tap, x_term = bias(top, devices, rows, x_diff)
    amplifier_row(Mirror(top, -1), amp, rows, x_term, (M2, M3))

    # lay the vss bus over a tap row, with tap columns at the row ends
    x_right = -x_tap + 0.4
    tap_row(top, x_left + 1.2, x_right, -rows.bus)
    for index in range(int((x_right - x_left - 1.5) / 1.02) + 1):
        x = x_left + 1.4 + index * 1.02
        tap_tie(top, x, -rows.bus)
        via1(top, x, -rows.bus, (0.3, 0.32))
    for layer in (M2, M3):
        box(top, layer, x_left, -rows.bus1, x_right, -rows.bus0)
    via_row(top, VIA2, x_left + 0.3, rows.left, -rows.bus - 0.35)
    via_row(top, VIA2, x_left + 0.3, rows.left, -rows.bus + 0.35)
    for x in (x_tap, -x_tap):
        tap_column(top, x, -rows.bus, rows.row + amp.diff[3])
    label(top, M2, "vss", x_left + 0.6, -rows.bus)
    decoupling(top, devices, rows, x_left)

    # run vss up the left edge to the switch
    y_switch = rows.bus1 + 1.0
    box(top, M2, x_left + 0.3, -rows.bus1, x_left + 0.9, y_switch + Y_VSS_RAIL)
    cascode_x, cascode_y, x_switch = switch(top, devices, x_left, y_switch)

    # place the 2 pF cascode capacitor right of the switch
    # Its capacitor layer sits 1.5 um above the out bus, because the kit asks 1.34 um between a MIM
    # and unrelated m3 (capm.11).
    mim = devices["cascode"]
    (mx0, my0), _ = mim.cell.bounding_box()
    plate = min(r[0] for r in mim.rects[M4])
    cx, cy = x_switch + 1.0 - mx0, rows.bus1 + 1.3 - my0
    place(top, mim, cx, cy)
    via2(top, x_switch - 0.5, y_switch + Y_VSS_RAIL)
    box(top, M3, x_switch - 0.7, y_switch + Y_VSS_RAIL - 0.3, cx + mx0 + 0.3, y_switch + Y_VSS_RAIL + 0.3)
    if x_drop - 0.3 < cx + plate + 0.3:
        sys.exit(f"{block}: the cascode drop at {x_drop:.2f} misses the capacitor's top plate")

    # join the switch output and the cascode gate line on the top plate
    via2(top, cascode_x, cascode_y)
    square(top, M3, cascode_x, cascode_y, 0.5)
    square(top, VIA3, cascode_x, cascode_y, 0.2)
    box(top, M4, cascode_x - 0.2, cascode_y - 0.3, cx + plate + 1.0, cascode_y + 0.3)
    square(top, VIA3, x_drop, rows.gate, 0.2)
    box(top, M4, x_drop - 0.3, rows.gate - 0.3, x_drop + 0.3, rows.bus1 + 2.8)

    # place the back-termination right of the rows, out on its bottom contact
    back = devices["back"]
    x_back = -x_tap + 2.7
    pads = sorted(back.rects[M1], key=lambda r: r[1])
    y_back = rows.bus - (pads[0][1] + pads[0][3]) / 2
    place(top, back, x_back, y_back)
    for layer in (M2, M3, M4):
        box(top, layer, rows.right, rows.bus0, x_back + 2.0, rows.bus1)
    for y in (rows.bus - 0.35, rows.bus + 0.35):
        via_row(top, VIA1, x_back - 1.6, x_back + 1.6, y)
        via_row(top, VIA2, rows.right + 0.3, x_back + 1.6, y)
        via_row(top, VIA3, rows.right + 0.3, x_back + 1.6, y)
    label(top, M4, "out", x_back, rows.bus)

    # run vdd from the switch's rail to its top contact
    y_vdd = y_switch + Y_VDD_RAIL
    contact = (pads[-1][1] + pads[-1][3]) / 2 + y_back
    for y in (contact - 0.5, contact + 0.5):
        via_row(top, VIA1, x_back - 1.6, x_back + 1.6, y)
    box(top, M2, x_back - 1.8, contact - 0.8, x_back + 1.8, contact + 0.8)
    box(top, M2, x_switch - 0.5, y_vdd - 0.4, x_back + 0.4, y_vdd + 0.4)
    box(top, M2, x_back - 0.4, contact, x_back + 0.4, y_vdd + 0.4)

    write(top, f"build/gds/{block}.gds")


if __name__ == "__main__":
    build("buffer")
