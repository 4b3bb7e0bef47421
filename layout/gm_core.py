import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PITCH, Drawing, tracks_above  # noqa: E402

draw = Drawing("gm_core")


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
    draw.mirror = pya.DTrans() if side < 0 else pya.DTrans(pya.DTrans.M90)
    draw.reach.clear()
    nmos, pmos = "nmos", "pmos"
    own = f"X{unit}."  # the unit's instance in the schematic
    copy_p, copy_n, cascode = ("X3.MPN", "X3.MNP", "X3.MKP") if unit == 1 else ("X3.MPP", "X3.MNN", "X3.MKN")

    def names(group, *devices):
        return [None if device is None else (f"{group}_{unit}", device) for device in devices]

    # TAIL ROW
    above_t = tracks_above(Y_T + 4.68, ["ts", "tail", "nb", "en"])
    below_t = {"ts": Y_T - 0.9, "vss": Y_T - 1.7}
    m5 = (nmos, 1, 4, ("vss", "nb", "ts"))
    left_t = draw.row([m5, m5, (nmos, 1, 4, ("ts", "en", "tail")), m5, m5], RIGHT, Y_T, 1.0,
                 above_t, below_t, rotated=True)

    # INPUT PAIR
    above_i = tracks_above(Y_I + 20.68, ["d1", "gp", "vref", "fb", "vss"])
    below_i = {"tail": Y_I - 0.9, "vss": Y_I - 1.7}
    dummy = (nmos, 1, 20, ("vss", "vss", "vss"))
    m1 = (nmos, 1, 20, ("tail", "fb", "d1"))
    m2 = (nmos, 1, 20, ("tail", "vref", "gp"))
    left_i = draw.row([dummy, m1, m2, m2, m1, dummy], RIGHT, Y_I, 1.0, above_i, below_i, rotated=True,
                      fingers=names("input_pair", None, own + "M1a", own + "M2a", own + "M2b", own + "M1b", None))

    # LOADS
    above_l = {"d1": Y_L + 4.9, "gp": Y_L + 5.7}
    below_l = {"d1": Y_L - 1.2, "en": Y_L - 2.0}
    rail_l = ("vdd", Y_L + 6.5)
    dummy = (pmos, 4, 3, ("vdd", "vdd", "vdd"))
    m3 = (pmos, 4, 3, ("vdd", "d1", "d1"))
    m4 = (pmos, 4, 3, ("vdd", "d1", "gp"))
    left_l = draw.row([dummy, m3, m4, m4, m3, dummy, (pmos, 0.5, 1, ("vdd", "en", "gp"))], RIGHT, Y_L, 0.5,
                 above_l, below_l, rail_l,
                 fingers=names("loads", None, own + "M3a", own + "M4a", own + "M4b", own + "M3b", None, None))

    # PMOS COPIES ON GP
    above_p = tracks_above(Y_P + 16, ["a", "gcas", "out"])
    below_p = {"gp": Y_P - 1.2}
    rail_p = ("vdd", Y_P + 19.3)
    dummy = (pmos, 16, 4, ("vdd", "vdd", "vdd"))
    mpb = (pmos, 16, 4, ("vdd", "gp", "a"))
    mpc = (pmos, 16, 4, ("vdd", "gp", "gcas"))
    mpo = (pmos, 16, 4, ("vdd", "gp", "out"))
    left_p = draw.row([dummy, mpb, mpc, mpo, mpo, mpc, mpb, dummy], RIGHT, Y_P, 0.5, above_p, below_p, rail_p,
                      fingers=names("pmos_copies", None, own + "MPBa", own + "MPCa", copy_p + "a", copy_p + "b",
                                    own + "MPCb", own + "MPBb", None))

    # NMOS COPIES ON GN
    above_n = tracks_above(Y_N + 8, ["gn", "nbd", "dp"])
    below_n = {"gn": Y_N - 1.2, "en_b": Y_N - 2.0}
    rail_n = ("vss", Y_N + 11.3)
    dummy = (nmos, 8, 6, ("vss", "vss", "vss"))
    mnb = (nmos, 8, 6, ("vss", "gn", "nbd"))
    mnc = (nmos, 8, 6, ("vss", "gn", "gn"))
    mno = (nmos, 8, 6, ("vss", "gn", "dp"))
    msn = (nmos, 0.5, 1, ("vss", "en_b", "gn"))
    left_n = draw.row([dummy, mnb, mnc, mno, mno, mnc, mnb, dummy, msn], RIGHT, Y_N, 0.5, above_n, below_n, rail_n,
                      fingers=names("nmos_copies", None, own + "MNBa", own + "MNCa", copy_n + "a", copy_n + "b",
                                    own + "MNCb", own + "MNBb", None, None))

    # CASCODES
    above_k = tracks_above(Y_K + 8.68, ["gcas", "in", "out"])
    cascode_right = RIGHT + 1.9 + 3 * 3 + 2 * 1.0
    draw.row([(nmos, 3, 8, ("nbd", "gcas", "in")), (nmos, 3, 8, ("gn", "gcas", "gcas")),
         (nmos, 3, 8, ("dp", "gcas", "out"))], cascode_right, Y_K, 1.0, above_k, above_n, rotated=True,
         fingers=names("cascodes", own + "MKB", own + "MX", cascode))

    # TRACKS
    column_ts, column_d1, column_vss, column_vdd = -24.4, -26.4, -28.5, -42.5
    column_gp, column_en, column_gn, column_gcas, column_out_p, column_out_n = -13.6, -13.0, -13.9, -11.0, -12.0, OUT_N
    tap_x = column_vss + 1.2
    draw.tracks(above_t, {"ts": [column_ts], "tail": [column_ts], "nb": [0], "en": [0]})
    draw.tracks(below_t, {"ts": [column_ts], "vss": [tap_x, 0]})
    draw.tracks(above_i, {"d1": [column_d1], "gp": [column_gp], "vref": [0], "vss": [column_vss]})
    draw.tracks(below_i, {"tail": [column_ts], "vss": [tap_x]})
    draw.tracks(above_l, {"d1": [column_d1], "gp": [column_gp]})
    draw.tracks(below_l, {"d1": [column_d1], "en": [column_en]})
    draw.tracks(above_p, {"a": [a_x], "gcas": [column_gcas], "out": [column_out_p]})
    draw.tracks(below_p, {"gp": [column_gp]})
    draw.tracks(above_n, {"gn": [column_gn]})
    draw.tracks(below_n, {"gn": [column_gn], "en_b": [0]})
    draw.tracks(above_k, {"gcas": [column_gcas], "in": [in_x], "out": [column_out_n]})

    # TAPS AND WELLS
    draw.tap("ptap1", column_vss + 0.7, below_t["vss"] - 0.5, column_vss + 1.7, above_i["vss"] + 0.5)
    for y in (below_t["vss"], below_i["vss"], above_i["vss"]):
        draw.via(1, tap_x, y)
    draw.tap("ntap1", column_vdd - 0.7, rail_l[1], RIGHT, rail_l[1] + 1.0)
    draw.tap("ntap1", left_p, rail_p[1], RIGHT, rail_p[1] + 1.0)
    draw.box("Metal1", RIGHT, rail_p[1] + 0.03, 0, rail_p[1] + 0.97)
    draw.tap("ptap1", left_n, rail_n[1], RIGHT, rail_n[1] + 1.0)
    draw.box("NWell", column_vdd - 0.94, Y_L - 0.31, RIGHT + 0.31, Y_P - 0.31)
    draw.box("NWell", left_p - 0.31, Y_P - 0.31, RIGHT + 0.31, rail_p[1] + 1.24)
    draw.box("pSD", left_l - 0.18, Y_L - 0.3, RIGHT + 0.18, Y_L + 4.3)
    draw.box("pSD", left_p - 0.18, Y_P - 0.3, RIGHT + 0.18, Y_P + 16.3)

    # COLUMNS
    draw.column(column_ts, below_t["ts"], above_t["ts"])
    draw.column(column_ts, above_t["tail"], below_i["tail"])
    draw.column(column_d1, above_i["d1"], below_l["d1"], above_l["d1"])
    draw.column(column_en, above_t["en"], below_l["en"])
    draw.column(column_gn, below_n["gn"], above_n["gn"])
    draw.column(column_gcas, above_p["gcas"], above_k["gcas"])
    draw.column(column_vss, above_i["vss"])
    draw.vertical("Metal3", column_vss, above_i["vss"], rail_n[1] + 0.5)
    draw.stack(column_vss, rail_n[1] + 0.5, 3)
    draw.vertical("Metal3", column_vdd, rail_l[1] + 0.5, rail_p[1] + 0.5)
    draw.stack(column_vdd, rail_l[1] + 0.5, 3)
    draw.stack(column_vdd, rail_p[1] + 0.5, 3)

    # DOMINANT POLE CAPACITOR
    # The MIM lies over the PMOS rows. Its top plate (gp) comes down on the gp column, its bottom plate on the rail.
    cap_x, cap_y = -38.0, Y_P - 3.0
    draw.place("cmim", {"w": "20u", "l": "20u"}, cap_x, cap_y)
    cap_stack_y = Y_P + 7.0
    draw.place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1"}, column_gp, cap_stack_y)
    draw.box("TopMetal1", cap_x + 19.0, cap_stack_y - 0.82, column_gp + 0.82, cap_stack_y + 0.82)
    draw.column(column_gp, above_i["gp"], above_l["gp"], below_p["gp"])
    draw.vertical("Metal3", column_gp, below_p["gp"], cap_stack_y)
    plate_x = cap_x + 16.0
    draw.box("Metal5", plate_x - 1.0, cap_y + 19.0, plate_x + 1.0, rail_p[1] + 1.0)
    draw.place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"}, plate_x, rail_p[1] + 0.5)

    # RESISTOR ENDS AND OUTPUT CROSSING
    for x, y in ((a_x, above_p["a"]), (in_x, above_k["in"])):
        draw.stack(x, RES_TOP, 3)
        draw.column(x, RES_TOP, y)
    draw.column(column_out_p, above_p["out"])
    draw.vertical("Metal3", column_out_p, above_p["out"], CROSS[side])
    draw.via(3, column_out_p, CROSS[side])
    draw.column(column_out_n, above_k["out"])
    draw.vertical("Metal3", column_out_n, CROSS[-side], above_k["out"])
    draw.via(3, column_out_n, CROSS[-side])

    # PORTS
    draw.label(f"a{unit}", "Metal2", a_x - 1.0, above_p["a"])
    fb_xs = draw.reach[round(above_i["fb"], 3)]
    draw.label(f"fb{unit}", "Metal2", sum(fb_xs) / len(fb_xs), above_i["fb"])
    draw.label("inp" if unit == 1 else "inn", "Metal2", in_x - 0.5, above_k["in"])
    draw.mirror = pya.DTrans()
    return above_t, above_i, below_n, rail_p


# UNITS
# Unit 1 is drawn on the left. Its R1 and R4 take resistor positions 1 and 4, unit 2 takes 7 and 6.
above_t, above_i, below_n, rail_p = half(-1, 1, res_x(1), res_x(4))
half(1, 2, -res_x(7), -res_x(6))

# RESISTOR ROW
# The chain ends (a and in) are on top, so the current alternates in direction from segment to segment.
SEGMENTS = {1: "X1.R1", 8: "X1.R2", 5: "X1.R3", 4: "X1.R4", 7: "X2.R1", 2: "X2.R2", 3: "X2.R3", 6: "X2.R4"}
for position in range(10):
    finger = ("resistors", SEGMENTS[position]) if position in SEGMENTS else None
    draw.place("rhigh", {"w": "1.4u", "l": f"{RES_LENGTH}u", "b": 0, "Calculate": "R"}, res_x(position) - 0.7, RES_BOTTOM,
               finger=finger)

links_low = [(1, 8, RES_LOW - 3.3), (7, 2, RES_LOW - 2.5), (3, 6, RES_LOW - 1.7), (5, 4, RES_LOW - 0.9)]
links_high = [(8, 5, RES_TOP + 0.9), (2, 3, RES_TOP + 0.9)]
for first, second, y in links_low:
    for position in (first, second):
        draw.pin(res_x(position), RES_LOW, y, 0.3)
    draw.horizontal("Metal2", y, res_x(first), res_x(second))
for first, second, y in links_high:
    for position in (first, second):
        draw.pin(res_x(position), RES_TOP, y, 0.3)
    draw.horizontal("Metal2", y, res_x(first), res_x(second))

# DUMMY SEGMENTS TO VSS
tap_y = Y_T - 1.7
draw.tap("ptap1", -12.4, tap_y - 0.5, 12.4, tap_y + 0.5)
for sign in (-1, 1):
    end = sign * res_x(9)
    outer = end + sign * 1.35
    draw.box("Metal1", min(end, outer) - 0.15, RES_TOP - 0.13, max(end, outer) + 0.15, RES_TOP + 0.13)
    draw.box("Metal1", min(end, outer) - 0.15, RES_LOW - 0.13, max(end, outer) + 0.15, RES_LOW + 0.13)
    draw.vertical("Metal1", outer, tap_y, RES_TOP + 0.13)
    for x in (sign * 4.0, sign * 11.0):
        draw.via(1, x, tap_y)

# OUTPUT CROSSING
draw.horizontal("Metal4", CROSS[-1], -12.0, -OUT_N)
draw.horizontal("Metal4", CROSS[1], OUT_N, 12.0)

# SHARED PORTS
draw.label("vdd", "Metal1", -6.0, rail_p[1] + 0.5)
draw.label("vss", "Metal2", 0, Y_T - 1.7)
draw.label("vref", "Metal2", 0, above_i["vref"])
draw.label("nb", "Metal2", 0, above_t["nb"])
draw.label("en", "Metal2", 0, above_t["en"])
draw.label("en_b", "Metal2", 0, below_n["en_b"])
draw.label("outn", "Metal4", 0, CROSS[-1])
draw.label("outp", "Metal4", 0, CROSS[1])

# WRITE
draw.write()
