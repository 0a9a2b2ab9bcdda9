import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mosfet import Canvas, Mosfet, tap, via, via2, via_stack  # noqa: E402

# FLOOR PLAN
# One row of nfets under one row of pfets. The nfet gates face down into the bottom channel,
# where the select and group lines run on met2, and the pfet gates face up into the top channel
# with the complements. Sources and drains face each other across the middle, where each
# transmission gate's two sides are single met1 links and the group nodes and out run on met2.
# The inverters for the complements sit at the left end, each with two met3 risers, one from its
# input up to the pfet gate and one from its output up to the complement line. Lengths are in nm.
RAIL = 460                  # vss and vdd rail height
BOTTOM_NEAREST = 6800       # bottom channel track nearest the nfets
NFET_BOTTOM = 7800          # bottom edge of every nfet diffusion
MIDDLE = {"vss": 10300, "group": 10800, "out": 11300, "vdd": 11800}
PFET_BOTTOM = 12400         # bottom edge of every pfet diffusion
TOP_NEAREST = 17500         # top channel track nearest the pfets
TRACK_PITCH = 500
TRACK = 260                 # met2 track height
STUB = 230                  # met1 gate stub width
LINK_REACH = 300            # met1 link overlap onto the device strips

EDGE_X = (200, 600)         # met1 verticals from the rails to the inverters' supply lines
INVERTER_LEFT = 2000
INVERTER_PITCH = 2000
INPUT_RISER = -600          # from an inverter's left edge
GATE_LEFT = 27000           # first transmission gate's left edge
GATE_PITCH = 1400
GROUP_GAP = 1400
GROUPS, SELECTS = 4, 8

# LINES
# Bottom channel from the nfets down, top channel from the pfets up. The top channel's nearest
# track is kept for the inverters' own input pieces.
LINES = [f"sel{index}" for index in range(SELECTS)] + [f"group{index}" for index in range(GROUPS)]
BOTTOM_TRACKS = {line: BOTTOM_NEAREST - index * TRACK_PITCH for index, line in enumerate(LINES)}
TOP_TRACKS = {line + "b": TOP_NEAREST + (index + 1) * TRACK_PITCH for index, line in enumerate(LINES)}
INPUT_PIECE = TOP_NEAREST
NTAP_Y = TOP_NEAREST + (len(LINES) + 1) * TRACK_PITCH + 100


def track(canvas, y, left, right):
    canvas.box("met2", left, y - TRACK // 2, right, y + TRACK // 2)


class Column:
    """An nfet under a pfet on one centre line, with the strips and gate pads in top-cell coordinates."""

    def __init__(self, canvas, nfet, pfet, centre):
        self.centre = centre
        n_trans = db.Trans(db.Trans.M0, centre - nfet.width // 2, NFET_BOTTOM + nfet.height)
        p_trans = db.Trans(centre - pfet.width // 2, PFET_BOTTOM)
        canvas.cell.insert(db.CellInstArray(nfet.cell.cell_index(), n_trans))
        canvas.cell.insert(db.CellInstArray(pfet.cell.cell_index(), p_trans))
        self.n_strips = [strip.transformed(n_trans) for strip in nfet.sources + nfet.drains]
        self.p_strips = [strip.transformed(p_trans) for strip in pfet.sources + pfet.drains]
        self.n_gate = nfet.gates[0].transformed(n_trans)
        self.p_gate = pfet.gates[0].transformed(p_trans)
        self.n_top = NFET_BOTTOM + nfet.height

    def link(self, canvas, side, low=None, high=None):
        """met1 from the nfet strip to the pfet strip on one side (0 left, 1 right); returns its centre x."""
        n_strip, p_strip = self.n_strips[side], self.p_strips[side]
        left = min(n_strip.left, p_strip.left)
        right = max(n_strip.right, p_strip.right)
        low = self.n_top - LINK_REACH if low is None else low
        high = PFET_BOTTOM + LINK_REACH if high is None else high
        canvas.box("met1", left, low, right, high)
        return (left + right) // 2

    def gate_stubs(self, canvas, bottom_y, top_y):
        """Gate pads to their tracks: the nfet down, the pfet up."""
        for pad, y in ((self.n_gate, bottom_y), (self.p_gate, top_y)):
            x = (pad.left + pad.right) // 2
            middle = (pad.bottom + pad.top) // 2
            canvas.box("met1", x - STUB // 2, min(middle, y), x + STUB // 2, max(middle, y))
            via(canvas, x, y)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "input_mux")

    gate_nfet = Mosfet(layout, "gate_nfet", "nfet_lvt", 2, 0.15)
    gate_pfet = Mosfet(layout, "gate_pfet", "pfet_lvt", 4, 0.35)
    inverter_nfet = Mosfet(layout, "inverter_nfet", "nfet", 0.42, 0.15)
    inverter_pfet = Mosfet(layout, "inverter_pfet", "pfet", 0.84, 0.15)
    ends = {line: [] for line in LINES}         # x of every via on each line
    complement_ends = {line + "b": [] for line in LINES}

    # INVERTERS
    supply_xs = {"vss": [sum(EDGE_X) // 2], "vdd": [sum(EDGE_X) // 2]}
    for index, line in enumerate(LINES):
        left = INVERTER_LEFT + index * INVERTER_PITCH
        column = Column(canvas, inverter_nfet, inverter_pfet, left + inverter_nfet.width // 2)
        column.gate_stubs(canvas, BOTTOM_TRACKS[line], INPUT_PIECE)
        ends[line].append(column.centre)

        source_x = column.link(canvas, 0, high=MIDDLE["vss"] + 160)
        via(canvas, source_x, MIDDLE["vss"])
        supply_xs["vss"].append(source_x)
        column.link(canvas, 0, low=MIDDLE["vdd"] - 160)
        via(canvas, source_x, MIDDLE["vdd"])
        supply_xs["vdd"].append(source_x)

        # The output rises from the middle to its complement line.
        output_x = column.link(canvas, 1)
        via_stack(canvas, output_x, MIDDLE["out"], top="met3")
        via2(canvas, output_x, TOP_TRACKS[line + "b"])
        canvas.box("met3", output_x - 165, MIDDLE["out"] - 165, output_x + 165, TOP_TRACKS[line + "b"] + 165)
        complement_ends[line + "b"].append(output_x)

        # The input rises from its line to a piece of met2 beside the pfet gate.
        riser_x = left + INPUT_RISER
        via2(canvas, riser_x, BOTTOM_TRACKS[line])
        via2(canvas, riser_x, INPUT_PIECE)
        canvas.box("met3", riser_x - 165, BOTTOM_TRACKS[line] - 165, riser_x + 165, INPUT_PIECE + 165)
        track(canvas, INPUT_PIECE, riser_x - 185, column.centre + 160)

    # SUPPLY LINES
    for net in ("vss", "vdd"):
        track(canvas, MIDDLE[net], min(supply_xs[net]) - 160, max(supply_xs[net]) + 160)
        via(canvas, supply_xs[net][0], MIDDLE[net])
    canvas.box("met1", EDGE_X[0], 0, EDGE_X[1], MIDDLE["vss"] + 160)
    canvas.box("met1", EDGE_X[0], MIDDLE["vdd"] - 160, EDGE_X[1], NTAP_Y + RAIL - 50)

    # TRANSMISSION GATES
    # Channel 8 * group + select: input on the left link, the group node on the right one.
    out_xs = []
    for group in range(GROUPS):
        start = GATE_LEFT + group * (SELECTS + 1) * GATE_PITCH + group * GROUP_GAP
        node_xs = []
        for select in range(SELECTS + 1):
            centre = start + select * GATE_PITCH + gate_pfet.width // 2
            column = Column(canvas, gate_nfet, gate_pfet, centre)
            line = f"group{group}" if select == SELECTS else f"sel{select}"
            column.gate_stubs(canvas, BOTTOM_TRACKS[line], TOP_TRACKS[line + "b"])
            ends[line].append(column.centre)
            complement_ends[line + "b"].append(column.centre)
            left_x = column.link(canvas, 0)
            right_x = column.link(canvas, 1)
            if select == SELECTS:
                node_xs.append(left_x)
                out_xs.append(right_x)
            else:
                node_xs.append(right_x)
                canvas.label("met1", f"in{SELECTS * group + select}", left_x, MIDDLE["group"])
        for x in node_xs:
            via(canvas, x, MIDDLE["group"])
        track(canvas, MIDDLE["group"], min(node_xs) - 160, max(node_xs) + 160)
    for x in out_xs:
        via(canvas, x, MIDDLE["out"])
    track(canvas, MIDDLE["out"], min(out_xs) - 160, max(out_xs) + 160)
    width = max(out_xs) + 1000

    # SELECT AND GROUP LINES
    for line, xs in ends.items():
        track(canvas, BOTTOM_TRACKS[line], 0, max(xs) + 160)
    for line, xs in complement_ends.items():
        track(canvas, TOP_TRACKS[line], min(xs) - 185, max(xs) + 185)

    # IMPLANTS AND WELL
    gate_left = GATE_LEFT - 180
    canvas.box("nsdm", 0, NFET_BOTTOM - 125, width, NFET_BOTTOM + 2000 + 125)
    canvas.box("psdm", 0, PFET_BOTTOM - 125, width, PFET_BOTTOM + 4000 + 125)
    canvas.box("lvtn", gate_left, NFET_BOTTOM - 180, width - 500, NFET_BOTTOM + 2000 + 180)
    canvas.box("lvtn", gate_left, PFET_BOTTOM - 180, width - 500, PFET_BOTTOM + 4000 + 180)
    canvas.box("nwell", -215, PFET_BOTTOM - 180, width + 215, NTAP_Y + 410 + 215)

    # TAPS AND RAILS
    canvas.place(tap(layout, "mux_ptap", "ptap", width), 0, 0)
    canvas.place(tap(layout, "mux_ntap", "ntap", width), 0, NTAP_Y)
    canvas.box("met1", 0, 0, width, RAIL)
    canvas.box("met1", 0, NTAP_Y - 50, width, NTAP_Y + 410)

    # PORTS
    canvas.label("met1", "vss", width // 2, RAIL // 2)
    canvas.label("met1", "vdd", width // 2, NTAP_Y + 180)
    for line in LINES:
        canvas.label("met2", line, 100, BOTTOM_TRACKS[line])
    canvas.label("met2", "out", max(out_xs), MIDDLE["out"])

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: input_mux.py OUTPUT.gds")
    draw(sys.argv[1])
