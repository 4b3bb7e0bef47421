import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PITCH, Drawing, tracks_above  # noqa: E402

draw = Drawing("bias_tree")

# FLOORPLAN
# RF stands on the left in R's direction. The NMOS row sits low, the PMOS row above it, and the
# columns that join the rows run in a channel on the right, where the ports reach the top edge.
RES_X, RES_BOTTOM, RES_LENGTH = 0.0, 1.0, 48.4
Y_N = 3.0
RIGHT_N = 14.0
Y_P = Y_N + 20.0
RIGHT_P = 14.0
CHANNEL = RIGHT_N + 1.5
TOP = RES_BOTTOM + RES_LENGTH + 1.5

# NMOS ROW
# MN0 and MN1 share the row between dummies; the switches stand apart on the right.
above_n = tracks_above(Y_N + 8.68, ["ibias", "pb", "nb", "en_b", "en", "vss"])
below_n = {"vss": Y_N - 1.0}
dummy4 = ("nmos", 1, 4, ("vss", "vss", "vss"))
dummy8 = ("nmos", 1, 8, ("vss", "vss", "vss"))
mn0 = ("nmos", 1, 4, ("vss", "nb", "ibias"))
mn1 = ("nmos", 1, 8, ("vss", "nb", "pb"))
msn = ("nmos", 0.5, 2, ("vss", "en_b", "nb"))
mni = ("nmos", 0.5, 8, ("vss", "en", "en_b"))
left_switch = draw.row([msn, mni], RIGHT_N, Y_N, 1.0, above_n, below_n, rotated=True)
left_n = draw.row([dummy4, mn0, mn1, dummy8], left_switch - 1.5, Y_N, 1.0, above_n, below_n, rotated=True,
                  fingers=[None, ("mirror", "MN0"), ("mirror", "MN1"), None])

# PMOS ROW
above_p = tracks_above(Y_P + 4.68, ["pb", "en_b", "en"])
below_p = {"vdd": Y_P - 1.0}
mp0 = ("pmos", 1, 4, ("vdd", "pb", "pb"))
mpi = ("pmos", 1, 1, ("vdd", "en", "en_b"))
msp = ("pmos", 0.5, 1, ("vdd", "en", "pb"))
left_p = draw.row([mp0, mpi, msp], RIGHT_P, Y_P, 1.0, above_p, below_p, rotated=True)

# RF
draw.place("rhigh", {"w": "1.4u", "l": f"{RES_LENGTH}u", "b": 0, "Calculate": "R"}, RES_X, RES_BOTTOM)
res_centre = RES_X + 0.7
res_low, res_high = RES_BOTTOM - 0.28, RES_BOTTOM + RES_LENGTH + 0.28
draw.via(1, res_centre, res_low)
draw.via(1, res_centre, res_high)

# COLUMNS
column = {net: CHANNEL + PITCH * index for index, net in enumerate(["ibias", "vss", "nb", "pb", "en_b", "en"])}
draw.tracks(above_n, {net: [column[net]] for net in above_n})
draw.tracks(below_n, {"vss": [column["vss"], left_n - 1.0]})
draw.tracks(above_p, {net: [column[net]] for net in above_p})
draw.tracks(below_p, {"vdd": [left_p - 1.0]})
draw.horizontal("Metal2", res_low, res_centre, column["ibias"])
draw.horizontal("Metal2", res_high, res_centre, column["nb"])
draw.column(column["ibias"], res_low, above_n["ibias"])
draw.column(column["vss"], below_n["vss"], above_n["vss"])
draw.column(column["nb"], above_n["nb"], res_high)
for net in ("pb", "en_b", "en"):
    draw.column(column[net], above_n[net], above_p[net])
for net in ("nb", "pb", "en_b", "en"):
    draw.vertical("Metal3", column[net], above_p.get(net, res_high), TOP)

# TAPS AND WELL
draw.tap("ptap1", left_n - 1.5, below_n["vss"] - 0.5, RIGHT_N, below_n["vss"] + 0.5)
draw.tap("ntap1", left_p - 1.5, below_p["vdd"] - 0.5, RIGHT_P, below_p["vdd"] + 0.5)
draw.box("NWell", left_p - 1.8, below_p["vdd"] - 0.8, RIGHT_P + 0.6, Y_P + 5.3)

# PORTS
draw.label("ibias", "Metal2", res_centre + 1.0, res_low)
draw.label("vss", "Metal2", left_n, below_n["vss"])
draw.label("vdd", "Metal2", left_p, below_p["vdd"])
for net in ("nb", "pb", "en_b", "en"):
    draw.label(net, "Metal3", column[net], TOP - 0.5)

draw.write()
