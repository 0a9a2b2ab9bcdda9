"""The d_cosim vectors of the transistor benches fit ngspice's Verilator shim.

The shim tests each output bit with a mask on a 32-bit int, so bits above 30 of a vector read
wrong. Each wrapper's ports and each bench's d_cosim instance must therefore stay at 31 bits or
fewer, and the instance must list as many nodes as the wrapper has bits.
"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SHIM_BITS = 31
WRAPPERS = {"benches/cosim.inc": "rtl/empac_cal_cosim.v", "benches/logic.inc": "rtl/empac_logic_cosim.v"}


def port_widths(verilog):
    """{port: bits} of a wrapper's vector ports."""
    return {name: int(high) - int(low) + 1
            for high, low, name in re.findall(r"^\s*(?:input|output)\s+wire\s+\[(\d+):(\d+)\]\s+(\w+)", verilog, re.M)}


def cosim_lists(deck):
    """([input nodes], [output nodes]) of the one d_cosim instance of a deck."""
    text = re.sub(r"\n\+", " ", deck)
    models = re.findall(r"^\.model\s+(\w+)\s+d_cosim\b", text, re.M | re.I)
    if len(models) != 1:
        raise ValueError(f"{len(models)} d_cosim models")
    found = re.findall(rf"^a\w+\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+{models[0]}\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances of {models[0]}")
    return tuple(nodes.split() for nodes in found[0])


@pytest.mark.parametrize("deck, wrapper", WRAPPERS.items())
def test_vectors_fit_the_shim(deck, wrapper):
    widths = port_widths((ROOT / wrapper).read_text())
    assert sorted(widths) == ["din", "dout"]
    inputs, outputs = cosim_lists((ROOT / deck).read_text())
    assert (len(inputs), len(outputs)) == (widths["din"], widths["dout"])
    assert max(widths.values()) <= SHIM_BITS


def test_wide_vector_and_garbled_deck_are_found():
    assert port_widths("module m (\n  input  wire [14:0] din,\n  output wire [35:0] dout\n);") == {"din": 15, "dout": 36}
    with pytest.raises(ValueError):
        cosim_lists("* no logic here\n")
    deck = ".model logic d_cosim (simulation=\"x.so\")\nalogic [a b] [c d e] logic\n"
    assert cosim_lists(deck) == (["a", "b"], ["c", "d", "e"])
