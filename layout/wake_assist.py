import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PITCH, Drawing, tracks_above  # noqa: E402

draw = Drawing("wake_assist")

# FLOORPLAN
# Five rows stand right-aligned: the pull-down copies at the bottom, the NMOS logic above them,
# the PMOS logic with the timer copies and the two weak loads in one well, and the landing diode
# on top. A channel of Metal3 columns on the right joins the rows, and the timer capacitors stand
# beyond it, so their plates reach their columns through short straps. The ports leave on Metal3
# at the top edge.
RIGHT = 34.0
Y_A = 0.0
Y_B = 13.4
Y_C1 = 31.5
Y_C2 = 44.6
Y_D = 50.6
nmos, pmos = "nmos", "pmos"
NO_RAIL = ("", 0.0)

CHANNEL = ["vss", "nb", "pd", "en_b", "t1", "pull", "t2", "hold", "l1", "l2", "assist_b", "assist", "db", "xe", "xd",
           "gpq", "pb", "vdd"]
column = {net: RIGHT + 1.5 + PITCH * index for index, net in enumerate(CHANNEL)}
CAP_X = column["vdd"] + 3.0

# PULL-DOWN COPIES
# Twenty copies of the nb diode between a dummy at each end, sources down to the tie below the row.
above_a = tracks_above(Y_A + 4.68, ["nb", "pd", "vss"])
below_a = {"vss": Y_A - 1.0}
dummy = (nmos, 1, 4, ("vss", "vss", "vss"))
copy = (nmos, 1, 4, ("vss", "nb", "pd"))
left_a = draw.row([dummy] + [copy] * 20 + [dummy], RIGHT, Y_A, 1.0, above_a, below_a, rotated=True,
                  fingers=[None] + [("pull_down", f"MPD{index}") for index in range(20)] + [None])

# NMOS LOGIC
below_b = {net: Y_B - 1.2 - PITCH * index for index, net in enumerate(["en_b", "t1", "pull", "t2", "hold", "assist_b"])}
above_b = tracks_above(Y_B + 2, ["t1", "pull", "t2", "hold", "assist_b", "assist", "pd", "db", "xe"])
rail_b = ("vss", above_b["xe"] + 0.8)
left_b = draw.row([(nmos, 0.3, 0.15, ("vss", "en_b", "t1")),     # MR1
                   (nmos, 0.3, 0.15, ("vss", "en_b", "t2")),     # MR3
                   (nmos, 1, 1, ("vss", "t1", "pull")),          # MD1n
                   (nmos, 0.5, 0.5, ("vss", "pull", "t2")),      # MR2
                   (nmos, 1, 1, ("vss", "t2", "hold")),          # MD2n
                   (nmos, 0.5, 0.5, ("vss", "hold", "assist_b")),  # MB2n
                   (nmos, 1, 0.5, ("vss", "assist_b", "assist")),  # MB3n
                   (nmos, 1, 1, ("pd", "pull", "db")),           # MPS
                   (nmos, 2, 0.5, ("xe", "pull", "pd"))],        # MXS
                  RIGHT, Y_B, 0.5, above_b, below_b, rail_b)

# PMOS LOGIC
# The two timer copies of the pb diode share a row with a dummy at each end.
below_c1 = {net: Y_C1 - 1.2 - PITCH * index for index, net in enumerate(["pb", "en_b", "t1", "t2", "hold", "assist_b"])}
above_c1 = tracks_above(Y_C1 + 2, ["t1", "t2", "von", "l1", "l2", "assist_b", "assist", "xd", "xe"])
rail_c = ("vdd", above_c1["xe"] + 0.8)
dummy = (pmos, 1, 4, ("vdd", "vdd", "vdd"))
left_c1 = draw.row([dummy, (pmos, 1, 4, ("vdd", "pb", "t1")), (pmos, 1, 4, ("vdd", "pb", "t2")), dummy,
                    (pmos, 0.5, 1, ("vdd", "en_b", "von")),      # MH
                    (pmos, 0.5, 0.5, ("von", "t1", "l1")),       # MD1p
                    (pmos, 0.5, 0.5, ("von", "t2", "l2")),       # MD2p
                    (pmos, 1, 0.5, ("von", "hold", "assist_b")),  # MB2p
                    (pmos, 2, 0.5, ("von", "assist_b", "assist")),  # MB3p
                    (pmos, 2, 1, ("xd", "en_b", "xe"))],         # MXEN
                   RIGHT, Y_C1, 0.5, above_c1, below_c1, rail_c,
                   fingers=[None, ("timer", "MT1"), ("timer", "MT2"), None, None, None, None, None, None, None])

# WEAK LOADS
below_c2 = {"vss": Y_C2 - 1.2}
above_c2 = tracks_above(Y_C2 + 0.5, ["l1", "l2", "pull", "hold"])
left_c2 = draw.row([(pmos, 0.5, 16, ("l1", "vss", "pull")), (pmos, 0.5, 16, ("l2", "vss", "hold"))],  # MD1l, MD2l
                   RIGHT, Y_C2, 0.5, above_c2, below_c2, NO_RAIL)

# LANDING DIODE
# Ten fingers as MPQ's between a dummy at each end, gates on gpq below the row.
below_d = {"gpq": Y_D - 1.2}
above_d = tracks_above(Y_D + 16, ["xd"])
rail_d = ("vdd", above_d["xd"] + 0.8)
dummy = (pmos, 16, 4, ("vdd", "vdd", "vdd"))
finger = (pmos, 16, 4, ("vdd", "gpq", "xd"))
left_d = draw.row([dummy] + [finger] * 10 + [dummy], RIGHT, Y_D, 0.5, above_d, below_d, rail_d,
                  fingers=[None] + [("landing", f"MX{letter}") for letter in "abcdefghij"] + [None])

# TRACKS
draw.tracks(above_a, {"nb": [column["nb"]], "pd": [column["pd"]], "vss": [column["vss"]]})
draw.tracks(below_a, {"vss": [left_a - 1.0, column["vss"]]})
draw.tracks(below_b, {net: [column[net]] for net in below_b})
draw.tracks(above_b, {net: [column[net]] for net in above_b})
draw.tracks(below_c1, {net: [column[net]] for net in below_c1})
draw.tracks(above_c1, {net: [column[net]] for net in above_c1 if net != "von"})
draw.tracks(below_c2, {"vss": [column["vss"]]})
draw.tracks(above_c2, {net: [column[net]] for net in above_c2})
draw.tracks(below_d, {"gpq": [column["gpq"]]})
draw.tracks(above_d, {"xd": [column["xd"]]})

# TAPS AND WELL
# The NMOS rows' ties run out to the vss column on Metal1; the ntap rails reach the vdd column.
draw.tap("ptap1", left_a - 1.5, below_a["vss"] - 0.5, RIGHT, below_a["vss"] + 0.5)
draw.tap("ptap1", left_b - 0.5, rail_b[1], RIGHT, rail_b[1] + 1.0)
draw.box("Metal1", RIGHT, rail_b[1] + 0.03, column["vss"] + 0.5, rail_b[1] + 0.97)
draw.stack(column["vss"], rail_b[1] + 0.5, 3)
left_well = min(left_c1, left_c2, left_d)
for rail in (rail_c, rail_d):
    draw.tap("ntap1", left_well, rail[1], RIGHT, rail[1] + 1.0)
    draw.box("Metal1", RIGHT, rail[1] + 0.03, column["vdd"] + 0.5, rail[1] + 0.97)
    draw.stack(column["vdd"], rail[1] + 0.5, 3)
draw.box("NWell", left_well - 0.31, Y_C1 - 0.31, RIGHT + 0.31, rail_d[1] + 1.24)
draw.box("pSD", left_c1 - 0.18, Y_C1 - 0.3, RIGHT + 0.18, Y_C1 + 2.3)
draw.box("pSD", left_c2 - 0.18, Y_C2 - 0.3, RIGHT + 0.18, Y_C2 + 0.8)
draw.box("pSD", left_d - 0.18, Y_D - 0.3, RIGHT + 0.18, Y_D + 16.3)

# COLUMNS
# Each column takes a via at its own tracks only. The rails and the capacitor straps join their
# columns through stacks, and the ports' columns run on to the top edge.
TOP = rail_d[1] + 3.0
PORTS = ["vss", "nb", "en_b", "assist_b", "assist", "db", "gpq", "pb", "vdd"]
CAPS = {"t2": (7.0, 2.0), "t1": (10.0, 13.0)}  # size and lower edge
rows = [above_a, below_a, below_b, above_b, below_c1, above_c1, below_c2, above_c2, below_d, above_d]
stacked = {"vss": [rail_b[1] + 0.5] + [y + 1.0 for _, y in CAPS.values()], "vdd": [rail_c[1] + 0.5, rail_d[1] + 0.5],
           **{net: [y + size / 2] for net, (size, y) in CAPS.items()}}
for net, x in column.items():
    ys = [row[net] for row in rows if net in row]
    ends = ys + stacked.get(net, []) + ([TOP] if net in PORTS else [])
    draw.vertical("Metal3", x, min(ends) - 0.15, max(ends))
    for y in ys:
        draw.via(2, x, y)

# TIMER CAPACITORS
# Top plates (t1, t2) reach their columns on TopMetal1, bottom plates the vss column on Metal5.
for net, (size, y) in CAPS.items():
    draw.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, CAP_X, y)
    middle = y + size / 2
    draw.place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1"}, column[net], middle)
    draw.box("TopMetal1", column[net] - 0.82, middle - 0.82, CAP_X + 1.5, middle + 0.82)
    bottom = y + 1.0
    draw.place("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5"}, column["vss"], bottom)
    draw.box("Metal5", column["vss"] - 0.35, bottom - 0.5, CAP_X, bottom + 0.5)

# PORTS
for net in PORTS:
    draw.label(net, "Metal3", column[net], TOP - 0.5)

draw.write()
