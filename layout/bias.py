import os
import sys

import klayout.db as db

from draw import CONT, Row, Sheet, snap

RAIL = 0.48
BUS_PITCH = 0.7
TRUNK_PITCH = 1.0
BAND_GAP = 1.5
SEGMENT_GAP = 2.0
W_MIN = 0.42
L_MIN = 0.15


class Band:
    """MOSFETs over one rail, each net on a met2 bus above them.

    Sources on the rail strap down to it, every other node rises in li to its
    bus. Buses run left to met3 trunks, one for each net of the block.
    """

    def __init__(self, sheet, y, kind, height, nets, x=0.0, rail=None):
        self.sheet, self.y, self.kind = sheet, y, kind
        self.rail_net = rail or ("vss" if kind == "n" else "vdda")
        self.base = y + RAIL
        self.height = height
        first = snap(self.base + height + 0.4)
        self.bus = {net: snap(first + index * BUS_PITCH) for index, net in enumerate(nets)}
        self.top = snap(first + (len(nets) - 1) * BUS_PITCH + 0.16)
        self.ends = {}
        self.x1 = self.x = x

    def riser(self, x, y, net):
        bus = self.bus[net]
        self.sheet.box("li", x - CONT / 2, y, x + CONT / 2, bus + CONT / 2)
        self.sheet.mcon(x, bus)
        self.sheet.via(x, bus)
        self.ends[net] = max(self.ends.get(net, x), x)

    def to_rail(self, x, y):
        self.sheet.mcon(x, y)
        self.sheet.wire("met1", [(x, y), (x, self.y + RAIL / 2)], 0.23)

    def row(self, w, l, gate, nets):
        """units of one size and gate, sharing source and drain columns"""
        row = Row(self.sheet, self.x, self.base + 0.5, w, l, self.kind, nets)
        for index, net in enumerate(nets):
            if net == self.rail_net:
                row.strap(self.sheet, index, self.y + RAIL / 2)
            elif net in self.bus:
                self.riser(row.sd[index], row.li2, net)
        bar = row.bar(self.sheet, range(len(row.gate)), row.gate[0], above=True)
        self.riser(row.gate[0], bar, gate)
        self.x = snap(row.x2 + SEGMENT_GAP)
        return row

    def series(self, row, index, net, gate):
        """minimum switch from net to a drain column of row, placed over it"""
        column = row.sd[index]
        y = snap(row.y2 + 1.3)
        switch = Row(self.sheet, snap(column - 0.58), y, W_MIN, L_MIN, self.kind, [net, "node"])
        self.sheet.box("li", column - CONT / 2, row.li2, column + CONT / 2, switch.li1)
        # pad left of the gate, clear of the node strap
        gate_x = switch.gate[0]
        pad_x = snap(gate_x - 0.25)
        pad_y = y - 0.32
        self.sheet.box("poly", gate_x - L_MIN / 2, pad_y, gate_x + L_MIN / 2, y)
        self.sheet.box("poly", pad_x, pad_y - 0.135, gate_x + L_MIN / 2, pad_y + 0.135)
        self.sheet.poly_contact(pad_x, pad_y, vertical=False)
        rise_x = snap(switch.x1 - 0.25)
        self.sheet.wire("li", [(rise_x, pad_y), (pad_x, pad_y)], CONT)
        self.riser(rise_x, pad_y, gate)
        self.riser(switch.sd[0], switch.li2, net)

    def small(self, nets, gate, w=W_MIN, l=L_MIN):
        """one MOSFET, gate contact under it and led left to its riser"""
        x = snap(self.x + 0.4)
        y = self.base + 0.9
        row = Row(self.sheet, x, y, w, l, self.kind, nets)
        gate_x = row.gate[0]
        pad_y = y - 0.32
        self.sheet.box("poly", gate_x - l / 2, pad_y, gate_x + l / 2, y)
        self.sheet.poly_contact(gate_x, pad_y, vertical=False)
        rise_x = snap(x - 0.25)
        self.sheet.wire("li", [(rise_x, pad_y), (gate_x, pad_y)], CONT)
        self.riser(rise_x, pad_y, gate)
        for index, net in enumerate(nets):
            if net == self.rail_net:
                self.to_rail(row.sd[index], row.middle)
            else:
                self.riser(row.sd[index], row.li2, net)
        self.x = snap(row.x2 + 0.8)
        return row

    def finish(self, x2, trunks, rail_end):
        tap = "p" if self.kind == "n" else "n"
        self.sheet.rail(self.x1, x2, self.y, tap)
        self.sheet.box("met1", x2, self.y, rail_end, self.y + RAIL)
        if self.kind == "p":
            self.sheet.box("nwell", self.x1 - 0.3, self.y - 0.2, x2 + 0.3, self.base + self.height)
        for net, end in self.ends.items():
            bus = self.bus[net]
            x = trunks.x[net]
            self.sheet.wire("met2", [(x, bus), (end, bus)], 0.3)
            self.sheet.via2(x, bus)
            trunks.reach(net, bus)


class Trunks:
    """met3 columns left of the bands, one for each net"""

    def __init__(self, sheet, nets, x):
        self.sheet = sheet
        self.x = {net: snap(x - index * TRUNK_PITCH) for index, net in enumerate(nets)}
        self.span = {}

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self, ports):
        for net, (low, high) in self.span.items():
            x = self.x[net]
            self.sheet.wire("met3", [(x, low - 0.2), (x, high + 0.2)], 0.4)
            if net in ports:
                self.sheet.pin(net, x, low, "met3")


def spines(sheet, bands, x):
    """supplies on met2 at the right, a via on every rail"""
    spine = {}
    for band in bands:
        spine.setdefault(band.rail_net, snap(x + len(spine) * 1.0))
    low = min(band.y for band in bands)
    high = max(band.y for band in bands) + RAIL
    for band in bands:
        column = spine[band.rail_net]
        sheet.square("via", column, band.y + RAIL / 2, 0.15)
        sheet.box("met2", column - 0.16, band.y + RAIL / 2 - 0.16, column + 0.16, band.y + RAIL / 2 + 0.16)
    for net, column in spine.items():
        sheet.wire("met2", [(column, low + RAIL / 2), (column, high - RAIL / 2)], 0.5)
        sheet.pin(net, column, low + RAIL / 2, "met2")
    return spine


PORTS = ["nbias", "pbias", "ipre", "pre", "pd_n", "boost", "lad_low", "lad_zero", "lad_ref", "lad_high"]
INNER = ["pladder", "pdivide", "pd", "boost_n", "pre_n", "prs"]


def bias(layout):
    sheet = Sheet(layout, "bias")
    bands = []
    y = 0.0

    def band(kind, height, nets):
        nonlocal y
        new = Band(sheet, y, kind, height, nets)
        bands.append(new)
        y = snap(new.top + BAND_GAP)
        return new

    # master and mirror nfets, W=2 L=8
    mirrors = band("n", 3.2, ["nbias", "pbias", "pladder", "pdivide"])
    mirrors.row(2, 8, "nbias", ["vss", "nbias", "vss", "nbias", "vss"])
    mirrors.row(2, 8, "nbias", ["vss", "pbias", "vss", "pbias", "vss", "pbias", "vss"])
    mirrors.row(2, 8, "nbias", ["vss", "pladder", "vss", "pladder", "vss"])
    mirrors.row(2, 8, "nbias", ["vss", "pdivide"])

    # switched units, boost and pre, then the logic nfets
    switched = band("n", 4.3, ["nbias", "pbias", "pladder", "boost", "pre", "pd_n", "pd", "boost_n",
                               "pre_n", "lad_low", "lad_zero", "lad_ref", "lad_high"])
    pairs = [("pbias", "boost")] * 2 + [("pladder", "pre")] * 4
    for net, gate in pairs:
        switched.x = snap(switched.x + 1.0)
        row = switched.row(2, 8, "nbias", ["node", "vss", "node"])
        switched.series(row, 0, net, gate)
        switched.series(row, 2, net, gate)
    switched.small(["vss", "pd"], "pd_n")
    switched.small(["vss", "boost_n"], "boost")
    switched.small(["vss", "pre_n"], "pre")
    switched.small(["nbias", "vss"], "pd")
    switched.small(["lad_low", "lad_zero"], "pre")
    switched.small(["lad_zero", "lad_ref"], "pre")
    switched.small(["lad_ref", "lad_high"], "pre")

    # ladder pfets, W=4 L=10 on pladder
    ladder = band("p", 5.2, ["lad_zero", "pladder", "lad_ref"])
    ladder.row(4, 10, "pladder", ["lad_zero", "vdda", "pladder", "vdda"] + ["lad_ref", "vdda"] * 3 + ["lad_ref"])
    high = band("p", 5.2, ["lad_high", "pladder"])
    high.row(4, 10, "pladder", ["lad_high", "vdda"] * 6)

    # the last lad_high units, the pbias diode and the precharge source
    reference = band("p", 5.2, ["lad_high", "pladder", "pbias", "prs"])
    reference.row(4, 10, "pladder", ["lad_high", "vdda"] * 2)
    reference.row(4, 20, "pbias", ["vdda", "pbias", "vdda"])
    reference.row(4, 20, "pbias", ["vdda", "prs", "vdda"])

    # divider pfets, W=2 L=10, then the logic pfets
    divider = band("p", 3.2, ["lad_low", "pdivide", "pd_n", "pd", "boost", "boost_n", "pre", "pre_n",
                              "lad_zero", "lad_ref", "lad_high", "prs", "ipre", "pbias", "pladder"])
    divider.row(2, 10, "pdivide", ["lad_low", "vdda"] + ["pdivide", "vdda"] * 3 + ["pdivide"])
    divider.small(["vdda", "pd"], "pd_n")
    divider.small(["vdda", "boost_n"], "boost")
    divider.small(["vdda", "pre_n"], "pre")
    divider.small(["lad_low", "lad_zero"], "pre_n")
    divider.small(["lad_zero", "lad_ref"], "pre_n")
    divider.small(["lad_ref", "lad_high"], "pre_n")
    divider.small(["prs", "ipre"], "pre_n")
    divider.small(["vdda", "pbias"], "pd_n", l=4)
    divider.small(["vdda", "pladder"], "pd_n", l=4)
    divider.small(["vdda", "pdivide"], "pd_n", l=4)

    right = snap(max(band.x for band in bands))
    trunks = Trunks(sheet, PORTS + INNER, -1.5)
    spine = spines(sheet, bands, right + 1.5)
    for each in bands:
        each.finish(right, trunks, spine[each.rail_net] + 0.25)
    trunks.draw(PORTS)
    return sheet


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = bias(layout)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return sheet


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds"
    x1, y1, x2, y2 = build(out).bbox()
    print(f"bias {x2 - x1:7.2f} x {y2 - y1:6.2f} um")
