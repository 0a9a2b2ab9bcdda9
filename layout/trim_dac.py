import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mosfet import CONTACT, LICON_SPACE, Canvas, Mosfet, cut_column, tap, via_stack  # noqa: E402

# FLOOR PLAN
# The unit sources form an array of 5 columns by 13 rows inside a ring of dummy units. Each unit
# drain leaves on a met1 jog into the channel to the right of its column, where every net has a
# vertical met2 track. The tracks drop to horizontal met1 buses under the array. Below the buses
# sit a row of steering switches, the steering lines (steer_m on met2, steer_p on met3) and a row of
# complement inverters. The two output cascodes sit under the left dummy column at the left end of
# the steering lines. The unit that biases the cascodes takes one place of the bottom dummy row,
# under the nbias channel. Lengths are in nm.
COLUMNS, ROWS = 5, 13
UNIT_WIDTH = 16580
ROW_PITCH = 3200
DUMMY_GAP = 1400            # dummy column to the first active column, with a tap column
TRACK_PITCH = 420
TRACK_MARGIN = 600          # diffusion edge to the nearest track centre
TAP_MARGIN = 400            # last track centre to the tap column
TAP_WIDTH = 410
TAP_TO_DIFF = 300
TRACK = 200                 # met2 track width

VSS_LINE = (-500, -200)     # row vss line under each unit row
DRAIN_JOG = 1500
SOURCE_JOG = 500
GATE_LINE = (2220, 2450)    # the unit's gate strip
GATE_MIDDLE = 2335

NETS = ["unit0", "unit1", "unit2", "unit3", "unit4", "unit5", "half_unit", "half_mid", "nbias", "vc"]
BUS_TOP, BUS_PITCH = -1900, 460

CASCODE_Y = -6400           # the pair joins sit 210 above, the vc gate line 755 above
SWITCH_Y = -8500            # bottom of the switch diffusions
SWITCH_GAP = 2500
SOURCE_LINE = (-700, -470)  # under each cascode and switch, from its diffusion bottom
STEER_M_LINE = (-9700, -9440)   # met2
STEER_P_LINE = (-10400, -10000)  # met3
OUTPUT_CASCODE = (4, 2)     # w in um and fingers of each output cascode
OUTPUT_CASCODE_X = (12000, 14000)   # outm and outp cascodes
INVERTER_Y = -12100         # bottom of the inverter nfet diffusions
BIAS_PFET_X = 9000          # the cascode bias pfet, under the left dummy column
VSS_RAIL = (-1900, -1670)   # from the inverter row
VDD_RAIL = (-2600, -2340)   # met2, from the inverter row
EDGE_BAR = 500              # width of the vss bars at both sides


def ruler(index):
    """Bit for the index-th (from 1) unit pair: 5 for odd indices, 4 for twice odd, and so on."""
    bit = 5
    while index % 2 == 0:
        index //= 2
        bit -= 1
    return bit


def assign():
    """Net of each active unit by (row, column); units at mirrored places share a bit."""
    centre = (ROWS // 2, COLUMNS // 2)
    nets = {centre: "unit0"}
    half = [(centre[0], centre[1] - 1), (centre[0], centre[1] + 1)]
    nets[half[0]] = "half_mid"          # lower unit of the half stack, drain on half_mid
    nets[half[1]] = "half_unit"         # upper unit, source on half_mid
    index = 0
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (row, column) >= centre or (row, column) in nets:
                continue
            index += 1
            net = f"unit{ruler(index)}"
            nets[(row, column)] = net
            nets[(ROWS - 1 - row, COLUMNS - 1 - column)] = net
    return nets, half[1]


class TrimDac:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = Canvas(self.layout, "trim_dac")
        self.unit = Mosfet(self.layout, "unit", "nfet", 2, 16, 1)
        self.taps = 0

    def box(self, layer, left, bottom, right, top):
        return self.top.box(layer, left, bottom, right, top)

    def tap_strip(self, kind, x, y, length, vertical=False):
        self.taps += 1
        strip = tap(self.layout, f"{kind}_{self.taps}", kind, length, vertical)
        self.top.place(strip, x, y)
        return strip

    # ARRAY
    def draw_array(self):
        self.nets, self.upper_half = assign()
        channels = {}
        for column in range(COLUMNS):
            present = {self.nets[(row, column)] for row in range(ROWS)}
            if (ROWS // 2, column + 1) == self.upper_half:
                present.add("half_mid")
            if column == COLUMNS // 2:
                present.update(("nbias", "vc"))
            channels[column] = [net for net in NETS if net in present]

        # column and track places
        self.column_x = [0]
        self.tap_columns = [UNIT_WIDTH + (DUMMY_GAP - TAP_WIDTH) // 2]
        x = UNIT_WIDTH + DUMMY_GAP
        self.tracks = {}
        for column in range(COLUMNS):
            self.column_x.append(x)
            start = x + UNIT_WIDTH + TRACK_MARGIN
            for index, net in enumerate(channels[column]):
                self.tracks[(column, net)] = start + index * TRACK_PITCH
            tap_left = start + (len(channels[column]) - 1) * TRACK_PITCH + TAP_MARGIN
            self.tap_columns.append(tap_left)
            x = tap_left + TAP_WIDTH + TAP_TO_DIFF
        self.column_x.append(x)
        self.array_right = x + UNIT_WIDTH
        self.track_spans = {}

        for row in range(ROWS + 2):
            y = row * ROW_PITCH
            for place, x in enumerate(self.column_x):
                self.top.place(self.unit, x, y)
                active = 1 <= row <= ROWS and 1 <= place <= COLUMNS
                if row == 0 and place == COLUMNS // 2 + 1:
                    self.bias_unit(x, y)
                elif not active:
                    self.dummy(x, y)
                else:
                    self.active(row - 1, place - 1, x, y)
            self.box("met1", -1400, y + VSS_LINE[0], self.array_right + 1400, y + VSS_LINE[1])
            if 1 <= row <= ROWS:
                self.box("met1", self.column_x[1] + 405, y + GATE_LINE[0], self.column_x[COLUMNS] + 16175, y + GATE_LINE[1])
                self.via(self.tracks[(COLUMNS // 2, "nbias")], y + GATE_MIDDLE, "nbias")

        # body taps around the array and between its columns
        top = (ROWS + 2) * ROW_PITCH
        for left in self.tap_columns:
            self.tap_column(left, -100, top - 1000)
        for left, right in ((-1615, -955), (self.array_right + 955, self.array_right + 1615)):
            self.box("psdm", left, -1360, right, 0)
            self.box("psdm", left, top - 1200, right, top)
        self.tap_strip("ptap", -1490, -525, top - 600 + 525, vertical=True)
        self.tap_strip("ptap", self.array_right + 1080, -525, top - 600 + 525, vertical=True)
        self.tap_strip("ptap", -1490, -1235, self.array_right + 2980)
        self.tap_strip("ptap", -1490, top - 300, self.array_right + 2980)

    def tap_column(self, left, bottom, top):
        """Substrate tap without met1 of its own; it meets every row's vss line through mcon cuts."""
        self.box("tap", left, bottom, left + TAP_WIDTH, top)
        self.box("psdm", left - 125, bottom - 125, left + TAP_WIDTH + 125, top + 125)
        x = left + TAP_WIDTH // 2
        low, high = cut_column(self.top, "licon", x, bottom, top, CONTACT, LICON_SPACE, 120)
        self.box("li", x - CONTACT // 2, low - 80, x + CONTACT // 2, high + 80)
        for row in range(1, ROWS + 2):
            y = row * ROW_PITCH + (VSS_LINE[0] + VSS_LINE[1]) // 2
            self.box("mcon", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)

    def bias_unit(self, x, y):
        """The unit that feeds the cascode bias: gate on nbias and drain on vc, in the channel to its right."""
        self.box("met1", x + 35, y + VSS_LINE[0], x + 265, y - 45)
        nbias, vc = self.tracks[(COLUMNS // 2, "nbias")], self.tracks[(COLUMNS // 2, "vc")]
        self.box("met1", x + 405, y + GATE_LINE[0], nbias + 130, y + GATE_LINE[1])
        self.via(nbias, y + GATE_MIDDLE, "nbias")
        self.box("met1", x + 16315, y + DRAIN_JOG - 115, vc + 130, y + DRAIN_JOG + 115)
        self.via(vc, y + DRAIN_JOG, "vc")

    def dummy(self, x, y):
        """Gate, drain and source to vss, so that LVS drops the device."""
        for left in (x + 35, x + 16315):
            self.box("met1", left, y + VSS_LINE[0], left + 230, y - 45)
        self.box("met1", x + 35, y + 1800, x + 635, y + GATE_LINE[1])

    def active(self, row, column, x, y):
        net = self.nets[(row, column)]
        if (row, column) != self.upper_half:
            self.box("met1", x + 35, y + VSS_LINE[0], x + 265, y - 45)
        else:
            # the upper half unit's source is half_mid, in the channel to its left
            track = self.tracks[(column - 1, "half_mid")]
            self.box("met1", track - 130, y + SOURCE_JOG - 115, x + 265, y + SOURCE_JOG + 115)
            self.via(track, y + SOURCE_JOG, "half_mid")
        track = self.tracks[(column, net)]
        self.box("met1", x + 16315, y + DRAIN_JOG - 115, track + 130, y + DRAIN_JOG + 115)
        self.via(track, y + DRAIN_JOG, net)

    def via(self, x, y, net):
        via_stack(self.top, x, y)
        low, high = self.track_spans.get((x, net), (y, y))
        self.track_spans[(x, net)] = (min(low, y), max(high, y))

    # BUSES
    def bus_y(self, net):
        return BUS_TOP - NETS.index(net) * BUS_PITCH

    def draw_tracks_and_buses(self):
        self.bus_spans = {}
        for (x, net), (low, high) in self.track_spans.items():
            if net == "nbias":
                self.box("met2", x - TRACK // 2, low, x + TRACK // 2, high)
                self.top.label("met2", "nbias", x, (low + high) // 2)
                continue
            if net == "vc":
                self.vc_x = x
                via_stack(self.top, x, CASCODE_Y + 755)
                self.box("met2", x - TRACK // 2, CASCODE_Y + 755, x + TRACK // 2, high)
                continue
            bus = self.bus_y(net)
            self.box("met2", x - TRACK // 2, bus, x + TRACK // 2, high)
            self.bus_point(net, x)

    def bus_point(self, net, x):
        bus = self.bus_y(net)
        via_stack(self.top, x, bus)
        low, high = self.bus_spans.get(net, (x, x))
        self.bus_spans[net] = (min(low, x), max(high, x))

    def draw_bus_lines(self):
        for net, (low, high) in self.bus_spans.items():
            bus = self.bus_y(net)
            self.box("met1", low - 130, bus - 115, high + 130, bus + 115)

    # SWITCHES AND INVERTERS
    def draw_switches(self):
        # (bus, width, fingers, then name, drain and gate of each switch); a pair shares a source riser and an inverter
        pairs = [("half_unit", 0.42, 1, ("half_a", "steer_p", "cal"), ("half_b", "steer_m", "cal_n"))]
        for bit in range(6):
            fingers = 2 ** bit
            width = round(0.42 * fingers, 2)
            pairs.append((f"unit{bit}", width, fingers, (f"a{bit}", "steer_m", f"trim{bit}"), (f"b{bit}", "steer_p", f"trim{bit}_n")))
        channels = [(x - 700, x + 700) for x in self.tracks.values()]

        def clear(cursor, offsets):
            """Moves the cursor right until no met2 riser at these offsets meets an array channel."""
            while any(low <= cursor - offset <= high for low, high in channels for offset in offsets):
                cursor += 200
            return cursor

        cursor = self.column_x[1] + 1500
        for bus, width, fingers, first, second in pairs:
            device = Mosfet(self.layout, f"switch_{first[0]}", "nfet", width, 0.15, fingers)
            cursor = clear(cursor, (700,))
            first_left = cursor
            first_gate = self.switch(device, cursor, first[1])
            cursor += device.width + SWITCH_GAP
            cursor = max(cursor, first_gate + 4500 - device.width - 500)
            cursor = clear(cursor, (700,))
            device = Mosfet(self.layout, f"switch_{second[0]}", "nfet", width, 0.15, fingers)
            second_gate = self.switch(device, cursor, second[1])
            self.join(first_left - 700, bus, cursor - 700)
            self.inverter(first_gate, second_gate, first[2])
            cursor += device.width + SWITCH_GAP

        # output cascodes, their gate line and its bias
        self.output_cascodes()
        self.box("met1", min(BIAS_PFET_X + 1000, OUTPUT_CASCODE_X[0]), CASCODE_Y + 640, self.vc_x + 130, CASCODE_Y + 870)
        self.bias_pfet()

        # steering lines, vss rail of the inverters and the vdd rail
        left, right = self.column_x[1] - 1000, cursor
        self.box("met2", OUTPUT_CASCODE_X[0], STEER_M_LINE[0], right, STEER_M_LINE[1])
        self.box("met3", OUTPUT_CASCODE_X[1], STEER_P_LINE[0], right, STEER_P_LINE[1])
        self.box("met1", -1400, INVERTER_Y + VSS_RAIL[0], self.array_right + 1400, INVERTER_Y + VSS_RAIL[1])
        self.tap_strip("ptap", left, INVERTER_Y + VSS_RAIL[0] - 90, right - left)
        self.box("met2", BIAS_PFET_X - 2000, INVERTER_Y + VDD_RAIL[0], right, INVERTER_Y + VDD_RAIL[1])
        self.top.label("met2", "vdd", left + 200, INVERTER_Y + (VDD_RAIL[0] + VDD_RAIL[1]) // 2)

        # vss bars at both sides join the row lines, the taps and the inverter rail
        bottom, top = INVERTER_Y + VSS_RAIL[0], (ROWS + 2) * ROW_PITCH
        self.box("met1", -1400, bottom, -1400 + EDGE_BAR, top)
        self.box("met1", self.array_right + 1400 - EDGE_BAR, bottom, self.array_right + 1400, top)
        self.top.label("met1", "vss", -1150, bottom + 400)

    def join(self, first_riser, bus, second_riser):
        """Joins the source risers of a switch pair and takes the first one up to its unit bus."""
        y = CASCODE_Y + 210
        self.box("met2", first_riser - 160, y - 130, second_riser + 160, y + 130)
        self.box("met2", first_riser - TRACK // 2, y, first_riser + TRACK // 2, self.bus_y(bus))
        self.bus_point(bus, first_riser)

    def output_cascodes(self):
        """The outm and outp cascodes: gates on the vc line, sources down to their steering line, drains labelled."""
        width, fingers = OUTPUT_CASCODE
        device = Mosfet(self.layout, "output_cascode", "nfet_lvt", width, 0.15, fingers)
        gate = device.gates[0]
        y = CASCODE_Y + 755 - (gate.bottom + gate.top) // 2
        for x, output, line in zip(OUTPUT_CASCODE_X, ("outm", "outp"), (STEER_M_LINE, STEER_P_LINE)):
            self.top.place(device, x, y)
            for strip in device.sources:
                self.box("met1", x + strip.left, y + SOURCE_LINE[0], x + strip.right, y)
            self.box("met1", x + device.sources[0].left, y + SOURCE_LINE[0], x + device.sources[-1].right, y + SOURCE_LINE[1])
            riser = x + (device.sources[0].left + device.sources[0].right) // 2
            middle = y + (SOURCE_LINE[0] + SOURCE_LINE[1]) // 2
            if output == "outm":
                via_stack(self.top, riser, middle)
                self.box("met2", riser - TRACK // 2, line[0], riser + TRACK // 2, middle)
            else:
                via_stack(self.top, riser, middle, "met3")
                self.box("met3", riser - 150, line[0], riser + 150, middle)
            drain = device.drains[0]
            centre = x + (drain.left + drain.right) // 2
            via_stack(self.top, centre, y + device.height // 2)
            self.box("met2", centre - 130, y + device.height // 2 - 500, centre + 130, y + device.height // 2 + 500)
            self.top.label("met2", output, centre, y + device.height // 2)

    def switch(self, device, x, drain):
        """Places one switch with its diffusion's left edge at x; returns the x of its gate riser."""
        y = SWITCH_Y
        self.top.place(device, x, y)

        # sources to a line underneath and up a met2 riser to the pair's join
        riser = x - 700
        for strip in device.sources:
            self.box("met1", x + strip.left, y + SOURCE_LINE[0], x + strip.right, y)
        right = x + device.sources[-1].right
        self.box("met1", riser - 130, y + SOURCE_LINE[0], right, y + SOURCE_LINE[1])
        middle = y + (SOURCE_LINE[0] + SOURCE_LINE[1]) // 2
        via_stack(self.top, riser, middle)
        via_stack(self.top, riser, CASCODE_Y + 210)
        self.box("met2", riser - TRACK // 2, middle, riser + TRACK // 2, CASCODE_Y + 210)

        # drains on a met2 line through the diffusion, then down to their steering line
        centres = [x + (strip.left + strip.right) // 2 for strip in device.drains]
        for centre in centres:
            via_stack(self.top, centre, y + 210, "met3" if drain == "steer_p" and centre == centres[0] else "met2")
        self.box("met2", centres[0] - 160, y + 80, centres[-1] + 160, y + 340)
        if drain == "steer_m":
            self.box("met2", centres[0] - TRACK // 2, STEER_M_LINE[0], centres[0] + TRACK // 2, y + 210)
        else:
            self.box("met3", centres[0] - 150, STEER_P_LINE[0], centres[0] + 150, y + 210)

        # gate riser to the right of the switch, down to the inverter row
        gate = device.gates[0]
        gate_x = x + device.width + 500
        self.box("met1", x + gate.left, y + gate.bottom, gate_x + 115, y + gate.top)
        self.gate_risers.append((gate_x, y + gate.top))
        return gate_x

    def bias_pfet(self):
        """Diode-connected lvt pfet that sets vc, with its well tap, in the inverter row under the left dummy column."""
        y = INVERTER_Y - 420
        x = BIAS_PFET_X
        pfet = Mosfet(self.layout, "cascode_bias", "pfet_lvt", 1, 1, 1)
        self.top.place(pfet, x, y)
        tap_left = x - 1050 - 410
        self.tap_strip("ntap", tap_left, y, 1000, vertical=True)
        self.box("nwell", tap_left - 215, y - 215, x + pfet.width + 180, y + 1215)

        # gate to drain, and up to the cascode gate line
        gate, drain, source = pfet.gates[0], pfet.drains[0], pfet.sources[0]
        self.box("met1", x + gate.right - 230, y + drain.top - 300, x + drain.right, y + gate.top)
        self.box("met1", x + drain.left, y + gate.bottom, x + drain.right, CASCODE_Y + 870)

        # source and well tap to the vdd rail
        self.box("met1", tap_left + 90, y + 300, x + source.right, y + 530)
        via_stack(self.top, tap_left + 205, y + 415)
        self.box("met2", tap_left + 105, INVERTER_Y + VDD_RAIL[0], tap_left + 305, y + 415)

    def inverter(self, input_x, output_x, net):
        """Complement inverter between two gate risers: input from the first, output to the second."""
        y = INVERTER_Y
        x = input_x + 600
        nfet = Mosfet(self.layout, f"inverter_n_{net}", "nfet", 1.68, 0.15, 2)
        pfet = Mosfet(self.layout, f"inverter_p_{net}", "pfet", 3.36, 0.15, 2)
        p_left = x + 1750
        tap_left = p_left + 1470
        self.top.place(nfet, x, y)
        self.top.place(pfet, p_left, y - 840)
        self.tap_strip("ntap", tap_left, y - 840, 1680, vertical=True)
        self.box("nwell", p_left - 180, y - 1060, tap_left + 625, y + 1060)

        # input: both gates and the riser from the true-side switch
        self.box("met1", input_x - 115, y + 1060, p_left + 775, y + 1290)
        riser_top = [top for riser, top in self.gate_risers if riser == input_x][0]
        self.box("met1", input_x - 115, y + 1060, input_x + 115, riser_top)
        self.top.label("met1", net, input_x, y + 1175)

        # output: both drains on met2, on to the riser of the complement-side switch
        for drain_x in (x + 585, p_left + 585):
            via_stack(self.top, drain_x, y + 420)
        via_stack(self.top, output_x, y + 420)
        self.box("met2", x + 425, y + 290, output_x, y + 550)
        riser_top = [top for riser, top in self.gate_risers if riser == output_x][0]
        self.box("met1", output_x - 115, y + 260, output_x + 115, riser_top)

        # supplies: nfet sources down to the vss rail, pfet sources and well tap on met2 to the vdd rail
        for strip in nfet.sources:
            self.box("met1", x + strip.left, y + VSS_RAIL[1], x + strip.right, y)
        for source_x in (p_left + 150, p_left + 1020, tap_left + 205):
            via_stack(self.top, source_x, y - 600)
        self.box("met2", p_left - 10, y - 730, tap_left + 365, y - 470)
        self.box("met2", tap_left + 105, y + VDD_RAIL[0], tap_left + 305, y - 600)

    def build(self, path):
        self.gate_risers = []
        self.vc_x = None
        self.draw_array()
        self.draw_tracks_and_buses()
        self.draw_switches()
        self.draw_bus_lines()
        self.layout.write(path)


if __name__ == "__main__":
    TrimDac().build(sys.argv[1])
