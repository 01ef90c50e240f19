# Drawing primitives and kit device cells

import sys
from pathlib import Path

import gdstk

DIFF, TAP, POLY, LICON, LI, MCON = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NWELL, NSDM, PSDM = (64, 20), (93, 44), (94, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y, width=0.3):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    box(cell, PIN[layer], x - width / 2, y - width / 2, x + width / 2, y + width / 2)


# Via stacks and wires

def via1(cell, x, y, m1=(0.26, 0.32)):
    box(cell, M1, x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
    square(cell, VIA1, x, y, 0.15)


def double_via1(cell, x, width):
    """two via1 on an m1 stripe at y = -0.2 and 0.2, onto the vss line"""
    box(cell, M1, x - width / 2, -0.36, x + width / 2, 0.36)
    square(cell, VIA1, x, -0.2, 0.15)
    square(cell, VIA1, x, 0.2, 0.15)


def via2(cell, x, y):
    square(cell, M2, x, y, 0.4)
    square(cell, VIA2, x, y, 0.2)
    square(cell, M3, x, y, 0.4)


def stack13(cell, x, y):
    via1(cell, x, y, (0.32, 0.32))
    via2(cell, x, y)


def riser(cell, x, y0, y1):
    """m3 line from a via2 at (x, y0) to one at (x, y1)"""
    via2(cell, x, y0)
    via2(cell, x, y1)
    box(cell, M3, x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2)


def riser4(cell, x, y0, y1):
    """m3 line from a via2 at (x, y0) up or down to a via3 onto an m4 line at (x, y1)"""
    via2(cell, x, y0)
    square(cell, M3, x, y1, 0.4)
    square(cell, VIA3, x, y1, 0.2)
    square(cell, M4, x, y1, 0.4)
    box(cell, M3, x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2)


def track(cell, y, x0, x1, width=0.4, layer=M2):
    box(cell, layer, min(x0, x1) - 0.25, y - width / 2, max(x0, x1) + 0.25, y + width / 2)


def tap_row(cell, x0, x1, y, implant=PSDM):
    """tap strip centred on y with its li, p+ into the substrate or n+ into an n-well"""
    box(cell, implant, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    box(cell, TAP, x0, y - 0.205, x1, y + 0.205)
    box(cell, LI, x0, y - 0.085, x1, y + 0.085)
    count = int((x1 - x0 - 0.34) / 0.51) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.51 / 2
    for index in range(count):
        square(cell, LICON, start + index * 0.51, y, 0.17)


def tap_tie(cell, x, y):
    """mcon from a tap strip's li up to a short m1 pad"""
    square(cell, MCON, x, y, 0.17)
    box(cell, M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# Device cells from the kit's generators

class Device:
    def __init__(self, library, name):
        self.cell = next(c for c in library.cells if c.name == name)
        flat = self.cell.copy(name + "_flat").flatten()
        rects = {}
        for polygon in flat.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            rects.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
        self.rects = rects
        if DIFF in rects:
            x0, y0, x1, y1 = rects[DIFF][0]
            self.diff = (x0, y0, x1, y1)
            self.stripes = sorted((a + c) / 2 for a, b, c, d in rects[M1]
                                  if b > y0 - 0.03 and d < y1 + 0.03 and d - b > 0.4)
            self.top_pads = sorted(r for r in rects[M1] if r[1] > y1 + 0.05)
            self.bottom_pads = sorted(r for r in rects[M1] if r[3] < y0 - 0.05)
            self.fingers = len(self.stripes) - 1
            self.poly = rects[POLY]

    def gate_bars(self, cell, x, y, sign):
        """join every finger's gate on one side (sign +1 top, -1 bottom) and return the m1 bar"""
        pads = self.top_pads if sign > 0 else self.bottom_pads
        edge = self.diff[3] if sign > 0 else self.diff[1]

        # poly bar where some fingers have their contact on the other side
        if len(pads) < self.fingers:
            outer = max(r[3] for r in self.poly) if sign > 0 else min(r[1] for r in self.poly)
            px0 = min(r[0] for r in self.poly)
            px1 = max(r[2] for r in self.poly)
            box(cell, POLY, x + px0, y + edge + sign * 0.1, x + px1, y + outer)

        mx0 = min(r[0] for r in pads)
        mx1 = max(r[2] for r in pads)
        my0 = min(r[1] for r in pads)
        my1 = max(r[3] for r in pads)

        # grow a lone pad outwards to the minimum m1 area
        short = 0.09 / (mx1 - mx0) - (my1 - my0)
        if short > 0:
            if sign > 0:
                my1 += short
            else:
                my0 -= short
        box(cell, M1, x + mx0, y + my0, x + mx1, y + my1)
        return (y + my0, y + my1, x + mx0, x + mx1)

    def grow_pads(self, cell, x, y, sign):
        """bring each gate pad of the unused side to the minimum m1 area, outwards, without joining them"""
        for px0, py0, px1, py1 in (self.top_pads if sign > 0 else self.bottom_pads):
            height = max(py1 - py0, 0.09 / (px1 - px0))
            if sign > 0:
                box(cell, M1, x + px0, y + py0, x + px1, y + py0 + height)
            else:
                box(cell, M1, x + px0, y + py1 - height, x + px1, y + py1)

    def gate_stack(self, cell, x, y, sign, gx):
        """via stack to m3 on the gate bar at x offset gx; returns the via's y"""
        self.grow_pads(cell, x, y, -sign)
        y0, y1, mx0, mx1 = self.gate_bars(cell, x, y, sign)
        inner = y0 if sign > 0 else y1
        vy = inner + sign * 0.16
        box(cell, M1, x + gx - 0.16, inner, x + gx + 0.16, inner + sign * 0.32)
        lo, hi = min(mx0, x + gx - 0.16), max(mx1, x + gx + 0.16)
        box(cell, M1, lo, min(y0, y1), hi, max(y0, y1))
        stack13(cell, x + gx, vy)
        return vy

    def sd_bar(self, cell, x, y, parity, by, reach=(), every=False):
        """m2 bar at local height by over the stripes of one parity (0 even, 1 odd) with a via1 on each"""
        chosen = [x + s for i, s in enumerate(self.stripes) if every or i % 2 == parity]
        for s in chosen:
            via1(cell, s, y + by)
        x0 = min([s - 0.14 for s in chosen] + [r - 0.2 for r in reach])
        x1 = max([s + 0.14 for s in chosen] + [r + 0.2 for r in reach])
        box(cell, M2, x0, y + by - 0.17, x1, y + by + 0.17)


def place(cell, device, x, y, mirror=False):
    cell.add(gdstk.Reference(device.cell, (snap(x), snap(y)), x_reflection=mirror))


class Mirror:
    """drawing proxy that reflects y, so one routine draws both halves of a symmetric block"""

    def __init__(self, cell, sign):
        self.cell = cell
        self.sign = sign

    def add(self, *items):
        for item in items:
            if self.sign < 0:
                if isinstance(item, gdstk.Reference):
                    item.x_reflection = not item.x_reflection
                    item.origin = (item.origin[0], -item.origin[1])
                elif isinstance(item, gdstk.Label):
                    item.origin = (item.origin[0], -item.origin[1])
                else:
                    item.mirror((0, 0), (1, 0))
            self.cell.add(item)


def read_devices(folder, needed):
    """the device cells that the block's Magic script wrote, by name"""
    folder = Path(folder)
    devices = {}
    for path in sorted(folder.glob("*.gds")):
        devices[path.stem] = Device(gdstk.read_gds(str(path)), path.stem)
    missing = set(needed) - set(devices)
    if missing:
        sys.exit(f"missing device cells {sorted(missing)} in {folder}; run the block's device script in Magic first")
    print(f"read {len(devices)} device cells from {folder}")
    return devices


def write(top, output):
    """write the top cell with every cell below it"""
    output = Path(output)
    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {output}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(top.references)} device placements")
