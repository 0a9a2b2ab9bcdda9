import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mosfet import Canvas, Mosfet, check_spacing, tap, via, via2, via_stack  # noqa: E402

# FLOOR PLAN
# The two hold capacitors sit side by side at the bottom, both drawn from one cell in one
# orientation. The switches sit above them in one row of nfets under one row of pfets, with the
# gates facing the middle channel, and every switch on the inm side is the mirror image of its
# twin on the inp side. Terminals are vertical met1 stubs, tracks are horizontal met2, and a net
# that spans channels rises on met3. Lengths are in nm.
PLATE = 16200               # met3 bottom plate, 0.2 um around the 15.8 um capm
PLATE_GAP = 1200
AXIS = PLATE + PLATE_GAP // 2
WIDTH = 2 * PLATE + PLATE_GAP

BASE = 17800                # bottom of the switch rows, 1.8 um above the capm
RAIL = 460
BOTTOM_TRACKS = [BASE + 1800, BASE + 1300, BASE + 800]     # nearest the nfet row first
NFET_TOP = BASE + 4600
MIDDLE_TRACKS = [BASE + 5500, BASE + 6000]
PFET_BOTTOM = BASE + 6900
TOP_TRACKS = [BASE + 9700, BASE + 10200, BASE + 10700]     # nearest the pfet row first
NTAP_Y = BASE + 11300
SWITCH_HALF = 5500          # half width of the switch rows and the vdd rail

TRACK = 260
STUB = 230

# DEVICES
# name: kind, w, l, offset from the axis, left net, right net, gate (inp side and inverter)
# The inm twin of each switch is placed at the mirrored offset with its nets exchanged.
NFETS = {
    "use_n": ("nfet_lvt", 2, 0.15, -4000, "vth", "inp", "calb"),
    "cal_n": ("nfet_lvt", 2, 0.15, -2000, "inp", "vcm", "cal"),
    "inverter_n": ("nfet", 0.42, 0.15, 0, "vss", "calb", "cal"),
}
PFETS = {
    "cal_p": ("pfet_lvt", 2, 0.35, -4000, "vcm", "inp", "calb"),
    "use_p": ("pfet_lvt", 2, 0.35, -2000, "inp", "vth", "cal"),
    "inverter_p": ("pfet", 0.84, 0.15, 0, "vdd", "calb", "cal"),
}
TWIN = {"inp": "inm", "vth": "sig"}

# TRACKS AND RISERS
BOTTOM = {"inp": 0, "inm": 0, "vth": 1, "sig": 1, "vcm": 2}
MIDDLE = {"cal": 0, "calb": 1}
TOP = {"inp": 0, "inm": 0, "vth": 1, "sig": 1, "vcm": 2}
RISERS = {"vth": -4800, "inp": -3000, "vcm": -1300}
CAP_DROP = BASE + 300       # via3 from the inp and inm risers to the met4 strips down to the plates

# HOLD CAPACITOR
# The insets follow the kit's Magic generator: capm 0.2 um inside the plate, met4 0.195 um inside
# capm and the via3 array 0.4 um inside it.
CAPM_INSET = 200
TOP_INSET = 395
CUT = 200
CUT_PITCH = 400
CUT_INSET = 400

# VSS TABS
# Each plate carries two met3 tabs, placed alike in its own cell, up under the vss rail.
TABS = [4900, 10300]
TAB_WIDTH = 1000

# EXTRA LAYERS
MORE_LAYERS = {"via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "met4_label": (71, 5)}


def mirrored(net):
    return {**TWIN, **{value: key for key, value in TWIN.items()}}.get(net, net)


def extend(canvas, layout):
    for name, pair in MORE_LAYERS.items():
        canvas.index[name] = layout.layer(*pair)


def capacitor(layout):
    """One cap_mim_m3_1 of 15.8 by 15.8 um: met3 bottom plate, capm, via3 array and met4 top plate."""
    canvas = Canvas(layout, "cal_switch_mim")
    extend(canvas, layout)
    canvas.box("met3", 0, 0, PLATE, PLATE)
    canvas.box("capm", CAPM_INSET, CAPM_INSET, PLATE - CAPM_INSET, PLATE - CAPM_INSET)
    canvas.box("met4", TOP_INSET, TOP_INSET, PLATE - TOP_INSET, PLATE - TOP_INSET)
    first = CAPM_INSET + CUT_INSET
    number = (PLATE - 2 * first - CUT) // CUT_PITCH + 1
    for column in range(number):
        for row in range(number):
            x, y = first + CUT_PITCH * column, first + CUT_PITCH * row
            canvas.box("via3", x, y, x + CUT, y + CUT)
    for left in TABS:
        canvas.box("met3", left, PLATE - 100, left + TAB_WIDTH, BASE + RAIL)
    return canvas


def place_devices(layout, canvas):
    """Places both rows and returns the terminals as (net, row, x, y) and gate pads as (net, x, y)."""
    strips, gates = [], []
    for row, table in (("n", NFETS), ("p", PFETS)):
        for name, (kind, w, l, offset, left_net, right_net, gate) in table.items():
            sides = [(offset, False, left_net, right_net)]
            if offset:
                sides.append((-offset, True, mirrored(right_net), mirrored(left_net)))
            device = Mosfet(layout, f"cal_switch_{name}", kind, w, l)
            for place, flip, left, right in sides:
                centre = AXIS + place
                if row == "n":
                    origin = (NFET_TOP - device.height)
                    trans = db.Trans(db.Trans.M90 if flip else db.Trans.R0,
                                     centre + (device.width // 2 if flip else -device.width // 2), origin)
                else:
                    origin = PFET_BOTTOM + device.height
                    trans = db.Trans(db.Trans.R180 if flip else db.Trans.M0,
                                     centre + (device.width // 2 if flip else -device.width // 2), origin)
                canvas.cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
                boxes = sorted((strip.transformed(trans) for strip in device.sources + device.drains),
                               key=lambda box: box.left)
                for box, net in zip(boxes, (left, right)):
                    strips.append((net, row, box))
                pad = device.gates[0].transformed(trans)
                gates.append((gate, centre, (pad.bottom + pad.top) // 2))
    return strips, gates


def route(canvas, strips, gates):
    points = {"bottom": {}, "top": {}, "middle": {}}

    # SOURCE AND DRAIN STUBS
    # The inverter's output is taken straight up from its drains on a met3 riser.
    calb_ends = []
    for net, row, box in strips:
        x = (box.left + box.right) // 2
        if net == "calb":
            y = (box.bottom + box.top) // 2
            via_stack(canvas, x, y, "met3")
            calb_ends.append((x, y))
            continue
        if row == "n":
            target = RAIL // 2 + BASE if net == "vss" else BOTTOM_TRACKS[BOTTOM[net]]
            canvas.box("met1", x - STUB // 2, target, x + STUB // 2, box.bottom)
            if net != "vss":
                via(canvas, x, target)
                points["bottom"].setdefault(net, []).append(x)
        else:
            target = NTAP_Y + 180 if net == "vdd" else TOP_TRACKS[TOP[net]]
            canvas.box("met1", x - STUB // 2, box.top, x + STUB // 2, target)
            if net != "vdd":
                via(canvas, x, target)
                points["top"].setdefault(net, []).append(x)

    # GATE STUBS
    # An nfet and a pfet in one column share their gate net, so one met1 line joins both pads.
    columns = {}
    for net, x, y in gates:
        columns.setdefault((net, x), []).append(y)
    for (net, x), ys in columns.items():
        canvas.box("met1", x - STUB // 2, min(ys), x + STUB // 2, max(ys))
        via(canvas, x, MIDDLE_TRACKS[MIDDLE[net]])
        points["middle"].setdefault(net, []).append(x)

    # RISERS
    # vcm has a riser on each side, so that its wiring is mirrored like the rest.
    risers = {}
    for net, offset in RISERS.items():
        risers.setdefault(net, set()).add(AXIS + offset)
        risers.setdefault(mirrored(net), set()).add(AXIS - offset)
    calb_x = calb_ends[0][0]
    if any(x != calb_x for x, _ in calb_ends):
        raise ValueError("inverter drains are not in one column")
    points["middle"]["calb"].append(calb_x)
    riser_ys = {net: [] for net in risers}

    # TRACKS
    for channel, table, tracks in (("bottom", BOTTOM, BOTTOM_TRACKS), ("middle", MIDDLE, MIDDLE_TRACKS),
                                   ("top", TOP, TOP_TRACKS)):
        spans = {}
        for net, xs in points[channel].items():
            y = tracks[table[net]]
            left, right = min(xs) - 160, max(xs) + 160
            for x in risers.get(net, ()):
                via2(canvas, x, y)
                left, right = min(left, x - 185), max(right, x + 185)
            if net in risers:
                riser_ys[net].append(y)
            if channel == "middle" and net == "calb":
                via2(canvas, calb_x, y)
            canvas.box("met2", left, y - TRACK // 2, right, y + TRACK // 2)
            spans.setdefault(y, []).append((left, right, net))
        for y, row in spans.items():
            check_spacing(row, 140, f"{channel} track at {y}")

    vertical = [(calb_x - 165, calb_x + 165, "calb")]
    for net, xs in risers.items():
        ys = riser_ys[net]
        if len(ys) != 2:
            raise ValueError(f"riser of {net} joins {len(ys)} tracks")
        bottom = CAP_DROP - 190 if net in ("inp", "inm") else min(ys) - 165
        for x in xs:
            canvas.box("met3", x - 165, bottom, x + 165, max(ys) + 165)
            vertical.append((x - 165, x + 165, net))
    ys = [y for _, y in calb_ends]
    canvas.box("met3", calb_x - 165, min(ys) - 165, calb_x + 165, max(ys) + 165)
    check_spacing(vertical, 300, "risers")
    return risers


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "cal_switch")
    extend(canvas, layout)

    # HOLD CAPACITORS
    mim = capacitor(layout)
    canvas.place(mim, 0, 0)
    canvas.place(mim, PLATE + PLATE_GAP, 0)

    strips, gates = place_devices(layout, canvas)

    # IMPLANTS AND WELL
    nfet_bottom = NFET_TOP - 2000
    canvas.box("nsdm", AXIS - 4500, nfet_bottom - 125, AXIS + 4500, NFET_TOP + 125)
    canvas.box("psdm", AXIS - 4600, PFET_BOTTOM - 125, AXIS + 4600, PFET_BOTTOM + 2000 + 125)
    canvas.box("nwell", AXIS - SWITCH_HALF - 215, PFET_BOTTOM - 180, AXIS + SWITCH_HALF + 215, NTAP_Y + 410 + 215)

    # TAPS AND RAILS
    canvas.place(tap(layout, "cal_switch_ptap", "ptap", WIDTH), 0, BASE)
    canvas.place(tap(layout, "cal_switch_ntap", "ntap", 2 * SWITCH_HALF), AXIS - SWITCH_HALF, NTAP_Y)
    canvas.box("met1", 0, BASE, WIDTH, BASE + RAIL)
    canvas.box("met1", AXIS - SWITCH_HALF, NTAP_Y - 50, AXIS + SWITCH_HALF, NTAP_Y + 410)
    for plate in (0, PLATE + PLATE_GAP):
        for left in TABS:
            for x in (plate + left + 250, plate + left + TAB_WIDTH - 250):
                via_stack(canvas, x, BASE + RAIL // 2, "met3")

    risers = route(canvas, strips, gates)

    # PLATE DROPS
    # inp and inm reach the top plates on met4 from a via3 at the foot of their risers.
    for net in ("inp", "inm"):
        (x,) = risers[net]
        canvas.box("via3", x - 100, CAP_DROP - 100, x + 100, CAP_DROP + 100)
        canvas.box("met4", x - 300, PLATE - 1000, x + 300, CAP_DROP + 200)

    # PORTS
    canvas.label("met1", "vss", AXIS, BASE + RAIL // 2)
    canvas.label("met1", "vdd", AXIS, NTAP_Y + 180)
    canvas.label("met2", "vcm", AXIS, TOP_TRACKS[TOP["vcm"]])
    canvas.label("met2", "vth", AXIS - 3000, TOP_TRACKS[TOP["vth"]])
    canvas.label("met2", "sig", AXIS + 3000, TOP_TRACKS[TOP["sig"]])
    canvas.label("met2", "cal", AXIS, MIDDLE_TRACKS[MIDDLE["cal"]])
    canvas.label("met2", "inp", AXIS + RISERS["inp"], BOTTOM_TRACKS[BOTTOM["inp"]])
    canvas.label("met2", "inm", AXIS - RISERS["inp"], BOTTOM_TRACKS[BOTTOM["inm"]])

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cal_switch.py OUTPUT.gds")
    draw(sys.argv[1])
