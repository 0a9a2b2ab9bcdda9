import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cal_switch  # noqa: E402
import latch  # noqa: E402
from mosfet import Canvas  # noqa: E402

# FLOOR PLAN
# The trim DAC sits at the bottom with its pads facing the kit buffers below it. The latch and
# the preamplifier (upside down) stand over the DAC's left end, all three centred on one vertical
# axis, so that outp and outm run up from the DAC through the latch into the preamplifier as
# mirror images about it. The cal switch lies on its side right of the preamplifier, centred on
# the preamplifier's input axis, so that inp and inm leave its top plates on met4 as mirror images
# about that axis. nbias runs down the left edge and along the top of the DAC, clk leaves the
# latch to the right, and the supplies rise as two met3 straps over the DAC's right end.
# Lengths are in nm.
AXIS = 17800                # output axis: DAC outputs, latch pads and preamplifier risers
ROW_Y = 240                 # kit buffer row origin, so that its vss rail starts at the bottom edge
DAC_UP = 17640              # DAC origin above the bottom edge: its vdd met2 strip lies on the row's vdd rail
LATCH_GAP = 600             # DAC tap row to the latch's substrate tap
PREAMP_GAP = 3600           # latch to preamplifier; at 1.6 um the latch's clock buffer coupled 0.1 fF more to outp than to outm
SWITCH_GAP = 975            # preamplifier to the cal switch's plates
PLATE_START = 1495          # input routes start this far inside the top plates
RING_TIE = 30000            # cal switch x where the preamplifier's ring is tied to its vss rail
CAL_DROP = 1000             # cal track carried below the cal switch to meet the met4 from the buffer
PORT_TURN = 800             # vth, vcm and sig turn up this far past the cal switch

NBIAS_X = 600               # nbias down the left edge, also the ibias pin
NBIAS_RUN = 45600           # nbias along the DAC's top dummy row, in DAC coordinates
JOG_DAC = 600               # output jog between the DAC and the latch, above the DAC's tap row
PORT_PITCH = 1000           # vth, vcm and sig up to the top edge
VDD_STRAP = (137400, 138300)
VSS_STRAP = (139745, 140645)

ROUTE = 300                 # met3 route width
INPUT_ROUTE = 500           # met4 input route width
TRACK = 300                 # met2 pin width
PIN = 400                   # met3 pin width
STRAP_PITCH = 25000         # vss strap vias down the DAC's right bar

# BLOCK FACTS
# Points in each block's own coordinates that the routes rely on; each is checked against the
# block's metal before use.
PREAMP_NBIAS = (8290, 4500)             # the nbias met2 riser near the bias diode
PREAMP_RISER_Y = 86200                  # outm and outp riser taps, below the outm riser's top
PREAMP_RING = (17070, 17300)            # right side of the substrate ring, met1
PREAMP_WELL_TAPS = [(3000, 3600), (12980, 13580)]   # vdd met1 at the top of the load well
PREAMP_WELL_TOP = (92275, 92505)
DAC_PAD_Y = -10925                      # horizontal met1 of every control line, under steer_p
DAC_NBIAS = (77200, 44065)              # top of the nbias met2 column
DAC_TOP_BAR = (47790, 48020)            # vss met1 across the DAC's top
DAC_LEFT_BAR = (-1400, -900)
DAC_RIGHT_BAR = (135730, 136230)
DAC_BOTTOM_BAR = -14000
DAC_VDD_STRIP = (-14700, -14440, 118230)    # bottom, top and right end
DAC_PSDM_BOTTOM = -14215
SWITCH_CAL_END = 14640                  # low end of the cal track, cal switch x

# KIT CELLS
BUFFER = "sky130_fd_sc_hd__buf_2"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TAP_WIDTH = 460
BUFFER_WIDTH = 1840
ROW_PSDM_TOP = 2910
BUFFER_A = (260, 1170)                  # mcon on the A pin's li1
BUFFER_X = (1190, 1870)                 # mcon on the X pin's li1
ROW_RAILS = {"vss": (-240, 240), "vdd": (2480, 2960)}
CONTROLS = ["cal", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]

MORE_LAYERS = {"via3": (70, 44), "met4": (71, 20), "met4_label": (71, 5)}
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")


class Block:
    """A block's GDS copied into a cell of the assembly, with its top-level labels."""

    def __init__(self, layout, name, path):
        self.source = db.Layout()
        self.source.read(path)
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(self.source.top_cell())
        self.labels = {}
        for index in self.source.layer_indexes():
            if self.source.get_info(index).datatype == 5:
                for shape in self.source.top_cell().shapes(index).each(db.Shapes.STexts):
                    self.labels[shape.text.string] = db.Point(shape.text.x, shape.text.y)

    def place(self, canvas, trans):
        self.trans = trans
        canvas.cell.insert(db.CellInstArray(self.cell.cell_index(), trans))

    def at(self, x, y):
        return self.trans * db.Point(x, y)

    def pin(self, name):
        return self.trans * self.labels[name]

    def check(self, layer, x, y):
        """Fails unless the block has metal of layer (met1, met2, met3 or met4) at its point (x, y)."""
        number = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}[layer]
        index = self.source.find_layer(number, 20)
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if index is None or (db.Region(self.source.top_cell().begin_shapes_rec(index)) & probe).is_empty():
            raise ValueError(f"{self.cell.name} has no {layer} at ({x}, {y})")


def box(canvas, layer, x, y, half_x, half_y):
    canvas.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def via1(canvas, x, y, along="x"):
    long, short = (160, 130) if along == "x" else (130, 160)
    box(canvas, "via", x, y, 75, 75)
    box(canvas, "met1", x, y, long, short)
    box(canvas, "met2", x, y, long, short)


def via2(canvas, x, y, along="x", pad=165):
    long, short = (185, 140) if along == "x" else (140, 185)
    box(canvas, "via2", x, y, 100, 100)
    box(canvas, "met2", x, y, long, short)
    box(canvas, "met3", x, y, pad, pad)


def via3(canvas, x, y, pad=190):
    box(canvas, "via3", x, y, 100, 100)
    box(canvas, "met3", x, y, pad, pad)
    box(canvas, "met4", x, y, 190, 190)


def wire(canvas, layer, points, width):
    """Axis-parallel path through points, carried half a width past each corner; returns its length."""
    half = width // 2
    length = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{layer} segment ({x0}, {y0}) to ({x1}, {y1}) is not axis-parallel")
        canvas.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        length += abs(x1 - x0) + abs(y1 - y0)
    return length


def mirrored(points, axis_x=None, axis_y=None):
    return [(2 * axis_x - x if axis_x is not None else x, 2 * axis_y - y if axis_y is not None else y) for x, y in points]


def draw(path):
    folder = os.path.dirname(os.path.abspath(path))
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "comparator")
    for name, pair in MORE_LAYERS.items():
        top.index[name] = layout.layer(*pair)

    dac = Block(layout, "trim_dac", os.path.join(folder, "trim_dac.gds"))
    amp = Block(layout, "preamp", os.path.join(folder, "preamp.gds"))
    decision = Block(layout, "latch", os.path.join(folder, "latch.gds"))
    switch = Block(layout, "cal_switch", os.path.join(folder, "cal_switch.gds"))

    # PLACEMENT
    dac_box, latch_box = dac.source.top_cell().bbox(), decision.source.top_cell().bbox()
    amp_box, switch_box = amp.source.top_cell().bbox(), switch.source.top_cell().bbox()
    dac_outputs = (dac.labels["outm"].x + dac.labels["outp"].x) // 2
    amp_axis = (amp.labels["inp"].x + amp.labels["inm"].x) // 2
    input_axis = (amp.labels["inp"].y + amp.labels["inm"].y) // 2
    dac.place(top, db.Trans(db.Trans.R0, AXIS - dac_outputs, DAC_UP))
    dac_top = DAC_UP + dac_box.top
    latch_y = dac_top + LATCH_GAP - latch_box.bottom
    decision.place(top, db.Trans(db.Trans.M90, AXIS + latch.AXIS, latch_y))
    latch_top = latch_y + latch_box.top
    amp_y = latch_top + PREAMP_GAP + amp_box.top
    amp.place(top, db.Trans(db.Trans.M0, AXIS - amp_axis, amp_y))
    top_edge = amp_y - amp_box.bottom
    right_edge = dac.at(dac_box.right, 0).x
    switch_x = amp.at(amp_box.right, 0).x + SWITCH_GAP
    switch_y = amp_y - input_axis - cal_switch.AXIS
    switch.place(top, db.Trans(db.Trans.M45, switch_x, switch_y))

    # KIT BUFFERS
    # Each buffer sits under its DAC pad with its output in line, a tap cell on its left.
    kit = db.Layout()
    kit.read(KIT_GDS)
    cells = {}
    for name in (BUFFER, TAP):
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(kit.cell(name))
    buffer_x = {}
    for net in CONTROLS:
        dac.check("met1", dac.labels[net].x, DAC_PAD_Y)
        pad = dac.at(dac.labels[net].x, DAC_PAD_Y)
        x = pad.x - BUFFER_X[0]
        buffer_x[net] = x
        top.cell.insert(db.CellInstArray(cells[TAP].cell_index(), db.Trans(x - TAP_WIDTH, ROW_Y)))
        top.cell.insert(db.CellInstArray(cells[BUFFER].cell_index(), db.Trans(x, ROW_Y)))
        for pin in (BUFFER_A, BUFFER_X):
            box(top, "mcon", x + pin[0], ROW_Y + pin[1], 85, 85)
            box(top, "met1", x + pin[0], ROW_Y + pin[1], 130, 200)
        a_x, a_y = x + BUFFER_A[0], ROW_Y + BUFFER_A[1]
        box(top, "via", a_x, a_y, 75, 75)
        top.box("met2", a_x - TRACK // 2, 0, a_x + TRACK // 2, a_y + 160)
        top.label("met2", net, a_x, TRACK // 2)
        x_x, x_y = x + BUFFER_X[0], ROW_Y + BUFFER_X[1]
        via1(top, x_x, x_y)
        via2(top, x_x, x_y)
        via1(top, pad.x, pad.y)
        via2(top, pad.x, pad.y)
        wire(top, "met3", [(x_x, x_y), (pad.x, pad.y)], ROUTE)

    # ROW RAILS
    # vss runs the full width; vdd covers the DAC's vdd strip and reaches the vdd strap.
    row_left = min(buffer_x.values()) - TAP_WIDTH
    top.box("met1", 0, ROW_Y + ROW_RAILS["vss"][0], right_edge, ROW_Y + ROW_RAILS["vss"][1])
    top.box("met1", row_left, ROW_Y + ROW_RAILS["vdd"][0], VDD_STRAP[1], ROW_Y + ROW_RAILS["vdd"][1])
    strip = dac.at(DAC_VDD_STRIP[2], (DAC_VDD_STRIP[0] + DAC_VDD_STRIP[1]) // 2)
    dac.check("met2", DAC_VDD_STRIP[2] - 100, DAC_VDD_STRIP[0] + 100)
    for x in range(row_left + 500, strip.x - 500, 4000):
        box(top, "via", x, strip.y, 75, 75)
    # The row's psdm ends 0.275 um under the DAC's, closer than psdm.1 allows, so one fill joins them.
    row_right = max(buffer_x.values()) + BUFFER_WIDTH
    top.box("psdm", row_left, ROW_Y + ROW_PSDM_TOP, row_right, dac.at(0, DAC_PSDM_BOTTOM).y)
    left_bar = dac.at((DAC_LEFT_BAR[0] + DAC_LEFT_BAR[1]) // 2, DAC_BOTTOM_BAR)
    dac.check("met1", (DAC_LEFT_BAR[0] + DAC_LEFT_BAR[1]) // 2, DAC_BOTTOM_BAR + 100)
    top.box("met1", left_bar.x - 250, 0, left_bar.x + 250, left_bar.y + 200)

    # OUTPUT PAIR
    # Up from each DAC output over the DAC's left dummy column, jog out to pass the latch between
    # its clock drop and node riser, through the latch pad, and jog out again to the riser.
    latch_through = (latch.CLOCK_PADS[-4200][0] + latch.RISERS["node_a"]) // 2
    jog_dac = dac_top + JOG_DAC // 2 - 50
    jog_amp = latch_top + PREAMP_GAP // 2
    routes = {}
    for net in ("outm", "outp"):
        start = dac.pin(net)
        pad_in_latch = decision.labels[net]
        side_sign = 1 if pad_in_latch.x < latch.AXIS else -1
        through = decision.at(latch.AXIS + side_sign * latch_through, pad_in_latch.y)
        riser_x = amp.pin(net).x
        amp.check("met2", amp.labels[net].x, PREAMP_RISER_Y)
        riser = amp.at(amp.labels[net].x, PREAMP_RISER_Y)
        points = [(start.x, start.y), (start.x, jog_dac), (through.x, jog_dac), (through.x, jog_amp),
                  (riser_x, jog_amp), (riser.x, riser.y)]
        routes[net] = (points, wire(top, "met3", points, ROUTE))
        via2(top, start.x, start.y)
        via2(top, riser.x, riser.y, along="y")
        pad = decision.pin(net)
        top.box("met2", min(pad.x, through.x) - 160, pad.y - 130, max(pad.x, through.x) + 160, pad.y + 130)
        via2(top, through.x, through.y)
    if mirrored(routes["outm"][0], axis_x=AXIS) != routes["outp"][0]:
        raise ValueError("outp and outm routes are not mirror images")
    if routes["outm"][1] != routes["outp"][1]:
        raise ValueError(f"outm is {routes['outm'][1]} nm long and outp {routes['outp'][1]} nm")

    # INPUT PAIR
    # Straight from the middle of each top plate to the middle of the preamplifier's gate line.
    inputs = {}
    for net in ("inp", "inm"):
        line = amp.pin(net)
        plate = db.Point(switch_x + PLATE_START, line.y)
        switch.check("met4", plate.y - switch_y, plate.x - switch_x)
        points = [(plate.x, plate.y), (line.x, line.y)]
        inputs[net] = (points, wire(top, "met4", points, INPUT_ROUTE))
        via3(top, line.x, line.y, pad=250)
        via2(top, line.x, line.y, pad=250)
        via1(top, line.x, line.y)
    input_middle = amp_y - input_axis
    if mirrored(inputs["inp"][0], axis_y=input_middle) != inputs["inm"][0]:
        raise ValueError("inp and inm routes are not mirror images")
    if inputs["inp"][1] != inputs["inm"][1]:
        raise ValueError(f"inp is {inputs['inp'][1]} nm long and inm {inputs['inm'][1]} nm")

    # NBIAS
    amp.check("met2", *PREAMP_NBIAS)
    dac.check("met2", DAC_NBIAS[0], DAC_NBIAS[1] - 100)
    amp_nbias = amp.at(*PREAMP_NBIAS)
    dac_nbias = dac.at(*DAC_NBIAS)
    nbias_y = dac.at(0, NBIAS_RUN).y
    via2(top, amp_nbias.x, amp_nbias.y, along="y")
    wire(top, "met3", [(amp_nbias.x, amp_nbias.y), (NBIAS_X, amp_nbias.y)], PIN)
    top.box("met3", NBIAS_X - PIN // 2, nbias_y - PIN // 2, NBIAS_X + PIN // 2, top_edge)
    via2(top, NBIAS_X, nbias_y, pad=200)
    wire(top, "met2", [(NBIAS_X, nbias_y), (dac_nbias.x, nbias_y), (dac_nbias.x, dac_nbias.y - 160)], TRACK + 20)
    top.label("met3", "ibias", NBIAS_X, top_edge - PIN // 2)

    # CAL
    # The cal buffer drives the DAC's pad straight up and the cal switch over the DAC on met4,
    # clear of the output pair.
    cal_track = switch.at(SWITCH_CAL_END, cal_switch.MIDDLE_TRACKS[cal_switch.MIDDLE["cal"]])
    switch.check("met2", SWITCH_CAL_END + 100, cal_switch.MIDDLE_TRACKS[cal_switch.MIDDLE["cal"]])
    cal_drop = switch_y - CAL_DROP
    top.box("met2", cal_track.x - 130, cal_drop - 185, cal_track.x + 130, cal_track.y + 100)
    via2(top, cal_track.x, cal_drop, along="y", pad=250)
    via3(top, cal_track.x, cal_drop, pad=250)
    cal_x, cal_y = buffer_x["cal"] + BUFFER_X[0], ROW_Y + BUFFER_X[1]
    via3(top, cal_x, cal_y)
    wire(top, "met4", [(cal_x, cal_y), (cal_track.x, cal_y), (cal_track.x, cal_drop)], PIN)

    # CLOCK
    clock = decision.pin("clk")
    box(top, "met1", clock.x, clock.y, 130, 160)
    via1(top, clock.x, clock.y)
    top.box("met2", clock.x - 160, clock.y - TRACK // 2, right_edge, clock.y + TRACK // 2)
    top.label("met2", "clk", right_edge - TRACK, clock.y)

    # SPIKES
    # spike_b leaves on its own track, spike rises on its riser over the latch and leaves above it.
    spike_b = decision.pin("spike_b")
    top.box("met2", 0, spike_b.y - 140, spike_b.x + 100, spike_b.y + 140)
    top.label("met2", "spike_b", TRACK, spike_b.y)
    spike = decision.pin("spike")
    spike_riser = decision.at(latch.AXIS + latch.RISERS["spike"], 0).x
    top.box("met3", spike_riser - 165, spike.y, spike_riser + 165, jog_amp + 165)
    via2(top, spike_riser, jog_amp)
    top.box("met2", 0, jog_amp - 140, spike_riser + 185, jog_amp + 140)
    top.label("met2", "spike", TRACK, jog_amp)

    # VTH, VCM AND SIG
    # Each riser is carried past the switch's top edge and turns up to the top edge, the outer
    # riser first, so that none crosses another.
    switch_top = switch_x + switch_box.top
    for order, (net, offset) in enumerate((("sig", -cal_switch.RISERS["vth"]), ("vcm", -cal_switch.RISERS["vcm"]),
                                           ("vth", cal_switch.RISERS["vth"]))):
        row = switch_y + cal_switch.AXIS + offset
        switch.check("met3", cal_switch.AXIS + offset, cal_switch.TOP_TRACKS[1])
        turn = switch_top + PORT_TURN + order * PORT_PITCH
        top.box("met3", switch_x + cal_switch.TOP_TRACKS[1], row - 165, turn + PIN // 2, row + 165)
        top.box("met3", turn - PIN // 2, row - 165, turn + PIN // 2, top_edge)
        top.label("met3", net, turn, top_edge - PIN // 2)

    # VSS
    # The latch's rail joins the DAC's top bar, the preamplifier's ring joins the cal switch's rail,
    # and that rail drops to the DAC's top bar. A strap over the DAC's right bar meets the row rail.
    bar_low = dac.at(0, DAC_TOP_BAR[0]).y
    dac.check("met1", dac_outputs, DAC_TOP_BAR[0] + 100)
    latch_rail = decision.at(0, 0)
    top.box("met1", decision.at(latch.WIDTH, 0).x, bar_low, latch_rail.x, latch_rail.y + latch.RAIL)
    rail_left = switch_x + cal_switch.BASE
    rail_right = rail_left + cal_switch.RAIL
    top.box("met1", rail_left, bar_low, rail_right, switch_y + 500)
    ring_y = switch_y + RING_TIE
    amp.check("met1", PREAMP_RING[0] + 100, amp_y - ring_y)
    ring = amp.at(PREAMP_RING[0], 0).x
    top.box("met1", ring, ring_y - 250, rail_right, ring_y + 250)
    top.box("met3", VSS_STRAP[0], 0, VSS_STRAP[1], top_edge)
    strap_x = (VSS_STRAP[0] + VSS_STRAP[1]) // 2
    dac.check("met1", (DAC_RIGHT_BAR[0] + DAC_RIGHT_BAR[1]) // 2, 0)
    via1(top, strap_x, ROW_Y, along="x")
    via2(top, strap_x, ROW_Y)
    for y in range(dac.at(0, DAC_BOTTOM_BAR).y + 1000, bar_low, STRAP_PITCH):
        via1(top, strap_x, y, along="y")
        via2(top, strap_x, y, along="y")
    top.label("met3", "vss", strap_x, top_edge - PIN)

    # VDD
    # The latch's rail feeds the preamplifier's load well above it and a met2 branch out to the
    # strap, which the cal switch's rail reaches on met1.
    rail_low = latch_rail.y + latch.NTAP_Y - 50
    rail_high = latch_rail.y + latch.NTAP_Y + 410
    for left, right in PREAMP_WELL_TAPS:
        amp.check("met1", left + 100, PREAMP_WELL_TOP[0] + 100)
        low = amp.at(left, PREAMP_WELL_TOP[1])
        high = amp.at(right, PREAMP_WELL_TOP[0])
        top.box("met1", low.x, rail_low, high.x, high.y)
    branch_y = (rail_low + rail_high) // 2
    latch_end = latch_rail.x
    top.box("met1", latch_end - 200, rail_low, latch_end + 1300, rail_high)
    via1(top, latch_end + 900, branch_y)
    top.box("met2", latch_end + 700, branch_y - 230, VDD_STRAP[1], branch_y + 230)
    well_rail = switch_x + cal_switch.NTAP_Y - 50
    top.box("met1", well_rail, rail_low, well_rail + 460, switch_y + cal_switch.AXIS)
    via1(top, well_rail + 230, branch_y)
    top.box("met3", VDD_STRAP[0], 0, VDD_STRAP[1], top_edge)
    vdd_x = (VDD_STRAP[0] + VDD_STRAP[1]) // 2
    via1(top, vdd_x, ROW_Y + sum(ROW_RAILS["vdd"]) // 2)
    via2(top, vdd_x, ROW_Y + sum(ROW_RAILS["vdd"]) // 2)
    via2(top, vdd_x, branch_y)
    top.label("met3", "vdd", vdd_x, top_edge - PIN)

    layout.write(path)
    return {**routes, **inputs}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: comparator.py OUTPUT.gds")
    draw(sys.argv[1])
