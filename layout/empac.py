import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from comparator import MORE_LAYERS, Block, box, via1, via2, wire  # noqa: E402
from mosfet import Canvas  # noqa: E402

# FLOOR PLAN
# The ladder is placed in the comparator's empty upper right corner, mirrored about the 135 degree
# axis, so that its tap column faces the comparator's vth riser and its code columns face the
# right edge. vth leaves the ladder on met3 straight to that riser and crosses nothing. The codes
# run on met3 out of the ladder and drop to met2 under the supply straps to the right edge, and
# the ladder's supplies join the straps below it. Lengths are in nm.
LADDER_ORIGIN = (118000, 172000)

# LADDER FACTS
# Points in the ladder's own coordinates, each checked against its metal before use.
LADDER_VTH = (55965, 15940)             # bridge of the tap column, met1, with no met2 above it to y 21.3 um
LADDER_VTH_VIA2 = 18600
CODE_COLUMNS = [58825, 63825, 68825, 73825]     # met2 columns of code0 to code3
CODE_VIA_Y = 13000
LADDER_VCM = (2100, 50575)              # met2 pad of the vcm via stack at the string's top
LADDER_VREFN = (31200, 50575)           # met1 pad at the string's bottom
LADDER_VDD = (77000, 25400)             # vdd rail end at the ladder's right side, met1
LADDER_VSS = (77000, 200)               # vss rail end, met1

# COMPARATOR PINS
# Every port of the comparator already reaches its outline, where the macro labels it again.
EDGE_PINS = {"met3": ["vdd", "vss", "ibias", "sig", "vcm"],
             "met2": ["clk", "spike", "spike_b", "cal", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]}

# ROUTES
CODE_DROP = 121000                      # codes change to met2 past the ladder
VREFN_X = 52000                         # vrefn rises left of the comparator's input risers
VDD_RUN = 89800                         # ladder vdd along met2 to its strap
VSS_RUN = 85800                         # ladder vss along met1 under the vdd strap
ROUTE = 300
RAIL = 400
EDGE_PIN = 300                          # label inset from the edge


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "empac")
    for name, pair in MORE_LAYERS.items():
        top.index[name] = layout.layer(*pair)
    here = os.path.dirname(os.path.abspath(path))

    # BLOCKS
    comparator = Block(layout, "comparator", os.path.join(here, "comparator.gds"))
    comparator.place(top, db.Trans(0, 0))
    ladder = Block(layout, "threshold_ladder", os.path.join(here, "threshold_ladder.gds"))
    ladder.place(top, db.Trans(db.Trans.M135, *LADDER_ORIGIN))
    outline = comparator.cell.bbox()
    right, top_edge = outline.right, outline.top
    if (ladder.trans * ladder.cell.bbox()) + outline != outline:
        raise ValueError("the ladder does not fit inside the comparator's outline")

    # VTH
    ladder.check("met1", *LADDER_VTH)
    start = ladder.at(*LADDER_VTH)
    turn = ladder.at(LADDER_VTH[0], LADDER_VTH_VIA2)
    riser = comparator.pin("vth")
    comparator.check("met3", riser.x, turn.y)
    via1(top, start.x, start.y)
    wire(top, "met2", [(start.x, start.y), (turn.x, turn.y)], ROUTE)
    via2(top, turn.x, turn.y)
    wire(top, "met3", [(turn.x, turn.y), (riser.x, turn.y)], ROUTE)

    # CODES
    for bit, column in enumerate(CODE_COLUMNS):
        ladder.check("met2", column, CODE_VIA_Y)
        point = ladder.at(column, CODE_VIA_Y)
        box(top, "met2", point.x, point.y, 200, 185)
        via2(top, point.x, point.y, along="y")
        wire(top, "met3", [(point.x, point.y), (CODE_DROP, point.y)], ROUTE)
        via2(top, CODE_DROP, point.y)
        wire(top, "met2", [(CODE_DROP, point.y), (right - ROUTE // 2, point.y)], ROUTE)
        top.label("met2", f"code{bit}", right - EDGE_PIN, point.y)

    # VCM AND VREFN
    ladder.check("met2", *LADDER_VCM)
    pad = ladder.at(*LADDER_VCM)
    riser = comparator.pin("vcm")
    comparator.check("met3", riser.x, pad.y)
    via2(top, riser.x, pad.y)
    wire(top, "met2", [(riser.x, pad.y), (pad.x, pad.y)], ROUTE)

    ladder.check("met1", *LADDER_VREFN)
    pad = ladder.at(*LADDER_VREFN)
    via1(top, pad.x, pad.y)
    wire(top, "met2", [(pad.x, pad.y), (VREFN_X, pad.y), (VREFN_X, top_edge - ROUTE // 2)], ROUTE)
    top.label("met2", "vrefn", VREFN_X, top_edge - EDGE_PIN)

    # SUPPLIES
    # The vdd run crosses the vss drop on met2, and the vss run passes under the vdd strap on met1.
    ladder.check("met1", *LADDER_VDD)
    ladder.check("met1", *LADDER_VSS)
    vdd_x, vss_x = comparator.pin("vdd").x, comparator.pin("vss").x
    rail = ladder.at(*LADDER_VDD)
    wire(top, "met1", [(rail.x, rail.y), (rail.x, VDD_RUN)], RAIL)
    via1(top, rail.x, VDD_RUN)
    wire(top, "met2", [(rail.x, VDD_RUN), (vdd_x, VDD_RUN)], ROUTE)
    comparator.check("met3", vdd_x, VDD_RUN)
    via2(top, vdd_x, VDD_RUN)
    rail = ladder.at(*LADDER_VSS)
    wire(top, "met1", [(rail.x, rail.y), (rail.x, VSS_RUN), (vss_x, VSS_RUN)], RAIL)
    comparator.check("met3", vss_x, VSS_RUN)
    via1(top, vss_x, VSS_RUN)
    via2(top, vss_x, VSS_RUN)

    # COMPARATOR PINS
    for layer, names in EDGE_PINS.items():
        for name in names:
            point = comparator.pin(name)
            comparator.check(layer, point.x, point.y)
            top.label(layer, name, point.x, point.y)

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: empac.py OUTPUT.gds")
    draw(sys.argv[1])
