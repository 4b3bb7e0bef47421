import json
import os
from collections import defaultdict

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
DEVICE_AREAS = [((1, 0), (5, 0)), ((128, 0),)]  # MOS gate (Activ and GatPoly), resistor body (PolyRes)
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
        self.groups = {}  # matched group name to its fingers' names and device areas

    # SHAPES
    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(self.mirror * pya.DBox(x1, y1, x2, y2))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vertical(self, name, x, y1, y2, width=0.3):
        self.box(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def horizontal(self, name, y, x1, x2, width=0.3):
        self.box(name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def place(self, pcell, params, x, y, rotation=0, finger=None):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit's library SG13_dev gave no {pcell}; its loading errors are printed above")
        trans = self.mirror * pya.DTrans(rotation, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        if finger:
            self.record(finger, cell, trans)
        return cell

    # MATCHED GROUPS
    # A finger is (group, name). Its device area is read back from the PCell as drawn, so the record
    # holds what the GDS holds and not what the script meant.
    def record(self, finger, cell, trans):
        group, name = finger
        area = pya.Region()
        for layers in DEVICE_AREAS:
            part = self.cell_region(cell, layers[0])
            for layer in layers[1:]:
                part &= self.cell_region(cell, layer)
            area += part
        parts = list(area.merged().each())
        if len(parts) != 1 or not parts[0].is_box():
            raise ValueError(f"{name}: the {cell.name} PCell has {len(parts)} device areas, not one box")
        box = area.transformed(trans.to_itype(self.layout.dbu)).bbox().to_dtype(self.layout.dbu)
        fingers = self.groups.setdefault(group, [])
        if name in (known for known, _ in fingers):
            raise ValueError(f"{name} is named twice in group {group}")
        fingers.append((name, box))

    def cell_region(self, cell, layer):
        index = self.layout.find_layer(*layer)
        return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))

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
    def upright(self, kind, w, l, x, y, nets, above, below, rail, finger=None):
        source, gate, drain = nets
        self.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y, finger=finger)
        gate_x = x + 0.34 + l / 2
        if l < 0.3:
            # A gate shorter than the contact's landing leaves the channel on a neck of its own
            # length, so the landing clears the source and drain contacts.
            self.box("GatPoly", x + 0.34, y - 0.18, x + 0.34 + l, y)
            self.box("GatPoly", gate_x - 0.15, y - 0.49, gate_x + 0.15, y - 0.18)
        else:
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
    def turned(self, kind, w, l, x, y, nets, above, below, finger=None):
        source, gate, drain = nets
        self.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x + w, y, 1, finger=finger)
        gate_y = y + 0.34 + l - 0.15
        self.box("GatPoly", x - 0.53, gate_y - 0.15, x - 0.1, gate_y + 0.15)
        self.square("Cont", x - 0.38, gate_y, 0.16)
        self.square("Metal1", x - 0.38, gate_y, 0.26)
        self.pin(x - 0.38, gate_y, above[gate], 0.26)
        self.pin(x + w / 2, y + 0.15, below[source], 0.3)
        self.pin(x + w / 2, y + l + 0.53, above[drain], 0.3)
        return x + w

    # Dummy with its channel along y. Gate, source and drain are tied by a Metal1 bar on the gate
    # contact's side, which runs down to the rail at rail_y.
    def turned_dummy(self, kind, w, l, x, y, rail_y):
        self.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x + w, y, 1)
        gate_y = y + 0.34 + l - 0.15
        self.box("GatPoly", x - 0.53, gate_y - 0.15, x - 0.1, gate_y + 0.15)
        self.square("Cont", x - 0.38, gate_y, 0.16)
        self.box("Metal1", x - 0.51, rail_y, x - 0.25, y + l + 0.61)
        self.box("Metal1", x - 0.51, y + 0.07, x + 0.1, y + 0.23)
        self.box("Metal1", x - 0.51, y + l + 0.45, x + 0.1, y + l + 0.61)
        return x + w

    # fingers, when given, names each device of the row as (group, name), or None for one outside any group.
    # tie, when given, draws the rotated row's dummies (source, gate and drain on one net) with turned_dummy.
    def row(self, devices, right, y, gap, above, below=None, rail=None, rotated=False, fingers=None, tie=None):
        width = sum((w if rotated else l + 0.68) for _, w, l, _ in devices) + gap * (len(devices) - 1)
        x = left = right - width
        for (kind, w, l, nets), finger in zip(devices, fingers or [None] * len(devices), strict=True):
            if rotated and tie is not None and len(set(nets)) == 1:
                x = self.turned_dummy(kind, w, l, x, y, tie) + gap
            elif rotated:
                x = self.turned(kind, w, l, x, y, nets, above, below, finger) + gap
            else:
                x = self.upright(kind, w, l, x, y, nets, above, below, rail, finger) + gap
        return left

    # RESISTOR ROW
    # Ten rhigh segments of R's geometry at x(position), dummies at 0 and 9 (names maps a position to
    # its segment). Each link joins two segments' ends on Metal2 at a depth below the row, or a
    # height above it.
    def resistor_row(self, x, names, links_low, links_high, bottom, length):
        low, top = bottom - 0.28, bottom + length + 0.28  # contact strip centres
        for position in range(10):
            finger = ("resistors", names[position]) if position in names else None
            self.place("rhigh", {"w": "1.4u", "l": f"{length}u", "b": 0, "Calculate": "R"}, x(position) - 0.7, bottom,
                       finger=finger)
        links = [(first, second, low, low - depth) for first, second, depth in links_low]
        links += [(first, second, top, top + height) for first, second, height in links_high]
        for first, second, end, y in links:
            for position in (first, second):
                self.pin(x(position), end, y, 0.3)
            self.horizontal("Metal2", y, x(first), x(second))

    def tracks(self, nets, extend={}):
        for net, y in nets.items():
            xs = self.reach[round(y, 3)] + extend.get(net, [])
            self.horizontal("Metal2", y, min(xs) - 0.3, max(xs) + 0.3)

    # PLACED CELLS
    # A drawn leaf is read from its own GDS and copied in whole, so that its PCell variants keep
    # their own cells; a leaf placed twice is copied once. Its port labels come back in the placed
    # cell's coordinates. rotation counts quarter turns, after a mirror about the x axis.
    def leaf(self, name, x, y, rotation=0, mirror=False):
        source = pya.Layout()
        source.read(os.path.join(ROOT, "build", "gds", name + ".gds"))
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            cell.copy_tree(source.cell(name))
        trans = pya.DTrans(rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        ports = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            if info.datatype != 25:
                continue
            metal = next(key for key, number in LAYERS.items() if number == (info.layer, 0))
            for shape in source.cell(name).shapes(index).each():
                if shape.is_text():
                    text = shape.text.to_dtype(source.dbu)
                    ports.setdefault(text.string, []).append((metal, trans * pya.DPoint(text.x, text.y)))
        return trans * source.cell(name).dbbox(), ports

    # WRITE
    # The matched groups go beside the GDS as CELL.groups.json, in um, for the cover check. A cell
    # that names no group leaves no list, not an old one, so that the check fails on it.
    def write(self):
        folder = os.path.join(ROOT, "build", "gds")
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, self.top.name + ".gds"))
        groups_path = os.path.join(folder, self.top.name + ".groups.json")
        if os.path.exists(groups_path):
            os.remove(groups_path)
        if self.groups:
            groups = [{"name": group, "fingers": [{"name": name, "box": [round(value, 4) for value in
                                                                          (box.left, box.bottom, box.right, box.top)]}
                                                   for name, box in fingers]}
                      for group, fingers in self.groups.items()]
            record = {"cell": self.top.name, "unit": "um", "groups": groups}
            with open(groups_path, "w") as handle:
                json.dump(record, handle, indent=1)
                handle.write("\n")


def tracks_above(y_top, nets):
    return {net: y_top + 0.9 + PITCH * index for index, net in enumerate(nets)}
