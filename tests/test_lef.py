import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import lef  # noqa: E402

MET1, MET2, NWELL = (68, 20), (69, 20), (64, 20)


# PROBE LAYOUT
# The outline runs from (-1, -3) to (7, 2) um, so a swapped or doubled coordinate shows.
# Part of clk's met1 is drawn in a subcell, and spike's label sits on its wire's edge.
def probe(path, extra=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top, stub = layout.create_cell("probe"), layout.create_cell("probe_stub")
    layer = {pair: layout.layer(*pair) for pair in (MET1, MET2, NWELL, (68, 5), (69, 5))}
    top.shapes(layer[NWELL]).insert(db.Box(-1000, -2500, 7000, 1500))
    top.shapes(layer[MET1]).insert(db.Box(0, 0, 2000, 460))
    stub.shapes(layer[MET1]).insert(db.Box(1800, 0, 4000, 460))
    top.insert(db.CellInstArray(stub.cell_index(), db.Trans()))
    top.shapes(layer[MET2]).insert(db.Box(500, 1000, 800, 1900))
    top.shapes(layer[MET1]).insert(db.Box(5000, -3000, 5300, 2000))
    top.shapes(layer[(68, 5)]).insert(db.Text("clk", db.Trans(1000, 230)))
    top.shapes(layer[(69, 5)]).insert(db.Text("spike", db.Trans(500, 1500)))
    if extra:
        extra(layout, top)
    layout.write(str(path))
    return path


def parse(text):
    macro = {"pins": {}, "obs": []}
    shapes, layer = None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = macro["pins"][words[1]] = {"shapes": []}
        elif words[0] == "PORT":
            shapes = pin["shapes"]
        elif words[0] == "OBS":
            shapes = macro["obs"]
        elif words == ["END"]:
            shapes = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and shapes is not None:
            shapes.append((layer, tuple(float(word) for word in words[1:])))
        elif words[0] in ("DIRECTION", "USE"):
            pin[words[0].lower()] = words[1]
        elif words[0] in ("SIZE", "ORIGIN", "FOREIGN", "CLASS"):
            macro[words[0].lower()] = words[1:]
    return macro


def run(gds, out):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "lef.py"), str(gds), str(out)],
                          capture_output=True, text=True)


@pytest.fixture
def written(tmp_path):
    out = tmp_path / "probe.lef"
    result = run(probe(tmp_path / "probe.gds"), out)
    assert result.returncode == 0, result.stderr
    return parse(out.read_text())


# OUTLINE
def test_size_and_origin(written):
    assert written["size"] == ["8.000", "BY", "5.000"]
    assert written["origin"] == ["1.000", "3.000"]
    assert written["foreign"] == ["probe", "0", "0"]
    assert written["class"] == ["BLOCK"]


# PINS
def test_pins_are_their_labelled_metal(written):
    assert set(written["pins"]) == {"clk", "spike"}
    assert written["pins"]["clk"]["shapes"] == [("met1", (0.0, 0.0, 4.0, 0.46))]
    assert written["pins"]["spike"]["shapes"] == [("met2", (0.5, 1.0, 0.8, 1.9))]


def test_directions(written):
    assert (written["pins"]["clk"]["direction"], written["pins"]["clk"]["use"]) == ("INPUT", "SIGNAL")
    assert (written["pins"]["spike"]["direction"], written["pins"]["spike"]["use"]) == ("OUTPUT", "SIGNAL")


@pytest.mark.parametrize("name, expected", [
    ("vdd", ("INOUT", "POWER")), ("vss", ("INOUT", "GROUND")), ("sig31", ("INPUT", "ANALOG")),
    ("group3", ("INPUT", "SIGNAL")), ("spike_b", ("OUTPUT", "SIGNAL")), ("outp", ("INOUT", "SIGNAL"))])
def test_direction_table(name, expected):
    assert lef.kind(name) == expected


# OBSTRUCTIONS
def test_unlabelled_wire_is_obstruction(written):
    assert written["obs"] == [("met1", (5.0, -3.0, 5.3, 2.0))]


# FAILURES
def test_label_on_no_metal_fails(tmp_path):
    def stray(layout, top):
        top.shapes(layout.layer(69, 5)).insert(db.Text("sig", db.Trans(3000, 1500)))

    out = tmp_path / "probe.lef"
    result = run(probe(tmp_path / "probe.gds", stray), out)
    assert result.returncode != 0
    assert re.search(r"sig .*no met2", result.stderr)
    assert not out.exists() and not list(tmp_path.glob("*.partial"))


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds", tmp_path / "absent.lef")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "absent.lef").exists()


def test_two_top_cells_fail(tmp_path):
    def second(layout, top):
        layout.create_cell("orphan").shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 100, 100))

    result = run(probe(tmp_path / "probe.gds", second), tmp_path / "probe.lef")
    assert result.returncode != 0
    assert "orphan" in result.stderr and "probe" in result.stderr
    assert not (tmp_path / "probe.lef").exists()
