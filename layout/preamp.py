import sys

import klayout.db as db

from mosfet import LVTN_ENCLOSE, SDM_ENCLOSE, Canvas, Mosfet, tap, via_stack

# DEVICES
# Sizes follow spice/preamp.spice. The bias diode is drawn one finger a row, so a new w or nf
# only changes the number of rows.
PAIR = {"w": 128, "l": 0.25, "nf": 8}          # XM1 and XM2
TAIL = {"w": 57.6, "l": 2, "nf": 4}             # XMT
BIAS = {"w": 24, "l": 16, "nf": 12}             # XMB, twelve unit instances
LOAD = {"w": 17, "l": 2, "nf": 2}               # XM3 and XM4

# SPACING (nm)
SHARED = 300            # overlap of two units that share an outer source or drain
TAP_GAP = 300           # diffusion to a tap of the other type
BAR_TO_TAP = 400        # poly contact bar to a tap, above the 0.235 um of licon.9
BAR_PAIR_GAP = 1340     # two facing rows whose gate bars share one met1 block; npc.2 needs 1320
DUMMY_GAP = 300         # a dummy device keeps its own diffusion
TAP_ACROSS = 410        # the width that mosfet.tap draws
RING_GAP = 400          # row diffusion to the substrate ring
NWELL_GAP = 600         # substrate tap to the load nwell
NWELL_MARGIN = 215
BUS = 300               # met2 bus width
RISER = 400             # met2 vertical width
PAD_MIDDLE = 335        # diffusion edge to the centre of a gate bar
PAD_HALF = 115          # half the height of a gate bar's met1 pad
BAR_REACH = 500         # diffusion edge to the far side of a gate bar


def snap(value):
    return int(value) - int(value) % 5


class Placed:
    """A Mosfet placed in the top cell, with its strips and gate pads in top coordinates."""

    def __init__(self, canvas, mos, x, y, flip_x=False, flip_y=False):
        if flip_x and flip_y:
            trans = db.Trans(db.Trans.R180, x + mos.width, y + mos.height)
        elif flip_x:
            trans = db.Trans(db.Trans.M90, x + mos.width, y)
        elif flip_y:
            trans = db.Trans(db.Trans.M0, x, y + mos.height)
        else:
            trans = db.Trans(x, y)
        canvas.cell.insert(db.CellInstArray(mos.cell.cell_index(), trans))
        self.sources = [box.transformed(trans) for box in mos.sources]
        self.drains = [box.transformed(trans) for box in mos.drains]
        self.gates = [box.transformed(trans) for box in mos.gates]
        self.left, self.right = x, x + mos.width
        self.bottom, self.top = y, y + mos.height
        self.bar_y = y - PAD_MIDDLE if flip_y else y + mos.height + PAD_MIDDLE


def centre_x(box):
    return box.center().x


def tap_strip(canvas, layout, name, kind, left, bottom, length, vertical=False):
    """Places a mosfet.tap strip with its lower left corner at (left, bottom); returns its met1 box."""
    strip = tap(layout, name, kind, length, vertical)
    canvas.place(strip, left, bottom)
    return strip.strip.moved(left, bottom)


def cover(canvas, layer, units, enclose):
    """One implant or marker box over a row of units, so no gap between them is left narrower than its spacing rule."""
    left = min(unit.left for unit in units)
    right = max(unit.right for unit in units)
    bottom = min(unit.bottom for unit in units)
    top = max(unit.top for unit in units)
    canvas.box(layer, left - enclose, bottom - enclose, right + enclose, top + enclose)


def tie(canvas, unit, rail_y):
    """Shorts every strip and the gate pad of a dummy with one met1 plate, carried to a rail at rail_y."""
    strips = unit.sources + unit.drains + unit.gates
    left = min(box.left for box in strips)
    right = max(box.right for box in strips)
    bottom = min([box.bottom for box in strips] + [rail_y])
    top = max([box.top for box in strips] + [rail_y])
    canvas.box("met1", left, bottom, right, top)


def bus(canvas, left, right, y):
    canvas.box("met2", left, y - BUS // 2, right, y + BUS // 2)


def riser(canvas, x, bottom, top):
    canvas.box("met2", x - RISER // 2, bottom, x + RISER // 2, top)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "preamp")
    labels = []

    pair_unit = Mosfet(layout, "pair_unit", "nfet", 2 * PAIR["w"] / PAIR["nf"], PAIR["l"], 2)
    tail = Mosfet(layout, "tail", "nfet", TAIL["w"], TAIL["l"], TAIL["nf"])
    bias_row = Mosfet(layout, "bias_row", "nfet", BIAS["w"] / BIAS["nf"], BIAS["l"], 1)
    load_unit = Mosfet(layout, "load_unit", "pfet_lvt", LOAD["w"] / LOAD["nf"], LOAD["l"], 1)

    # FLOORPLAN
    # The pair row sets the width. Every nfet sits inside one substrate ring; the met2 risers
    # for the outputs and the tail run over the ring's sides, outm and tail on the left,
    # outp and tail on the right.
    pitch = pair_unit.width - SHARED
    order = "D" + "ABBA" * (PAIR["nf"] // 4) + "D"
    positions = [0] + [pair_unit.width + DUMMY_GAP + index * pitch for index in range(len(order) - 2)]
    positions.append(positions[-1] + pair_unit.width + DUMMY_GAP)
    width = max(positions[-1] + pair_unit.width, tail.width, bias_row.width)
    pair_left = snap((width - positions[-1] - pair_unit.width) // 2)
    ring_left = -RING_GAP - TAP_ACROSS
    ring_right = width + RING_GAP
    left_x = ring_left + TAP_ACROSS // 2
    right_x = ring_right + TAP_ACROSS // 2
    inner_left = -RING_GAP + TAP_GAP
    inner_length = width + 2 * (RING_GAP - TAP_GAP)
    ring_straps = []

    def ring_strap(name, bottom):
        strap = tap_strip(top, layout, name, "ptap", inner_left, bottom, inner_length)
        ring_straps.append(strap)
        return strap

    # BIAS DIODE
    # Rows come in facing pairs whose gate bars share one nbias met1 block; the drain of each
    # row joins that block, which makes the diode.
    rows = BIAS["nf"]
    bias_left = snap((width - bias_row.width) // 2)
    y = 0
    ring_strap("ring_bottom", y)
    y += TAP_ACROSS
    nbias_blocks = []
    for pair in range((rows + 1) // 2):
        lower_y = y + TAP_GAP
        upper_y = lower_y + bias_row.height + BAR_PAIR_GAP
        strap_y = upper_y + bias_row.height + TAP_GAP
        lower = Placed(top, bias_row, bias_left, lower_y)
        rows_here = [lower]
        if 2 * pair + 1 < rows:
            rows_here.append(Placed(top, bias_row, bias_left, upper_y, flip_y=True))
        pad = lower.gates[0]
        drain = lower.drains[0]
        block = top.box("met1", pad.left, lower.bar_y - PAD_HALF, drain.right, upper_y - PAD_MIDDLE + PAD_HALF)
        nbias_blocks.append(block)
        top.box("met1", drain.left, lower.top, drain.right, block.top)
        source = lower.sources[0]
        top.box("met1", source.left, lower_y - TAP_GAP - TAP_ACROSS // 2, source.right, source.bottom)
        if len(rows_here) == 2:
            upper = rows_here[1]
            top.box("met1", upper.drains[0].left, block.bottom, upper.drains[0].right, upper.bottom)
            source = upper.sources[0]
            top.box("met1", source.left, source.top, source.right, strap_y + TAP_ACROSS // 2)
        ring_strap(f"ring_bias_{pair}", strap_y)
        y = strap_y + TAP_ACROSS
    labels.append(("met1", "nbias", nbias_blocks[0].center()))

    # TAIL
    # Drawn upside down, so its gate bar faces the bias diode and takes the nbias riser.
    tail_y = y + BAR_TO_TAP + BAR_REACH
    tail_left = snap((width - tail.width) // 2)
    tail_device = Placed(top, tail, tail_left, tail_y, flip_y=True)
    strap_y = tail_device.top + TAP_GAP
    tail_strap = ring_strap("ring_tail", strap_y)
    for source in tail_device.sources:
        top.box("met1", source.left, source.top, source.right, tail_strap.center().y)
    tail_bus_y = snap(tail_device.bottom + tail.height // 2)
    bus(top, left_x - RISER // 2, right_x + RISER // 2, tail_bus_y)
    for drain in tail_device.drains:
        via_stack(top, centre_x(drain), tail_bus_y)

    # NBIAS RISER
    middle_x = snap(width // 2)
    tail_pad_y = tail_device.bar_y
    riser(top, middle_x, nbias_blocks[0].center().y - 200, tail_pad_y + 200)
    via_stack(top, middle_x, tail_pad_y)
    for block in nbias_blocks:
        via_stack(top, middle_x, block.center().y)
    y = strap_y + TAP_ACROSS

    # INPUT PAIR
    # ABBA by two-finger units that share their outer sources (tail). Units A (XM1: inp, outm)
    # have their gate bar on top and units B (XM2: inm, outp) below, so the two gate lines are
    # mirror images. The dummy units at the ends have their own diffusion with every terminal
    # on vss, which LVS drops. On shared diffusion a dummy would keep tail on one side and stay
    # in the netlist.
    pair_y = y + BAR_TO_TAP + BAR_REACH
    height = pair_unit.height
    units = []
    for kind, x in zip(order, positions):
        units.append((kind, Placed(top, pair_unit, pair_left + x, pair_y, flip_y=(kind != "A"))))
    cover(top, "nsdm", [unit for kind, unit in units], SDM_ENCLOSE)
    tail_low = snap(pair_y + height * 0.08)
    outm_y = snap(pair_y + height * 0.4)
    outp_y = snap(pair_y + height * 0.6)
    tail_high = snap(pair_y + height * 0.92)
    bus(top, left_x - RISER // 2, right_x + RISER // 2, tail_low)
    bus(top, units[1][1].left, units[-2][1].right, tail_high)
    a_drains = [centre_x(unit.drains[0]) for kind, unit in units if kind == "A"]
    b_drains = [centre_x(unit.drains[0]) for kind, unit in units if kind == "B"]
    bus(top, left_x - RISER // 2, max(a_drains) + 200, outm_y)
    bus(top, min(b_drains) - 200, right_x + RISER // 2, outp_y)
    source_xs = sorted({centre_x(box) for kind, unit in units if kind != "D" for box in unit.sources})
    for x in source_xs:
        via_stack(top, x, tail_low)
        via_stack(top, x, tail_high)
    for x in a_drains:
        via_stack(top, x, outm_y)
    for x in b_drains:
        via_stack(top, x, outp_y)
    a_pads = [unit.gates[0] for kind, unit in units if kind == "A"]
    b_pads = [unit.gates[0] for kind, unit in units if kind == "B"]
    inp_line = top.box("met1", a_pads[0].left, a_pads[0].bottom, a_pads[-1].right, a_pads[0].top)
    inm_line = top.box("met1", b_pads[0].left, b_pads[0].bottom, b_pads[-1].right, b_pads[0].top)
    labels.append(("met1", "inp", inp_line.center()))
    labels.append(("met1", "inm", inm_line.center()))
    # tail is no port, but its label keeps the name in the extracted netlist for the benches' probes
    labels.append(("met1", "tail", units[len(order) // 2][1].sources[0].center()))
    for kind, unit in units:
        if kind == "D":
            tie(top, unit, tail_strap.center().y)
    strap_y = pair_y + height + BAR_TO_TAP + BAR_REACH
    ring_strap("ring_top", strap_y)
    ring_top = strap_y + TAP_ACROSS

    # SUBSTRATE RING SIDES
    sides = [tap_strip(top, layout, name, "ptap", x, 0, ring_top, vertical=True)
             for name, x in (("ring_left", ring_left), ("ring_right", ring_right))]
    for strap in ring_straps:
        top.box("met1", sides[0].left, strap.bottom, sides[1].right, strap.top)
        reach = TAP_ACROSS // 2 + SDM_ENCLOSE
        top.box("psdm", sides[0].left, strap.center().y - reach, sides[1].right, strap.center().y + reach)
    labels.append(("met1", "vss", ring_straps[0].center()))

    # TAIL RISERS
    for x in (left_x, right_x):
        riser(top, x, tail_bus_y - BUS // 2, tail_low + BUS // 2)

    # LOADS
    # A cross-coupled quad of single fingers: the lower row is XM4 (outm) beside XM3 (outp),
    # sharing vdd, and the upper row swaps them. Each row ends in dummies on their own diffusion,
    # every terminal on vdd. The lower row is drawn upside down, so both rows keep their gate
    # bars and diode links on the outside.
    load_pitch = load_unit.width - SHARED
    load_width = 2 * (load_unit.width + DUMMY_GAP) + load_pitch + load_unit.width
    load_left = snap((width - load_width) // 2)
    device_left = load_left + load_unit.width + DUMMY_GAP
    right_dummy = device_left + load_pitch + load_unit.width + DUMMY_GAP
    nwell_bottom = ring_top + NWELL_GAP
    lower_y = nwell_bottom + NWELL_MARGIN + BAR_REACH

    def load_row(y, flip_y):
        return [
            Placed(top, load_unit, load_left, y, flip_y=flip_y),
            Placed(top, load_unit, device_left, y, flip_x=True, flip_y=flip_y),
            Placed(top, load_unit, device_left + load_pitch, y, flip_y=flip_y),
            Placed(top, load_unit, right_dummy, y, flip_x=True, flip_y=flip_y),
        ]

    lower = load_row(lower_y, True)
    middle_strap_y = lower[0].top + TAP_GAP
    upper_y = middle_strap_y + TAP_ACROSS + TAP_GAP
    upper = load_row(upper_y, False)
    for row in (lower, upper):
        cover(top, "psdm", row, SDM_ENCLOSE)
        cover(top, "lvtn", row, LVTN_ENCLOSE)
    left_drain, shared_source, right_drain = (centre_x(box) for box in lower[1].drains + lower[1].sources + lower[2].drains)

    side_bottom = lower_y - BAR_REACH
    side_top = upper[0].top + BAR_REACH
    side_left = load_left - TAP_GAP - TAP_ACROSS
    side_right = load_left + load_width + TAP_GAP
    left_side = tap_strip(top, layout, "well_left", "ntap", side_left, side_bottom, side_top - side_bottom, vertical=True)
    right_side = tap_strip(top, layout, "well_right", "ntap", side_right, side_bottom, side_top - side_bottom, vertical=True)
    middle = tap_strip(top, layout, "well_middle", "ntap", load_left, middle_strap_y, load_width)
    top.box("met1", left_side.left, middle.bottom, right_side.right, middle.top)
    reach = TAP_ACROSS // 2 + SDM_ENCLOSE
    top.box("nsdm", left_side.left, middle.center().y - reach, right_side.right, middle.center().y + reach)
    labels.append(("met1", "vdd", middle.center()))

    def strip_at(unit, x):
        for box in unit.sources + unit.drains:
            if centre_x(box) == x:
                return box
        raise ValueError(f"no strip at {x}")

    for row in (lower, upper):
        for dummy, side in ((row[0], left_side), (row[3], right_side)):
            pad = dummy.gates[0]
            tie(top, dummy, pad.center().y)
            top.box("met1", min(side.left, pad.left), pad.bottom, max(side.right, pad.right), pad.top)
        for device, column in ((row[1], left_drain), (row[2], right_drain)):
            pad = device.gates[0]
            strip = strip_at(device, column)
            top.box("met1", strip.left, min(strip.bottom, pad.bottom), strip.right, max(strip.top, pad.top))
            top.box("met1", min(strip.left, pad.left), pad.bottom, max(strip.right, pad.right), pad.top)
        source = strip_at(row[1], shared_source)
        top.box("met1", source.left, min(source.bottom, middle.center().y), source.right, max(source.top, middle.center().y))

    # Output buses: in the lower row outm is on the left and outp on the right; the upper row
    # has them the other way round, so its two buses cross the row at two heights.
    lower_bus_y = snap(lower_y + load_unit.height * 0.5)
    bus(top, left_x - RISER // 2, left_drain + 200, lower_bus_y)
    bus(top, right_drain - 200, right_x + RISER // 2, lower_bus_y)
    via_stack(top, left_drain, lower_bus_y)
    via_stack(top, right_drain, lower_bus_y)
    upper_outm_y = snap(upper_y + load_unit.height * 0.35)
    upper_outp_y = snap(upper_y + load_unit.height * 0.65)
    bus(top, left_x - RISER // 2, right_drain + 200, upper_outm_y)
    bus(top, left_drain - 200, right_x + RISER // 2, upper_outp_y)
    via_stack(top, right_drain, upper_outm_y)
    via_stack(top, left_drain, upper_outp_y)
    riser(top, left_x, outm_y - BUS // 2, upper_outm_y + BUS // 2)
    riser(top, right_x, outp_y - BUS // 2, upper_outp_y + BUS // 2)
    labels.append(("met2", "outm", db.Point(left_x, (outm_y + upper_outm_y) // 2)))
    labels.append(("met2", "outp", db.Point(right_x, (outp_y + upper_outp_y) // 2)))

    top.box("nwell", side_left - NWELL_MARGIN, nwell_bottom, side_right + TAP_ACROSS + NWELL_MARGIN, side_top + NWELL_MARGIN)

    # PORTS
    for layer, text, point in labels:
        top.label(layer, text, point.x, point.y)

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
