import os
from collections import defaultdict

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
PITCH = 0.8  # M2 track pitch
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Drawing:
    """One top cell drawn from the kit's PCells, with every shape through a settable mirror."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.mirror = pya.DTrans()
        self.reach = defaultdict(list)  # via x positions by track height

    # SHAPES
    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(self.mirror * pya.DBox(x1, y1, x2, y2))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vertical(self, name, x, y1, y2, width=0.3):
        self.box(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def horizontal(self, name, y, x1, x2, width=0.3):
        self.box(name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def place(self, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), self.mirror * pya.DTrans(rotation, False, x, y)))

    def via(self, level, x, y, pad=0.3):
        self.square(METALS[level - 1], x, y, pad)
        self.square(METALS[level], x, y, pad)
        self.square(f"Via{level}", x, y, 0.19)

    def stack(self, x, y, upto):
        for level in range(1, upto):
            self.via(level, x, y, 0.4)

    def column(self, x, *ys):
        self.vertical("Metal3", x, min(ys) - 0.15, max(ys) + 0.15)
        for y in ys:
            self.via(2, x, y)

    def label(self, text, metal, x, y):
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, self.mirror * pya.DTrans(x, y)))

    def tap(self, kind, x1, y1, x2, y2):
        self.place(kind, {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
        self.box("Metal1", x1, y1, x2, y2)

    # DEVICES
    def pin(self, x, y_from, y_to, width, rail=False):
        self.vertical("Metal1", x, y_from, y_to, width)
        if not rail:
            self.via(1, x, y_to)
            self.reach[round(y_to, 3)].append(x)

    # Channel along x. Source and drain leave upwards, the gate contact below the device.
    def upright(self, kind, w, l, x, y, nets, above, below, rail):
        source, gate, drain = nets
        self.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
        gate_x = x + 0.34 + l / 2
        self.box("GatPoly", gate_x - 0.15, y - 0.49, gate_x + 0.15, y)
        self.square("Cont", gate_x, y - 0.34, 0.16)
        self.square("Metal1", gate_x, y - 0.34, 0.26)
        strips = [(x + 0.15, source), (x + l + 0.53, drain)]
        if source == gate == drain:
            # Dummy gate, source and drain are tied below the device and the source goes to the rail.
            self.box("Metal1", x + 0.07, y - 0.47, x + l + 0.61, y - 0.21)
            for strip_x, _ in strips:
                self.vertical("Metal1", strip_x, y - 0.47, y, 0.16)
            strips = strips[:1]
        else:
            self.pin(gate_x, y - 0.34, below[gate], 0.26)
        for strip_x, net in strips:
            if net == rail[0]:
                self.pin(strip_x, y + w, rail[1] + 0.5, 0.16, rail=True)
            else:
                self.pin(strip_x, y + w, above[net], 0.16)
        return x + l + 0.68

    # Channel along y. The source leaves downwards, the drain and a side gate contact upwards.
    def turned(self, kind, w, l, x, y, nets, above, below):
        source, gate, drain = nets
        self.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x + w, y, 1)
        gate_y = y + 0.34 + l - 0.15
        self.box("GatPoly", x - 0.53, gate_y - 0.15, x - 0.1, gate_y + 0.15)
        self.square("Cont", x - 0.38, gate_y, 0.16)
        self.square("Metal1", x - 0.38, gate_y, 0.26)
        self.pin(x - 0.38, gate_y, above[gate], 0.26)
        self.pin(x + w / 2, y + 0.15, below[source], 0.3)
        self.pin(x + w / 2, y + l + 0.53, above[drain], 0.3)
        return x + w

    def row(self, devices, right, y, gap, above, below=None, rail=None, rotated=False):
        width = sum((w if rotated else l + 0.68) for _, w, l, _ in devices) + gap * (len(devices) - 1)
        x = left = right - width
        for kind, w, l, nets in devices:
            if rotated:
                x = self.turned(kind, w, l, x, y, nets, above, below) + gap
            else:
                x = self.upright(kind, w, l, x, y, nets, above, below, rail) + gap
        return left

    def tracks(self, nets, extend={}):
        for net, y in nets.items():
            xs = self.reach[round(y, 3)] + extend.get(net, [])
            self.horizontal("Metal2", y, min(xs) - 0.3, max(xs) + 0.3)

    # WRITE
    def write(self):
        folder = os.path.join(ROOT, "build", "gds")
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, self.top.name + ".gds"))


def tracks_above(y_top, nets):
    return {net: y_top + 0.9 + PITCH * index for index, net in enumerate(nets)}
