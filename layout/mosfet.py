"""One sky130 MOSFET with fingers, its body taps and the contact stacks that the block scripts route with."""

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "substrate": (81, 53),
}

# RULES
# Lengths are in nm. Where Magic's rules are stricter than the KLayout deck's, Magic's are used.
CONTACT = 170               # licon and mcon
LICON_SPACE = 170
MCON_SPACE = 190
VIA = 150
VIA_SPACE = 170
GATE_TO_LICON = 55
DIFF_ENCLOSE_LICON = 60     # licon.5c, on the two ends of a contact column
END_DIFF = 290              # outer source or drain: 55 + 170 + 60, on the 5 nm grid
INNER_DIFF = 290            # shared source or drain: 55 + 170 + 55, rounded up
ENDCAP = 130
POLY_BAR_GAP = 170          # diff edge to the gate bar; keeps the poly contact 0.25 um from p-diffusion
POLY_ENCLOSE_LICON = 80
NPC_ENCLOSE = 100
LI_ENCLOSE = 80
M1_ENCLOSE = 60             # two opposite sides; 30 on the others
VIA_M_ENCLOSE = 85          # met1 and met2 around a via, two opposite sides; 55 on the others
SDM_ENCLOSE = 125
MIN_STRIP = 380             # a 0.23 um met1 strip this long meets the 0.083 um2 minimum area
NWELL_ENCLOSE = 180
LVTN_ENCLOSE = 180


def nm(value_um):
    """Micrometres to integer nanometres on the 5 nm grid."""
    return int(round(value_um * 200)) * 5


class Canvas:
    """A cell and the layer indices of its layout, with box drawing in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + "_label"]).insert(db.Text(text, db.Trans(x, y)))

    def place(self, child, x, y, mirror_x=False):
        """Places a child cell, Canvas or Mosfet; mirror_x mirrors it about the vertical axis through x."""
        child = getattr(child, "cell", child)
        trans = db.Trans(db.Trans.M90, x, y) if mirror_x else db.Trans(x, y)
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


def count(length, size, space, enclose):
    """How many cuts of one size fit a length with the given end enclosure."""
    return max(1, (length - 2 * enclose + space) // (size + space))


def cut_column(canvas, layer, x, bottom, top, size, space, enclose):
    """Centred column of square cuts between bottom and top, centred on x; returns their y range."""
    number = count(top - bottom, size, space, enclose)
    span = number * size + (number - 1) * space
    start = (bottom + top - span) // 2
    start -= start % 5
    for index in range(number):
        y = start + index * (size + space)
        canvas.box(layer, x - size // 2, y, x + size // 2, y + size)
    return start, start + span


def cut_row(canvas, layer, y, left, right, size, space, enclose):
    """Centred row of square cuts between left and right, centred on y; returns their x range."""
    number = count(right - left, size, space, enclose)
    span = number * size + (number - 1) * space
    start = (left + right - span) // 2
    start -= start % 5
    for index in range(number):
        x = start + index * (size + space)
        canvas.box(layer, x, y - size // 2, x + size, y + size // 2)
    return start, start + span


def via(canvas, x, y):
    """met1 stub end to a met2 track."""
    canvas.box("via", x - 75, y - 75, x + 75, y + 75)
    canvas.box("met1", x - 130, y - 160, x + 130, y + 160)


def via2(canvas, x, y):
    """met2 track to a met3 riser."""
    canvas.box("via2", x - 100, y - 100, x + 100, y + 100)
    canvas.box("met2", x - 185, y - 140, x + 185, y + 140)
    canvas.box("met3", x - 165, y - 165, x + 165, y + 165)


def check_spacing(spans, space, what):
    """Spans are (left, right, name); neighbours of different names must keep their space."""
    spans = sorted(spans)
    for (left_a, right_a, name_a), (left_b, right_b, name_b) in zip(spans, spans[1:]):
        if name_a != name_b and left_b - right_a < space:
            raise ValueError(f"{what}: {name_a} and {name_b} are {left_b - right_a} nm apart")


def via_stack(canvas, x, y, top="met2"):
    """met1 to met2 (and on to met3) at one point, with the enclosures of both metals."""
    half = VIA // 2
    canvas.box("via", x - half, y - half, x + half, y + half)
    canvas.box("met1", x - half - 55, y - half - VIA_M_ENCLOSE, x + half + 55, y + half + VIA_M_ENCLOSE)
    canvas.box("met2", x - half - VIA_M_ENCLOSE, y - half - 55, x + half + VIA_M_ENCLOSE, y + half + 55)
    if top == "met3":
        size = 200
        canvas.box("via2", x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        canvas.box("met2", x - size // 2 - 40, y - size // 2 - 85, x + size // 2 + 40, y + size // 2 + 85)
        canvas.box("met3", x - size // 2 - 65, y - size // 2 - 65, x + size // 2 + 65, y + size // 2 + 65)


class Mosfet:
    """A MOSFET of nf fingers drawn at the origin of its own cell.

    Fingers run vertically. Sources and drains alternate from the left, starting with a source, and each
    carries a met1 strip; the gates meet in a contacted poly bar above the diffusion (and below it too
    when gate_bottom is set). The drawn strips are in self.sources, self.drains and self.gates as boxes.
    """

    def __init__(self, layout, name, kind, w, l, nf=1, gate_bottom=False, strip_extend=0):
        if kind not in ("nfet", "pfet", "nfet_lvt", "pfet_lvt"):
            raise ValueError(f"unknown device kind {kind}")
        self.kind, self.w, self.l, self.nf = kind, nm(w / nf), nm(l), nf
        self.canvas = canvas = Canvas(layout, name)
        self.cell = canvas.cell
        finger_w, length = self.w, self.l
        pitch = length + INNER_DIFF
        width = 2 * END_DIFF + nf * length + (nf - 1) * INNER_DIFF
        canvas.box("diff", 0, 0, width, finger_w)

        # CONTACTED SOURCES AND DRAINS
        self.sources, self.drains = [], []
        for index in range(nf + 1):
            if index == 0:
                x = END_DIFF - GATE_TO_LICON - CONTACT // 2
            else:
                x = END_DIFF + index * length + (index - 1) * INNER_DIFF + INNER_DIFF // 2
            if index == nf:
                x = width - (END_DIFF - GATE_TO_LICON - CONTACT // 2)
            x -= x % 5
            low, high = cut_column(canvas, "licon", x, 0, finger_w, CONTACT, LICON_SPACE, DIFF_ENCLOSE_LICON)
            canvas.box("li", x - CONTACT // 2, low - LI_ENCLOSE - 5, x + CONTACT // 2, high + LI_ENCLOSE + 5)
            m_low, m_high = cut_column(canvas, "mcon", x, low - LI_ENCLOSE, high + LI_ENCLOSE, CONTACT, MCON_SPACE, 0)
            strip_bottom = min(m_low - M1_ENCLOSE, -strip_extend, (m_low + m_high) // 2 - MIN_STRIP // 2)
            strip_top = max(m_high + M1_ENCLOSE, finger_w + strip_extend, (m_low + m_high) // 2 + MIN_STRIP // 2)
            strip = canvas.box("met1", x - CONTACT // 2 - 30, strip_bottom, x + CONTACT // 2 + 30, strip_top)
            (self.sources if index % 2 == 0 else self.drains).append(strip)

        # GATES
        self.gates = []
        sides = [("top", finger_w + POLY_BAR_GAP)] + ([("bottom", -POLY_BAR_GAP)] if gate_bottom else [])
        bar_height = CONTACT + 2 * POLY_ENCLOSE_LICON
        first = END_DIFF
        last = END_DIFF + nf * length + (nf - 1) * INNER_DIFF
        for side, edge in sides:
            sign = 1 if side == "top" else -1
            far = edge + sign * bar_height
            bar_left, bar_right = min(first, (first + last) // 2 - 250), max(last, (first + last) // 2 + 250)
            canvas.box("poly", bar_left, edge, bar_right, far)
            middle = (edge + far) // 2
            low, high = cut_row(canvas, "licon", middle, bar_left, bar_right, CONTACT, LICON_SPACE, POLY_ENCLOSE_LICON)
            canvas.box("npc", low - NPC_ENCLOSE, middle - CONTACT // 2 - NPC_ENCLOSE, high + NPC_ENCLOSE, middle + CONTACT // 2 + NPC_ENCLOSE)
            canvas.box("li", low - LI_ENCLOSE, middle - CONTACT // 2, high + LI_ENCLOSE, middle + CONTACT // 2)
            m_low, m_high = cut_row(canvas, "mcon", middle, low - LI_ENCLOSE, high + LI_ENCLOSE, CONTACT, MCON_SPACE, 0)
            half = max(m_high - m_low + 2 * M1_ENCLOSE, MIN_STRIP) // 2
            centre = (m_low + m_high) // 2
            self.gates.append(canvas.box("met1", centre - half, middle - CONTACT // 2 - 30, centre + half, middle + CONTACT // 2 + 30))
        for index in range(nf):
            x = END_DIFF + index * pitch
            bottom = -POLY_BAR_GAP if gate_bottom else -ENDCAP
            canvas.box("poly", x, bottom, x + length, finger_w + POLY_BAR_GAP)

        # IMPLANTS AND WELL
        p_type = kind.startswith("pfet")
        canvas.box("psdm" if p_type else "nsdm", -SDM_ENCLOSE, -SDM_ENCLOSE, width + SDM_ENCLOSE, finger_w + SDM_ENCLOSE)
        if kind.endswith("lvt"):
            canvas.box("lvtn", -LVTN_ENCLOSE, -LVTN_ENCLOSE, width + LVTN_ENCLOSE, finger_w + LVTN_ENCLOSE)
        if p_type:
            canvas.box("nwell", -NWELL_ENCLOSE, -NWELL_ENCLOSE, width + NWELL_ENCLOSE, finger_w + NWELL_ENCLOSE)
        self.width, self.height = width, finger_w
        self.bbox = self.cell.bbox()


def tap(layout, name, kind, length, vertical=False):
    """A contacted body tap strip of the given length: kind ptap (substrate) or ntap (in its own nwell)."""
    canvas = Canvas(layout, name)
    across = CONTACT + 2 * 120          # licon.7: 0.12 um of tap beyond the contact on one pair of sides
    size = (across, length) if vertical else (length, across)
    canvas.box("tap", 0, 0, *size)
    if vertical:
        x = across // 2
        low, high = cut_column(canvas, "licon", x, 0, length, CONTACT, LICON_SPACE, 120)
        canvas.box("li", x - CONTACT // 2, low - LI_ENCLOSE, x + CONTACT // 2, high + LI_ENCLOSE)
        m_low, m_high = cut_column(canvas, "mcon", x, low - LI_ENCLOSE, high + LI_ENCLOSE, CONTACT, MCON_SPACE, 0)
        strip = canvas.box("met1", x - CONTACT // 2 - 30, min(m_low - M1_ENCLOSE, (m_low + m_high) // 2 - MIN_STRIP // 2),
                           x + CONTACT // 2 + 30, max(m_high + M1_ENCLOSE, (m_low + m_high) // 2 + MIN_STRIP // 2))
    else:
        y = across // 2
        low, high = cut_row(canvas, "licon", y, 0, length, CONTACT, LICON_SPACE, 120)
        canvas.box("li", low - LI_ENCLOSE, y - CONTACT // 2, high + LI_ENCLOSE, y + CONTACT // 2)
        m_low, m_high = cut_row(canvas, "mcon", y, low - LI_ENCLOSE, high + LI_ENCLOSE, CONTACT, MCON_SPACE, 0)
        strip = canvas.box("met1", min(m_low - M1_ENCLOSE, (m_low + m_high) // 2 - MIN_STRIP // 2), y - CONTACT // 2 - 30,
                           max(m_high + M1_ENCLOSE, (m_low + m_high) // 2 + MIN_STRIP // 2), y + CONTACT // 2 + 30)
    implant = "psdm" if kind == "ptap" else "nsdm"
    canvas.box(implant, -SDM_ENCLOSE, -SDM_ENCLOSE, size[0] + SDM_ENCLOSE, size[1] + SDM_ENCLOSE)
    if kind == "ntap":
        canvas.box("nwell", -215, -215, size[0] + 215, size[1] + 215)     # 0.84 um nwell.1 across the strip
    canvas.strip = strip
    return canvas
