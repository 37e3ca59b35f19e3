import os
import sys

import klayout.db as db

from bias import BAND_GAP, Band, Trunks, spines
from draw import Sheet, snap

PORTS = ["in", "out"]
INNER = ["in_n", "latch", "latch_n"]


def level_shift(layout):
    sheet = Sheet(layout, "level_shift")

    # pull-downs and the vss halves of both inverters
    lower = Band(sheet, 0, "n", 2.2, ["in", "in_n", "latch", "latch_n", "out"])
    lower.small(["vss", "in_n"], "in")
    lower.small(["vss", "latch_n"], "in", w=0.84)
    lower.small(["vss", "latch"], "in_n", w=0.84)
    lower.small(["vss", "out"], "latch_n")

    # latch and output pfets on vdda
    upper = Band(sheet, snap(lower.top + BAND_GAP), "p", 2.2, ["latch", "latch_n", "out"])
    upper.small(["vdda", "latch_n"], "latch", l=0.5)
    upper.small(["vdda", "latch"], "latch_n", l=0.5)
    upper.small(["vdda", "out"], "latch_n", w=0.84, l=0.5)

    # input pfet in a well of its own on vddd
    digital = Band(sheet, snap(upper.top + BAND_GAP), "p", 2.2, ["in", "in_n"], rail="vddd")
    digital.small(["vddd", "in_n"], "in", l=0.5)

    return finish(sheet, [lower, upper, digital], INNER)


def finish(sheet, bands, inner):
    """Rails, spines and the trunks of the ports and inner nets of a shifter's bands."""
    right = snap(max(band.x for band in bands))
    trunks = Trunks(sheet, PORTS + inner, -1.5)
    spine = spines(sheet, bands, right + 1.5)
    for band in bands:
        band.finish(right, trunks, spine[band.rail_net] + 0.25)
    trunks.draw(PORTS)
    return sheet


def build(path, draw=level_shift):
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = draw(layout)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return sheet


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/level_shift.gds"
    x1, y1, x2, y2 = build(out).bbox()
    print(f"level_shift {x2 - x1:6.2f} x {y2 - y1:6.2f} um")
