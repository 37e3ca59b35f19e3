import klayout.db as db

DBU = 0.001
GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_pin": (70, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

# rule values in um
CONT = 0.17
CONT_PITCH = 0.34
GATE_EXT = 0.13
SD_EXT = 0.29
CONT_GATE = 0.055
IMPLANT_ENC = 0.125
WELL_ENC = 0.18
LVT_ENC = 0.18
DIFF_SPACE = 0.27
MCON_PITCH = 0.36


def snap(value):
    return round(value / GRID) * GRID


def dbu(value):
    return int(round(snap(value) / DBU))


class Sheet:
    """One cell and the shapes drawn into it, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layer(layer)).insert(
            db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)

    def pin(self, name, x, y, layer="met1", size=0.14):
        self.square(layer + "_pin", x, y, size)
        text = db.Text(name, db.Trans(db.Point(dbu(x), dbu(y))))
        self.cell.shapes(self.layer(layer + "_pin")).insert(text)

    def place(self, child, x, y, mirror=False):
        cell = child.cell if isinstance(child, Sheet) else child
        trans = db.Trans(2 if mirror else 0, mirror, dbu(x), dbu(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def bbox(self):
        box = self.cell.bbox()
        return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)

    # vias

    def mcon(self, x, y, met1=(0.29, 0.29)):
        self.square("mcon", x, y, CONT)
        self.box("met1", x - met1[0] / 2, y - met1[1] / 2, x + met1[0] / 2, y + met1[1] / 2)

    def via(self, x, y):
        self.square("via", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37)
        self.square("met3", x, y, 0.4)

    def stack(self, x, y, top="met2"):
        """li up to met2 or met3 at one point"""
        self.mcon(x, y)
        self.via(x, y)
        if top == "met3":
            self.via2(x, y)

    def poly_contact(self, x, y, vertical=True, met1=False):
        """licon on a poly pad, li enclosing it 0.08 along its long side"""
        self.square("licon", x, y, CONT)
        self.square("npc", x, y, CONT + 0.2)
        if vertical:
            self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
            self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        else:
            self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
            self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        if met1:
            self.mcon(x, y)

    # taps

    def tap(self, x1, y1, x2, y2, kind):
        """tap strip with a row of licons along its long side"""
        self.box("tap", x1, y1, x2, y2)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x1 - IMPLANT_ENC, y1 - IMPLANT_ENC, x2 + IMPLANT_ENC, y2 + IMPLANT_ENC)
        if kind == "n":
            self.box("nwell", x1 - WELL_ENC, y1 - WELL_ENC, x2 + WELL_ENC, y2 + WELL_ENC)
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 0.24 - CONT) / CONT_PITCH + 1e-6) + 1)
        span = (count - 1) * CONT_PITCH
        start = snap(((x1 + x2) if horizontal else (y1 + y2)) / 2 - span / 2)
        middle = snap(((y1 + y2) if horizontal else (x1 + x2)) / 2)
        for index in range(count):
            along = start + index * CONT_PITCH
            if horizontal:
                self.square("licon", along, middle, CONT)
            else:
                self.square("licon", middle, along, CONT)
        first, last = start - CONT / 2 - 0.08, start + span + CONT / 2 + 0.08
        if horizontal:
            self.box("li", first, middle - CONT / 2, last, middle + CONT / 2)
        else:
            self.box("li", middle - CONT / 2, first, middle + CONT / 2, last)

    def rail(self, x1, x2, y, kind, height=0.48):
        """supply rail on met1 and li over a tap strip, from y upwards"""
        self.tap(x1 + 0.035, y + 0.035, x2 - 0.035, y + height - 0.035, kind)
        self.box("li", x1, y, x2, y + height)
        self.box("met1", x1, y, x2, y + height)
        count = int((x2 - x1 - 0.3) / MCON_PITCH) + 1
        start = (x1 + x2) / 2 - (count - 1) * MCON_PITCH / 2
        for index in range(count):
            self.square("mcon", snap(start + index * MCON_PITCH), y + height / 2, CONT)


class Row:
    """MOSFETs of one width and length on one diffusion strip.

    nets names the source and drain nodes from left to right. None is a node
    between two gates that gets no contact, at the same gate pitch, so the
    gates line up with those of a contacted row.
    """

    def __init__(self, sheet, x, y, w, l, kind, nets, lvt=False):
        self.w, self.l, self.kind, self.nets = w, l, kind, nets
        self.y1, self.y2 = y, y + w
        self.sd, self.gate = [], []
        left = x
        for index, net in enumerate(nets):
            if index == 0:
                self.sd.append(snap(left + SD_EXT - CONT_GATE - CONT / 2))
                edge = left + SD_EXT
            else:
                column = snap(self.gate[-1] + l / 2 + CONT_GATE + CONT / 2)
                self.sd.append(None if net is None else column)
                edge = self.gate[-1] + l / 2 + 2 * CONT_GATE + CONT
            if index < len(nets) - 1:
                self.gate.append(snap(edge + l / 2))
        self.x1 = x
        self.x2 = snap(self.gate[-1] + l / 2 + SD_EXT)

        sheet.box("diff", self.x1, self.y1, self.x2, self.y2)
        implant = "psdm" if kind == "p" else "nsdm"
        sheet.box(implant, self.x1 - IMPLANT_ENC, self.y1 - IMPLANT_ENC,
                  self.x2 + IMPLANT_ENC, self.y2 + IMPLANT_ENC)
        for gate in self.gate:
            sheet.box("poly", gate - l / 2, self.y1 - GATE_EXT, gate + l / 2, self.y2 + GATE_EXT)
            if lvt:
                sheet.box("lvtn", gate - l / 2 - LVT_ENC, self.y1 - LVT_ENC,
                          gate + l / 2 + LVT_ENC, self.y2 + LVT_ENC)

        count = max(1, int((w - 0.08 - CONT) / CONT_PITCH + 1e-6) + 1)
        span = (count - 1) * CONT_PITCH
        start = snap(y + w / 2 - span / 2)
        self.li1 = start - CONT / 2 - 0.08
        self.li2 = start + span + CONT / 2 + 0.08
        for column in self.sd:
            if column is None:
                continue
            for index in range(count):
                sheet.square("licon", column, start + index * CONT_PITCH, CONT)
            sheet.box("li", column - CONT / 2, self.li1, column + CONT / 2, self.li2)
        self.middle = snap(y + w / 2)

    def strap(self, sheet, index, y_to):
        """li from a source or drain column to height y_to"""
        column = self.sd[index]
        sheet.box("li", column - CONT / 2, min(self.li1, y_to), column + CONT / 2, max(self.li2, y_to))

    def bar(self, sheet, gates, x, above=False):
        """poly bar joining gates beside the diffusion, contacted at x"""
        left = min(self.gate[index] for index in gates) - self.l / 2
        right = max(self.gate[index] for index in gates) + self.l / 2
        if above:
            y = self.y2 + 0.32
            sheet.box("poly", left, self.y2 + GATE_EXT, right, y + 0.135)
        else:
            y = self.y1 - 0.32
            sheet.box("poly", left, y - 0.135, right, self.y1 - GATE_EXT)
        sheet.poly_contact(x, y, vertical=False)
        return y

    def pad(self, sheet, index, y):
        """gate contact at height y on a stub of the gate's own width"""
        gate = self.gate[index]
        sheet.box("poly", gate - self.l / 2, min(y, self.y1), gate + self.l / 2, max(y, self.y2))
        sheet.poly_contact(gate, y, vertical=False)


def pfet_in_well(sheet, x, y, w, l, nets, lvt=False, tie=True, right=False):
    """pfet row in its own nwell, with a tap at the left (or right), tied to the outer column"""
    row = Row(sheet, x, y, w, l, "p", nets, lvt)
    if right:
        tap_x1 = row.x2 + DIFF_SPACE
        tap_x2 = tap_x1 + 0.41
    else:
        tap_x2 = x - DIFF_SPACE
        tap_x1 = tap_x2 - 0.41
    tap_y1 = y + w / 2 - max(w, 0.41) / 2
    sheet.tap(tap_x1, tap_y1, tap_x2, tap_y1 + max(w, 0.41), "n")
    sheet.box("nwell", min(tap_x1, x) - WELL_ENC, min(y, tap_y1) - WELL_ENC,
              max(row.x2, tap_x2) + WELL_ENC, max(y + w, tap_y1 + 0.41) + WELL_ENC)
    if tie:
        tie_y = snap(y + w / 2)
        sheet.box("li", (tap_x1 + tap_x2) / 2, tie_y - CONT / 2,
                  row.sd[-1 if right else 0], tie_y + CONT / 2)
    return row
