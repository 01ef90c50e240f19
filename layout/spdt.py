# SPDT layout
#
# The two throws are mirror images about the common line (y = 0): one routine draws the
# upper half, throw 0, and draws it again reflected for throw 1, so the series switch,
# absorber, termination and gate resistors of both throws see the same wiring. The
# common node is a short vertical spine on metal 2 to 4 at the left, which both series
# switches reach through metal 2 and 3 bars; each throw is a spine on metal 2 to 4
# between its series switch and its absorber, and the absorber's source spine feeds the
# termination. Substrate taps on vss ring each half and run between the switches. The
# gate resistors lie in rows outside the switches, and the select lines run along the
# cell's outer edges and down its right side to the inverters, away from the RF spines.

import math

import gdstk

from draw import (LI, LICON, M1, M2, M3, M4, MCON, NSDM, NWELL, PSDM, TAP, VIA2, VIA3, Mirror, box, label,
                  place, read_devices, riser, snap, square, stack13, tap_tie, via1, via2, write)

DEVICES = "build/gds/devices/spdt"
OUTPUT = "build/gds/spdt.gds"
NEEDED = {"series", "absorber", "inv_n", "inv_p", "termination", "gate_res"}

# Upper half, in um
X_COMMON = (0.5, 2.5)                    # common spine
X_SERIES, X_ABSORBER = 7.0, 16.0         # device centres
X_THROW = (11.0, 13.0)                   # throw spine, between the switches
X_ABSORB = (18.5, 19.3)                  # absorber source spine, to the termination
X_TERMINATION = 22.6
Y_DEVICE = 6.0                           # centre of both switches and the termination
Y_RING = 12.0                            # tap row above the switches
X_RING = (-1.0, 20.0)                    # tap columns left of the common spine and right of the absorber
GATE_VIA = (3.0, 2.0)                    # gate vias' offsets along the gate bars: series, absorber
Y_GATE_RES = (13.75, 16.05)              # rows of the lying gate resistors: series, absorber
Y_SELECT = (17.6, 18.4)                  # outer select tracks: series gate line, absorber gate line
X_INVERTER = 26.5                        # left edge of the select inverters
X_SELECT = (34.5, 35.5)                  # select risers: net of the inner track, net of the outer track


def rect_tap(cell, x0, y0, x1, y1, inset=0.0):
    """p+ substrate tap over a rectangle with its li, licons every 0.51 um along its length,
    none within inset of its ends (where it meets another tap's contacts)"""
    box(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, LI, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    length -= 2 * inset
    count = int((length - 0.34) / 0.51) + 1
    start = ((x0 + x1) if horizontal else (y0 + y1)) / 2 - (count - 1) * 0.51 / 2
    for index in range(count):
        p = snap(start + index * 0.51)
        square(cell, LICON, p if horizontal else (x0 + x1) / 2, (y0 + y1) / 2 if horizontal else p, 0.17)


def tap_rail(cell, x0, x1, y):
    """horizontal substrate tap with an m1 rail on mcons"""
    rect_tap(cell, x0, y - 0.205, x1, y + 0.205)
    box(cell, M1, x0 + 0.02, y - 0.15, x1 - 0.02, y + 0.15)
    count = int((x1 - x0 - 0.4) / 0.6) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.6 / 2
    for index in range(count):
        square(cell, MCON, snap(start + index * 0.6), y, 0.17)


def tap_column(cell, x, y0, y1):
    """vertical substrate tap with an m1 rail on mcons, between two tap rails at y0 and y1"""
    rect_tap(cell, x - 0.205, y0, x + 0.205, y1, 0.5)
    box(cell, M1, x - 0.15, y0 + 0.02, x + 0.15, y1 - 0.02)
    count = int((y1 - y0 - 1.4) / 0.6) + 1
    start = (y0 + y1) / 2 - (count - 1) * 0.6 / 2
    for index in range(count):
        square(cell, MCON, x, snap(start + index * 0.6), 0.17)


def cut_array(cell, cut, x0, y0, x1, y1, margin=0.1, size=0.2, space=0.2):
    """as many cuts as fit in a rectangle, kept margin inside its edges"""
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
    cx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    cy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            square(cell, cut, snap(cx + i * pitch), snap(cy + j * pitch), size)


def spine(cell, x0, y0, x1, y1, layers=(M2, M3, M4)):
    """a wide line on several metals, joined by arrays of vias kept clear of the vias of the
    comb bars that end on its sides"""
    for layer in layers:
        box(cell, layer, x0, y0, x1, y1)
    if M2 in layers and M3 in layers:
        cut_array(cell, VIA2, x0, y0, x1, y1, 0.3)
    if M3 in layers and M4 in layers:
        cut_array(cell, VIA3, x0, y0, x1, y1, 0.3)


def comb(cell, device, x, y, rows, left, right):
    """M2 and m3 bars over a switch. A row (height, 0) joins the stripes of parity left[0] to
    the spine ending at x = left[1], a row (height, 1) those of parity right[0] to the spine
    starting at x = right[1]. Each bar has two via1 on each of its stripes and via2 all along."""
    for ry, side in rows:
        parity, reach = (left, right)[side]
        chosen = [x + s for i, s in enumerate(device.stripes) if i % 2 == parity]
        for s in chosen:
            via1(cell, s, y + ry - 0.16)
            via1(cell, s, y + ry + 0.16)
        if side == 0:
            x0, x1 = reach, max(chosen) + 0.2
        else:
            x0, x1 = min(chosen) - 0.2, reach
        box(cell, M2, x0, y + ry - 0.3, x1, y + ry + 0.3)
        box(cell, M3, x0, y + ry - 0.25, x1, y + ry + 0.25)
        count = int((x1 - x0 - 0.4) / 0.4) + 1
        for k in range(count):
            square(cell, VIA2, snap((x0 + x1) / 2 + (k - (count - 1) / 2) * 0.4), y + ry, 0.2)


def comb_rows(count, pitch):
    """Count bars a pitch apart about the device's centre: the lower half on the left net, the
    upper half on the right. Grouping the nets, rather than interleaving them, cut the
    extracted common-to-throw capacitance of a series switch from 40 to 31 fF (23 fF of
    it is the device's own stripes), for about 0.1 ohm more in its m1 stripes."""
    heights = [(k - (count - 1) / 2) * pitch for k in range(count)]
    return [(h, 0 if k < count // 2 else 1) for k, h in enumerate(heights)]


def gate_resistor(draw, devices, x, y, y_via, select_track, x_tie):
    """Gate resistor lying in a row at y above the switches: its right end over the gate via
    at (x, y_via), its left end 12 um back and up to a select track, and its guard ring tied
    down to the tap row at x_tie. It lies, rather than stands, so that its mirror image keeps
    the same end first: Magic names the left end first, and the schematic names the select
    end first (the kit's model lumps the head resistance at the first end). Standing, the
    lower half's resistors extracted reversed."""
    resistor = devices["gate_res"]
    draw.add(gdstk.Reference(resistor.cell, (snap(x - 6.0), snap(y)), rotation=-draw.sign * math.pi / 2))
    stack13(draw, x, y)
    riser(draw, x, y_via, y)
    stack13(draw, x - 12.0, y)
    riser(draw, x - 12.0, y, select_track)
    # guard ring, along the resistor's lower side, to the tap row above the switches
    tap_tie(draw, x_tie, y - 0.74)
    box(draw, M1, x_tie - 0.15, Y_RING, x_tie + 0.15, y - 0.74)


def half(draw, devices, throw, series_riser, absorber_riser):
    """one throw: series switch, absorber, termination, gate resistors and the select tracks
    out to the risers of their nets"""
    series, absorber, termination = devices["series"], devices["absorber"], devices["termination"]

    # series switch: drains (odd stripes) to the common spine, sources (even) to the throw spine
    place(draw, series, X_SERIES, Y_DEVICE)
    comb(draw, series, X_SERIES, Y_DEVICE, comb_rows(10, 0.9), (1, X_COMMON[1]), (0, X_THROW[0]))
    vy_series = series.gate_stack(draw, X_SERIES, Y_DEVICE, +1, GATE_VIA[0])

    # absorber: drains (odd stripes) to the throw spine, sources (even) to its own spine
    place(draw, absorber, X_ABSORBER, Y_DEVICE)
    comb(draw, absorber, X_ABSORBER, Y_DEVICE, comb_rows(10, 1.0), (1, X_THROW[1]), (0, X_ABSORB[0]))
    vy_absorber = absorber.gate_stack(draw, X_ABSORBER, Y_DEVICE, +1, GATE_VIA[1])

    # throw and absorber spines
    spine(draw, X_THROW[0], Y_DEVICE - 4.7, X_THROW[1], Y_DEVICE + 4.7)
    spine(draw, X_ABSORB[0], Y_DEVICE - 5.0, X_ABSORB[1], Y_DEVICE + 5.0, (M2, M3))
    label(draw, M4, throw, sum(X_THROW) / 2, Y_DEVICE)

    # termination: upper end on the absorber spine, lower end down to the vss rail on the axis
    place(draw, termination, X_TERMINATION, Y_DEVICE)
    top_pad = Y_DEVICE + 1.93
    box(draw, M2, X_ABSORB[0], top_pad - 0.6, X_TERMINATION + 0.85, top_pad + 0.6)
    for dx in (-0.6, -0.2, 0.2, 0.6):
        for dy in (-0.4, 0.0, 0.4):
            via1(draw, X_TERMINATION + dx, top_pad + dy)
    bottom_pad = Y_DEVICE - 1.93
    box(draw, M1, X_TERMINATION - 0.5, 0.0, X_TERMINATION + 0.5, bottom_pad)
    # tie the termination's guard ring where the strip crosses it
    for dx in (-0.2, 0.2):
        square(draw, MCON, X_TERMINATION + dx, Y_DEVICE - 3.57, 0.17)

    # substrate ties around the switches, and between them under the throw spine
    tap_rail(draw, X_RING[0] - 0.205, X_TERMINATION + 2.0, Y_RING)
    tap_column(draw, X_RING[0], 0.0, Y_RING)
    tap_column(draw, X_RING[1], 0.0, Y_RING)
    rect_tap(draw, sum(X_THROW) / 2 - 0.205, 0.0, sum(X_THROW) / 2 + 0.205, Y_RING, 0.5)

    # gate resistors and the outer select tracks
    x_series, x_absorber = X_SERIES + GATE_VIA[0], X_ABSORBER + GATE_VIA[1]
    gate_resistor(draw, devices, x_series, Y_GATE_RES[0], vy_series, Y_SELECT[0], x_series - 6.0)
    gate_resistor(draw, devices, x_absorber, Y_GATE_RES[1], vy_absorber, Y_SELECT[1], x_absorber - 4.0)
    box(draw, M2, x_series - 12.2, Y_SELECT[0] - 0.2, series_riser + 0.2, Y_SELECT[0] + 0.2)
    box(draw, M2, x_absorber - 12.2, Y_SELECT[1] - 0.2, absorber_riser + 0.2, Y_SELECT[1] + 0.2)


def inverter(top, devices, x, gate_via_x):
    """one select inverter at x: nfet above the axis rail, pfet in the n-well above it.
    The gate joins on an m1 strip with a via1 at (gate_via_x, 3.7); the output is an m2
    strip on the drains from y 2.0 to 6.0. Returns the output's x."""
    n, p = devices["inv_n"], devices["inv_p"]
    yn, yp = 2.0, 6.0
    place(top, n, x, yn)
    place(top, p, x, yp)
    # gates: the nfet's upper pad and the pfet's lower pad, joined in m1
    box(top, M1, x - 0.145, yn + 0.58, x + 0.145, yp - 1.205)
    box(top, M1, min(x, gate_via_x) - 0.145, 3.55, max(x, gate_via_x) + 0.145, 3.85)
    via1(top, gate_via_x, 3.7)
    # sources, jogging left clear of the gate pads: nfet to the vss rail on the axis, pfet
    # to the vdd rail on its n-tap
    box(top, M1, x - 0.85, yn - 0.15, x - 0.105, yn + 0.15)
    box(top, M1, x - 0.85, 0.0, x - 0.55, yn + 0.15)
    box(top, M1, x - 0.85, yp - 0.15, x - 0.105, yp + 0.15)
    box(top, M1, x - 0.85, yp - 0.15, x - 0.55, 8.6)
    # the unused gate pads, nfet below and pfet above, grown to the least m1 area
    box(top, M1, x - 0.145, yn - 0.81 - 0.09, x + 0.145, yn - 0.58)
    box(top, M1, x - 0.145, yp + 1.205, x + 0.145, yp + 1.435 + 0.09)
    # drains to the output
    out = x + 0.22
    via1(top, out, yn)
    via1(top, out, yp)
    box(top, M2, out - 0.2, yn - 0.2, out + 0.2, yp + 0.2)
    return out


def inverters(top, devices):
    """sel to selb to selp, and both outputs to their select risers"""
    x0 = X_INVERTER
    x1, x2 = x0 + 1.5, x0 + 4.5
    out1 = inverter(top, devices, x1, x0)
    out2 = inverter(top, devices, x2, x2 - 1.0)
    # selb: first output to the second gate, and up to its riser on m3
    box(top, M2, out1 - 0.2, 3.5, x2 - 1.0 + 0.2, 3.9)
    via2(top, out1, 5.5)
    box(top, M3, out1 - 0.2, 5.3, X_SELECT[0] + 0.2, 5.7)
    # selp: second output to its riser
    box(top, M2, out2 - 0.2, 2.4, X_SELECT[1] + 0.2, 2.8)
    via2(top, X_SELECT[1], 2.6)
    # sel comes in on m2 at the first gate
    box(top, M2, x0 - 0.6, 3.5, x0 + 0.2, 3.9)
    label(top, M2, "sel", x0 - 0.4, 3.7)
    # n-well with its tap and vdd rail, and the vss rail under the nfets
    box(top, NWELL, x0 - 0.2, 4.0, x2 + 1.2, 9.3)
    box(top, NSDM, x0 + 0.175, 8.27, x2 + 0.825, 8.93)
    box(top, TAP, x0 + 0.3, 8.395, x2 + 0.7, 8.805)
    box(top, LI, x0 + 0.3, 8.515, x2 + 0.7, 8.685)
    for k in range(8):
        xc = x0 + 0.6 + 0.6 * k
        square(top, LICON, xc, 8.6, 0.17)
        square(top, MCON, xc, 8.6, 0.17)
    box(top, M1, x0 + 0.3, 8.45, x2 + 0.7, 8.75)
    label(top, M1, "vdd", x2 + 0.4, 8.6, 0.2)


def build():
    devices = read_devices(DEVICES, NEEDED)
    top = gdstk.Cell("spdt")

    # throw 0 above the common line, throw 1 its mirror image below
    # (selb drives the series gate of throw 0 and the absorber of throw 1, selp the others)
    half(Mirror(top, +1), devices, "throw0", X_SELECT[0], X_SELECT[1])
    half(Mirror(top, -1), devices, "throw1", X_SELECT[1], X_SELECT[0])

    # common spine across both halves, with its port on the common line
    spine(top, X_COMMON[0], -Y_DEVICE - 4.7, X_COMMON[1], Y_DEVICE + 4.7)
    label(top, M4, "common", sum(X_COMMON) / 2, 0.0)

    # vss rail on the common line, under the switches and the inverters
    x_end = X_INVERTER + 6.5
    tap_rail(top, X_RING[0] - 0.205, x_end, 0.0)
    label(top, M1, "vss", x_end - 0.4, 0.0, 0.2)

    # select inverters and the risers to the outer tracks: the inner track carries selb
    # above (series gate of throw 0) and selp below (series gate of throw 1)
    inverters(top, devices)
    riser(top, X_SELECT[0], -Y_SELECT[1], Y_SELECT[0])
    via2(top, X_SELECT[0], 5.5)
    riser(top, X_SELECT[1], -Y_SELECT[0], Y_SELECT[1])
    write(top, OUTPUT)


if __name__ == "__main__":
    build()
