from draw import CONT, Row, Sheet, pfet_in_well, snap

# W and L of every device in spice/transconductor.spice
SIZES = {
    "XMt": (4, 20),
    "XMd": (12, 1),
    "XMin": (12, 1),
    "XMb": (14, 1),
    "XMn": (16, 4),
    "XMp3": (4, 8),
    "XMnc": (12, 0.5),
    "XMpc": (4, 2),
    "XMncs": (4, 20),
    "XMncd": (0.42, 8),
    "XMpcs": (2, 8),
    "XMpcd": (0.42, 8),
}

# parallel fingers each device is drawn as
FINGERS = {"XMin": 2, "XMd": 2, "XMn": 2, "XMnc": 2}

RAIL = 0.48
WELL_GAP = 1.27
ROW_GAP = 0.8
TAP_GAP = 0.95
SIGNAL = 0.23
SUPPLY = 0.3


def size(name):
    w, l = SIZES[name]
    return snap(w / FINGERS.get(name, 1)), l


def transconductor(layout):
    sheet = Sheet(layout, "transconductor")
    edge = 1.0

    # nfet band: cascode and the four mirrors over the vss rail
    w, l = size("XMnc")
    nc = Row(sheet, edge, 1.4, w, l, "n", ["out", "pull", "out"], lvt=True)
    w, l = size("XMn")
    mirror = Row(sheet, snap(nc.x2 + 0.27), 0.725, w, l, "n",
                 ["vss", "pull", "vss", "d1", "vss", "d2", "vss", "fold", "vss"], lvt=True)
    sheet.box("nsdm", nc.x1 - 0.125, mirror.y1 - 0.125, mirror.x2 + 0.125,
              max(nc.y2, mirror.y2) + 0.125)
    for index in (0, 2, 4, 6, 8):
        mirror.strap(sheet, index, RAIL / 2)

    # mirror gates, d1 on the left four, d2 on the right four
    d1_pad = mirror.bar(sheet, range(4), mirror.sd[3], above=True)
    mirror.bar(sheet, range(4, 8), mirror.sd[5], above=True)
    mirror.strap(sheet, 3, d1_pad)
    mirror.strap(sheet, 5, d1_pad)

    # cascode: ncas pad under it, out joined over it, pull across to the mirror
    ncas_pad = nc.bar(sheet, range(2), nc.sd[1])
    out_y = nc.y2 + 0.3
    nc.strap(sheet, 0, out_y)
    nc.strap(sheet, 2, out_y)
    sheet.wire("li", [(nc.sd[0], out_y), (nc.sd[2], out_y)], CONT)
    pull_y = snap(nc.y1 + 2.5)
    sheet.mcon(nc.sd[1], pull_y)
    sheet.mcon(mirror.sd[1], pull_y)
    sheet.wire("met1", [(nc.sd[1], pull_y), (mirror.sd[1], pull_y)], SIGNAL)

    # input pair, each half in its own well: A (XMin1) B B (XMin2) A
    w, l = size("XMin")
    y_in = snap(d1_pad + 1.4)
    left = pfet_in_well(sheet, edge + 1.0, y_in, w, l, ["s1", "s1", "d1"], lvt=True)
    left_well = left.x2 + 0.18
    x = snap(left_well + WELL_GAP + 0.18)
    middle = Row(sheet, x, y_in, w, l, "p", ["d2", "s2", "d2"], lvt=True)
    tap_y = snap(middle.y2 + 0.27)
    sheet.tap(middle.x1, tap_y, middle.x2, tap_y + 0.41, "n")
    sheet.box("nwell", middle.x1 - 0.18, middle.y1 - 0.18, middle.x2 + 0.18, tap_y + 0.59)
    middle.strap(sheet, 1, tap_y + 0.205)
    x = snap(middle.x2 + 0.18 + WELL_GAP + 0.18)
    right = pfet_in_well(sheet, x, y_in, w, l, ["d1", "s1", "s1"], lvt=True, right=True)
    center = middle.sd[1]

    # dummies at the row ends, every terminal on s1
    for row, dummy, outer, inner in ((left, 0, 0, 1), (right, 1, 2, 1)):
        pad = row.bar(sheet, [dummy], row.gate[dummy], above=True)
        row.strap(sheet, outer, pad)
        row.strap(sheet, inner, pad)
        sheet.wire("li", [(row.sd[outer], pad), (row.sd[inner], pad)], CONT)

    # vm pads under the middle well, vp pads lower, both out to the left edge
    vm_y = snap(y_in - 0.32)
    vp_y = snap(y_in - 0.8)
    middle.bar(sheet, range(2), middle.gate[0])
    sheet.poly_contact(middle.gate[1], vm_y, vertical=False)
    left.pad(sheet, 1, vp_y)
    right.pad(sheet, 0, vp_y)
    pin_x = 0.45
    sheet.wire("li", [(pin_x, vm_y), (middle.gate[1], vm_y)], CONT)
    sheet.wire("li", [(pin_x, vp_y), (right.gate[0], vp_y)], CONT)
    for name, y in (("vm", vm_y), ("vp", vp_y)):
        sheet.mcon(pin_x, y)
        sheet.pin(name, pin_x, y)

    # d1 on met2 and d2 on met1, down to the mirror pads
    d1_y = snap(vm_y + 0.02)
    d2_y = vp_y
    for column in (left.sd[2], right.sd[0]):
        sheet.mcon(column, left.middle)
        sheet.wire("met1", [(column, left.middle), (column, d1_y)], SIGNAL)
        sheet.via(column, d1_y)
    sheet.via(mirror.sd[3], d1_pad)
    sheet.mcon(mirror.sd[3], d1_pad)
    sheet.wire("met2", [(left.sd[2], d1_y), (mirror.sd[3], d1_y), (mirror.sd[3], d1_pad)], SIGNAL)
    for column in (middle.sd[0], middle.sd[2]):
        sheet.mcon(column, middle.middle)
        sheet.wire("met1", [(column, middle.middle), (column, d2_y)], SIGNAL)
    sheet.mcon(mirror.sd[5], d1_pad)
    sheet.wire("met1", [(middle.sd[0], d2_y), (mirror.sd[5], d2_y), (mirror.sd[5], d1_pad)], SIGNAL)

    # degeneration in the tail well, centred over the pair: A B B A between dummies
    w, l = size("XMd")
    nets = ["s1", "s1", "tail", "s2", "tail", "s1", "s1"]
    width = 0.58 + 6 * l + 5 * 0.28
    y_t = snap(tap_y + 0.41 + 0.18 + WELL_GAP + 0.18 + 0.1)
    degen = Row(sheet, snap(center - width / 2), y_t, w, l, "p", nets, lvt=True)
    wb, lb = size("XMb")
    bump = Row(sheet, snap(degen.x2 + 0.27), y_t, wb, lb, "p", ["tail", None, "vss", None, "tail"], lvt=True)
    top = max(degen.y2, bump.y2)
    tail_tap = snap(top + 0.27)
    sheet.tap(degen.x1, tail_tap, bump.x2, tail_tap + 0.41, "n")
    sheet.box("nwell", degen.x1 - 0.18, y_t - 0.18, bump.x2 + 0.18, tail_tap + 0.59)
    sheet.box("psdm", degen.x1 - 0.125, y_t - 0.125, bump.x2 + 0.125, top + 0.125)
    tail_y = tail_tap + 0.205
    for row, index in ((degen, 2), (degen, 4), (bump, 0), (bump, 4)):
        row.strap(sheet, index, tail_y)

    # gate bars under the row: s1 at both ends, s2 in the middle
    pad_y = degen.bar(sheet, [0, 1], degen.sd[1])
    degen.bar(sheet, [2, 3], degen.sd[3])
    degen.bar(sheet, [4, 5], degen.sd[5])
    for index in range(7):
        if index not in (2, 4):
            degen.strap(sheet, index, pad_y)
    sheet.wire("li", [(degen.sd[0], pad_y), (degen.sd[1], pad_y)], CONT)
    sheet.wire("li", [(degen.sd[5], pad_y), (bump.gate[0], pad_y)], CONT)
    for index in range(4):
        bump.pad(sheet, index, pad_y)

    # bump gates cross: s1 on the first and third, joined on li under the pads
    cross_y = snap(pad_y - 0.45)
    sheet.wire("li", [(bump.gate[0], pad_y), (bump.gate[0], cross_y), (bump.gate[2], cross_y),
                      (bump.gate[2], pad_y)], CONT)

    # s1 of each input half up to its bar, the two halves joined over the tail tap
    s1_y = snap(pad_y - 0.53)
    for row, column in ((left, degen.sd[1]), (right, degen.sd[5])):
        x = row.sd[1]
        y = row.y2 + 0.32
        sheet.mcon(x, y)
        sheet.mcon(column, pad_y)
        sheet.wire("met1", [(x, y), (x, s1_y), (column, s1_y), (column, pad_y)], SIGNAL)
    join_y = snap(tail_tap + 0.41 + 0.47)
    for column in (degen.sd[1], degen.sd[5]):
        sheet.mcon(column, degen.middle)
        sheet.wire("met1", [(column, degen.middle), (column, join_y)], SIGNAL)
    sheet.wire("met1", [(degen.sd[1], join_y), (degen.sd[5], join_y)], SIGNAL)

    # s2 straight up from the middle well's tap, and over to the bump gate on met2
    sheet.mcon(center, tap_y + 0.205)
    sheet.mcon(center, pad_y)
    sheet.wire("met1", [(center, tap_y + 0.205), (center, pad_y)], SIGNAL)
    s2_y = snap(s1_y - 0.45)
    sheet.via(center, s2_y)
    sheet.wire("met2", [(center, s2_y), (bump.gate[3], s2_y)], SIGNAL)
    for index in (1, 3):
        sheet.via(bump.gate[index], s2_y)
        sheet.mcon(bump.gate[index], pad_y)
        sheet.wire("met1", [(bump.gate[index], s2_y), (bump.gate[index], pad_y)], SIGNAL)

    # cascode bias nfets right of the pair
    x = snap(right.x2 + 0.27 + 0.41 + 0.18 + 0.34 + 1.0)
    w, l = size("XMncd")
    ncd = Row(sheet, x, y_in, w, l, "n", ["vss", "ncas"])
    w, l = size("XMpcs")
    pcs = Row(sheet, x, snap(ncd.y2 + 1.1), w, l, "n", ["vss", "pcas"])
    ncd.strap(sheet, 0, pcs.middle)
    ncd_pad = ncd.bar(sheet, [0], ncd.gate[0] + l / 2 - 0.3)
    ncd.strap(sheet, 1, ncd_pad)
    sheet.wire("li", [(ncd.gate[0] + l / 2 - 0.3, ncd_pad), (ncd.sd[1], ncd_pad)], CONT)
    nbias_y = pcs.bar(sheet, [0], pcs.gate[0], above=True)
    sheet.mcon(pcs.gate[0], nbias_y)
    sheet.pin("nbias", pcs.gate[0], nbias_y)

    # vss of the bump pair and the bias nfets, down the right edge to the rail
    vss_x = snap(mirror.x2 + 0.8)
    vss_y = snap(ncd.y2 + 0.55)
    sheet.mcon(bump.sd[2], bump.middle)
    sheet.mcon(ncd.sd[0], vss_y)
    sheet.wire("met1", [(bump.sd[2], bump.middle), (ncd.sd[0], bump.middle), (ncd.sd[0], vss_y)], SIGNAL)
    sheet.via(ncd.sd[0], vss_y)
    sheet.via(vss_x, vss_y)
    sheet.wire("met2", [(ncd.sd[0], vss_y), (vss_x, vss_y)], SUPPLY)
    sheet.wire("met1", [(vss_x, vss_y), (vss_x, RAIL / 2)], SUPPLY)

    # pfet block: cascode, fold mirror and ncas source in one row, pcas diode under it
    wt, lt = size("XMt")
    w6, l6 = size("XMpcd")
    w, l = size("XMp3")
    y6 = snap(tail_tap + 0.41 + 0.18 + WELL_GAP + 0.18 + 0.25)
    p3_x = snap(edge + 0.58 + size("XMpc")[1] + 0.27)
    pcd = Row(sheet, p3_x, y6, w6, l6, "p", ["pcas", "vdda"])
    y5 = snap(pcd.y2 + 0.13 + 0.21 + 0.455)
    wc, lc = size("XMpc")
    pc = Row(sheet, edge, y5, wc, lc, "p", ["out", "push"], lvt=True)
    p3 = Row(sheet, p3_x, y5, w, l, "p", ["push", "vdda", "fold"])
    column1 = snap(edge + 0.15 + lt + 0.28)
    ncs = Row(sheet, snap(column1 - 0.15), y5, *size("XMncs"), "p", ["ncas", "vdda"])
    band_top = max(pc.y2, p3.y2, ncs.y2)

    # tail rows, two units each, over an ntap strip
    rows = []
    y = snap(band_top + TAP_GAP)
    for index in range(4):
        rows.append(Row(sheet, edge, y, wt, lt, "p", ["vdda", "tail", "vdda"]))
        y = snap(y + wt + ROW_GAP)
    top_row = rows[-1]
    rail_y = snap(top_row.y2 + 0.575)
    sheet.rail(edge - 0.3, top_row.x2 + 0.3, rail_y, "n")
    sheet.box("nwell", edge - 0.445, pcd.y1 - 0.18, top_row.x2 + 0.445, rail_y + RAIL + 0.145)
    sheet.box("psdm", edge - 0.125, y5 - 0.125, ncs.x2 + 0.125, band_top + 0.125)
    sheet.pin("vdda", edge + 0.3, rail_y + RAIL / 2)
    sheet.pin("vss", edge + 0.3, RAIL / 2)

    # pbias: gate columns run through the tail rows, joined above and pinned under ncas
    gate_top = snap(top_row.y2 + 0.32)
    for gate in top_row.gate:
        sheet.box("poly", gate - lt / 2, rows[0].y1 - 0.13, gate + lt / 2, gate_top)
        sheet.poly_contact(gate, gate_top, vertical=False)
    link = ncs.gate[0]
    sheet.box("poly", link - 0.25, ncs.y2, link + 0.25, rows[0].y1)
    sheet.wire("li", [(top_row.gate[0], gate_top), (top_row.gate[1], gate_top)], CONT)
    pbias_y = ncs.bar(sheet, [0], ncs.gate[0])
    sheet.mcon(ncs.gate[0], pbias_y)
    sheet.pin("pbias", ncs.gate[0], pbias_y)

    # vdda: outer columns up to the rail, the row's vdda columns to a strap under the tail rows
    between = snap(band_top + TAP_GAP / 2)
    for index in (0, 2):
        x = top_row.sd[index]
        for row in rows:
            sheet.mcon(x, row.middle)
        low = ncs.middle if index == 2 else between
        sheet.wire("met1", [(x, low), (x, rail_y + RAIL / 2)], SUPPLY)
    sheet.mcon(ncs.sd[1], ncs.middle)
    sheet.mcon(p3.sd[1], p3.middle)
    sheet.wire("met1", [(p3.sd[1], p3.middle), (p3.sd[1], between), (ncs.sd[1], between)], SUPPLY)
    p3.strap(sheet, 1, pcd.middle)

    # The rail alone is too far from the band and the lower tail rows for LU.3,
    # so an ntap strip under the tail rows, split by the pbias poly, is on vdda too.
    strip_y = snap(band_top + 0.27)
    for x1, x2 in ((snap(pc.x2 + 0.27), link - 0.45), (link + 0.45, top_row.x2)):
        sheet.tap(x1, strip_y, x2, strip_y + 0.41, "n")
        count = int((x2 - x1 - 0.4) / 2.0) + 1
        for index in range(count):
            sheet.square("mcon", snap(x1 + 0.3 + index * (x2 - x1 - 0.6) / max(count - 1, 1)), between, CONT)
    sheet.box("nsdm", edge - 0.125, band_top + 0.125, top_row.x2 + 0.125, rows[0].y1 - 0.125)
    sheet.wire("met1", [(top_row.sd[0], between), (top_row.sd[2], between)], SUPPLY)

    # tail from the rows down to the tail tap on met2
    x = top_row.sd[1]
    for row in rows:
        sheet.mcon(x, row.middle)
    sheet.wire("met1", [(x, rows[0].middle), (x, top_row.middle)], SUPPLY)
    sheet.via(x, rows[0].middle)
    sheet.stack(center, tail_y)
    sheet.wire("met2", [(x, rows[0].middle), (x, between), (center, between), (center, tail_y)], SUPPLY)

    # push between the cascode and the fold mirror
    sheet.box("li", pc.sd[1], pc.middle - CONT / 2, p3.sd[0], pc.middle + CONT / 2)

    # out: down the left edge on met2
    sheet.stack(nc.sd[0], out_y)
    sheet.stack(pc.sd[0], pc.middle)
    sheet.wire("met2", [(nc.sd[0], out_y), (pc.sd[0], pc.middle)], SIGNAL)
    sheet.pin("out", nc.sd[0], snap(out_y + 1.0), layer="met2")

    # pcas: cascode gates, the diode under them, and the source nfet
    pcas_y = pc.bar(sheet, [0], pc.gate[0])
    pcd.strap(sheet, 0, pcas_y)
    sheet.wire("li", [(pc.gate[0], pcas_y), (pcd.sd[0], pcas_y)], CONT)
    diode_y = pcd.bar(sheet, [0], pcd.gate[0])
    pcd.strap(sheet, 0, diode_y)
    sheet.wire("li", [(pcd.sd[0], diode_y), (pcd.gate[0], diode_y)], CONT)
    pcas_route = snap(join_y + 0.55)
    sheet.mcon(pcd.sd[0], diode_y)
    sheet.mcon(pcs.sd[1], pcs.middle)
    sheet.wire("met1", [(pcs.sd[1], pcs.middle), (pcs.sd[1], pcas_route), (pcd.sd[0], pcas_route),
                        (pcd.sd[0], diode_y)], SIGNAL)

    # fold: mirror output up the right side to the fold mirror's gate bar
    fold_y = p3.bar(sheet, range(2), p3.sd[2])
    p3.strap(sheet, 2, fold_y)
    fold_route = snap(pcas_route + 0.6)
    sheet.mcon(mirror.sd[7], mirror.middle)
    sheet.mcon(p3.sd[2], fold_y)
    sheet.wire("met1", [(mirror.sd[7], mirror.middle), (mirror.sd[7], fold_route),
                        (p3.sd[2], fold_route), (p3.sd[2], fold_y)], SIGNAL)

    # ncas on met3: cascode gates, the diode and the source unit
    sheet.stack(nc.sd[1], ncas_pad, top="met3")
    sheet.stack(ncd.sd[1], ncd_pad, top="met3")
    sheet.stack(ncs.sd[0], ncs.middle, top="met3")
    ncas_route = ncd_pad
    sheet.wire("met3", [(nc.sd[1], ncas_pad), (nc.sd[1], ncas_route), (ncd.sd[1], ncas_route)], 0.4)
    sheet.wire("met3", [(ncs.sd[0], ncas_route), (ncs.sd[0], ncs.middle)], 0.4)

    # vss rail last, to its full width
    sheet.rail(0, vss_x + 0.3, 0, "p")
    return sheet
