import sys

from bias import BAND_GAP, Band
from draw import Sheet, snap
from level_shift import build, finish

INNER = ["in_n", "in_b", "latch", "latch_n"]


def cmp_shift(layout):
    sheet = Sheet(layout, "cmp_shift")

    # pull-downs and the vss halves of the three inverters
    lower = Band(sheet, 0, "n", 2.2, ["in", "in_n", "in_b", "latch", "latch_n", "out"])
    lower.small(["vss", "in_n"], "in")
    lower.small(["vss", "in_b"], "in_n")
    lower.small(["vss", "latch_n"], "in_b", w=0.84)
    lower.small(["vss", "latch"], "in_n", w=0.84)
    lower.small(["vss", "out"], "latch")

    # latch and output pfets on vddd
    upper = Band(sheet, snap(lower.top + BAND_GAP), "p", 2.2, ["latch", "latch_n", "out"], rail="vddd")
    upper.small(["vddd", "latch_n"], "latch", l=0.5)
    upper.small(["vddd", "latch"], "latch_n", l=0.5)
    upper.small(["vddd", "out"], "latch", w=0.84, l=0.5)

    # input pfets in a well of their own on vdda
    analog = Band(sheet, snap(upper.top + BAND_GAP), "p", 2.2, ["in", "in_n", "in_b"])
    analog.small(["vdda", "in_n"], "in", l=0.5)
    analog.small(["vdda", "in_b"], "in_n", l=0.5)

    return finish(sheet, [lower, upper, analog], INNER)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cmp_shift.gds"
    x1, y1, x2, y2 = build(out, cmp_shift).bbox()
    print(f"cmp_shift {x2 - x1:6.2f} x {y2 - y1:6.2f} um")
