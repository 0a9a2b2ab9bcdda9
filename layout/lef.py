import os
import sys

import klayout.db as db

# LAYERS
# name: metal number in GDS, drawn as 20, labelled as 5 and cut by a metal resistor as 13
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING, LABEL, RESISTOR = 20, 5, 13
DBU = 0.001

# PORTS
INPUTS = {"vcm", "vrefn", "sig", "ibias", "clk", "cal",
          *(f"code{bit}" for bit in range(4)), *(f"trim{bit}" for bit in range(6)),
          *(f"sig{channel}" for channel in range(32)), *(f"sel{bit}" for bit in range(8)),
          *(f"group{bit}" for bit in range(4))}
OUTPUTS = {"spike", "spike_b"}
ANALOG = {"vcm", "vrefn", "sig", "ibias", *(f"sig{channel}" for channel in range(32))}
USES = {"vdd": "POWER", "vss": "GROUND"}


class LefError(Exception):
    pass


def kind(name):
    direction = "INPUT" if name in INPUTS else "OUTPUT" if name in OUTPUTS else "INOUT"
    return direction, USES.get(name, "ANALOG" if name in ANALOG else "SIGNAL")


def um(value):
    return f"{value * DBU:.3f}"


def read(gds):
    if not os.path.isfile(gds):
        raise LefError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LefError(f"{gds}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LefError(f"{gds}: needs exactly one top cell, has {len(tops)} ({names})")
    if abs(layout.dbu - DBU) > 1e-12:
        layout.transform(db.ICplxTrans(layout.dbu / DBU))
        layout.dbu = DBU
    return layout, tops[0]


def region(layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top, number):
    index = layout.find_layer(number, LABEL)
    if index is None:
        return []
    return [shape.text for shape in top.shapes(index).each() if shape.is_text()]


# Rectangles where the metal is Manhattan, from whichever cut gives fewer.
def pieces(metal):
    cuts = [metal.decompose_trapezoids_to_region(mode) for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids)]
    return list(min(cuts, key=lambda cut: cut.count()).each())


def shape_lines(metal, indent):
    lines = []
    for piece in pieces(metal):
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(gds):
    layout, top = read(gds)
    outline = top.bbox()
    if outline.empty():
        raise LefError(f"{gds}: {top.name} is empty")

    # PIN METAL
    # A port is the merged polygon under its label's point, with any metal resistor cut away
    # to match the net that sign-off traces.
    drawn, ports, taken = {}, {}, {}
    for layer, number in METALS.items():
        drawn[layer] = region(layout, top, number, DRAWING)
        wires = drawn[layer] - region(layout, top, number, RESISTOR)
        for text in labels(layout, top, number):
            point = text.position()
            near = wires.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            under = [polygon for polygon in near.each() if polygon.inside(point)]
            if not under:
                raise LefError(f"{gds}: label {text.string} at ({um(point.x)}, {um(point.y)}) lies on no {layer}")
            for polygon in under:
                key = (layer, polygon)
                owner = taken.setdefault(key, text.string)
                if owner != text.string:
                    raise LefError(f"{gds}: labels {owner} and {text.string} share one {layer} shape at {polygon.bbox()}")
                ports.setdefault(text.string, {}).setdefault(key, (layer, db.Region(polygon)))

    # MACRO
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {top.name}", "  CLASS BLOCK ;", f"  FOREIGN {top.name} 0 0 ;",
             f"  ORIGIN {um(-outline.left)} {um(-outline.bottom)} ;",
             f"  SIZE {um(outline.width())} BY {um(outline.height())} ;", "  SYMMETRY X Y ;"]

    # PINS
    covered = {layer: db.Region() for layer in METALS}
    for name in sorted(ports):
        direction, use = kind(name)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for layer, metal in ports[name].values():
            covered[layer] += metal
            lines += ["    PORT", f"      LAYER {layer} ;", *shape_lines(metal, "        "), "    END"]
        lines.append(f"  END {name}")

    # OBSTRUCTIONS
    blocked = [(layer, remainder) for layer in METALS if not (remainder := drawn[layer] - covered[layer]).is_empty()]
    if blocked:
        lines.append("  OBS")
        for layer, remainder in blocked:
            lines += [f"    LAYER {layer} ;", *shape_lines(remainder, "      ")]
        lines.append("  END")
    lines += [f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: lef.py MACRO.gds MACRO.lef")
    gds, lef = arguments
    try:
        text = abstract(gds)
    except LefError as error:
        sys.exit(f"lef.py: {error}")

    # Write beside the target and rename, so a failed run leaves no partial LEF.
    os.makedirs(os.path.dirname(os.path.abspath(lef)), exist_ok=True)
    scratch = lef + ".partial"
    with open(scratch, "w") as stream:
        stream.write(text)
    os.replace(scratch, lef)


if __name__ == "__main__":
    main(sys.argv[1:])
