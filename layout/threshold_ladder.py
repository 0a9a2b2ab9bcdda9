import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mosfet import CONTACT, MCON_SPACE, Canvas, Mosfet, nm, tap, via_stack  # noqa: E402

# SEGMENTS
# One line a segment, left to right along the row. Every segment is l = 20.5 um of res_high_po
# and takes its own width from this table, so the dummies stay the size of the active ones.
SEGMENTS = [
    ("dummy_left", 1.41),
    ("XR1", 1.41),      # vcm to t1
    ("XR2", 1.41),
    ("XR3", 1.41),
    ("XR4", 1.41),
    ("XR5", 1.41),
    ("XR6", 1.41),
    ("XR7", 1.41),
    ("XR8", 1.41),
    ("XR9", 1.41),
    ("XR10", 1.41),
    ("XR11", 1.41),
    ("XR12", 1.41),
    ("XR13", 1.41),
    ("XR14", 1.41),
    ("XR15", 1.41),
    ("XR16", 1.41),     # t15 to vrefn
    ("dummy_right", 1.41),
]
SEGMENT_LENGTH = 20500      # nm, the POLYRES length, which Magic reports as l

# RESISTOR HEADS
# The head geometry follows the kit's res_high_po: 2.08 um of poly beyond POLYRES, 0.19 um
# licon slots 2 um long and 0.52 um apart, and NPC, PSDM and RPM around the poly.
HEAD = 2080
SLOT, SLOT_LENGTH, SLOT_SPACE, SLOT_MARGIN = 190, 2000, 520, 80
NPC_ENCLOSE, PSDM_ENCLOSE, RPM_ENCLOSE = 95, 110, 200
HEAD_M1_INSET = 50
RESISTOR_LAYERS = {"polyres": (66, 13), "rpm": (86, 20)}

# FLOOR PLAN (nm)
# Segments stand upright at one pitch. Joints alternate between the bottom heads (odd taps) and
# the top heads (even taps, vcm and vrefn). Each tap drops on met3 to the input of its tree
# gate in the row below, whose transmission-gate pairs sit at twice the segment pitch.
PITCH = 1890
DROP_OFFSET = 2100          # x of tap k is k * PITCH + DROP_OFFSET
PAIR_PITCH = 2 * PITCH
TAP_OFFSET = 2630           # first input of a pair to the tap column after it

VSS_RAIL = (0, 400)
N_TRACK_BASE = 800          # gate lines under the nfets, c0 c0b c1 c1b c2 c2b c3 c3b upwards
N_TOP = 9000                # top of the nfet diffusions
BUS_BASE = 9500             # tree buses between the nfets and the pfets
P_BOTTOM = 16500            # bottom of the pfet diffusions
P_TRACK_BASE = 21500        # gate lines above the pfets, in the same order
VDD_RAIL = (25200, 25600)
RES_BOTTOM = 27000          # bottom of the segment poly
TRACK_PITCH = 460
TRACK = 260
TAP_LENGTH = 4000
DROP_VIA_Y = 18500          # met3 tap drops land on the pfet source strips
WELL = (16100, 21000)

DRIVER_PITCH = 2500
DRIVER_OUT_Y = 12000        # each inverter output to its line riser
DRIVER_JOG_Y = 13000        # on met2, on to the second inverter's gate

GATE_LINES = ["c0", "c0b", "c1", "c1b", "c2", "c2b", "c3", "c3b"]
BUSES = ["l1_0", "l1_1", "l1_2", "l1_3", "l1_4", "l1_5", "l1_6", "l1_7",
         "l2_0", "l2_1", "l2_2", "l2_3", "l3_0", "l3_1", "vth"]


def canvas(layout, name):
    """A Canvas that also knows the poly resistor layers."""
    drawing = Canvas(layout, name)
    drawing.index.update({key: layout.layer(*pair) for key, pair in RESISTOR_LAYERS.items()})
    return drawing


def put(canvas, mos, x, y, flip_x=False, flip_y=False):
    """Places a device cell with its origin at (x, y) before flipping; returns the transform."""
    code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
            (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(flip_x, flip_y)]
    trans = db.Trans(code, x, y)
    canvas.cell.insert(db.CellInstArray(mos.cell.cell_index(), trans))
    return trans


def snap(value):
    return value - value % 5


def grid(canvas, layer, left, bottom, right, top, size, space, enclose):
    """Square cuts filling a box with the given enclosure, centred."""
    def spread(low, high):
        number = max(1, (high - low - 2 * enclose + space) // (size + space))
        span = number * size + (number - 1) * space
        start = (low + high - span) // 2
        start -= start % 5
        return [start + index * (size + space) for index in range(number)]
    for x in spread(left, right):
        for y in spread(bottom, top):
            canvas.box(layer, x, y, x + size, y + size)


class Ladder:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = canvas(self.layout, "threshold_ladder")
        self.segment_cells = {}
        self.taps = 0
        self.track_spans = {}
        self.bus_spans = {}

    def box(self, layer, left, bottom, right, top):
        return self.top.box(layer, left, bottom, right, top)

    def extend(self, spans, key, x):
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    # SEGMENTS
    def segment_cell(self, width):
        if width in self.segment_cells:
            return self.segment_cells[width]
        drawing = canvas(self.layout, f"segment_w{width}")
        height = SEGMENT_LENGTH + 2 * HEAD
        drawing.box("poly", 0, 0, width, height)
        drawing.box("polyres", 0, HEAD, width, HEAD + SEGMENT_LENGTH)
        drawing.box("npc", -NPC_ENCLOSE, -NPC_ENCLOSE, width + NPC_ENCLOSE, height + NPC_ENCLOSE)
        slots = max(1, (width - 2 * SLOT_MARGIN + SLOT_SPACE) // (SLOT + SLOT_SPACE))
        span = slots * SLOT + (slots - 1) * SLOT_SPACE
        start = (width - span) // 2
        start -= start % 5
        heads = [(0, HEAD, HEAD - SLOT_LENGTH), (HEAD + SEGMENT_LENGTH, height, HEAD + SEGMENT_LENGTH)]
        for bottom, top, slot_bottom in heads:
            for index in range(slots):
                x = start + index * (SLOT + SLOT_SPACE)
                drawing.box("licon", x, slot_bottom, x + SLOT, slot_bottom + SLOT_LENGTH)

            # li over the head and 80 nm into the body, met1 55 nm past the slots
            if bottom == 0:
                li, metal = (0, top + SLOT_MARGIN), (30, top + 55)
            else:
                li, metal = (bottom - SLOT_MARGIN, top), (bottom - 55, top - 30)
            drawing.box("li", 0, li[0], width, li[1])
            drawing.box("met1", HEAD_M1_INSET, metal[0], width - HEAD_M1_INSET, metal[1])
            grid(drawing, "mcon", HEAD_M1_INSET, metal[0], width - HEAD_M1_INSET, metal[1], CONTACT, MCON_SPACE, 60)
        self.segment_cells[width] = drawing
        return drawing

    def draw_segments(self):
        self.centres = []
        for index, (_, width_um) in enumerate(SEGMENTS):
            width = nm(width_um)
            centre = index * PITCH + nm(1.41) // 2
            left = centre - width // 2
            left -= left % 5
            self.top.place(self.segment_cell(width), left, RES_BOTTOM)
            self.centres.append(centre)
        height = SEGMENT_LENGTH + 2 * HEAD
        row_left = self.centres[0] - nm(max(width for _, width in SEGMENTS)) // 2
        row_right = self.centres[-1] + nm(max(width for _, width in SEGMENTS)) // 2
        self.box("rpm", row_left - RPM_ENCLOSE, RES_BOTTOM - RPM_ENCLOSE, row_right + RPM_ENCLOSE, RES_BOTTOM + height + RPM_ENCLOSE)
        self.box("psdm", row_left - PSDM_ENCLOSE, RES_BOTTOM - PSDM_ENCLOSE, row_right + PSDM_ENCLOSE, RES_BOTTOM + height + PSDM_ENCLOSE)

        # joints and tap drops
        self.bottom_head = (RES_BOTTOM + 30, RES_BOTTOM + HEAD + 55)
        self.top_head = (RES_BOTTOM + HEAD + SEGMENT_LENGTH - 55, RES_BOTTOM + height - 30)
        for tap_index in range(1, 16):
            head = self.bottom_head if tap_index % 2 else self.top_head
            self.box("met1", self.centres[tap_index], head[0], self.centres[tap_index + 1], head[1])
        for tap_index in range(16):
            head = self.bottom_head if tap_index % 2 else self.top_head
            x, y = tap_index * PITCH + DROP_OFFSET, snap((head[0] + head[1]) // 2)
            via_stack(self.top, x, y, "met3")
            self.box("met3", x - 150, DROP_VIA_Y, x + 150, y)
            via_stack(self.top, x, DROP_VIA_Y, "met3")
        middle = snap((self.top_head[0] + self.top_head[1]) // 2)
        self.top.label("met1", "vcm", self.centres[1], middle)
        self.top.label("met1", "vrefn", self.centres[16], middle)

        # dummies: both heads of each on vss, joined above the row and down the left side to the vss rail
        line_y = RES_BOTTOM + height + 340
        left_x, right_x = -700, self.centres[-1] + 1200
        for centre, outer in ((self.centres[0], left_x), (self.centres[-1], right_x)):
            for head in (self.bottom_head, self.top_head):
                self.box("met1", min(centre, outer), head[0], max(centre, outer), head[1])
        self.box("met1", left_x - 150, VSS_RAIL[0], left_x + 150, line_y + 150)
        self.box("met1", right_x - 150, self.bottom_head[0], right_x + 150, line_y + 150)
        self.box("met1", left_x - 150, line_y - 150, right_x + 150, line_y + 150)

        # Each even tap's drop crosses the body of the segment after it. The other segments get a
        # met3 line on vss at the same place, so that every body lies under one met3 line.
        crossed = {tap_index + 1 for tap_index in range(0, 16, 2)}
        shield_bottom = snap((self.bottom_head[0] + self.bottom_head[1]) // 2) + 700
        for column in range(len(SEGMENTS)):
            if column not in crossed:
                x = (column - 1) * PITCH + DROP_OFFSET
                via_stack(self.top, x, line_y, "met3")
                self.box("met3", x - 150, shield_bottom, x + 150, line_y)

    # TREE
    def draw_tree(self):
        self.tg_n = Mosfet(self.layout, "tree_n", "nfet_lvt", 4, 0.15)
        self.tg_p = Mosfet(self.layout, "tree_p", "pfet_lvt", 4, 0.35)
        self.tap_column(DROP_OFFSET - 150 - 1000)
        for pair in range(15):
            first = DROP_OFFSET + pair * PAIR_PITCH
            if pair < 8:
                level, inputs, output = 0, [None, None], f"l1_{pair}"
            elif pair < 12:
                level, inputs, output = 1, [f"l1_{2 * (pair - 8)}", f"l1_{2 * (pair - 8) + 1}"], f"l2_{pair - 8}"
            elif pair < 14:
                level, inputs, output = 2, [f"l2_{2 * (pair - 12)}", f"l2_{2 * (pair - 12) + 1}"], f"l3_{pair - 12}"
            else:
                level, inputs, output = 3, ["l3_0", "l3_1"], "vth"
            self.pair(first, level, inputs, output)
            if pair < 14:
                self.tap_column(first + TAP_OFFSET)

    def pair(self, first, level, inputs, output):
        """Two gates, each an nfet and a pfet, mirrored about the pair's axis with the outputs inside."""
        second = first + PITCH
        bus_y = self.bus_y(output)
        true, complement = f"c{level}", f"c{level}b"
        for input_x, mirror, n_gate, p_gate, net in ((first, False, complement, true, inputs[0]),
                                                     (second, True, true, complement, inputs[1])):
            origin = input_x + 150 if mirror else input_x - 150
            put(self.top, self.tg_n, origin, N_TOP, mirror, True)
            put(self.top, self.tg_p, origin, P_BOTTOM, mirror)
            sign = -1 if mirror else 1

            # input strip through the middle, and the output strips to the pair's bar
            self.box("met1", input_x - 115, N_TOP, input_x + 115, P_BOTTOM)
            if net is not None:
                self.via(input_x, self.bus_y(net), net)
            self.box("met1", input_x + sign * 430 - 115, N_TOP, input_x + sign * 430 + 115, bus_y)
            self.box("met1", input_x + sign * 630 - 115, bus_y, input_x + sign * 630 + 115, P_BOTTOM)

            # gate stubs to their lines
            self.gate_stub(input_x + sign * 215, N_TOP - 4335, self.track_y(n_gate, "n"), n_gate, "n")
            self.gate_stub(input_x + sign * 315, P_BOTTOM + 4335, self.track_y(p_gate, "p"), p_gate, "p")

        # the bar is as tall as a via pad, so no notch is left between the pad and the strips
        self.box("met1", first + 315, bus_y - 160, second - 315, bus_y + 160)
        if output == "vth":
            self.top.label("met1", "vth", (first + second) // 2, bus_y)
        else:
            self.via((first + second) // 2, bus_y, output)
        self.box("lvtn", first - 330, N_TOP - 4180, second + 330, N_TOP + 180)
        self.box("lvtn", first - 330, P_BOTTOM - 180, second + 330, P_BOTTOM + 4180)
        self.box("psdm", first - 275, P_BOTTOM - 125, second + 275, P_BOTTOM + 4125)

    def gate_stub(self, x, pad_y, track_y, net, side):
        self.box("met1", x - 115, min(pad_y, track_y), x + 115, max(pad_y, track_y))
        via_stack(self.top, x, track_y)
        self.extend(self.track_spans, (net, side), x)

    def via(self, x, y, net):
        via_stack(self.top, x, y)
        self.extend(self.bus_spans, net, x)

    def bus_y(self, net):
        return BUS_BASE + BUSES.index(net) * TRACK_PITCH

    def track_y(self, net, side):
        base = N_TRACK_BASE if side == "n" else P_TRACK_BASE
        return base + GATE_LINES.index(net) * TRACK_PITCH

    def tap_column(self, left):
        """A substrate tap beside the nfets down to vss, and a well tap beside the pfets up to vdd."""
        self.taps += 1
        self.top.place(tap(self.layout, f"ptap_{self.taps}", "ptap", TAP_LENGTH, vertical=True), left, N_TOP - TAP_LENGTH)
        self.top.place(tap(self.layout, f"ntap_{self.taps}", "ntap", TAP_LENGTH, vertical=True), left, P_BOTTOM)
        self.box("met1", left + 90, VSS_RAIL[0], left + 320, N_TOP - 1000)
        self.box("met1", left + 90, P_BOTTOM + 1000, left + 320, VDD_RAIL[1])
        self.right = left + 410

    # CODE DRIVERS
    def draw_drivers(self):
        self.driver_n = Mosfet(self.layout, "driver_n", "nfet", 0.42, 0.15)
        self.driver_p = Mosfet(self.layout, "driver_p", "pfet", 0.84, 0.15)
        start = DROP_OFFSET + 14 * PAIR_PITCH + TAP_OFFSET
        for bit in range(4):
            first = start + 2 * bit * DRIVER_PITCH
            second = first + DRIVER_PITCH
            _, first_riser = self.inverter(first, f"c{bit}b")
            second_gate, _ = self.inverter(second, f"c{bit}")
            self.top.label("met2", f"code{bit}", first + 810 + 365, (N_TOP + P_BOTTOM) // 2)
            via_stack(self.top, first_riser, DRIVER_JOG_Y)
            self.box("met2", first_riser - 130, DRIVER_JOG_Y - 130, second_gate + 100, DRIVER_JOG_Y + 130)

    def inverter(self, left, output):
        """Tap column, nfet under pfet with a met2 gate riser, and a met1 riser of the output to its gate lines."""
        self.tap_column(left)
        x = left + 810
        put(self.top, self.driver_n, x, N_TOP, False, True)
        put(self.top, self.driver_p, x, P_BOTTOM)
        n_height, p_height = 420, 840

        # sources to the taps
        self.box("met1", left + 90, N_TOP - 325, x + 265, N_TOP - 95)
        self.box("met1", left + 90, P_BOTTOM + 305, x + 265, P_BOTTOM + 535)

        # gate riser
        gate = x + 365
        n_pad, p_pad = N_TOP - n_height - 335, P_BOTTOM + p_height + 335
        via_stack(self.top, gate, n_pad)
        via_stack(self.top, gate, p_pad)
        self.box("met2", gate - 100, n_pad, gate + 100, p_pad)

        # drains, output and its riser to both sets of gate lines
        riser = x + 1130
        self.box("met1", x + 580 - 115, N_TOP, x + 580 + 115, P_BOTTOM)
        self.box("met1", x + 465, DRIVER_OUT_Y - 115, riser + 115, DRIVER_OUT_Y + 115)
        low, high = self.track_y(output, "n"), self.track_y(output, "p")
        self.box("met1", riser - 115, low, riser + 115, high)
        for side, y in (("n", low), ("p", high)):
            via_stack(self.top, riser, y)
            self.extend(self.track_spans, (output, side), riser)
        self.right = riser + 400
        return gate, riser

    # LINES AND RAILS
    def draw_lines(self):
        for (net, side), (low, high) in self.track_spans.items():
            y = self.track_y(net, side)
            self.box("met2", low - 160, y - TRACK // 2, high + 160, y + TRACK // 2)
        for net, (low, high) in self.bus_spans.items():
            y = self.bus_y(net)
            self.box("met2", low - 160, y - TRACK // 2, high + 160, y + TRACK // 2)
        self.box("met1", -850, VSS_RAIL[0], self.right, VSS_RAIL[1])
        self.box("met1", 500, VDD_RAIL[0], self.right, VDD_RAIL[1])
        self.box("nwell", 500, WELL[0], self.right, WELL[1])
        self.top.label("met1", "vss", 0, (VSS_RAIL[0] + VSS_RAIL[1]) // 2)
        self.top.label("met1", "vdd", 1000, (VDD_RAIL[0] + VDD_RAIL[1]) // 2)

    def build(self, path):
        self.draw_segments()
        self.draw_tree()
        self.draw_drivers()
        self.draw_lines()
        self.layout.write(path)


if __name__ == "__main__":
    Ladder().build(sys.argv[1])
