import os
import sys

import klayout.db as db

from draw import LAYERS, Sheet, snap

LAYERS.update({"via3": (70, 44), "capm": (89, 44), "met4": (71, 20), "met4_pin": (71, 16)})

BIG = 31.45
SMALL = 22.2
GAP = 2.0
PITCH = BIG + GAP
PLATE = 0.5
ROW_ONE = snap(BIG + 2 * PLATE + GAP)
VIA3 = 0.2
VIA3_PITCH = 2.0
BRIDGE = 5.0


def capacitor(sheet, x, y, size):
    """capm on the bottom plate, met4 top plate with a via3 array"""
    sheet.box("capm", x, y, x + size, y + size)
    sheet.box("met4", x, y, x + size, y + size)
    count = int((size - 2.0) / VIA3_PITCH) + 1
    for row in range(count):
        for column in range(count):
            sheet.square("via3", x + 1.0 + column * VIA3_PITCH, y + 1.0 + row * VIA3_PITCH, VIA3)
    return x, y, size


def bridge(sheet, first, second):
    """met4 across the gap between two capacitors of one net"""
    (xa, ya, size), (xb, yb, _) = first, second
    if ya == yb:
        sheet.box("met4", xa + size, ya + BRIDGE, xb, ya + size - BRIDGE)
    else:
        sheet.box("met4", xa + BRIDGE, ya + size, xa + size - BRIDGE, yb)


def chain(sheet, caps):
    for first, second in zip(caps, caps[1:]):
        bridge(sheet, first, second)


def integrator(layout):
    sheet = Sheet(layout, "integrator")

    # C_int, ten units in the top two rows
    top = [[capacitor(sheet, column * PITCH, ROW_ONE + row * PITCH, BIG) for column in range(5)]
           for row in (1, 2)]
    for row in top:
        chain(sheet, row)
    for lower, upper in zip(top[0], top[1]):
        bridge(sheet, lower, upper)

    # lad_zero and lad_low units under them
    middle = [capacitor(sheet, column * PITCH, ROW_ONE, BIG) for column in range(5)]
    chain(sheet, middle[:3])
    chain(sheet, middle[3:])

    # one vss plate under all three rows, reaching down to the two small units
    right = 4 * PITCH + BIG
    sheet.box("met3", -PLATE, ROW_ONE - PLATE, right + PLATE, ROW_ONE + 2 * PITCH + BIG + PLATE)
    small = [capacitor(sheet, index * (SMALL + GAP), 0, SMALL) for index in range(2)]
    small_right = SMALL + GAP + SMALL
    sheet.box("met3", -PLATE, -PLATE, small_right + PLATE, ROW_ONE - PLATE)

    # C_az on its own plate, then C_couple on vo1
    x = snap(small_right + 2 * PLATE + GAP)
    az = [capacitor(sheet, x + index * PITCH, 0, BIG) for index in range(2)]
    chain(sheet, az)
    az_right = x + PITCH + BIG
    sheet.box("met3", x - PLATE, -PLATE, az_right + PLATE, BIG + PLATE)
    x = snap(az_right + 2 * PLATE + GAP)
    couple = [capacitor(sheet, x + index * PITCH, 0, BIG) for index in range(2)]
    chain(sheet, couple)
    couple_right = x + PITCH + BIG

    # vo1 plate out past C_couple, up to C_int on met4
    strap = snap(couple_right + 1.0)
    sheet.box("met3", x - PLATE, -PLATE, strap + 2.5, BIG + PLATE)
    for row in range(int(BIG / 1.0)):
        for column in range(2):
            sheet.square("via3", strap + 0.5 + column * 1.0, 0.5 + row * 1.0, VIA3)
    level = ROW_ONE + PITCH + BIG / 2
    sheet.box("met4", strap, 0, strap + 2.0, level + 1.0)
    sheet.box("met4", right - 1.0, level - 1.0, strap + 2.0, level + 1.0)

    # ports
    for name, (cx, cy, size) in (("vo1", top[0][0]), ("lad_zero", middle[0]), ("lad_low", middle[3]),
                                 ("lad_ref", small[0]), ("lad_high", small[1]), ("vm", az[0]),
                                 ("cin", couple[0])):
        sheet.pin(name, cx + size / 2, cy + size / 2, "met4")
    sheet.pin("vss", -PLATE / 2, ROW_ONE + BIG / 2, "met3")
    sheet.pin("plate", az[0][0] - PLATE / 2, BIG / 2, "met3")
    return sheet


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = integrator(layout)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return sheet


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integrator.gds"
    x1, y1, x2, y2 = build(out).bbox()
    print(f"integrator {x2 - x1:7.2f} x {y2 - y1:6.2f} um")
