import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "poly_res": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
}
PINS = {"met1": (68, 16, 5), "met2": (69, 16, 5)}

# res_high_po head: poly past the body holding one 0.19 x 2.0 um contact slot
HEAD = 2.08
# unit MIM cell and its pitch
MIM = 3.5
MIM_PITCH = MIM + 0.84


def nm(value):
    units = round(value * 1000)
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, metal, net, x1, y1, x2, y2):
        layer, pin, label = PINS[metal]
        box = db.Box(nm(x1), nm(y1), nm(x2), nm(y2))
        self.cell.shapes(self.layout.layer(layer, pin)).insert(box)
        self.cell.shapes(self.layout.layer(layer, label)).insert(
            db.Text(net, db.Trans(box.center().x, box.center().y)))

    # cuts with their landing pads
    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("li", x, y, 0.33)
        self.square("met1", x, y, 0.32)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37)
        self.square("met3", x, y, 0.5)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.5)
        self.square("met4", x, y, 0.5)

    def hwire(self, layer, y, x1, x2, width=0.32):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=0.32):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    # substrate or well tap bar along x, contacted to met1
    def tap_bar(self, x1, x2, y, well, metal=True, inset=0.0):
        self.box("tap", x1 + inset, y - 0.205, x2 - inset, y + 0.205)
        self.box("nsdm" if well else "psdm", x1 + inset - 0.125, y - 0.33, x2 - inset + 0.125, y + 0.33)
        xs = spread(x1 + inset, x2 - inset, 0.17, 0.51)
        for x in xs:
            self.square("licon", x, y, 0.17)
            if metal:
                self.square("mcon", x, y, 0.17)
        if metal:
            self.box("li", xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)
            self.box("met1", xs[0] - 0.145, y - 0.16, xs[-1] + 0.145, y + 0.16)
        else:
            self.box("li", min(x1, xs[0] - 0.165), y - 0.085, max(x2, xs[-1] + 0.165), y + 0.085)

    # straight res_high_po segment along y (or x), body from a1 to a2 at b
    def rbox(self, layer, along, a1, b1, a2, b2):
        if along == "x":
            self.box(layer, a1, b1, a2, b2)
        else:
            self.box(layer, b1, a1, b2, a2)

    def resistor(self, b, a1, a2, contact_low=False, contact_high=False, along="y"):
        self.rbox("poly", along, a1 - HEAD, b - 0.175, a2 + HEAD, b + 0.175)
        self.rbox("poly_res", along, a1, b - 0.175, a2, b + 0.175)
        for end, sign, contact in ((a1, -1, contact_low), (a2, 1, contact_high)):
            self.rbox("licon", along, end, b - 0.095, end + sign * 2.0, b + 0.095)
            self.rbox("li", along, end - sign * 0.08, b - 0.175, end + sign * HEAD, b + 0.175)
            if contact:
                for i in range(6):
                    c = end + sign * (0.095 + 0.01 + i * 0.36)
                    self.rbox("mcon", along, c - 0.085, b - 0.085, c + 0.085, b + 0.085)
                self.rbox("met1", along, end - sign * 0.055, b - 0.145, end + sign * 2.05, b + 0.145)

    # implants of a resistor array whose segments span b1..b2 and bodies a1..a2
    def resistor_marks(self, b1, b2, a1, a2, along="y"):
        self.rbox("psdm", along, a1 - HEAD - 0.11, b1 - 0.11, a2 + HEAD + 0.11, b2 + 0.11)
        self.rbox("npc", along, a1 - HEAD - 0.095, b1 - 0.095, a2 + HEAD + 0.095, b2 + 0.095)
        self.rbox("rpm", along, a1 - HEAD - 0.2, b1 - 0.46, a2 + HEAD + 0.2, b2 + 0.46)

    # li bridge between two resistor heads at the same end
    def head_bridge(self, xa, xb, end, sign):
        self.box("li", min(xa, xb) - 0.175, end - sign * 0.08, max(xa, xb) + 0.175, end + sign * HEAD)

    # unit MIM cells over one met3 bottom plate, corner at x0, y0. The met4 squares stay under
    # 3 um to keep clear of the wide-metal rules, and narrow straps join them, so that little
    # met4 lies over the bottom plate between the cells.
    def mim_array(self, x0, y0, columns, rows):
        for c in range(columns):
            for r in range(rows):
                x = x0 + c * MIM_PITCH
                y = y0 + r * MIM_PITCH
                self.box("capm", x, y, x + MIM, y + MIM)
                self.box("met4", x + 0.35, y + 0.35, x + MIM - 0.35, y + MIM - 0.35)
                for i in range(7):
                    for j in range(7):
                        self.square("via3", x + 0.55 + i * 0.4, y + 0.55 + j * 0.4, 0.2)
                if c + 1 < columns:
                    self.box("met4", x + MIM - 0.35, y + MIM / 2 - 0.25, x + MIM_PITCH + 0.35, y + MIM / 2 + 0.25)
                if r + 1 < rows and c == 0:
                    self.box("met4", x + MIM / 2 - 0.25, y + MIM - 0.35, x + MIM / 2 + 0.25, y + MIM_PITCH + 0.35)
        width = columns * MIM_PITCH - 0.84
        height = rows * MIM_PITCH - 0.84
        return width, height


STRIP = 0.36
TRACK = 0.7


def snap(value):
    return round(value * 200) / 200


def spread(first, last, size, pitch):
    """Centres of as many cuts of this size and pitch as fit between first and last, centred."""
    count = int((last - first - size) / pitch + 1e-9) + 1
    start = snap((first + last) / 2 - (count - 1) * pitch / 2)
    return [snap(start + i * pitch) for i in range(count)]


class Channel:
    """Horizontal met2 tracks, one a net, each as long as its connections need."""

    def __init__(self, cell, y_first, step, nets):
        self.cell = cell
        self.tracks = {net: snap(y_first + i * step) for i, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}

    def y(self, net):
        return self.tracks[net]

    def connect(self, net, x):
        self.reach[net].append(x)

    def draw(self):
        for net, xs in self.reach.items():
            if xs:
                self.cell.hwire("met2", self.tracks[net], min(xs), max(xs))


class Devices:
    """Junction areas and perimeters per device, from the strips that each finger touches."""

    def __init__(self):
        self.fingers = {}

    def add(self, name, drain, source):
        self.fingers.setdefault(name, []).append((drain, source))

    def table(self):
        rows = []
        for name, fingers in sorted(self.fingers.items()):
            m = len(fingers)
            ad = sum(d[0] for d, _ in fingers) / m
            pd = sum(d[1] for d, _ in fingers) / m
            as_ = sum(s[0] for _, s in fingers) / m
            ps = sum(s[1] for _, s in fingers) / m
            rows.append(f"{name} m={m} ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")
        return rows


def mos(cell, devices, x0, y0, width, length, strips, gates, names, drains, pmos, lvt=False):
    """One diffusion island: strips and gates alternate along x, gate contacts below.

    strips holds the net of each source or drain strip, gates and names the gate net and
    device of each finger, drains the drain net of each device. Returns strip and gate centres.
    """
    count = len(gates)
    assert len(strips) == count + 1
    x1 = x0 + count * length + (count + 1) * STRIP
    cell.box("diff", x0, y0, x1, y0 + width)
    cell.box("psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    if lvt:
        cell.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + width + 0.18)
    strip_x = [snap(x0 + STRIP / 2 + i * (length + STRIP)) for i in range(count + 1)]
    gate_x = [snap(x0 + STRIP + length / 2 + i * (length + STRIP)) for i in range(count)]
    gate_y = y0 - 0.55

    # source and drain strips
    licons = spread(y0 + 0.1, y0 + width - 0.1, 0.17, 0.34)
    li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
    mcons = spread(li_low, li_high, 0.17, 0.36)
    for x in strip_x:
        for y in licons:
            cell.square("licon", x, y, 0.17)
        cell.box("li", x - 0.085, li_low, x + 0.085, li_high)
        for y in mcons:
            cell.square("mcon", x, y, 0.17)
        cell.box("met1", x - 0.16, mcons[0] - 0.145, x + 0.16, mcons[-1] + 0.145)

    # gates with their contacts
    for x in gate_x:
        cell.box("poly", x - length / 2, gate_y - 0.165, x + length / 2, y0 + width + 0.13)
        cell.square("licon", x, gate_y, 0.17)
        cell.mcon(x, gate_y)
    cell.box("npc", gate_x[0] - 0.185, gate_y - 0.185, gate_x[-1] + 0.185, gate_y + 0.185)

    # junctions as Magic counts them: a strip's area and whole perimeter, shared by its fingers
    for i, name in enumerate(names):
        sides = []
        for j in (i, i + 1):
            users = (1 if j in (0, count) else 2)
            perimeter = 2 * (STRIP + width)
            sides.append((strips[j], STRIP * width / users, perimeter / users))
        drain = [side for side in sides if side[0] == drains[name]] or sides[:1]
        source = [side for side in sides if side is not drain[0]]
        devices.add(name, drain[0][1:], source[0][1:])
    return strip_x, gate_x, gate_y, x1


def tap_column(cell, x, y1, y2, well):
    """Well or substrate tap along y, met1 on top."""
    cell.box("tap", x - 0.205, y1, x + 0.205, y2)
    cell.box("nsdm" if well else "psdm", x - 0.33, y1 - 0.125, x + 0.33, y2 + 0.125)
    licons = spread(y1 + 0.12, y2 - 0.12, 0.17, 0.34)
    for y in licons:
        cell.square("licon", x, y, 0.17)
    cell.box("li", x - 0.085, licons[0] - 0.165, x + 0.085, licons[-1] + 0.165)
    mcons = spread(licons[0] - 0.165, licons[-1] + 0.165, 0.17, 0.36)
    for y in mcons:
        cell.square("mcon", x, y, 0.17)
    cell.box("met1", x - 0.16, mcons[0] - 0.145, x + 0.16, mcons[-1] + 0.145)


class Row:
    """Islands on one baseline, gate tracks below and strip tracks above."""

    def __init__(self, cell, devices, y0, height, gate_nets, strip_nets, pmos):
        self.cell = cell
        self.devices = devices
        self.y0 = y0
        self.height = height
        self.pmos = pmos
        self.gates = Channel(cell, y0 - 0.55 - TRACK - 0.05, -TRACK, gate_nets)
        self.strips = Channel(cell, y0 + height + 0.6, TRACK, strip_nets)
        self.left = None
        self.right = None

    def island(self, x0, width, length, strips, gates, names, drains, lvt=False, tap=None):
        strip_x, gate_x, gate_y, x1 = mos(self.cell, self.devices, x0, self.y0, width, length,
                                          strips, gates, names, drains, self.pmos, lvt)
        # tap bar along the island's top, tied in li to the supply strips below it
        if tap:
            bar = snap(self.y0 + width + 0.705)
            self.cell.tap_bar(x0, x1, bar, self.pmos, metal=False, inset=0.3)
            for x, net in zip(strip_x, strips):
                if net == tap:
                    self.cell.box("li", x - 0.085, self.y0 + width - 0.3, x + 0.085, bar)
        for x, net in zip(strip_x, strips):
            y = self.strips.y(net)
            self.cell.vwire("met1", x, self.y0 + 0.3, y)
            self.cell.via1(x, y)
            self.strips.connect(net, x)
        for x, net in zip(gate_x, gates):
            y = self.gates.y(net)
            self.cell.vwire("met1", x, gate_y, y)
            self.cell.via1(x, y)
            self.gates.connect(net, x)
        self.left = x0 if self.left is None else min(self.left, x0)
        self.right = x1 if self.right is None else max(self.right, x1)
        return x1

    def taps(self, net, height):
        for x in (self.left - 0.605, self.right + 0.605):
            x = snap(x)
            tap_column(self.cell, x, self.y0, self.y0 + height, self.pmos)
            y = self.strips.y(net)
            self.cell.vwire("met1", x, self.y0 + 0.3, y)
            self.cell.via1(x, y)
            self.strips.connect(net, x)

    def top(self):
        return max(self.strips.tracks.values())


def symmetric(width, gap):
    """Left edge of the left island of a mirrored pair around x = 0."""
    return -(gap / 2 + width)


def island_width(count, length):
    return count * length + (count + 1) * STRIP


def core_cell(layout):
    cell = Cell(layout, "opamp_core")
    devices = Devices()
    rows = []
    drains = {
        "xbias": "ib", "xtail": "tail", "xinput_p": "first_p", "xinput_n": "first_n",
        "xdummy_p": "first_p", "xdummy_n": "first_n",
        "xload_p": "first_p", "xload_n": "first_n", "xpull_p": "first_p", "xpull_n": "first_n",
        "xdrive_p": "outp", "xdrive_n": "outn", "xsource_p": "outp", "xsource_n": "outn",
        "xcm_tail": "cm_tail", "xcm_sense": "cm_feedback", "xcm_reference": "cm_sink",
        "xcm_diode": "cm_feedback", "xcm_sink": "cm_sink",
    }

    # output drivers, sharing one source strip
    drive = Row(cell, devices, 0.0, 20.0, ["first_p", "first_n"], ["outp", "vss", "outn"], False)
    w = island_width(2, 1.0)
    drive.island(-w / 2, 20.0, 1.0, ["outp", "vss", "outn"], ["first_p", "first_n"],
                 ["xdrive_p", "xdrive_n"], drains)
    drive.taps("vss", 20.0)
    rows.append(drive)

    # first-stage loads and common-mode amplifier loads, mirrored
    y = drive.top() + 1.0 + 0.55 + 0.75 + TRACK
    loads = Row(cell, devices, y, 1.0, ["cm_feedback", "cm_sink"],
                ["first_p", "vss", "first_n", "cm_feedback", "cm_sink"], False)
    w = island_width(10, 3.0)
    loads.island(symmetric(w, 2.0), 1.0, 3.0,
                 ["first_p", "vss"] * 4 + ["cm_feedback", "vss", "cm_feedback"],
                 ["cm_feedback"] * 10, ["xload_p"] * 7 + ["xcm_diode"] * 3, drains, tap="vss")
    loads.island(1.0, 1.0, 3.0,
                 ["cm_sink", "vss", "cm_sink"] + ["vss", "first_n"] * 4,
                 ["cm_sink"] * 3 + ["cm_feedback"] * 7, ["xcm_sink"] * 3 + ["xload_n"] * 7, drains, tap="vss")
    loads.taps("vss", 1.0)
    rows.append(loads)

    # input pair, first row ABBA between the two halves of the tail
    gate_nets = ["inp", "inn", "vdd", "ib"]
    y = loads.top() + 1.0 + 0.55 + 0.75 + TRACK * (len(gate_nets) - 1) + TRACK
    pair1 = Row(cell, devices, y, 16.5, gate_nets, ["tail", "first_p", "first_n", "vdd"], True)
    pair_w = island_width(6, 3.0)
    tail_w = island_width(6, 4.0)
    pair1.island(-pair_w / 2, 16.5, 3.0,
                 ["vdd", "first_p", "tail", "first_n", "tail", "first_p", "vdd"],
                 ["vdd", "inp", "inn", "inn", "inp", "vdd"],
                 ["xdummy_p", "xinput_p", "xinput_n", "xinput_n", "xinput_p", "xdummy_p"], drains, lvt=True, tap="vdd")
    for x0 in (-pair_w / 2 - 2.0 - tail_w, pair_w / 2 + 2.0):
        pair1.island(x0, 8.0, 4.0, ["vdd", "tail"] * 3 + ["vdd"], ["ib"] * 6, ["xtail"] * 6, drains,
                     tap="vdd")
    pair1.taps("vdd", 8.0)
    rows.append(pair1)

    # input pair, second row BAAB between the common-mode amplifier halves
    gate_nets = ["inp", "inn", "vdd", "ib", "sense", "vcm"]
    strip_nets = ["tail", "first_p", "first_n", "cm_tail", "cm_feedback", "cm_sink", "vdd"]
    y = pair1.top() + 1.0 + 0.55 + 0.75 + TRACK * (len(gate_nets) - 1) + TRACK
    pair2 = Row(cell, devices, y, 16.5, gate_nets, strip_nets, True)
    pair2.island(-pair_w / 2, 16.5, 3.0,
                 ["vdd", "first_n", "tail", "first_p", "tail", "first_n", "vdd"],
                 ["vdd", "inn", "inp", "inp", "inn", "vdd"],
                 ["xdummy_n", "xinput_n", "xinput_p", "xinput_p", "xinput_n", "xdummy_n"], drains, lvt=True, tap="vdd")
    cm_w = island_width(1, 4.0)
    cmt_w = island_width(3, 4.0)
    x = -pair_w / 2 - 2.0 - cm_w
    pair2.island(x, 8.0, 4.0, ["cm_feedback", "cm_tail"], ["sense"], ["xcm_sense"], drains, lvt=True)
    pair2.island(x - 2.0 - cmt_w, 8.0, 4.0, ["vdd", "cm_tail", "vdd", "cm_tail"], ["ib"] * 3,
                 ["xcm_tail"] * 3, drains, tap="vdd")
    x = pair_w / 2 + 2.0
    pair2.island(x, 8.0, 4.0, ["cm_tail", "cm_sink"], ["vcm"], ["xcm_reference"], drains, lvt=True)
    pair2.island(x + cm_w + 2.0, 8.0, 4.0, ["cm_tail", "vdd", "cm_tail", "vdd"], ["ib"] * 3,
                 ["xcm_tail"] * 3, drains, tap="vdd")
    pair2.taps("vdd", 8.0)
    rows.append(pair2)

    # current sources of the output stage with the bias diode in the middle
    y = pair2.top() + 1.0 + 0.55 + 0.75 + TRACK
    mirror2 = Row(cell, devices, y, 8.0, ["ib"], ["outp", "outn", "ib", "vdd"], True)
    strips = ["vdd"] + ["outp", "vdd"] * 5 + ["ib", "vdd"] + ["outn", "vdd"] * 5
    names = ["xsource_p"] * 10 + ["xbias"] * 2 + ["xsource_n"] * 10
    w = island_width(22, 4.0)
    mirror2.island(-w / 2, 8.0, 4.0, strips, ["ib"] * 22, names, drains, tap="vdd")
    mirror2.taps("vdd", 8.0)
    rows.append(mirror2)

    y = mirror2.top() + 1.0 + 0.55 + 0.75 + TRACK
    mirror1 = Row(cell, devices, y, 8.0, ["ib"], ["first_p", "first_n", "vdd", "outp", "outn", "ib"], True)
    strips = ["first_p", "vdd"] + ["outp", "vdd"] * 5 + ["ib", "vdd"] + ["outn", "vdd"] * 5 + ["first_n"]
    names = ["xpull_p"] + ["xsource_p"] * 10 + ["xbias"] * 2 + ["xsource_n"] * 10 + ["xpull_n"]
    w = island_width(24, 4.0)
    mirror1.island(-w / 2, 8.0, 4.0, strips, ["ib"] * 24, names, drains, tap="vdd")
    mirror1.taps("vdd", 8.0)
    rows.append(mirror1)

    # n-well over every pfet row
    left = min(row.left for row in rows[2:]) - 0.605 - 0.205 - 0.5
    right = max(row.right for row in rows[2:]) + 0.605 + 0.205 + 0.5
    cell.box("nwell", left, pair1.y0 - 1.0, right, mirror1.y0 + 8.0 + 1.3)

    # risers on met3 joining the tracks of one net across rows
    # first-stage risers kept apart from the output ones
    risers = [("tail", 0.0), ("inp", -1.0), ("inn", 1.0), ("vdd", -2.0), ("vdd", 2.0),
              ("first_p", -3.0), ("first_n", 3.0), ("ib", -4.0), ("ib", 4.0),
              ("outp", -5.0), ("outn", 5.0), ("cm_feedback", -6.0), ("cm_sink", 6.0),
              ("vss", -7.0), ("vss", 7.0)]
    for net, x in risers:
        ys = []
        for row in rows:
            for channel in (row.gates, row.strips):
                if net in channel.tracks and channel.reach[net]:
                    ys.append(channel.y(net))
                    channel.connect(net, x)
                    cell.via2(x, channel.y(net))
        if len(ys) > 1:
            cell.vwire("met3", x, min(ys), max(ys), width=0.5)

    # miller capacitors under the output stage, nulling resistors above them
    columns, rows_mim = 10, 3
    width = columns * MIM_PITCH - 0.84
    height = rows_mim * MIM_PITCH - 0.84
    for side, first, out, zero in ((-1, "first_p", "outp", "zero_p"), (1, "first_n", "outn", "zero_n")):
        near = side * 5.0
        far = side * (5.0 + width)
        x0 = min(near, far)
        cell.mim_array(x0, 0.0, columns, rows_mim)
        cell.box("met3", x0 - 0.2 - (0.6 if side < 0 else 0), -0.2,
                 x0 + width + 0.2 + (0.6 if side > 0 else 0), height + 0.2)

        # bottom plate to the output track
        link = far + side * 0.5
        cell.via2(link, height / 2)
        cell.vwire("met2", link, height / 2, drive.strips.y(out))
        drive.strips.connect(out, link)

        # nulling resistor: inner head to the first-stage riser, outer head to the top plate
        res_y = 15.0
        inner = side * 5.5
        outer = inner + side * NULL_LENGTH
        cell.resistor(res_y, min(inner, outer), max(inner, outer),
                      contact_low=True, contact_high=True, along="x")
        cell.resistor_marks(res_y - 0.175, res_y + 0.175, min(inner, outer), max(inner, outer), along="x")
        head = inner - side * 1.0
        cell.via1(head, res_y)
        cell.hwire("met2", res_y, head, side * 3.0)
        cell.via2(side * 3.0, res_y)
        head = outer + side * 1.0
        cell.box("met4", head - 0.3, height - 1.0, head + 0.3, res_y - 0.5)
        cell.box("met3", head - 0.3, res_y - 1.3, head + 0.3, res_y - 0.1)
        cell.via3(head, res_y - 1.0)
        cell.via2(head, res_y - 0.4)
        cell.vwire("met2", head, res_y - 0.4, res_y)
        cell.via1(head, res_y)

    for row in rows:
        row.gates.draw()
        row.strips.draw()

    # ports
    labels = [(drive.strips, "outp"), (drive.strips, "outn"), (drive.strips, "vss"),
              (pair1.gates, "inp"), (pair1.gates, "inn"), (pair2.gates, "sense"),
              (pair2.gates, "vcm"), (mirror1.gates, "ib"), (mirror1.strips, "vdd")]
    for channel, net in labels:
        xs = channel.reach[net]
        x = (min(xs) + max(xs)) / 2 if net not in ("outp", "outn") else sorted(xs, key=abs)[0]
        x = snap(x) if net in ("outp", "outn", "vss", "ib", "vdd") else snap(min(xs))
        y = channel.y(net)
        cell.pin("met2", net, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    return cell, devices


# nulling resistor, 30.8 kOhm at tt
NULL_LENGTH = 30.0


def sense_cell(layout):
    cell = Cell(layout, "opamp_sense")
    pitch = 1.4
    segments = 12
    length = SENSE_SEGMENT
    bottom = 0.0
    top = bottom + length

    # resistor strings, outer segment first, mirrored about x = 0
    for side in (-1, 1):
        xs = [side * (0.7 + (segments - 1 - k) * pitch) for k in range(segments)]
        for k, x in enumerate(xs):
            cell.resistor(x, bottom, top, contact_high=(k == 0))
        for k in range(segments - 1):
            if k % 2 == 0:
                cell.head_bridge(xs[k], xs[k + 1], bottom, -1)
            else:
                cell.head_bridge(xs[k], xs[k + 1], top, 1)
    inner = 0.7
    outer = 0.7 + (segments - 1) * pitch
    cell.resistor_marks(-outer - 0.175, outer + 0.175, bottom, top)
    cell.head_bridge(-inner, inner, top, 1)
    cell.mcon(0.0, top + 1.0)
    cell.via1(0.0, top + 1.0)

    # substrate tap under the strings
    tap_y = bottom - HEAD - 0.2 - 1.0
    cell.tap_bar(-outer, outer, tap_y, well=False)
    cell.pin("met1", "vss", -outer, tap_y - 0.16, outer, tap_y + 0.16)

    # bypass cells: sense plate below, outp cells on the left, outn on the right
    columns, rows = 8, 4
    width = columns * MIM_PITCH - 0.84
    x0 = -width / 2
    y0 = top + HEAD + 0.2 + 2.0
    half = 4 * MIM_PITCH - 0.84
    _, height = cell.mim_array(x0, y0, 4, rows)
    cell.mim_array(x0 + 4 * MIM_PITCH, y0, 4, rows)
    cell.box("met3", x0 - 0.2, y0 - 0.8, x0 + width + 0.2, y0 + height + 0.2)
    cell.via2(0.0, y0 - 0.5)
    cell.vwire("met2", 0.0, top + 1.0, y0 - 0.5)
    cell.pin("met2", "sense", -0.16, top + 1.5, 0.16, top + 2.5)
    for side, net in ((-1, "outp"), (1, "outn")):
        far = side * width / 2
        # top plate down to met2 beside the bottom plate
        island = side * (width / 2 + 0.2 + 1.2 + 0.3)
        level = y0 + MIM_PITCH + MIM / 2
        cell.box("met4", far - side * 1.0, level - 0.25, island, level + 0.25)
        cell.box("met3", island - 0.3, level - 1.0, island + 0.3, level + 0.3)
        cell.via3(island, level)
        cell.via2(island, level - 0.7)
        head = top + 1.5
        cell.vwire("met2", island, head, level - 0.7)
        cell.hwire("met2", head, island, side * outer)
        cell.via1(side * outer, head)
        cell.pin("met2", net, island - 0.16, head + 1.0, island + 0.16, head + 2.0)
    return cell


# 12 segments of 89.11 um give the 1.08 MOhm of one 1080 um segment at tt (0.995 kOhm/um and
# about 1 kOhm of heads a segment)
SENSE_SEGMENT = 89.11


def main(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for build in (core_cell, sense_cell):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = build(layout)
        if isinstance(cell, tuple):
            cell, devices = cell
            if '--junctions' in sys.argv:
                print('\n'.join(devices.table()))
        layout.write(str(out / f"{cell.cell.name}.gds"))


if __name__ == "__main__":
    main(next((a for a in sys.argv[1:] if not a.startswith("--")), "build/gds"))
