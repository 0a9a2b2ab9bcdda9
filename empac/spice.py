"""Netlist pieces and ngspice runs for the benches that build their own decks."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# signoff starts its own runs with these settings; a command bench sets them itself.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SpiceError(Exception):
    """A deck could not be built, or a simulation failed or printed no figure."""


# NETLIST TEXT
def subckt(text, name):
    """Text of one .subckt block, from its .subckt line to its .ends line."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not match:
        raise SpiceError(f"no subcircuit {name}")
    return match.group(0)


def kit_cell(pdk_root, name):
    path = Path(pdk_root) / KIT_CELLS
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    return subckt(path.read_text(), name)


def replace_once(text, pattern, replacement):
    result, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise SpiceError(f"expected one match of {pattern!r}, found {count}")
    return result


def split_core(comparator_text):
    """The comparator with the trim DAC's cal line on a port of its own (cal_dac).

    The half-unit source follows cal, which also shorts both inputs to vcm, so the core benches
    split the two to measure the half unit with the inputs connected. The copy is made from
    spice/comparator.spice at every run, so it cannot drift from the channel's core.
    """
    core = subckt(comparator_text, "comparator")
    core = replace_once(core, r"^(\.subckt\s+)comparator(\s.*)$", r"\1comparator_split\2 cal_dac")
    core = replace_once(core, r"^(Xamp\s.*?\sclk\s+)cal_b(\s)", r"\1cal_dac_b\2")
    core = replace_once(core, r"^(\.ends)\s+comparator\s*$",
                        "Xbcal_dac cal_dac vss vss vdd vdd cal_dac_b sky130_fd_sc_hd__buf_2\n\\1 comparator_split")
    return core


def split_top(empac_text):
    """The top with the split core, so the ladder stays as in spice/empac.spice."""
    top = subckt(empac_text, "empac")
    top = replace_once(top, r"^(\.subckt\s+)empac(\s.*)$", r"\1empac_split\2 cal_dac")
    top = replace_once(top, r"^(Xcore\s.*\s)comparator(\s*)$", r"\1cal_dac comparator_split\2")
    top = replace_once(top, r"^(\.ends)\s+empac\s*$", r"\1 empac_split")
    return top


def channel_subckts(root=ROOT, split=False, drawn=()):
    """The channel's subcircuits that the netlist lacks: top, comparator and amplifier.

    drawn names the subcircuits that the netlist already holds as extractions. A drawn level is
    one flat extraction, so the schematic levels below it are left out too. The amplifier deck and
    the split core are always built here, around the extracted blocks.
    """
    comparator = (Path(root) / "spice/comparator.spice").read_text()
    empac = (Path(root) / "spice/empac.spice").read_text()
    pieces = [subckt(comparator, "amplifier")]
    if split:
        return "\n".join(pieces + [split_core(comparator), split_top(empac)])
    for name, text in (("empac", empac), ("comparator", comparator)):
        if name in drawn:
            break
        pieces.append(subckt(text, name))
    return "\n".join(pieces)


def subckt_names(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def netlist_devices(text, cell):
    """(name, nodes, model, {w, l}) of each device line of one subcircuit."""
    devices = []
    for line in subckt(text, cell).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 5:
            continue
        sizes = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    sizes[key.lower()] = float(value)
                except ValueError:
                    pass
        devices.append((words[0].lower(), nodes[:4], nodes[4], sizes))
    return devices


# RUNS
def run(deck_path, log_path, timeout=None):
    """Runs ngspice in the deck's folder; fails on a non-zero exit or an error line."""
    deck_path = Path(deck_path)
    folder = deck_path.parent
    # ngspice reads a .spiceinit in its working folder in place of the one that signoff writes from
    # [spice] init, so one is written only outside signoff.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
    # Messages go to their own file, so that they never break a printed line.
    messages_path = Path(log_path).with_suffix(".messages")
    with open(log_path, "w") as log, open(messages_path, "w") as messages:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=messages,
                                timeout=timeout)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck_path.name} (see {log_path})")
    for line in (text + messages_path.read_text(errors="replace")).splitlines():
        if re.match(r"\s*(Error|Fatal)\b", line, re.I) and "no error" not in line.lower():
            raise SpiceError(f"{deck_path.name}: {line.strip()}")
    return text


def printed(text, names):
    """Values that ngspice printed as 'name = value'; each must be there exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise SpiceError(f"{name} printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SpiceError(f"{name} = {found[0]} is not a number") from None
    return values
