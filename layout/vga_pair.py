# VGA pair layout

import gdstk

from draw import (M1, M2, M3, M4, NSDM, NWELL, VIA2, VIA3, Mirror, box, double_via1, label, place, read_devices,
                  riser, riser4, square, stack13, tap_row, tap_tie, track, via1, via2, write)

DEVICES = "build/gds/devices/vga_pair"
OUTPUT = "build/gds/vga_pair.gds"

NEEDED = {"tail", "pair", "steer", "reference", "replica_tail", "n042", "n100", "p084", "p100", "p200",
          "out_p1", "out_p2", "out_p4", "out_p8", "out_n1", "out_n2", "out_n4", "out_n8",
          "bias_load", "termination", "decouple"}


# DAC array

PITCH = 7.4
COLUMNS = 32
Y_IDAC, Y_TAP_INNER, Y_IN = 4.4, 5.35, 6.4
Y_PAIR, Y_STEER = 10.1, 25.7
Y_STEERING = [13.6 + 0.6 * k for k in range(16)]
Y_TAP_OUTER, Y_OUT_A, Y_VDD, Y_OUT_B = 28.73, 29.9, 32.1, 34.3
X_IDAC_LINK = -4.8


def bus_x(k):
    return -5.8 - 0.8 * k


def steering_track(vga, bit, off):
    return 8 * off + 4 * "ab".index(vga) + 3 - bit


# Column order, mirrored about the centre so every bit of A and B shares one centroid.
# The two LSB units sit either side of the centre, half a pitch off it.
ORDER = (
    None, "b3", "a3", "b2", "a2", "b3", "a3", "b1", "a1", "b3", "a3", "b2", "a2", "b3", "a3", "b0",
    "a0", "a3", "b3", "a2", "b2", "a3", "b3", "a1", "b1", "a3", "b3", "a2", "b2", "a3", "b3", None,
)


def unit_half(draw, devices, c, unit):
    """upper half of one column: pair, steering cascodes and their risers"""
    pair, steer, tail = devices["pair"], devices["steer"], devices["tail"]
    dummy = unit is None
    x_on, x_off = c - 1.6, c + 1.6

    # tail drain and gate
    tail.sd_bar(draw, c, 0, 1, 2.2, every=dummy)
    vy = tail.gate_stack(draw, c, 0, +1, -2.0)
    riser(draw, c - 2.0, vy, 2.2 if dummy else Y_IDAC)

    # input pair device
    place(draw, pair, c, Y_PAIR)
    pair.sd_bar(draw, c, Y_PAIR, 0, -1.5, every=dummy)
    pair.sd_bar(draw, c, Y_PAIR, 1, 1.5, reach=[c], every=dummy)
    riser(draw, c, 2.2, Y_PAIR - 1.5)
    vy = pair.gate_stack(draw, c, Y_PAIR, -1, -1.0)
    if dummy:
        riser(draw, c - 1.0, vy, Y_PAIR - 1.5)
    else:
        riser4(draw, c - 1.0, vy, Y_IN)

    # steering cascodes, the on device left of the off device
    place(draw, steer, x_on, Y_STEER)
    place(draw, steer, x_off, Y_STEER)
    sources = [x_on + s for i, s in enumerate(steer.stripes) if dummy or i % 2 == 0]
    sources += [x_off + s for i, s in enumerate(steer.stripes) if dummy or i % 2 == 0]
    for s in sources:
        via1(draw, s, Y_STEER - 1.0)
    box(draw, M2, min(sources) - 0.2, Y_STEER - 1.17, max(sources) + 0.2, Y_STEER - 0.83)
    steer.sd_bar(draw, x_on, Y_STEER, 1, 1.0, every=dummy)
    steer.sd_bar(draw, x_off, Y_STEER, 1, 1.0, every=dummy)
    riser(draw, c, Y_PAIR + 1.5, Y_STEER - 1.0)

    vy_on = steer.gate_stack(draw, x_on, Y_STEER, -1, -0.4)
    vy_off = steer.gate_stack(draw, x_off, Y_STEER, -1, +0.4)
    if dummy:
        riser(draw, c - 2.0, vy_on, Y_STEER - 1.0)
        riser(draw, c + 2.0, vy_off, Y_STEER - 1.0)
        return
    vga, bit = unit[0], int(unit[1])
    riser(draw, c - 2.0, vy_on, Y_STEERING[steering_track(vga, bit, 0)])
    riser(draw, c + 2.0, vy_off, Y_STEERING[steering_track(vga, bit, 1)])
    riser4(draw, x_on, Y_STEER + 1.0, Y_OUT_A if vga == "a" else Y_OUT_B)
    riser(draw, x_off, Y_STEER + 1.0, Y_VDD)
    square(draw, VIA3, x_off, Y_VDD, 0.2)
    square(draw, M4, x_off, Y_VDD, 0.4)


def array(top, devices):
    tail = devices["tail"]
    x_left = -PITCH / 2
    x_right = (COLUMNS - 0.5) * PITCH

    # place the columns
    for j, unit in enumerate(ORDER):
        c = j * PITCH
        place(top, tail, c, 0)
        for s in tail.stripes[0::2]:
            double_via1(top, c + s, 0.26)
        for sign in (+1, -1):
            unit_half(Mirror(top, sign), devices, c, unit)

    # substrate ties between the columns
    for j in range(COLUMNS + 1):
        x = (j - 0.5) * PITCH + 0.1
        box(top, M1, x - 0.15, -Y_TAP_OUTER - 0.15, x + 0.15, Y_TAP_OUTER + 0.15)
        for y in (-Y_TAP_OUTER, -Y_TAP_INNER, Y_TAP_INNER, Y_TAP_OUTER):
            tap_tie(top, x, y)
        double_via1(top, x, 0.3)

    # draw tap rows and tracks of both halves
    for sign in (+1, -1):
        draw = Mirror(top, sign)
        tap_row(draw, x_left - 0.5, x_right + 0.5, Y_TAP_INNER)
        tap_row(draw, x_left - 0.5, x_right + 0.5, Y_TAP_OUTER)
        for k, y in enumerate(Y_STEERING):
            track(draw, y, bus_x(k), x_right)
        track(draw, Y_IDAC, X_IDAC_LINK, x_right)
        track(draw, Y_VDD, x_left, x_right, 1.2, M4)
    # Strap vss in m2, m3 and m4 over the tails. The 24 mA of the tails would drop about
    # 0.2 V along the m2 line alone and tilt the units' currents.
    track(top, 0.0, x_left, x_right, 2.0)
    track(top, 0.0, x_left, x_right, 3.2, M3)
    track(top, 0.0, x_left, x_right, 7.2, M4)
    for j in range(COLUMNS):
        for y in (-0.6, 0.0, 0.6):
            for dx in (-2.8, -1.2, 1.2, 2.8):
                square(top, VIA2, j * PITCH + dx, y, 0.2)
            for dx in (-2.0, -0.4, 0.4, 2.0):
                square(top, VIA3, j * PITCH + dx, y, 0.2)

    # join the halves' idac and steering tracks
    riser(top, X_IDAC_LINK, -Y_IDAC, Y_IDAC)
    for k in range(16):
        riser(top, bus_x(k), -Y_STEERING[k], Y_STEERING[k])
    return x_left, x_right


# Bit drivers and the enable buffer

STRIP_BASE = 1.0
Y_PTAP, Y_NROW, Y_PROW, Y_NTAP = 1.33, 4.0, 19.3, 21.9
STRIP_TRACKS = ["out0", "out1", "out2", "out3", "out4", "out5", "out6", "out7", "vss", "en",
                "bit", "bit_n", "bit_t", "on_n", "on_stack", "off_n", "off_stack", "vdd"]
BUFFER_TRACKS = {"rf_en": "bit", "en_n": "bit_n"}


def strip_y(net):
    return STRIP_BASE + 6.6 + 0.6 * STRIP_TRACKS.index(net)


def driver_devices(fanout):
    """the bit driver's devices, left to right, as (cell, row, left net, right net, gate net)"""
    return [
        ("p084", "P", "vdd", "bit_n", "bit"), ("n042", "N", "vss", "bit_n", "bit"),
        ("p084", "P", "bit", "bit_t", "vss"), ("n042", "N", "bit", "bit_t", "vdd"),
        ("p100", "P", "vdd", "on_n", "bit_t"), ("n100", "N", "on_stack", "on_n", "bit_t"),
        ("p100", "P", "vdd", "on_n", "en"), ("n100", "N", "vss", "on_stack", "en"),
        ("p100", "P", "vdd", "off_n", "bit_n"), ("n100", "N", "off_stack", "off_n", "bit_n"),
        ("p100", "P", "vdd", "off_n", "en"), ("n100", "N", "vss", "off_stack", "en"),
        (f"out_p{fanout}", "P", "vdd", "steer_on", "on_n"), (f"out_n{fanout}", "N", "vss", "steer_on", "on_n"),
        (f"out_p{fanout}", "P", "vdd", "steer_off", "off_n"), (f"out_n{fanout}", "N", "vss", "steer_off", "off_n"),
    ]


BUFFER_DEVICES = [
    ("p084", "P", "vdd", "en_n", "rf_en"), ("n042", "N", "vss", "en_n", "rf_en"),
    ("p200", "P", "vdd", "en", "en_n"), ("n100", "N", "vss", "en", "en_n"),
]


def slot_width(device):
    return max(device.stripes) - min(device.stripes) + 2 * 0.58 + 0.4 + 0.4


def draw_device(draw, device, x, row, nets, tracks):
    """place one logic device in its slot and run its three terminals to their tracks"""
    left_net, right_net, gate_net = nets
    y = STRIP_BASE + (Y_NROW if row == "N" else Y_PROW)
    c = x + slot_width(device) / 2 - (max(device.stripes) + min(device.stripes)) / 2
    place(draw, device, c, y)
    x_left = c + min(device.stripes) - 0.58
    x_right = c + max(device.stripes) + 0.58
    if device.fingers == 1:
        bars = (0.0, 0.0)
    else:
        height = device.diff[3] - device.diff[1]
        bars = (-height / 4, height / 4)
    device.sd_bar(draw, c, y, 0, bars[0], reach=[x_left])
    device.sd_bar(draw, c, y, 1, bars[1], reach=[x_right])
    vy = device.gate_stack(draw, c, y, +1 if row == "N" else -1, 0.0)
    for net, xt, yt in ((left_net, x_left, y + bars[0]), (right_net, x_right, y + bars[1]), (gate_net, c, vy)):
        riser(draw, xt, yt, strip_y(tracks.get(net, net)))
        yield net, xt


def strip(draw, devices, x0, vga, with_buffer):
    """one strip of four bit drivers; returns the strip's right edge and where each output track starts"""
    nwell_x0 = x0
    outputs = {}
    x = x0
    groups = []
    if with_buffer:
        groups.append(("buffer", BUFFER_DEVICES, BUFFER_TRACKS))
    for index, bit in enumerate((3, 2, 1, 0)):
        tracks = {"steer_on": f"out{2 * index}", "steer_off": f"out{2 * index + 1}"}
        groups.append((bit, driver_devices(2 ** bit), tracks))

    for name, group, tracks in groups:
        # tie both tap strips at the start of each group
        x += 1.0
        tap_tie(draw, x, STRIP_BASE + Y_PTAP)
        stack13(draw, x, STRIP_BASE + Y_PTAP)
        riser(draw, x, STRIP_BASE + Y_PTAP, strip_y("vss"))
        tap_tie(draw, x, STRIP_BASE + Y_NTAP)
        stack13(draw, x, STRIP_BASE + Y_NTAP)
        riser(draw, x, STRIP_BASE + Y_NTAP, strip_y("vdd"))
        x += 0.6
        local = {}
        for cell_name, row, left_net, right_net, gate_net in group:
            device = devices[cell_name]
            for net, xt in draw_device(draw, device, x + 0.2, row, (left_net, right_net, gate_net), tracks):
                local.setdefault(net, []).append(xt)
            x += slot_width(device)
        for net, xs in local.items():
            name_on_track = tracks.get(net, net)
            if name_on_track.startswith("out"):
                outputs[(name, name_on_track)] = min(xs)
            elif net not in ("vss", "vdd", "en"):
                track(draw, strip_y(name_on_track), min(xs), max(xs))
                if net in ("bit", "rf_en"):
                    label(draw, M2, "rf_en" if net == "rf_en" else f"w{vga}{name}", min(xs), strip_y(name_on_track))

    x1 = x + 0.4
    tap_row(draw, nwell_x0, x1, STRIP_BASE + Y_PTAP)
    tap_row(draw, nwell_x0, x1, STRIP_BASE + Y_NTAP, NSDM)
    box(draw, NWELL, nwell_x0 - 0.4, STRIP_BASE + Y_PROW - 2.2, x1 + 0.4, STRIP_BASE + Y_NTAP + 0.7)
    return x1, outputs


def strip_width(devices, with_buffer):
    width = 0.0
    groups = [BUFFER_DEVICES] if with_buffer else []
    groups += [driver_devices(2 ** bit) for bit in (3, 2, 1, 0)]
    for group in groups:
        width += 1.6 + sum(slot_width(devices[name]) for name, *_ in group)
    return width + 0.4


def drivers(top, devices):
    """both strips left of the steering bus; returns their left edge"""
    x_end = bus_x(15) - 1.0
    x_start = x_end - max(strip_width(devices, True), strip_width(devices, False))
    for vga, sign in (("a", +1), ("b", -1)):
        draw = Mirror(top, sign)
        x1, outputs = strip(draw, devices, x_start, vga, vga == "a")
        for (bit, net), xs in outputs.items():
            index = int(net[3:])
            k = steering_track(vga, bit, index % 2)
            track(draw, strip_y(net), xs, bus_x(k))
            via2(draw, bus_x(k), strip_y(net))
        track(draw, strip_y("vss"), x_start - 1.0, x1)
        track(draw, strip_y("en"), x_start - 1.8, x1)
        track(draw, strip_y("vdd"), x_start - 2.6, x1)

    riser(top, x_start - 1.0, -strip_y("vss"), strip_y("vss"))
    via2(top, x_start - 1.0, 0.0)
    riser(top, x_start - 1.8, -strip_y("en"), strip_y("en"))
    riser(top, x_start - 2.6, -Y_VDD, Y_VDD)
    via2(top, x_start - 2.6, strip_y("vdd"))
    via2(top, x_start - 2.6, -strip_y("vdd"))
    return x_start - 2.6


# Terminations, bias and decoupling right of the array

Y_GATE_BIAS, Y_REPLICA = 16.5, 14.5


def terminations(draw, devices, x):
    """input termination and the two back terminations of one half"""
    resistor = devices["termination"]
    place(draw, resistor, x + 3, 12.0)
    stack13(draw, x + 3.5, 10.0)
    riser4(draw, x + 3.5, 10.0, Y_IN)
    stack13(draw, x + 2.5, 14.0)
    riser(draw, x + 2.5, 14.0, Y_GATE_BIAS)
    for offset, y_out in ((7, Y_OUT_A), (11, Y_OUT_B)):
        place(draw, resistor, x + offset, 20.0)
        stack13(draw, x + offset - 0.5, 22.0)
        riser4(draw, x + offset - 0.5, 22.0, y_out)
        stack13(draw, x + offset + 0.5, 18.0)
        riser(draw, x + offset + 0.5, 18.0, Y_VDD)


def bias(top, devices, x):
    """reference, replica and gate-bias load; returns the x of the gate_bias join"""
    y = 10.5

    # tail mirror reference, drain and gate on idac
    reference = devices["reference"]
    c = x + 2
    place(top, reference, c, y)
    left, right = c + min(reference.stripes) - 0.58, c + max(reference.stripes) + 0.58
    reference.sd_bar(top, c, y, 0, 0.0, reach=[left])
    reference.sd_bar(top, c, y, 1, 0.0, reach=[right])
    riser(top, left, y, 0.0)
    riser(top, right, y, Y_IDAC)
    riser(top, c, reference.gate_stack(top, c, y, -1, 0.0), Y_IDAC)

    # replica half tail
    tail = devices["replica_tail"]
    c = x + 7
    place(top, tail, c, y)
    left, right = c + min(tail.stripes) - 0.58, c + max(tail.stripes) + 0.58
    tail.sd_bar(top, c, y, 0, -1.75, reach=[left])
    tail.sd_bar(top, c, y, 1, 1.75, reach=[right])
    riser(top, left, y - 1.75, 0.0)
    riser(top, right, y + 1.75, Y_REPLICA)
    riser(top, c, tail.gate_stack(top, c, y, -1, 0.0), Y_IDAC)
    replica_from = right

    # replica pair device, drain and gate on gate_bias
    pair = devices["pair"]
    c = x + 12.5
    place(top, pair, c, y)
    left, right = c + min(pair.stripes) - 0.58, c + max(pair.stripes) + 0.58
    pair.sd_bar(top, c, y, 0, -1.25, reach=[left])
    pair.sd_bar(top, c, y, 1, 1.25, reach=[right])
    riser(top, left, y - 1.25, Y_REPLICA)
    riser(top, right, y + 1.25, Y_GATE_BIAS)
    riser(top, c, pair.gate_stack(top, c, y, +1, 0.0), Y_GATE_BIAS)
    track(top, Y_REPLICA, replica_from, left)

    # substrate tap under the bias devices
    tap_row(top, x - 0.5, x + 15, 2.5)
    for xt in (x, x + 5, x + 10, x + 14.5):
        tap_tie(top, xt, 2.5)
        box(top, M1, xt - 0.15, 0.0, xt + 0.15, 2.65)
        via1(top, xt, 0.0, (0.3, 0.32))

    # gate-bias load to vdd
    load = devices["bias_load"]
    c = x + 17
    place(top, load, c, 24.0)
    stack13(top, c, 21.5)
    riser(top, c, 21.5, Y_GATE_BIAS)
    stack13(top, c, 26.5)
    riser(top, c, 26.5, Y_VDD)
    return x + 19.5


def decoupling(top, devices, x_join):
    """5 pF MIM, top plate on gate_bias through m4 and bottom plate on vss through an m3 tab"""
    mim = devices["decouple"]
    (px0, _), _ = mim.cell.bounding_box()
    top_plate = min(r[0] for r in mim.rects[M4])
    c = x_join + 3.0 - px0
    place(top, mim, c, 0.0)
    square(top, VIA3, x_join, Y_GATE_BIAS, 0.2)
    box(top, M4, x_join - 0.2, Y_GATE_BIAS - 0.2, c + top_plate + 1.0, Y_GATE_BIAS + 0.2)
    box(top, M3, x_join + 1.0, -0.5, c + px0 + 0.1, 0.5)
    via2(top, x_join + 1.2, 0.0)


def build():
    devices = read_devices(DEVICES, NEEDED)

    top = gdstk.Cell("vga_pair")
    x_left, x_right = array(top, devices)
    x_start = drivers(top, devices)
    x_r = x_right + 1.0
    for sign in (+1, -1):
        terminations(Mirror(top, sign), devices, x_r)
    x_bias = x_r + 14
    x_join = bias(top, devices, x_bias)
    decoupling(top, devices, x_join)

    # long lines of both halves
    for sign, (name_in, name_a, name_b) in ((+1, ("in_p", "a_n", "b_n")), (-1, ("in_n", "a_p", "b_p"))):
        draw = Mirror(top, sign)
        track(draw, Y_IN, x_left, x_r + 3.5, 1.2, M4)
        track(draw, Y_OUT_A, x_left, x_r + 6.5, 1.2, M4)
        track(draw, Y_OUT_B, x_left, x_r + 10.5, 1.2, M4)
        track(draw, Y_GATE_BIAS, x_r + 2.5, x_join, 0.6)
        label(draw, M4, name_in, x_r + 3.5, Y_IN)
        label(draw, M4, name_a, x_r + 6.5, Y_OUT_A)
        label(draw, M4, name_b, x_r + 10.5, Y_OUT_B)
    track(top, Y_IDAC, x_right, x_bias + 7)
    track(top, Y_VDD, x_start, x_bias + 17, 1.6)
    track(top, -Y_VDD, x_start, x_r + 11.5, 1.6)
    track(top, 0.0, x_start + 1.6, x_join + 1.2, 1.0)
    riser(top, x_join, -Y_GATE_BIAS, Y_GATE_BIAS)
    label(top, M2, "idac", x_bias + 7, Y_IDAC)
    label(top, M2, "gate_bias", x_join - 1.0, Y_GATE_BIAS)
    label(top, M2, "vdd", x_start, Y_VDD)
    label(top, M2, "vss", x_start + 1.6, 0.0)

    write(top, OUTPUT)


if __name__ == "__main__":
    build()
