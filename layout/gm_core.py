import os
from collections import defaultdict

import pya

# LAYOUT AND LAYERS
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("gm_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
PITCH = 0.8  # M2 track pitch

# Every shape is drawn through this transform, which mirrors the right half.
mirror = pya.DTrans()
reach = defaultdict(list)  # via x positions by track height


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(mirror * pya.DBox(x1, y1, x2, y2))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vertical(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(name, y, x1, x2, width=0.3):
    box(name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def place(pcell, params, x, y, rotation=0):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), mirror * pya.DTrans(rotation, False, x, y)))


def via(level, x, y, pad=0.3):
    square(METALS[level - 1], x, y, pad)
    square(METALS[level], x, y, pad)
    square(f"Via{level}", x, y, 0.19)


def stack(x, y, upto):
    for level in range(1, upto):
        via(level, x, y, 0.4)


def column(x, *ys):
    vertical("Metal3", x, min(ys) - 0.15, max(ys) + 0.15)
    for y in ys:
        via(2, x, y)


def label(text, metal, x, y):
    number = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50}[metal]
    top.shapes(ly.layer(number, 25)).insert(pya.DText(text, mirror * pya.DTrans(x, y)))


# DEVICES
def pin(x, y_from, y_to, width, rail=False):
    vertical("Metal1", x, y_from, y_to, width)
    if not rail:
        via(1, x, y_to)
        reach[round(y_to, 3)].append(x)


# Channel along x. Source and drain leave upwards, the gate contact below the device.
def upright(kind, w, l, x, y, nets, above, below, rail):
    source, gate, drain = nets
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
    gate_x = x + 0.34 + l / 2
    box("GatPoly", gate_x - 0.15, y - 0.49, gate_x + 0.15, y)
    square("Cont", gate_x, y - 0.34, 0.16)
    square("Metal1", gate_x, y - 0.34, 0.26)
    strips = [(x + 0.15, source), (x + l + 0.53, drain)]
    if source == gate == drain:
        # Dummy gate, source and drain are tied below the device and the source goes to the rail.
        box("Metal1", x + 0.07, y - 0.47, x + l + 0.61, y - 0.21)
        for strip_x, _ in strips:
            vertical("Metal1", strip_x, y - 0.47, y, 0.16)
        strips = strips[:1]
    else:
        pin(gate_x, y - 0.34, below[gate], 0.26)
    for strip_x, net in strips:
        if net == rail[0]:
            pin(strip_x, y + w, rail[1] + 0.5, 0.16, rail=True)
        else:
            pin(strip_x, y + w, above[net], 0.16)
    return x + l + 0.68


# Channel along y. The source leaves downwards, the drain and a side gate contact upwards.
def turned(kind, w, l, x, y, nets, above, below):
    source, gate, drain = nets
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x + w, y, 1)
    gate_y = y + 0.34 + l - 0.15
    box("GatPoly", x - 0.53, gate_y - 0.15, x - 0.1, gate_y + 0.15)
    square("Cont", x - 0.38, gate_y, 0.16)
    square("Metal1", x - 0.38, gate_y, 0.26)
    pin(x - 0.38, gate_y, above[gate], 0.26)
    pin(x + w / 2, y + 0.15, below[source], 0.3)
    pin(x + w / 2, y + l + 0.53, above[drain], 0.3)
    return x + w


def row(devices, right, y, gap, above, below=None, rail=None, rotated=False):
    width = sum((w if rotated else l + 0.68) for _, w, l, _ in devices) + gap * (len(devices) - 1)
    x = left = right - width
    for kind, w, l, nets in devices:
        if rotated:
            x = turned(kind, w, l, x, y, nets, above, below) + gap
        else:
            x = upright(kind, w, l, x, y, nets, above, below, rail) + gap
    return left


def tracks(nets, extend={}):
    for net, y in nets.items():
        xs = reach[round(y, 3)] + extend.get(net, [])
        horizontal("Metal2", y, min(xs) - 0.3, max(xs) + 0.3)


def tap(kind, x1, y1, x2, y2):
    place(kind, {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
    box("Metal1", x1, y1, x2, y2)


def tracks_above(y_top, nets):
    return {net: y_top + 0.9 + PITCH * index for index, net in enumerate(nets)}


# FLOORPLAN
RIGHT = -14.5  # inner edge of the unit rows, clear of the resistor row
Y_T = 0.0
Y_I = Y_T + 4.68 + 0.9 + 3 * PITCH + 2.5
Y_L = Y_I + 20.68 + 0.9 + 4 * PITCH + 2.8
Y_P = Y_L + 9.5
Y_N = Y_P + 23.0
Y_K = Y_N + 8.0 + 0.9 + 2 * PITCH + 1.0
CROSS = {-1: Y_P + 19.5, 1: Y_P + 20.5}  # M4 output crossing, by side
OUT_N = -2.3  # column of the NMOS output, between both units' in columns

RES_PITCH = 2.4
RES_BOTTOM = 3.0
RES_LENGTH = 48.4


def res_x(position):
    return (position - 4.5) * RES_PITCH


RES_TOP = RES_BOTTOM + RES_LENGTH + 0.28  # contact strip centres
RES_LOW = RES_BOTTOM - 0.28


def half(side, unit, a_x, in_x):
    global mirror
    mirror = pya.DTrans() if side < 0 else pya.DTrans(pya.DTrans.M90)
    reach.clear()
    nmos, pmos = "nmos", "pmos"

    # TAIL ROW
    above_t = tracks_above(Y_T + 4.68, ["ts", "tail", "nb", "en"])
    below_t = {"ts": Y_T - 0.9, "vss": Y_T - 1.7}
    m5 = (nmos, 1, 4, ("vss", "nb", "ts"))
    left_t = row([m5, m5, (nmos, 1, 4, ("ts", "en", "tail")), m5, m5], RIGHT, Y_T, 1.0,
                 above_t, below_t, rotated=True)

    # INPUT PAIR
    above_i = tracks_above(Y_I + 20.68, ["d1", "gp", "vref", "fb", "vss"])
    below_i = {"tail": Y_I - 0.9, "vss": Y_I - 1.7}
    dummy = (nmos, 1, 20, ("vss", "vss", "vss"))
    m1 = (nmos, 1, 20, ("tail", "fb", "d1"))
    m2 = (nmos, 1, 20, ("tail", "vref", "gp"))
    left_i = row([dummy, m1, m2, m2, m1, dummy], RIGHT, Y_I, 1.0, above_i, below_i, rotated=True)

    # LOADS
    above_l = {"d1": Y_L + 4.9, "gp": Y_L + 5.7}
    below_l = {"d1": Y_L - 1.2, "en": Y_L - 2.0}
    rail_l = ("vdd", Y_L + 6.5)
    dummy = (pmos, 4, 3, ("vdd", "vdd", "vdd"))
    m3 = (pmos, 4, 3, ("vdd", "d1", "d1"))
    m4 = (pmos, 4, 3, ("vdd", "d1", "gp"))
    left_l = row([dummy, m3, m4, m4, m3, dummy, (pmos, 0.5, 1, ("vdd", "en", "gp"))], RIGHT, Y_L, 0.5,
                 above_l, below_l, rail_l)

    # PMOS COPIES ON GP
    above_p = tracks_above(Y_P + 16, ["a", "gcas", "out"])
    below_p = {"gp": Y_P - 1.2}
    rail_p = ("vdd", Y_P + 19.3)
    dummy = (pmos, 16, 4, ("vdd", "vdd", "vdd"))
    mpb = (pmos, 16, 4, ("vdd", "gp", "a"))
    mpc = (pmos, 16, 4, ("vdd", "gp", "gcas"))
    mpo = (pmos, 16, 4, ("vdd", "gp", "out"))
    left_p = row([dummy, mpb, mpc, mpo, mpo, mpc, mpb, dummy], RIGHT, Y_P, 0.5, above_p, below_p, rail_p)

    # NMOS COPIES ON GN
    above_n = tracks_above(Y_N + 8, ["gn", "nbd", "dp"])
    below_n = {"gn": Y_N - 1.2, "en_b": Y_N - 2.0}
    rail_n = ("vss", Y_N + 11.3)
    dummy = (nmos, 8, 6, ("vss", "vss", "vss"))
    mnb = (nmos, 8, 6, ("vss", "gn", "nbd"))
    mnc = (nmos, 8, 6, ("vss", "gn", "gn"))
    mno = (nmos, 8, 6, ("vss", "gn", "dp"))
    msn = (nmos, 0.5, 1, ("vss", "en_b", "gn"))
    left_n = row([dummy, mnb, mnc, mno, mno, mnc, mnb, dummy, msn], RIGHT, Y_N, 0.5, above_n, below_n, rail_n)

    # CASCODES
    above_k = tracks_above(Y_K + 8.68, ["gcas", "in", "out"])
    cascode_right = RIGHT + 1.9 + 3 * 3 + 2 * 1.0
    row([(nmos, 3, 8, ("nbd", "gcas", "in")), (nmos, 3, 8, ("gn", "gcas", "gcas")),
         (nmos, 3, 8, ("dp", "gcas", "out"))], cascode_right, Y_K, 1.0, above_k, above_n, rotated=True)

    # TRACKS
    column_ts, column_d1, column_vss, column_vdd = -24.4, -26.4, -28.5, -42.5
    column_gp, column_en, column_gn, column_gcas, column_out_p, column_out_n = -13.6, -13.0, -13.9, -11.0, -12.0, OUT_N
    tap_x = column_vss + 1.2
    tracks(above_t, {"ts": [column_ts], "tail": [column_ts], "nb": [0], "en": [0]})
    tracks(below_t, {"ts": [column_ts], "vss": [tap_x, 0]})
    tracks(above_i, {"d1": [column_d1], "gp": [column_gp], "vref": [0], "vss": [column_vss]})
    tracks(below_i, {"tail": [column_ts], "vss": [tap_x]})
    tracks(above_l, {"d1": [column_d1], "gp": [column_gp]})
    tracks(below_l, {"d1": [column_d1], "en": [column_en]})
    tracks(above_p, {"a": [a_x], "gcas": [column_gcas], "out": [column_out_p]})
    tracks(below_p, {"gp": [column_gp]})
    tracks(above_n, {"gn": [column_gn]})
    tracks(below_n, {"gn": [column_gn], "en_b": [0]})
    tracks(above_k, {"gcas": [column_gcas], "in": [in_x], "out": [column_out_n]})

    # TAPS AND WELLS
    tap("ptap1", column_vss + 0.7, below_t["vss"] - 0.5, column_vss + 1.7, above_i["vss"] + 0.5)
    for y in (below_t["vss"], below_i["vss"], above_i["vss"]):
        via(1, tap_x, y)
    tap("ntap1", column_vdd - 0.7, rail_l[1], RIGHT, rail_l[1] + 1.0)
    tap("ntap1", left_p, rail_p[1], RIGHT, rail_p[1] + 1.0)
    box("Metal1", RIGHT, rail_p[1] + 0.03, 0, rail_p[1] + 0.97)
    tap("ptap1", left_n, rail_n[1], RIGHT, rail_n[1] + 1.0)
    box("NWell", column_vdd - 0.94, Y_L - 0.31, RIGHT + 0.31, Y_P - 0.31)
    box("NWell", left_p - 0.31, Y_P - 0.31, RIGHT + 0.31, rail_p[1] + 1.24)
    box("pSD", left_l - 0.18, Y_L - 0.3, RIGHT + 0.18, Y_L + 4.3)
    box("pSD", left_p - 0.18, Y_P - 0.3, RIGHT + 0.18, Y_P + 16.3)

    # COLUMNS
    column(column_ts, below_t["ts"], above_t["ts"])
    column(column_ts, above_t["tail"], below_i["tail"])
    column(column_d1, above_i["d1"], below_l["d1"], above_l["d1"])
    column(column_en, above_t["en"], below_l["en"])
    column(column_gn, below_n["gn"], above_n["gn"])
    column(column_gcas, above_p["gcas"], above_k["gcas"])
    column(column_vss, above_i["vss"])
    vertical("Metal3", column_vss, above_i["vss"], rail_n[1] + 0.5)
    stack(column_vss, rail_n[1] + 0.5, 3)
    vertical("Metal3", column_vdd, rail_l[1] + 0.5, rail_p[1] + 0.5)
    stack(column_vdd, rail_l[1] + 0.5, 3)
    stack(column_vdd, rail_p[1] + 0.5, 3)

    # DOMINANT POLE CAPACITOR
    # The MIM lies over the PMOS rows. Its top plate (gp) comes down on the gp column, its bottom plate on the rail.
    cap_x, cap_y = -38.0, Y_P - 3.0
    place("cmim", {"w": "20u", "l": "20u"}, cap_x, cap_y)
    cap_stack_y = Y_P + 7.0
    place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1"}, column_gp, cap_stack_y)
    box("TopMetal1", cap_x + 19.0, cap_stack_y - 0.82, column_gp + 0.82, cap_stack_y + 0.82)
    column(column_gp, above_i["gp"], above_l["gp"], below_p["gp"])
    vertical("Metal3", column_gp, below_p["gp"], cap_stack_y)
    plate_x = cap_x + 16.0
    box("Metal5", plate_x - 1.0, cap_y + 19.0, plate_x + 1.0, rail_p[1] + 1.0)
    place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"}, plate_x, rail_p[1] + 0.5)

    # RESISTOR ENDS AND OUTPUT CROSSING
    for x, y in ((a_x, above_p["a"]), (in_x, above_k["in"])):
        stack(x, RES_TOP, 3)
        column(x, RES_TOP, y)
    column(column_out_p, above_p["out"])
    vertical("Metal3", column_out_p, above_p["out"], CROSS[side])
    via(3, column_out_p, CROSS[side])
    column(column_out_n, above_k["out"])
    vertical("Metal3", column_out_n, CROSS[-side], above_k["out"])
    via(3, column_out_n, CROSS[-side])

    # PORTS
    label(f"a{unit}", "Metal2", a_x - 1.0, above_p["a"])
    fb_xs = reach[round(above_i["fb"], 3)]
    label(f"fb{unit}", "Metal2", sum(fb_xs) / len(fb_xs), above_i["fb"])
    label("inp" if unit == 1 else "inn", "Metal2", in_x - 0.5, above_k["in"])
    mirror = pya.DTrans()
    return above_t, above_i, below_n, rail_p


# UNITS
# Unit 1 is drawn on the left. Its R1 and R4 take resistor positions 1 and 4, unit 2 takes 7 and 6.
above_t, above_i, below_n, rail_p = half(-1, 1, res_x(1), res_x(4))
half(1, 2, -res_x(7), -res_x(6))

# RESISTOR ROW
# The chain ends (a and in) are on top, so the current alternates in direction from segment to segment.
for position in range(10):
    place("rhigh", {"w": "1.4u", "l": f"{RES_LENGTH}u", "b": 0, "Calculate": "R"}, res_x(position) - 0.7, RES_BOTTOM)

links_low = [(1, 8, RES_LOW - 3.3), (7, 2, RES_LOW - 2.5), (3, 6, RES_LOW - 1.7), (5, 4, RES_LOW - 0.9)]
links_high = [(8, 5, RES_TOP + 0.9), (2, 3, RES_TOP + 0.9)]
for first, second, y in links_low:
    for position in (first, second):
        pin(res_x(position), RES_LOW, y, 0.3)
    horizontal("Metal2", y, res_x(first), res_x(second))
for first, second, y in links_high:
    for position in (first, second):
        pin(res_x(position), RES_TOP, y, 0.3)
    horizontal("Metal2", y, res_x(first), res_x(second))

# DUMMY SEGMENTS TO VSS
tap_y = Y_T - 1.7
tap("ptap1", -12.4, tap_y - 0.5, 12.4, tap_y + 0.5)
for sign in (-1, 1):
    end = sign * res_x(9)
    outer = end + sign * 1.35
    box("Metal1", min(end, outer) - 0.15, RES_TOP - 0.13, max(end, outer) + 0.15, RES_TOP + 0.13)
    box("Metal1", min(end, outer) - 0.15, RES_LOW - 0.13, max(end, outer) + 0.15, RES_LOW + 0.13)
    vertical("Metal1", outer, tap_y, RES_TOP + 0.13)
    for x in (sign * 4.0, sign * 11.0):
        via(1, x, tap_y)

# OUTPUT CROSSING
horizontal("Metal4", CROSS[-1], -12.0, -OUT_N)
horizontal("Metal4", CROSS[1], OUT_N, 12.0)

# SHARED PORTS
label("vdd", "Metal1", -6.0, rail_p[1] + 0.5)
label("vss", "Metal2", 0, Y_T - 1.7)
label("vref", "Metal2", 0, above_i["vref"])
label("nb", "Metal2", 0, above_t["nb"])
label("en", "Metal2", 0, above_t["en"])
label("en_b", "Metal2", 0, below_n["en_b"])
label("outn", "Metal4", 0, CROSS[-1])
label("outp", "Metal4", 0, CROSS[1])

# WRITE
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
ly.write(os.path.join(root, "build", "gds", "gm_core.gds"))
