import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mosfet import Canvas, Mosfet, check_spacing, tap, via, via2  # noqa: E402

# FLOOR PLAN
# One row of nfets under one row of pfets whose gates face each other across the middle channel.
# Sources and drains leave the nfets downwards into the bottom channel and the pfets upwards into
# the top channel. Every terminal is a vertical met1 stub, every track is horizontal met2, and a
# net that spans channels rises on its own met3 riser. Lengths are in nm.
AXIS = 11000                # StrongARM mirror axis
WIDTH = 27000
RAIL = 460                  # vss and vdd rail height

BOTTOM_TRACKS = [1800, 1300, 800]                   # nearest the nfet row first
NFET_TOP = 5300                                     # top edge of every nfet diffusion
MIDDLE_TRACKS = [6100, 6600, 7100, 7600, 8100]     # from the nfet gates up
PFET_BOTTOM = 8900                                  # bottom edge of every pfet diffusion
TOP_TRACKS = [11300, 11800]                         # nearest the pfet row first
NTAP_Y = 12300

TRACK = 260                 # met2 track height
STUB = 230                  # met1 stub width, as the device strips
MIN_SPACE = 140             # met1 and met2
M3_SPACE = 300

# DEVICES
# name: kind, w, l, nf, centre from the axis, mirrored (source on the right), drain, gate, source
# The tail is drawn as two fingers with the drain between them, so that it sits on the axis.
# LVS merges the fingers into the schematic's single w=2 device.
NFETS = {
    "clock_n1": ("nfet", 0.65, 0.15, 1, -10170, False, "clock_b", "clk", "vss"),
    "clock_n2": ("nfet", 1, 0.15, 1, -9040, False, "clock", "clock_b", "vss"),
    "drive_na": ("nfet", 0.65, 0.15, 1, -7910, False, "set_b", "decide_a", "vss"),
    "buffer_na": ("nfet", 1, 0.15, 1, -6780, False, "decide_a", "latch_a", "vss"),
    "cross_na": ("nfet", 2, 0.4, 1, -5525, True, "latch_a", "latch_b", "node_a"),
    "input_a": ("nfet_lvt", 12, 0.5, 4, -2910, False, "node_a", "outp", "tail"),
    "tail": ("nfet", 2, 0.15, 2, 0, False, "tail", "clock", "vss"),
    "input_b": ("nfet_lvt", 12, 0.5, 4, 2910, True, "node_b", "outm", "tail"),
    "cross_nb": ("nfet", 2, 0.4, 1, 5525, False, "latch_b", "latch_a", "node_b"),
    "buffer_nb": ("nfet", 1, 0.15, 1, 6780, True, "decide_b", "latch_b", "vss"),
    "drive_nb": ("nfet", 0.65, 0.15, 1, 8010, True, "reset_b", "decide_b", "vss"),
    "set_na": ("nfet", 1, 0.15, 1, 9315, False, "set_stack", "set_b", "vss"),
    "set_nb": ("nfet", 1, 0.15, 1, 10445, False, "q", "q_b", "set_stack"),
    "reset_nb": ("nfet", 1, 0.15, 1, 11575, True, "q_b", "q", "reset_stack"),
    "reset_na": ("nfet", 1, 0.15, 1, 12705, True, "reset_stack", "reset_b", "vss"),
    "spike_n": ("nfet", 1, 0.15, 1, 13835, False, "spike", "q_b", "vss"),
    "spike_bn": ("nfet", 1, 0.15, 1, 14965, False, "spike_b", "q", "vss"),
}
PFETS = {
    "clock_p1": ("pfet", 1.3, 0.15, 1, -10170, False, "clock_b", "clk", "vdd"),
    "clock_p2": ("pfet", 2, 0.15, 1, -9040, False, "clock", "clock_b", "vdd"),
    "drive_pa": ("pfet", 1.3, 0.15, 1, -7910, False, "set_b", "decide_a", "vdd"),
    "buffer_pa": ("pfet", 0.42, 0.15, 1, -6780, False, "decide_a", "latch_a", "vdd"),
    "cross_pa": ("pfet", 1, 0.15, 1, -5525, False, "latch_a", "latch_b", "vdd"),
    "precharge_a": ("pfet", 0.42, 0.15, 1, -4200, False, "latch_a", "clock", "vdd"),
    "precharge_na": ("pfet", 0.42, 0.3, 1, -1700, False, "node_a", "clock", "vdd"),
    "precharge_nb": ("pfet", 0.42, 0.3, 1, 1700, True, "node_b", "clock", "vdd"),
    "precharge_b": ("pfet", 0.42, 0.15, 1, 4200, True, "latch_b", "clock", "vdd"),
    "cross_pb": ("pfet", 1, 0.15, 1, 5525, True, "latch_b", "latch_a", "vdd"),
    "buffer_pb": ("pfet", 0.42, 0.15, 1, 6780, True, "decide_b", "latch_b", "vdd"),
    "drive_pb": ("pfet", 0.42, 0.5, 1, 8010, True, "reset_b", "decide_b", "vdd"),
    "set_pa": ("pfet", 1, 0.15, 1, 9315, False, "q", "set_b", "vdd"),
    "set_pb": ("pfet", 1, 0.15, 1, 10445, False, "q", "q_b", "vdd"),
    "reset_pb": ("pfet", 1, 0.15, 1, 11575, True, "q_b", "q", "vdd"),
    "reset_pa": ("pfet", 1, 0.15, 1, 12705, True, "q_b", "reset_b", "vdd"),
    "spike_p": ("pfet", 2, 0.15, 1, 13835, False, "spike", "q_b", "vdd"),
    "spike_bp": ("pfet", 2, 0.15, 1, 14965, False, "spike_b", "q", "vdd"),
}

# TRACKS
# Index into the channel's track list for each net. The a and b nets of the StrongARM share a
# track where their spans do not overlap, and take neighbouring tracks of equal length where the
# cross coupling makes them overlap.
BOTTOM = {
    "clock_b": 0, "clock": 0, "set_b": 0, "decide_a": 0, "node_a": 0, "node_b": 0, "decide_b": 0,
    "reset_b": 0, "set_stack": 0, "q_b": 0, "spike": 0, "spike_b": 0,
    "latch_a": 1, "latch_b": 1, "q": 1, "reset_stack": 1,
    "tail": 2,
}
MIDDLE = {
    "clock_b": 0, "set_b": 0, "q_b": 0,
    "latch_a": 1, "decide_b": 1, "q": 1,
    "latch_b": 2, "decide_a": 2,
    "reset_b": 3,
    "outp": 4, "outm": 4, "clock": 4,
}
TOP = {
    "clock_b": 0, "set_b": 0, "decide_a": 0, "latch_a": 0, "node_a": 0, "node_b": 0,
    "latch_b": 0, "decide_b": 0, "reset_b": 0, "q_b": 0, "spike": 0, "spike_b": 0,
    "clock": 1, "q": 1,
}

# SYMMETRY
# The clock runs above the pfets and reaches the tail and precharge gates on short met3 drops,
# so that it crosses latch_a and latch_b alike instead of running beside one of them. Its track
# and that of reset_b carry dummy ends that mirror the span of the wire on the other side, so
# latch_a lies between latch_b and set_b, latch_b between latch_a and reset_b.
DUMMIES = {("top", "clock"): [8425], ("middle", "reset_b"): [-7295]}
CLOCK_PADS = {-4200: [-3850], -1700: [-1350], 0: [-350, 350], 1700: [1350], 4200: [3850]}

# RISERS
# met3 verticals, placed from the axis
RISERS = {
    "clock_b": -9555, "clock": -8425, "set_b": -7295, "decide_a": -6165, "latch_a": -4900,
    "node_a": -2500, "node_b": 2500, "latch_b": 4900, "decide_b": 6165, "reset_b": 7395,
    "q": 10900, "q_b": 11900, "spike": 14400, "spike_b": 15530,
}

PORT_LABELS = {"outp": ("middle", -2910), "outm": ("middle", 2910), "spike": ("top", 14400), "spike_b": ("top", 15530)}


class Terminal:
    def __init__(self, net, channel, x, end):
        self.net, self.channel, self.x, self.end = net, channel, x, end


def centre_x(box):
    return (box.left + box.right) // 2


def place_devices(layout, canvas):
    """Places both rows and returns every terminal with the y where its stub starts."""
    terminals = []
    for row, table in (("n", NFETS), ("p", PFETS)):
        for name, (kind, w, l, nf, offset, mirrored, drain, gate, source) in table.items():
            device = Mosfet(layout, name, kind, w, l, nf)
            height = device.height
            centre = AXIS + offset
            if row == "n":
                if mirrored:
                    trans = db.Trans(db.Trans.M90, centre + device.width // 2, NFET_TOP - height)
                else:
                    trans = db.Trans(centre - device.width // 2, NFET_TOP - height)
            else:
                if mirrored:
                    trans = db.Trans(db.Trans.R180, centre + device.width // 2, PFET_BOTTOM + height)
                else:
                    trans = db.Trans(db.Trans.M0, centre - device.width // 2, PFET_BOTTOM + height)
            canvas.cell.insert(db.CellInstArray(device.cell.cell_index(), trans))
            outer = "bottom" if row == "n" else "top"
            for strips, net in ((device.sources, source), (device.drains, drain)):
                for strip in strips:
                    box = strip.transformed(trans)
                    end = box.bottom if row == "n" else box.top
                    terminals.append(Terminal(net, outer, centre_x(box), end))
            box = device.gates[0].transformed(trans)
            terminals.append(Terminal(gate, "middle", centre_x(box), (box.bottom + box.top) // 2))
    return terminals


def route(canvas, terminals):
    channels = {"bottom": (BOTTOM, BOTTOM_TRACKS), "middle": (MIDDLE, MIDDLE_TRACKS), "top": (TOP, TOP_TRACKS)}
    rails = {"vss": RAIL, "vdd": NTAP_Y - 50}
    riser_ys = {net: [] for net in RISERS}

    # STUBS
    gates = {}
    for terminal in terminals:
        if terminal.channel == "middle":
            gates.setdefault((terminal.net, terminal.x), []).append(terminal)
            continue
        table, tracks = channels[terminal.channel]
        if terminal.net in rails:
            target = rails[terminal.net] + (-50 if terminal.channel == "bottom" else 50)
        else:
            target = tracks[table[terminal.net]]
            via(canvas, terminal.x, target)
        canvas.box("met1", terminal.x - STUB // 2, target, terminal.x + STUB // 2, terminal.end)

    # GATE STUBS
    # A gate shared by an nfet and a pfet in one column is a single met1 line across the channel.
    stub_spans = []
    for (net, x), group in gates.items():
        ends = [terminal.end for terminal in group]
        low, high = min(ends), max(ends)
        if net in MIDDLE:
            y = MIDDLE_TRACKS[MIDDLE[net]]
            via(canvas, x, y)
            if len(group) == 1:
                low, high = (low, y) if low < NFET_TOP + 1000 else (y, high)
        stub_spans.append((x, low, high, net))
        canvas.box("met1", x - STUB // 2, low, x + STUB // 2, high)
    for x_a, low_a, high_a, net_a in stub_spans:
        for x_b, low_b, high_b, net_b in stub_spans:
            if net_a != net_b and abs(x_a - x_b) < STUB + 2 * MIN_SPACE and low_a < high_b and low_b < high_a:
                raise ValueError(f"gate stubs of {net_a} and {net_b} collide")

    # TRACKS
    for channel, (table, tracks) in channels.items():
        points = {}
        for terminal in terminals:
            if terminal.channel == channel and terminal.net in table:
                points.setdefault(terminal.net, set()).add(terminal.x)
        for (place, net), offsets in DUMMIES.items():
            if place == channel:
                points[net].update(AXIS + offset for offset in offsets)
        if channel == "top":
            points["clock"].update(AXIS + drop for drops in CLOCK_PADS.values() for drop in drops)
        spans = {}
        for net, xs in points.items():
            y = tracks[table[net]]
            if channel == "middle" and net == "clock":
                for gate, drops in CLOCK_PADS.items():
                    left, right = AXIS + gate - 160, AXIS + gate + 160
                    for drop in drops:
                        via2(canvas, AXIS + drop, y)
                        left, right = min(left, AXIS + drop - 185), max(right, AXIS + drop + 185)
                    canvas.box("met2", left, y - TRACK // 2, right, y + TRACK // 2)
                    spans.setdefault(y, []).append((left, right, net))
                continue
            left, right = min(xs) - 160, max(xs) + 160
            if net in RISERS:
                x = AXIS + RISERS[net]
                via2(canvas, x, y)
                riser_ys[net].append(y)
                left, right = min(left, x - 185), max(right, x + 185)
            canvas.box("met2", left, y - TRACK // 2, right, y + TRACK // 2)
            spans.setdefault(y, []).append((left, right, net))
        for y, row in spans.items():
            check_spacing(row, MIN_SPACE, f"{channel} track at {y}")

    # CLOCK DROPS
    drops = [AXIS + drop for group in CLOCK_PADS.values() for drop in group]
    low, high = MIDDLE_TRACKS[MIDDLE["clock"]], TOP_TRACKS[TOP["clock"]]
    for x in drops:
        via2(canvas, x, high)
        canvas.box("met3", x - 165, low - 165, x + 165, high + 165)

    # RISERS
    for net, offset in RISERS.items():
        ys = riser_ys[net]
        if len(ys) < 2:
            raise ValueError(f"riser of {net} joins {len(ys)} track")
        x = AXIS + offset
        canvas.box("met3", x - 165, min(ys) - 165, x + 165, max(ys) + 165)
    vertical = [(AXIS + x - 165, AXIS + x + 165, net) for net, x in RISERS.items()]
    vertical += [(x - 165, x + 165, f"clock drop at {x}") for x in drops]
    check_spacing(vertical, M3_SPACE, "risers")


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, "latch")
    terminals = place_devices(layout, canvas)

    # IMPLANTS AND WELL
    # One implant box a row, so that the gaps between devices leave no narrow implant slots.
    canvas.box("nsdm", 0, NFET_TOP - 3000 - 125, WIDTH, NFET_TOP + 125)
    canvas.box("psdm", 0, PFET_BOTTOM - 125, WIDTH, PFET_BOTTOM + 2000 + 125)
    canvas.box("nwell", -215, PFET_BOTTOM - 180, WIDTH + 215, NTAP_Y + 410 + 215)

    # TAPS AND RAILS
    substrate = tap(layout, "latch_ptap", "ptap", WIDTH)
    well = tap(layout, "latch_ntap", "ntap", WIDTH)
    canvas.place(substrate, 0, 0)
    canvas.place(well, 0, NTAP_Y)
    canvas.box("met1", 0, 0, WIDTH, RAIL)
    canvas.box("met1", 0, NTAP_Y - 50, WIDTH, NTAP_Y + 410)

    route(canvas, terminals)

    # PORTS
    canvas.label("met1", "vss", WIDTH // 2, RAIL // 2)
    canvas.label("met1", "vdd", WIDTH // 2, NTAP_Y + 180)
    canvas.label("met1", "clk", AXIS - 10170, MIDDLE_TRACKS[2])
    for net, (channel, offset) in PORT_LABELS.items():
        tracks, table = (MIDDLE_TRACKS, MIDDLE) if channel == "middle" else (TOP_TRACKS, TOP)
        canvas.label("met2", net, AXIS + offset, tracks[table[net]])

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: latch.py OUTPUT.gds")
    draw(sys.argv[1])
