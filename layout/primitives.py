"""Shapes that the layout scripts share: layers, contacts and vias, MOS islands with their taps,
MIM unit cells and res_high_po segments, drawn with klayout.db shapes alone."""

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
    """Horizontal met2 tracks, one a net, each as long as its connections need. A tuple of nets
    shares one track, for nets whose reaches lie apart (a mirrored pair, one on each side)."""

    def __init__(self, cell, y_first, step, nets):
        self.cell = cell
        self.tracks = {}
        for i, entry in enumerate(nets):
            for net in entry if isinstance(entry, tuple) else (entry,):
                self.tracks[net] = snap(y_first + i * step)
        self.reach = {net: [] for net in self.tracks}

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


def diffusion(cell, x0, y0, width, length, count, pmos, lvt=False):
    """A diffusion island of count fingers with its implants and every source and drain strip
    contacted up to met1. Returns the strip and gate centres and the island's right edge."""
    x1 = x0 + count * length + (count + 1) * STRIP
    cell.box("diff", x0, y0, x1, y0 + width)
    cell.box("psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    if lvt:
        cell.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + width + 0.18)
    strip_x = [snap(x0 + STRIP / 2 + i * (length + STRIP)) for i in range(count + 1)]
    gate_x = [snap(x0 + STRIP + length / 2 + i * (length + STRIP)) for i in range(count)]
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
    return strip_x, gate_x, x1


def add_junctions(devices, width, strips, names, drains):
    """Junctions as Magic counts them: a strip's area and whole perimeter, shared by its fingers."""
    count = len(names)
    for i, name in enumerate(names):
        sides = []
        for j in (i, i + 1):
            users = (1 if j in (0, count) else 2)
            perimeter = 2 * (STRIP + width)
            sides.append((strips[j], STRIP * width / users, perimeter / users))
        drain = [side for side in sides if side[0] == drains[name]] or sides[:1]
        source = [side for side in sides if side is not drain[0]]
        devices.add(name, drain[0][1:], source[0][1:])


def mos(cell, devices, x0, y0, width, length, strips, gates, names, drains, pmos, lvt=False):
    """One diffusion island: strips and gates alternate along x, gate contacts below.

    strips holds the net of each source or drain strip, gates and names the gate net and
    device of each finger, drains the drain net of each device. Returns strip and gate centres.
    """
    count = len(gates)
    assert len(strips) == count + 1
    strip_x, gate_x, x1 = diffusion(cell, x0, y0, width, length, count, pmos, lvt)
    gate_y = y0 - 0.55

    # gates with their contacts
    for x in gate_x:
        cell.box("poly", x - length / 2, gate_y - 0.165, x + length / 2, y0 + width + 0.13)
        cell.square("licon", x, gate_y, 0.17)
        cell.mcon(x, gate_y)
    cell.box("npc", gate_x[0] - 0.185, gate_y - 0.185, gate_x[-1] + 0.185, gate_y + 0.185)
    add_junctions(devices, width, strips, names, drains)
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


# capacitor banks
# pins on the MIM's plates' metals
PINS.update({"met3": (70, 16, 5), "met4": (71, 16, 5)})
