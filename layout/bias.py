# Bias generator layout

import gdstk

from draw import (LABEL, M1, M2, M3, NSDM, NWELL, PSDM, VIA2, box, label, place, read_devices, riser, square, stack13,
                  tap_row, tap_tie, track, via1, via2, write)

DEVICES = "build/gds/devices/bias"
OUTPUT = "build/gds/bias.gds"

NEEDED = {"p_unit", "p_single", "n_unit", "degen", "n_long", "p_inject", "p100", "p100_hvt", "n050", "n100", "n200",
          "p400_hvt", "comp"}

PITCH = 3.4

# Mirror row, by drain net. Every net is placed symmetrically about the sense copy in the
# middle, so xm3, xm4 and the three outputs share one centroid.
P_ORDER = [None, "ibuf", "idac", "idrv", "ibuf", "idac", "idrv", "vn", "vp", "sense",
           "vp", "vn", "idrv", "idac", "ibuf", "idrv", "idac", "ibuf", None]

# Core row: xm1 between two pairs of xm2 units, dummies at the ends
N_ORDER = [None, "xm2", "xm2", "xm1", "xm2", "xm2", None]

# rows, bottom to top
S_PTAP, S_NROW, S_PROW, S_NTAP = 0.5, 3.2, 14.9, 17.5
STRIP_TRACKS = ["vss", "bias_en", "enable_b", "vn", "vp", "ibuf", "idac", "idrv", "sense", "sense_stack",
                "inject", "vdd"]
Y_PTAP_CORE, Y_N = 19.2, 26.2
Y_P = Y_N + 18.0
Y_NTAP_TOP, Y_NTAP_BOTTOM = Y_P + 10.3, Y_P - 10.6

# tracks over the rows, offsets from the row's centre
P_TRACKS = {"vn": 0.0, "vp": 0.6, "ibuf": 1.2, "idac": 1.8, "idrv": 2.4, "sense": 3.0}
P_VDD, P_GATE = -2.0, -9.685
N_TRACKS = {"vn": -0.6, "vp": 0.0}
N_VSS, N_VR, N_GATE = -2.2, 1.5, 6.65

# vertical m3 lines right of the rows, one a net
X_CHANNEL = PITCH * (len(P_ORDER) - 1) + 3.3
CHANNEL = ["vdd", "vn", "vp", "sense", "ibuf", "idac", "idrv", "vss"]


def channel_x(net):
    return X_CHANNEL + 0.8 * CHANNEL.index(net)


def strip_y(net):
    return S_NROW + 3.6 + 0.6 * STRIP_TRACKS.index(net)


def net_label(cell, layer, text, x, y):
    """text on a wire, with no pin, for an inner net that the benches probe"""
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# Mirror row

def pmos_row(top, devices, joins):
    unit, single = devices["p_unit"], devices["p_single"]
    x_last = PITCH * (len(P_ORDER) - 1)
    band = (Y_P + P_VDD - 0.6, Y_P + P_VDD, Y_P + P_VDD + 0.6)

    for slot, net in enumerate(P_ORDER):
        c = slot * PITCH
        device = single if net == "sense" else unit
        place(top, device, c, Y_P)

        # tie a dummy's stripes and gate to the n-tap row
        if net is None:
            box(top, M1, c - 1.405, Y_NTAP_BOTTOM, c + 1.405, Y_NTAP_TOP)
            tap_tie(top, c, Y_NTAP_TOP)
            tap_tie(top, c, Y_NTAP_BOTTOM)
            for s in device.stripes:
                for y in band:
                    via1(top, c + s, y)
            continue

        # sources to the vdd band, drains to their track
        for index, s in enumerate(device.stripes):
            if index % 2 == 0:
                for y in band:
                    via1(top, c + s, y)
            else:
                via1(top, c + s, Y_P + P_TRACKS[net])

        # gate onto the vp line below the row
        via1(top, c, Y_P + P_GATE)

    # join the gates of every unit but the dummies
    x0, x1 = PITCH - 1.125, x_last - PITCH + 1.125
    box(top, M1, x0, Y_P + P_GATE - 0.25, x1, Y_P - 9.205)
    track(top, Y_P + P_GATE, x0, channel_x("vp"), 0.5)
    joins["vp"].append(Y_P + P_GATE)
    joins["vdd"].append(Y_P + P_VDD)

    # drain tracks
    for net, dy in P_TRACKS.items():
        first = min(slot for slot, name in enumerate(P_ORDER) if name == net) * PITCH
        track(top, Y_P + dy, first, channel_x(net))
        joins[net].append(Y_P + dy)

    # Strap the vdd band in m2 and m3. A drop along the row would
    # shift the sources of the outer units against the inner ones.
    y0, y1 = Y_P + P_VDD - 1.2, Y_P + P_VDD + 1.2
    box(top, M2, -1.5, y0, channel_x("vdd") + 0.2, y1)
    box(top, M3, -1.5, y0, channel_x("vdd") + 0.2, y1)
    for k in range(int((x_last + 2.6) / 0.8) + 1):
        for y in band:
            square(top, VIA2, -1.3 + 0.8 * k, y, 0.2)

    # n-tap rows either side, which keep every p-diffusion within 15 um of a tap
    tap_row(top, -1.6, x_last + 1.6, Y_NTAP_TOP, NSDM)
    tap_row(top, -1.6, x_last + 1.6, Y_NTAP_BOTTOM, NSDM)
    box(top, NWELL, -2.0, Y_NTAP_BOTTOM - 0.7, x_last + 2.0, Y_NTAP_TOP + 0.7)

    # one p+ implant over the row, to avoid slivers between the units
    box(top, PSDM, -1.56, Y_P - 9.125, x_last + 1.56, Y_P + 9.125)


# Core row and degeneration resistor

def nmos_row(top, devices, joins):
    unit = devices["n_unit"]
    x_first = PITCH * (len(P_ORDER) - 1) / 2 - PITCH * (len(N_ORDER) - 1) / 2
    x_res = x_first + PITCH * len(N_ORDER)
    vss_band = (Y_N + N_VSS - 0.3, Y_N + N_VSS + 0.3)
    vr_band = (Y_N + N_VR - 0.16, Y_N + N_VR + 0.16)

    for slot, name in enumerate(N_ORDER):
        c = x_first + slot * PITCH
        place(top, unit, c, Y_N)

        # tie a dummy's stripes and gate to the p-tap row
        if name is None:
            box(top, M1, c - 1.405, Y_PTAP_CORE, c + 1.405, Y_N + 6.39)
            tap_tie(top, c, Y_PTAP_CORE)
            for s in unit.stripes:
                for y in vss_band:
                    via1(top, c + s, y)
            continue

        # xm1 from vn to vss, xm2 from vp to vr
        sources = vss_band if name == "xm1" else vr_band
        drain = Y_N + N_TRACKS["vn" if name == "xm1" else "vp"]
        for index, s in enumerate(unit.stripes):
            if index % 2 == 0:
                for y in sources:
                    via1(top, c + s, y)
            else:
                via1(top, c + s, drain)

        # gate onto the vn line above the row
        via1(top, c, Y_N + N_GATE)

    # join the gates of xm1 and xm2
    x0, x1 = x_first + PITCH - 1.125, x_first + PITCH * (len(N_ORDER) - 2) + 1.125
    box(top, M1, x0, Y_N + 6.16, x1, Y_N + N_GATE + 0.25)
    track(top, Y_N + N_GATE, x0, channel_x("vn"), 0.5)
    joins["vn"].append(Y_N + N_GATE)

    # drain tracks and source bands
    for net, dy in N_TRACKS.items():
        track(top, Y_N + dy, x0, channel_x(net))
        joins[net].append(Y_N + dy)
    box(top, M2, x_first - 1.5, Y_N + N_VSS - 0.6, channel_x("vss") + 0.2, Y_N + N_VSS + 0.6)
    joins["vss"].append(Y_N + N_VSS)
    box(top, M2, x0 - 0.4, Y_N + N_VR - 0.4, x_res + 0.4, Y_N + N_VR + 0.4)
    net_label(top, M2, "vr", x_res, Y_N + N_VR)

    # resistor from vr to vss; its guard ring is a substrate tap
    place(top, devices["degen"], x_res, Y_N + N_VR - 1.85)
    via1(top, x_res, Y_N + N_VR)
    via1(top, x_res, Y_N + N_VSS)

    # p-tap row under the core and one n+ implant over the units
    tap_row(top, x_first - 1.6, x_res + 1.2, Y_PTAP_CORE)
    box(top, NSDM, x_first - 1.56, Y_N - 6.125, x_res - PITCH + 1.56, Y_N + 6.125)


# Start-up, enable inverter and deep-sleep switches

# (cell, row, left net, right net, gate net), left to right
STRIP_DEVICES = [
    ("p100_hvt", "P", "vdd", "enable_b", "bias_en"),
    ("n050", "N", "vss", "enable_b", "bias_en"),
    ("p100", "P", "vdd", "vp", "bias_en"),
    ("n100", "N", "vss", "vn", "enable_b"),
    ("n200", "N", "vss", "ibuf", "enable_b"),
    ("n200", "N", "vss", "idac", "enable_b"),
    ("n200", "N", "vss", "idrv", "enable_b"),
    ("p100", "P", "vn", "inject", "enable_b"),
    ("p_inject", "P", "inject", "vdd", "sense"),
    ("n_long", "N", "sense", "sense_stack", "vdd"),
    ("n_long", "N", "sense_stack", "vss", "vdd"),
]
TIES_BEFORE = {0, 4, 7, 9}


def slot_width(device):
    return max(device.stripes) - min(device.stripes) + 2 * 0.58 + 0.8


def strip_device(top, device, x, row, nets):
    """place one device in its slot, run its terminals to their tracks and return (net, x) of each"""
    y = S_NROW if row == "N" else S_PROW
    c = x + slot_width(device) / 2 - (max(device.stripes) + min(device.stripes)) / 2
    place(top, device, c, y)
    x_left = c + min(device.stripes) - 0.58
    x_right = c + max(device.stripes) + 0.58
    device.sd_bar(top, c, y, 0, 0.0, reach=[x_left])
    device.sd_bar(top, c, y, 1, 0.0, reach=[x_right])
    vy = device.gate_stack(top, c, y, +1 if row == "N" else -1, 0.0)
    ends = []
    for net, xt, yt in zip(nets, (x_left, x_right, c), (y, y, vy)):
        riser(top, xt, yt, strip_y(net))
        ends.append((net, xt))
    return ends


def strip_tie(top, x):
    """tie both tap rows to their supply tracks at x"""
    for y_tap, net in ((S_PTAP, "vss"), (S_NTAP, "vdd")):
        tap_tie(top, x, y_tap)
        stack13(top, x, y_tap)
        riser(top, x, y_tap, strip_y(net))


def strip(top, devices, joins):
    x0 = -1.7
    x = x0
    spans = {}
    for index, (name, row, left, right, gate) in enumerate(STRIP_DEVICES):
        if index in TIES_BEFORE:
            x += 0.8
            strip_tie(top, x)
            spans.setdefault("vss", []).append(x)
            spans.setdefault("vdd", []).append(x)
            x += 0.6
        device = devices[name]
        for net, xt in strip_device(top, device, x + 0.2, row, (left, right, gate)):
            spans.setdefault(net, []).append(xt)
        x += slot_width(device)
    x += 0.8
    strip_tie(top, x)
    spans["vss"].append(x)
    spans["vdd"].append(x)
    x1 = x + 0.4

    # tracks, to the channel for nets that leave the strip
    for net, xs in spans.items():
        if net in CHANNEL:
            track(top, strip_y(net), min(xs), channel_x(net))
            joins[net].append(strip_y(net))
        else:
            track(top, strip_y(net), min(xs), max(xs))
    label(top, M2, "bias_en", min(spans["bias_en"]), strip_y("bias_en"))

    # tap rows and the n-well of the upper row
    tap_row(top, x0, x1, S_PTAP)
    tap_row(top, x0, x1, S_NTAP, NSDM)
    box(top, NWELL, x0 - 0.4, S_PROW - 2.2, x1 + 0.4, S_NTAP + 0.7)
    return x0


# Charge compensation of idac, below the strip

# MOS capacitor, then the rf_en inverter beside the channel
X_COMP, X_COMP_N, X_COMP_P = 40.0, 56.6, 58.6
Y_COMP, Y_COMP_PTAP, Y_COMP_NTAP = -6.0, -12.2, -3.0

# m2 lines across the devices, offsets from their centre line
COMP_TRACKS = {"vdd": 1.5, "comp_drive": 0.5, "vss": -0.5, "rf_en": -3.2}


def compensation(top, devices, joins):
    cap, inv_n, inv_p = devices["comp"], devices["n200"], devices["p400_hvt"]
    place(top, cap, X_COMP, Y_COMP)
    place(top, inv_n, X_COMP_N, Y_COMP)
    place(top, inv_p, X_COMP_P, Y_COMP)

    # Run the gate straight up to the strip's idac track, just right of the strip. That keeps
    # the capacitor on one short riser and its wiring clear of the mirror rows.
    gx = (cap.top_pads[-1][0] + cap.top_pads[-1][2]) / 2
    vy = cap.gate_stack(top, X_COMP, Y_COMP, +1, gx)
    riser(top, X_COMP + gx, vy, strip_y("idac"))

    # tie capacitor stripes and inverter drains to comp_drive
    drive = Y_COMP + COMP_TRACKS["comp_drive"]
    cap.sd_bar(top, X_COMP, Y_COMP, 0, COMP_TRACKS["comp_drive"], every=True)
    via1(top, X_COMP_N + inv_n.stripes[0], drive)
    via1(top, X_COMP_P + inv_p.stripes[0], drive)
    track(top, drive, X_COMP + cap.stripes[0], X_COMP_P + inv_p.stripes[0])

    # run the inverter sources to the channel
    for net, device, x in (("vss", inv_n, X_COMP_N), ("vdd", inv_p, X_COMP_P)):
        y = Y_COMP + COMP_TRACKS[net]
        via1(top, x + device.stripes[1], y)
        track(top, y, x + device.stripes[1], channel_x(net))
        joins[net].append(y)

    # join the gates on the rf_en line below
    y_rf_en = Y_COMP + COMP_TRACKS["rf_en"]
    for device, x in ((inv_n, X_COMP_N), (inv_p, X_COMP_P)):
        riser(top, x, device.gate_stack(top, x, Y_COMP, -1, 0.0), y_rf_en)
    track(top, y_rf_en, X_COMP_N, X_COMP_P)
    label(top, M2, "rf_en", X_COMP_N, y_rf_en)

    # draw the PMOS n-well and its n-tap
    x0, x1 = X_COMP_P - 0.7, X_COMP_P + 0.9
    tap_row(top, x0, x1, Y_COMP_NTAP, NSDM)
    box(top, NWELL, x0 - 0.3, Y_COMP - 2.6, x1 + 0.3, Y_COMP_NTAP + 0.7)
    tap_tie(top, X_COMP_P + 0.6, Y_COMP_NTAP)
    via1(top, X_COMP_P + 0.6, Y_COMP_NTAP)
    track(top, Y_COMP_NTAP, X_COMP_P + 0.6, channel_x("vdd"))
    joins["vdd"].append(Y_COMP_NTAP)

    # tie the p-tap row under the capacitor and NMOS
    x0, x1 = X_COMP + cap.diff[0], X_COMP_N + 0.7
    tap_row(top, x0, x1, Y_COMP_PTAP)
    ties = [x0 + 0.3 + 5.0 * k for k in range(int((x1 - x0 - 0.6) / 5.0) + 1)] + [x1 - 0.3]
    for x in ties:
        tap_tie(top, x, Y_COMP_PTAP)
        via1(top, x, Y_COMP_PTAP)
    track(top, Y_COMP_PTAP, ties[0], channel_x("vss"))
    joins["vss"].append(Y_COMP_PTAP)


def build():
    devices = read_devices(DEVICES, NEEDED)
    top = gdstk.Cell("bias")
    joins = {net: [] for net in CHANNEL}

    pmos_row(top, devices, joins)
    nmos_row(top, devices, joins)
    x0 = strip(top, devices, joins)
    compensation(top, devices, joins)

    # channel lines, with a via onto each track of their net
    for net, ys in joins.items():
        x = channel_x(net)
        for y in ys:
            via2(top, x, y)
        box(top, M3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    # ports and probed nets
    for net in ("ibuf", "idac", "idrv", "vdd", "vss"):
        label(top, M3, net, channel_x(net), max(joins[net]))
    for net in ("vn", "vp"):
        net_label(top, M3, net, channel_x(net), max(joins[net]))

    # Give precharge a pad of its own. The cell does not use it,
    # but every port of the schematic needs a pin.
    x, y = x0 - 1.2, strip_y("bias_en") + 2.4
    box(top, M2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    label(top, M2, "precharge", x, y)

    write(top, OUTPUT)


if __name__ == "__main__":
    build()
