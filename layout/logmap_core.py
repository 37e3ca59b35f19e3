import os
import sys

import klayout.db as db

from draw import CONT, Row, Sheet, snap
from transconductor import transconductor

W_MIN = 0.42
L_MIN = 0.15
RAIL = 0.48
NFET_Y = 0.725
POLY_BAR = (0.5, 0.65)


class Strip:
    """nfet row over the vss rail, pfet row under the vdda rail"""

    def __init__(self, sheet, x1, x2, middle=0.75, wn=W_MIN, wp=W_MIN, vss_x2=None, headroom=0.575):
        self.sheet = sheet
        self.yn = NFET_Y
        self.yp = snap(self.yn + wn + middle)
        self.wn, self.wp = wn, wp
        self.top = snap(self.yp + wp + headroom)
        self.height = self.top + RAIL
        self.above = snap(self.yp + wp + 0.32)

        sheet.rail(x1, vss_x2 or x2, 0, "p")
        sheet.rail(x1, x2, self.top, "n")
        sheet.box("nwell", x1 - 0.145, self.yp - 0.18, x2 + 0.145, self.height + 0.145)
        sheet.box("nsdm", x1, self.yn - 0.125, x2, self.yn + wn + 0.125)
        sheet.box("psdm", x1, self.yp - 0.125, x2, self.yp + wp + 0.125)
        sheet.pin("vss", x1 + 0.3, RAIL / 2)
        sheet.pin("vdda", x1 + 0.3, self.top + RAIL / 2)

    def nfet(self, gate_x, nets, w=None, l=L_MIN):
        x = gate_x - l / 2 - 0.29
        return Row(self.sheet, x, self.yn, w or self.wn, l, "n", nets)

    def pfet(self, gate_x, nets, w=None, l=L_MIN):
        x = gate_x - l / 2 - 0.29
        return Row(self.sheet, x, self.yp, w or self.wp, l, "p", nets)

    def to_vss(self, row, index):
        row.strap(self.sheet, index, RAIL / 2)

    def to_vdda(self, row, index, met1=False):
        if met1:
            x = row.sd[index]
            self.sheet.mcon(x, row.middle)
            self.sheet.wire("met1", [(x, row.middle), (x, self.top + RAIL / 2)], 0.23)
        else:
            row.strap(self.sheet, index, self.top + RAIL / 2)

    def join(self, nrow, prow, index, met1=False):
        """connect a column of the nfet row to the one above it"""
        if met1:
            x = nrow.sd[index]
            self.sheet.mcon(x, nrow.middle)
            self.sheet.mcon(prow.sd[index], prow.middle)
            self.sheet.wire("met1", [(x, nrow.middle), (x, prow.middle)], 0.23)
        else:
            nrow.strap(self.sheet, index, prow.middle)

    def common_gate(self, x, l=L_MIN):
        self.sheet.box("poly", x - l / 2, self.yn + self.wn, x + l / 2, self.yp)

    def bar_below(self, x1, x2):
        self.sheet.box("poly", x1 - L_MIN / 2, POLY_BAR[0], x2 + L_MIN / 2, POLY_BAR[1])
        for x in (x1, x2):
            self.sheet.box("poly", x - L_MIN / 2, POLY_BAR[0], x + L_MIN / 2, self.yn)

    def bar_above(self, x1, x2):
        y1 = self.yp + self.wp + 0.075
        self.sheet.box("poly", x1 - L_MIN / 2, y1, x2 + L_MIN / 2, y1 + 0.15)
        for x in (x1, x2):
            self.sheet.box("poly", x - L_MIN / 2, self.yp + self.wp, x + L_MIN / 2, y1 + 0.15)

    def contact_above(self, gate_x, li_from_x):
        """gate contact over the pfet row, fed in li from li_from_x"""
        self.sheet.box("poly", gate_x - L_MIN / 2, self.yp + self.wp, gate_x + L_MIN / 2, self.above)
        self.sheet.poly_contact(gate_x, self.above, vertical=False)
        self.sheet.wire("li", [(li_from_x, self.above), (gate_x, self.above)], CONT)

    def tracks(self):
        """pad heights in the middle, far enough apart for pads on neighbouring gates"""
        first = self.yn + self.wn + 0.3
        return first, first + 0.49, first + 0.98

    def input(self, name, gate_x, pad_x, y, label=True):
        """gate contact in the middle, on a poly stub out to pad_x"""
        self.sheet.wire("poly", [(gate_x, y), (pad_x, y)], L_MIN)
        self.sheet.poly_contact(pad_x, y, vertical=False, met1=label)
        if label:
            self.sheet.pin(name, pad_x, y)


# switches

def tgate(layout):
    sheet = Sheet(layout, "tgate")
    strip = Strip(sheet, 0, 2.4)
    inv, pas = 0.7, 1.7

    invn = strip.nfet(inv, ["vss", "ctl_n"])
    invp = strip.pfet(inv, ["vdda", "ctl_n"])
    passn = strip.nfet(pas, ["a", "b"])
    passp = strip.pfet(pas, ["a", "b"])
    strip.common_gate(inv)
    strip.to_vss(invn, 0)
    strip.to_vdda(invp, 0)

    # ctl_n from the inverter to the p pass gate
    invn.strap(sheet, 1, strip.above)
    strip.contact_above(pas, invn.sd[1])

    # ctl to the n pass gate and the input pad
    strip.bar_below(inv, pas)
    strip.input("ctl", inv, invn.sd[0], strip.yn + W_MIN + 0.33)

    for index, (name, y) in enumerate((("a", 0.25), ("b", 0.55))):
        strip.join(passn, passp, index)
        x = passn.sd[index]
        y = strip.yn + W_MIN + y
        sheet.mcon(x, y)
        sheet.pin(name, x, y)
    return sheet


def tswitch(layout):
    sheet = Sheet(layout, "tswitch")
    strip = Strip(sheet, 0, 4.5)
    inv, outer, inner, hold = 0.7, 1.7, 2.7, 3.8

    invn = strip.nfet(inv, ["vss", "ctl_n"])
    invp = strip.pfet(inv, ["vdda", "ctl_n"])
    outn = strip.nfet(outer, ["a", "mid"])
    outp = strip.pfet(outer, ["a", "mid"])
    inn = strip.nfet(inner, ["mid", "b"])
    inp = strip.pfet(inner, ["mid", "b"])
    holdp = strip.pfet(hold, ["mid", "hold"])
    strip.common_gate(inv)
    strip.to_vss(invn, 0)
    strip.to_vdda(invp, 0)

    # ctl_n to both p pass gates
    invn.strap(sheet, 1, strip.above)
    strip.contact_above(outer, invn.sd[1])
    strip.bar_above(outer, inner)

    # ctl to the n pass gates, and up through the middle to the hold pfet
    strip.bar_below(inv, hold)
    sheet.box("poly", hold - L_MIN / 2, strip.yn, hold + L_MIN / 2, strip.yp)
    strip.input("ctl", inv, invn.sd[0], strip.yn + W_MIN + 0.33)

    for row_n, row_p in ((outn, outp), (inn, inp)):
        strip.join(row_n, row_p, 0)
        strip.join(row_n, row_p, 1)
    middle = strip.yn + W_MIN + 0.4
    sheet.wire("li", [(outn.sd[1], middle), (inn.sd[0], middle)], CONT)

    # mid over b to the hold pfet on met1
    sheet.mcon(inp.sd[0], inp.middle)
    sheet.mcon(holdp.sd[0], holdp.middle)
    sheet.wire("met1", [(inp.sd[0], inp.middle), (holdp.sd[0], holdp.middle)], 0.23)

    for name, x, y in (("a", outn.sd[0], 0.25), ("b", inn.sd[1], 0.55)):
        y = strip.yn + W_MIN + y
        sheet.mcon(x, y)
        sheet.pin(name, x, y)
    holdp.strap(sheet, 1, middle - CONT / 2)
    sheet.mcon(holdp.sd[1], middle)
    sheet.pin("hold", holdp.sd[1], middle)
    return sheet


def vp_mux(layout):
    sheet = Sheet(layout, "vp_mux")
    strip = Strip(sheet, 0, 3.4, middle=1.0)
    ref, inv, inp = 0.7, 1.7, 2.7
    low = strip.yn + W_MIN + 0.3
    high = strip.yn + W_MIN + 0.72

    refn = strip.nfet(ref, ["ref", "vp"])
    refp = strip.pfet(ref, ["ref", "vp"])
    invn = strip.nfet(inv, ["sel_n", "vss"])
    invp = strip.pfet(inv, ["sel_n", "vdda"])
    inn = strip.nfet(inp, ["vp", "in"])
    inpp = strip.pfet(inp, ["vp", "in"])
    strip.common_gate(inv)
    strip.to_vss(invn, 1)
    strip.to_vdda(invp, 1, met1=True)

    # sel: n gate of the input switch, p gate of the reference switch
    strip.bar_below(inv, inp)
    strip.bar_above(ref, inv)
    strip.input("sel", inv, invn.sd[1], low)

    # sel_n: p gate of the input switch, n gate of the reference switch
    strip.join(invn, invp, 0)
    invp.strap(sheet, 0, strip.above)
    strip.contact_above(inp, invp.sd[0])
    sheet.box("poly", ref - L_MIN / 2, strip.yn + W_MIN, ref + L_MIN / 2, low)
    sheet.poly_contact(ref, low, vertical=False)
    sheet.wire("li", [(invn.sd[0], low), (ref, low)], CONT)

    # reference switch straps run on met1 over the sel_n wire
    strip.join(refn, refp, 0, met1=True)
    strip.join(refn, refp, 1, met1=True)
    strip.join(inn, inpp, 0)
    strip.join(inn, inpp, 1)
    sheet.mcon(inn.sd[0], high)
    sheet.wire("met1", [(refn.sd[1], high), (inn.sd[0], high)], 0.23)
    sheet.pin("vp", inv, high)
    sheet.pin("ref", refn.sd[0], low)
    sheet.mcon(inn.sd[1], low)
    sheet.pin("in", inn.sd[1], low)
    return sheet


# comparator

BIG_W, BIG_L = 4, 20
PAIR_Y = 4.0
BIG_Y = 7.0
LOAD_W, LOAD_L = 2.1, 2.5
REP_L = 5
ROW_GAP = 0.8


def nor(strip, first, count):
    """parallel nfets from en to vss, series pfets from vdda to en"""
    nets_n = ["en" if (count - index) % 2 == 0 else "vss" for index in range(count + 1)]
    rown = strip.nfet(first, nets_n)
    rowp = strip.pfet(first, ["vdda"] + [None] * (count - 1) + ["en"])
    strip.to_vdda(rowp, 0)
    outputs = []
    for index, net in enumerate(nets_n):
        if net == "vss":
            strip.to_vss(rown, index)
        else:
            outputs.append(rown.sd[index])
            strip.sheet.mcon(rown.sd[index], rown.middle)
    strip.sheet.wire("met1", [(outputs[0], rown.middle), (outputs[-1], rown.middle)], 0.23)
    strip.join(rown, rowp, count, met1=True)
    for gate in rown.gate:
        strip.common_gate(gate)
    return rown, rowp


def comparator(layout):
    sheet = Sheet(layout, "comparator")
    center = 21.0

    # enable logic, from the gain switch leftwards
    switch = center - 3.915
    last = switch - 1.0
    first = last - 0.86
    inverter = first - 1.0
    strip = Strip(sheet, inverter - 0.665, center - 3.4, middle=1.6, vss_x2=center + 10.6,
                  headroom=0.75)
    low, _, high = strip.tracks()

    pdn = strip.nfet(inverter, ["vss", "pd"])
    pdp = strip.pfet(inverter, ["vdda", "pd"])
    strip.common_gate(inverter)
    strip.to_vss(pdn, 0)
    strip.to_vdda(pdp, 0)
    strip.join(pdn, pdp, 1)
    strip.input("pd_n", inverter, pdn.sd[0], low)

    # en = nor(pd, az_cmp, clamp), pfet stack in that order from vdda
    norn, norp = nor(strip, first, 3)
    pd_gate, az_gate, clamp_gate = norn.gate
    sheet.poly_contact(pd_gate, high)
    sheet.wire("li", [(pdn.sd[1], high), (pd_gate, high)], CONT)
    sheet.poly_contact(az_gate, low, met1=True)
    sheet.pin("az_cmp", az_gate, low)
    # the last gate is next to the en strap, so its pad sits over the pfets
    sheet.box("poly", clamp_gate - L_MIN / 2, norp.y2, clamp_gate + L_MIN / 2, strip.above)
    sheet.poly_contact(clamp_gate, strip.above, met1=True)
    sheet.pin("clamp", clamp_gate, strip.above)

    gsw = strip.nfet(switch, ["vss", "gain_sw"], w=1)
    clamp = strip.pfet(switch, ["vdda", "cmp_n"])
    strip.common_gate(switch)
    strip.to_vss(gsw, 0)
    strip.to_vdda(clamp, 0)
    strip.input("en", switch, gsw.sd[0], high, label=False)
    sheet.mcon(gsw.sd[0], high)
    sheet.wire("met1", [(norn.sd[-1], high), (gsw.sd[0], high)], 0.23)

    # gain stage, load mirror and replica nfets under the input pair
    yn = strip.yn
    gn = Row(sheet, center - 3.28, yn, W_MIN, 1, "n", ["gain_sw", "cmp_n"])
    load = Row(sheet, snap(gn.x2 + 0.27), yn, LOAD_W, LOAD_L, "n", ["ota", "vss", "mirror"])
    rn = Row(sheet, snap(load.x2 + 0.27), yn, LOAD_W, REP_L, "n", ["rep", "vss"])
    sheet.box("nsdm", center - 3.55, yn - 0.125, rn.x2 + 0.125, yn + LOAD_W + 0.125)
    pair = Row(sheet, snap(load.sd[1] - 1.43), PAIR_Y, 2, 1, "p", ["ota", "tail", "mirror"])
    sheet.box("nwell", pair.x1 - 0.18, PAIR_Y - 0.18, pair.x2 + 0.18, PAIR_Y + 2.18)
    load.strap(sheet, 1, RAIL / 2)
    rn.strap(sheet, 1, RAIL / 2)
    sheet.wire("li", [(gsw.sd[1], gn.middle), (gn.sd[0], gn.middle)], CONT)
    # the load is longer than the pair, so its drains jog over to the pair's in li
    jog = snap(load.y2 + 0.675)
    for index in (0, 2):
        load.strap(sheet, index, jog)
        pair.strap(sheet, index, jog)
        sheet.wire("li", [(load.sd[index], jog), (pair.sd[index], jog)], CONT)

    # load gates tied to mirror over the load
    bar = load.y2 + 0.275
    for gate in load.gate:
        sheet.box("poly", gate - LOAD_L / 2, load.y2, gate + LOAD_L / 2, bar)
    sheet.box("poly", load.gate[0], load.y2 + 0.075, load.gate[1], load.y2 + 0.225)
    sheet.poly_contact(load.gate[1], bar, vertical=False)
    sheet.wire("li", [(load.gate[1], bar), (load.sd[2], bar)], CONT)

    # ota into the gain stage, rep into its own gate
    for row, column in ((gn, load.sd[0]), (rn, rn.sd[0])):
        gate_y = row.y2 + 0.275
        sheet.box("poly", row.gate[0] - row.l / 2, row.y2, row.gate[0] + row.l / 2, gate_y)
        sheet.poly_contact(row.gate[0], gate_y, vertical=False)
        sheet.wire("li", [(row.gate[0], gate_y), (column, gate_y)], CONT)
    sheet.mcon(load.sd[0], 1.9)
    sheet.pin("ota", load.sd[0], 1.9)

    # input pair gates above the pair
    pad_y = pair.y2 + 0.32
    for gate in pair.gate:
        sheet.box("poly", gate - 0.5, pair.y2, gate + 0.5, pad_y)
        sheet.poly_contact(gate, pad_y, vertical=False)
    sheet.mcon(pair.gate[0], pad_y)
    sheet.pin("cin", pair.gate[0], pad_y)
    rn.strap(sheet, 0, pad_y)
    sheet.wire("li", [(rn.sd[0], pad_y), (pair.gate[1], pad_y)], CONT)

    # tail, replica and gain stage pfets, one 4/20 unit per gate
    x = center - BIG_L - 0.43
    pitch = BIG_W + ROW_GAP
    units = Row(sheet, x, BIG_Y, BIG_W, BIG_L, "p", ["cmp_n", "vdda", "rep"])
    tail1 = Row(sheet, x, BIG_Y + pitch, BIG_W, BIG_L, "p", ["vdda", "tail", "vdda"])
    tail2 = Row(sheet, x, BIG_Y + 2 * pitch, BIG_W, BIG_L, "p", ["vdda", "tail", "vdda"])
    top = tail2.y2 + 0.575
    sheet.rail(units.x1 - 0.3, units.x2 + 0.3, top, "n")
    sheet.box("nwell", units.x1 - 0.445, 4.2, units.x2 + 0.445, top + RAIL + 0.145)

    for gate in units.gate:
        sheet.box("poly", gate - BIG_L / 2, units.y1 - 0.13, gate + BIG_L / 2, tail2.y2 + 0.32)
        sheet.poly_contact(gate, tail2.y2 + 0.32, vertical=False)
    sheet.wire("li", [(units.gate[0], tail2.y2 + 0.32), (units.gate[1], tail2.y2 + 0.32)], CONT)
    pbias_y = units.y1 - 0.32
    sheet.poly_contact(units.gate[0], pbias_y, vertical=False, met1=True)
    sheet.box("poly", units.gate[0] - 0.165, pbias_y, units.gate[0] + 0.165, units.y1)
    sheet.pin("pbias", units.gate[0], pbias_y)

    # vdda: outer columns of the tail rows, middle of the bottom row
    between = units.y2 + ROW_GAP / 2
    for index in (0, 2):
        column = tail1.sd[index]
        for row in (tail1, tail2):
            sheet.mcon(column, row.middle)
        sheet.wire("met1", [(column, between), (column, top + RAIL / 2)], 0.3)
    sheet.mcon(units.sd[1], units.middle)
    sheet.wire("met1", [(units.sd[1], units.middle), (units.sd[1], between)], 0.3)
    sheet.wire("met1", [(units.sd[0], between), (units.sd[2], between)], 0.3)
    sheet.wire("met1", [(inverter - 0.2, strip.top + RAIL / 2), (inverter - 0.2, between)], 0.3)

    # tail down to the pair on met2
    sheet.mcon(tail1.sd[1], tail1.middle)
    sheet.mcon(tail2.sd[1], tail2.middle)
    sheet.wire("met1", [(tail1.sd[1], tail1.middle), (tail1.sd[1], tail2.middle)], 0.3)
    sheet.mcon(pair.sd[1], pair.middle)
    sheet.via(pair.sd[1], pair.middle)
    sheet.via(tail1.sd[1], tail1.middle)
    sheet.wire("met2", [(pair.sd[1], pair.middle), (pair.sd[1], units.middle),
                        (tail1.sd[1], units.middle), (tail1.sd[1], tail1.middle)], 0.3)

    # cmp_n and rep on met2 to the bottom row's outer columns
    route = 2.0
    sheet.mcon(gn.sd[1], gn.middle)
    sheet.mcon(clamp.sd[1], clamp.middle)
    sheet.wire("met1", [(gn.sd[1], gn.middle), (gn.sd[1], route), (clamp.sd[1], route),
                        (clamp.sd[1], clamp.middle)], 0.23)
    sheet.pin("cmp_n", gn.sd[1], gn.middle)
    sheet.mcon(rn.sd[0], route)
    for column, end in ((clamp.sd[1], units.sd[0]), (rn.sd[0], units.sd[2])):
        sheet.via(column, route)
        sheet.mcon(end, units.middle)
        sheet.via(end, units.middle)
        sheet.wire("met2", [(column, route), (end, route), (end, units.middle)], 0.3)

    # no device uses nbias yet
    sheet.square("met1", inverter - 1.2, 2.5, 0.3)
    sheet.pin("nbias", inverter - 1.2, 2.5)
    return sheet


# diodes

PNP = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
PNP_PITCH = 3.72
PNP_SIZE = 3.98
DIODES = ["lad_low", "lad_zero", "in", "pre", "ref", "lad_ref", "lad_high"]


def kit_pnp(layout):
    """the kit's fixed pnp, without its labels and drawing notes"""
    library = db.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"],
                              "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"))
    cell = layout.create_cell(PNP)
    cell.copy_tree(library.cell(PNP))
    notes = layout.find_layer(83, 44)
    if notes is not None:
        cell.shapes(notes).clear()
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)
    return cell


def diode_array(layout):
    """Pairs sit mirrored about the precharge replica in the middle, and the
    matched ladder pair sits inside, away from the ends of the row. Adjacent
    diodes share their collector ring."""
    sheet = Sheet(layout, "diode_array")
    pnp = kit_pnp(layout)
    middle = PNP_SIZE / 2
    for index, name in enumerate(DIODES):
        x = index * PNP_PITCH
        sheet.place(pnp, x, 0)
        # base to collector ring
        sheet.box("li", x + middle - 0.2, 0.5, x + middle + 0.2, 1.1)
        sheet.box("met1", x + middle - 0.15, middle, x + middle + 0.15, PNP_SIZE + 0.6)
        sheet.pin(name, x + middle, PNP_SIZE + 0.45)

    width = (len(DIODES) - 1) * PNP_PITCH + PNP_SIZE
    sheet.box("met1", 0.13, 0.2, width - 0.13, 0.56)
    count = int((width - 0.6) / 0.36) + 1
    for index in range(count):
        sheet.square("mcon", snap(0.3 + index * 0.36), 0.38, CONT)
    sheet.pin("vss", 0.4, 0.38)
    return sheet


# power-down clamp of vo1

def pd_clamp(layout):
    sheet = Sheet(layout, "pd_clamp")
    strip = Strip(sheet, 0, 2.4)
    inv, clamp = 0.7, 1.7

    invn = strip.nfet(inv, ["vss", "pd"])
    invp = strip.pfet(inv, ["vdda", "pd"])
    clampn = strip.nfet(clamp, ["vss", "vo1"])
    strip.common_gate(inv)
    strip.to_vss(invn, 0)
    strip.to_vdda(invp, 0)
    strip.to_vss(clampn, 0)
    strip.join(invn, invp, 1)
    strip.input("pd_n", inv, invn.sd[0], strip.yn + W_MIN + 0.33)

    # pd across the middle to the clamp gate
    y = strip.yn + W_MIN + 0.75
    clampn.pad(sheet, 0, y)
    sheet.wire("li", [(invn.sd[1], y), (clamp, y)], CONT)

    sheet.mcon(clampn.sd[1], clampn.middle)
    sheet.pin("vo1", clampn.sd[1], clampn.middle)
    return sheet


# core

DIODE_X = 13.5
SWITCH_Y = 7.0
CORE_GAP = 7.4
TOP_GAP = 5.0
M2 = 0.2
M3 = 0.3


def pins(sheet):
    found = {}
    for index in sheet.layout.layer_indexes():
        for shape in sheet.cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            found[text.string] = (text.x, text.y)
    return found


class Placed:
    def __init__(self, top, sheet, x, y):
        top.place(sheet, x, y)
        self.sheet, self.x, self.y = sheet, x, y
        self.pins = pins(sheet)

    def __getitem__(self, name):
        x, y = self.pins[name]
        return snap(self.x + x), snap(self.y + y)


def via1(sheet, x, y, across=False):
    """via with its wider enclosure along y, or along x if across"""
    half = (0.16, 0.13) if across else (0.13, 0.16)
    sheet.square("via", x, y, 0.15)
    for layer in ("met1", "met2"):
        sheet.box(layer, x - half[0], y - half[1], x + half[0], y + half[1])


def label(sheet, name, point, layer="met1"):
    sheet.square(layer, point[0], point[1], 0.14)
    sheet.pin(name, point[0], point[1], layer)


def drop(sheet, pin, y, across=False):
    """met2 from a met1 pin to height y, landing on met3 there"""
    x = pin[0]
    via1(sheet, x, pin[1], across)
    sheet.wire("met2", [pin, (x, y)], M2)
    sheet.via2(x, y)


def logmap_core(layout, cells):
    sheet = Sheet(layout, "logmap_core")
    diodes = Placed(sheet, cells["diode_array"], DIODE_X, 0)

    # switches over their diodes, each aligned on the pin the diode drives
    row = SWITCH_Y
    over = {}
    for diode, pin, name in (("lad_low", "a", "low"), ("lad_zero", "a", "zero"),
                             ("in", "b", "prein"), ("ref", "b", "preref"),
                             ("lad_ref", "a", "ref"), ("lad_high", "a", "high")):
        x = diodes[diode][0] - pins(cells["tgate"])[pin][0]
        over[name] = Placed(sheet, cells["tgate"], snap(x), row)
        drop_to = over[name][pin]
        via1(sheet, *diodes[diode])
        via1(sheet, *drop_to)
        sheet.wire("met2", [diodes[diode], drop_to], M2)

    # clamp, az switch and vp mux at the left end of the row
    left = DIODE_X - 13.0
    clamp = Placed(sheet, cells["pd_clamp"], left, row)
    az = Placed(sheet, cells["tgate"], left + 4.0, row)
    mux = Placed(sheet, cells["vp_mux"], left + 8.0, row)
    order = [clamp, az, mux] + [over[name] for name in ("low", "zero", "prein", "preref", "ref", "high")]
    for first, second in zip(order, order[1:]):
        for name in ("vss", "vdda"):
            ya, yb = first[name][1], second[name][1]
            sheet.box("met1", first.x + 2.3, min(ya, yb) - 0.24, second.x + 0.1, max(ya, yb) + 0.24)
    for first, second in zip(order[3:], order[4:]):
        sheet.box("nwell", first.x + 2.5, row + 1.715, second.x - 0.1, row + 3.515)

    # diode nodes under the row: ipre, iin and iref
    ipre, iin, iref = 5.1, 5.8, 6.5
    for name in ("prein", "preref"):
        drop(sheet, over[name]["a"], ipre)
    sheet.wire("met3", [(over["prein"]["a"][0], ipre), (over["preref"]["a"][0], ipre)], M3)
    pre = diodes["pre"]
    via1(sheet, *pre)
    sheet.wire("met2", [pre, (pre[0], ipre)], M2)
    sheet.via2(pre[0], ipre)
    for name, track, pin in (("in", iin, "in"), ("ref", iref, "ref")):
        x = diodes[name][0]
        sheet.via2(x, track)
        drop(sheet, mux[pin], track)
        sheet.wire("met3", [(mux[pin][0], track), (x, track)], M3)

    # precharge control over the row
    pre_y = row + 2.5
    for name in ("prein", "preref"):
        drop(sheet, over[name]["ctl"], pre_y)
    sheet.wire("met3", [(over["prein"]["ctl"][0], pre_y), (over["preref"]["ctl"][0], pre_y)], M3)

    # tracks over the row: plate, and the nodes that climb to the transconductor
    tracks = {name: row + 4.3 + 0.8 * index for index, name in enumerate(("pd_n", "vp", "vm", "vo1"))}
    plate_y = tracks["pd_n"]
    for name in ("low", "zero", "ref", "high"):
        drop(sheet, over[name]["b"], plate_y)
    sheet.wire("met3", [(over["low"]["b"][0], plate_y), (over["high"]["b"][0], plate_y)], M3)

    core_y = snap(row + CORE_GAP)
    wlr = Placed(sheet, cells["transconductor"], DIODE_X, core_y)
    climb = {"vp": DIODE_X - 1.0, "vm": DIODE_X - 1.7, "vo1": DIODE_X - 2.4, "pd_n": DIODE_X - 3.9}
    for name, pin in (("pd_n", clamp["pd_n"]), ("vp", mux["vp"]), ("vm", az["b"]), ("vo1", az["a"]),
                      ("vo1", clamp["vo1"])):
        drop(sheet, pin, tracks[name], across=name == "vp")
        sheet.wire("met3", [(pin[0], tracks[name]), (climb[name], tracks[name])], M3)
    for name in climb:
        sheet.via2(climb[name], tracks[name])

    # vp and vm into the transconductor on met1, vo1 out of it on met2
    for name in ("vp", "vm"):
        x, y = wlr[name]
        sheet.wire("met2", [(climb[name], tracks[name]), (climb[name], y)], M2)
        via1(sheet, climb[name], y)
        sheet.wire("met1", [(climb[name], y), (x, y)], 0.23)
    vo1_y = snap(core_y + 12.0)
    sheet.wire("met2", [(climb["vo1"], tracks["vo1"]), (climb["vo1"], vo1_y), (wlr["out"][0], vo1_y)], M2)

    # comparator over the transconductor, its az switch under it
    _, _, _, wlr_top = wlr.sheet.bbox()
    top_y = snap(core_y + wlr_top + TOP_GAP)
    cmp = Placed(sheet, cells["comparator"], DIODE_X, top_y)
    x = cmp["ota"][0] - pins(cells["tswitch"])["a"][0]
    azc = Placed(sheet, cells["tswitch"], snap(x), top_y - 4.2)
    via1(sheet, *cmp["ota"])
    via1(sheet, *azc["a"])
    sheet.wire("met2", [cmp["ota"], azc["a"]], M2)
    via1(sheet, *cmp["cin"])
    # wide along x, since the switch's mid wire passes over b's pad
    via1(sheet, *azc["b"], across=True)
    sheet.wire("met2", [cmp["cin"], (cmp["cin"][0], azc["b"][1]), azc["b"]], M2)
    via1(sheet, *cmp["az_cmp"])
    via1(sheet, *azc["ctl"])
    turn = top_y - 2.0
    sheet.wire("met2", [cmp["az_cmp"], (cmp["az_cmp"][0], turn), (azc["ctl"][0], turn), azc["ctl"]], M2)

    # pd_n down the left side to the clamp
    pd_y = top_y - 1.0
    drop(sheet, cmp["pd_n"], pd_y)
    sheet.wire("met3", [(cmp["pd_n"][0], pd_y), (climb["pd_n"], pd_y)], M3)
    sheet.via2(climb["pd_n"], pd_y)
    sheet.wire("met2", [(climb["pd_n"], tracks["pd_n"]), (climb["pd_n"], pd_y)], M2)

    # pbias up over the transconductor to the comparator on met3
    for pin in (wlr["pbias"], cmp["pbias"]):
        via1(sheet, *pin)
        sheet.via2(*pin)
    sheet.wire("met3", [wlr["pbias"], (wlr["pbias"][0], cmp["pbias"][1]), cmp["pbias"]], M3)

    # hold of the az_cmp switch right to the pbias wire, clear of cin's drop
    hold = azc["hold"]
    step = (snap(hold[0] + 0.85), hold[1])
    via1(sheet, *hold)
    sheet.wire("met2", [hold, step], M2)
    sheet.via2(*step)
    sheet.wire("met3", [step, (wlr["pbias"][0], hold[1])], M3)

    # supplies: every rail out to two met2 spines on the right
    right = DIODE_X + 42.4
    spine = {"vss": right + 1.0, "vdda": right + 2.0}
    ends = [(diodes, "vss"), (over["high"], "vss"), (over["high"], "vdda"), (wlr, "vss"), (wlr, "vdda"),
            (azc, "vss"), (azc, "vdda"), (cmp, "vss")]
    for block, name in ends:
        x, y = block[name]
        half = 0.18 if block is diodes else 0.24
        sheet.box("met1", x, y - half, spine["vdda"] + 0.4, y + half)
        via1(sheet, spine[name], y, across=True)
    _, _, _, top = cmp.sheet.bbox()
    vdda_top = top_y + top - 0.33
    sheet.box("met1", DIODE_X + 41.0, vdda_top - 0.24, spine["vdda"] + 0.4, vdda_top + 0.24)
    via1(sheet, spine["vdda"], vdda_top, across=True)
    for name, x in spine.items():
        sheet.wire("met2", [(x, diodes["vss"][1]), (x, vdda_top)], 0.5)

    # ports
    for name, point in (("iin", diodes["in"]), ("iref", diodes["ref"]), ("ipre", diodes["pre"]),
                        ("lad_low", diodes["lad_low"]), ("lad_zero", diodes["lad_zero"]),
                        ("lad_ref", diodes["lad_ref"]), ("lad_high", diodes["lad_high"]),
                        ("nbias", wlr["nbias"]), ("pbias", wlr["pbias"]), ("plate", over["low"]["b"]),
                        ("vm", wlr["vm"]), ("cin", cmp["cin"]), ("ota", cmp["ota"]), ("cmp_n", cmp["cmp_n"]),
                        ("az", az["ctl"]), ("az_cmp", cmp["az_cmp"]), ("sel_in", mux["sel"]),
                        ("pre", over["prein"]["ctl"]), ("plate_low", over["low"]["ctl"]),
                        ("plate_zero", over["zero"]["ctl"]), ("plate_ref", over["ref"]["ctl"]),
                        ("plate_high", over["high"]["ctl"]), ("clamp", cmp["clamp"]), ("pd_n", cmp["pd_n"])):
        label(sheet, name, point)
    label(sheet, "vo1", wlr["out"], "met2")
    for name, x in spine.items():
        label(sheet, name, (x, diodes["vss"][1] + 1.0), "met2")
    return sheet


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for make in (tgate, tswitch, vp_mux, diode_array, comparator, transconductor, pd_clamp):
        sheet = make(layout)
        cells[sheet.name] = sheet
    cells["logmap_core"] = logmap_core(layout, cells)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return cells


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/logmap_core.gds"
    for name, sheet in build(out).items():
        x1, y1, x2, y2 = sheet.bbox()
        print(f"{name:14s} {x2 - x1:7.2f} x {y2 - y1:6.2f} um")
