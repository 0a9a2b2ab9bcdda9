"""Decks of the model bench: the split core's trip-point searches, the channel after calibration,
and the amplifier's operating point, gain and noise."""

from dataclasses import dataclass
from pathlib import Path

from . import spice, stimulus

FIRST_EDGE = 6.5e-6     # core decks: 1 us supply ramp, 5 us for nbias
READ = 0.1e-6           # a decision is read this long after its edge, and the next level applied then
STEP_MV = stimulus.STEP_MV


@dataclass
class Search:
    """One bisection of the core's trip point, in volts of sig about the ideal tap."""
    name: str
    trim: int
    center: str          # control-language expression of earlier results
    half: float          # half window
    decisions: int
    code: int = 0
    cal_dac: int = 0     # 1 puts the half unit on the no-spike side, as during calibration
    settle: int = 0      # edges left undecided after a code change

    def resolution(self):
        return 2 * self.half / 2 ** self.decisions


# Bit j is measured between code 31 and code 31 - 2^j, next to the middle of the range, and
# bit 5 follows from the 31 to 32 step, so the steps sum to the measured major carry.
CORE_SEARCHES = (
    Search("trip31", 31, "0", 5.12e-3, 9),
    Search("trip32", 32, "trip31 + 1e-3", 0.64e-3, 6),
    Search("half31", 31, "trip31 - 0.5 * (trip32 - trip31)", 0.64e-3, 6, cal_dac=1),
    Search("trip30", 30, "trip31 - (trip32 - trip31)", 0.64e-3, 6),
    Search("trip29", 29, "trip31 - 2 * (trip31 - trip30)", 0.64e-3, 6),
    Search("trip27", 27, "trip31 - 2 * (trip31 - trip29)", 0.64e-3, 6),
    Search("trip23", 23, "trip31 - 2 * (trip31 - trip27)", 1.28e-3, 7),
    Search("trip15", 15, "trip31 - 2 * (trip31 - trip23)", 1.28e-3, 7),
    Search("code8", 31, "trip31 - tap0 + tap8", 0.64e-3, 6, code=8, settle=1),
    Search("code15", 31, "trip31 - tap0 + tap15", 0.64e-3, 6, code=15, settle=1),
)
CM_CODES = (0, 8, 15)


def bits(value, count):
    return [value >> bit & 1 for bit in range(count)]


def header_lines(header, netlist, kit_cells):
    return [f".include {header}", f".include {netlist}", f".include {kit_cells}"]


# KLU solves the two transient decks faster than the default sparse solver, with every printed
# figure the same. The amplifier deck keeps the default, because KLU breaks .noise.
KLU = ".option klu"


# SPLIT CORE
def core_deck(title, header, netlist, kit_cells, subckts, vdd, searches=CORE_SEARCHES):
    """Ladder and split core in one transient; each search bisects the trip point of sig."""
    first = searches[0]
    lines = [title] + header_lines(header, netlist, kit_cells) + [f".include {subckts}", KLU, ""]
    lines += [
        "* SUPPLY AND REFERENCES",
        "Vdd vdd 0 pwl(0 0 1u {vdd})",
        "Ibias vdd ibias pwl(0 0 1u 2u)",
        "Vcm vcm_src 0 pwl(0 0 1u 0.9)",
        "Rcm vcm_src vcm 100",
        "Vrefn vrefn_src 0 pwl(0 0 1u 0.836)",
        "Rrefn vrefn_src vrefn 100",
        "",
        "* CLOCK",
        "Vclk clk_src 0 pulse(0 {vdd} 6.5u 1n 1n 499n 1u)",
        "Rclk clk_src clk 50",
        "",
        "* PINS",
        "* Each pin ramps with the supply to its first level; a series source moves it later.",
    ]
    for bit, level in enumerate(bits(first.trim, 6)):
        lines += [f"Vtrim{bit}_ramp trim{bit}_r 0 pwl(0 0 1u {{vdd*{level}}})", f"Vtrim{bit} trim{bit} trim{bit}_r dc 0"]
    for bit, level in enumerate(bits(first.code, 4)):
        lines += [f"Vcode{bit}_ramp code{bit}_r 0 pwl(0 0 1u {{vdd*{level}}})", f"Vcode{bit} code{bit}_s code{bit}_r dc 0",
                  f"Rcode{bit} code{bit}_s code{bit} 1k"]
    lines += [
        "Vcal cal 0 0",
        f"Vcal_dac cal_dac_r 0 pwl(0 0 1u {{vdd*{first.cal_dac}}})",
        "Vcal_dac_move cal_dac cal_dac_r dc 0",
        f"Vsig sig_src vcm_src dc {-STEP_MV * first.code * 1e-3:.6g}",
        "Rsig sig_src sig 2k",
        "",
        "* CHANNEL",
        "Xtop vdd 0 vcm vrefn sig ibias clk code0 code1 code2 code3 cal trim0 trim1 trim2 trim3 trim4 trim5"
        " spike spike_b cal_dac empac_split",
        "Cspike spike 0 5f",
        "Cspike_b spike_b 0 5f",
        ".save v(spike) v(spike_b) v(xtop.xcore.inp) v(vcm_src)",
        "",
    ]
    lines += core_control(searches, vdd)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def core_control(searches, vdd):
    """Unrolled control script: one block for each clock edge of the searches."""
    edges = sum(one.settle + one.decisions for one in searches)
    stop = FIRST_EDGE + edges * 1e-6 + 0.2e-6
    lines = [".control", "set noaskquit"]
    lines += [f"stop when time = {FIRST_EDGE + edge * 1e-6 + READ:.9g}" for edge in range(edges)]
    lines += ["let failures = 0", "let tap0 = 0"]
    lines += window(searches[0])
    lines.append(f"tran 10n {stop:.9g}")
    for index, search in enumerate(searches):
        for _ in range(search.settle):
            lines += [f"* {search.name}: settling edge", "let last = length(v(spike)) - 1"]
            lines += [f"let tap{search.code} = v(xtop.xcore.inp)[last] - v(vcm_src)[last] + {STEP_MV * search.code * 1e-3:.6g}"]
            lines += window(search) + ["resume"]
        for step in range(search.decisions):
            lines += [f"* {search.name}: decision {step + 1}", "let last = length(v(spike)) - 1",
                      "if v(spike)[last] gt v(spike_b)[last]", "  let low = level", "else", "  let high = level", "end"]
            if step < search.decisions - 1:
                lines += apply_level(search) + ["resume"]
        lines += [f"let {search.name} = (low + high) / 2",
                  f"if (high gt window_high - {search.resolution() / 2:.6g}) or (low lt window_low + {search.resolution() / 2:.6g})",
                  f"  echo Error: the trip point of search {search.name} lies outside its window",
                  "  let failures = failures + 1", "end"]
        if search.code == 0 and search.settle == 0:
            lines += ["let tap0 = v(xtop.xcore.inp)[last] - v(vcm_src)[last]"]
        if index + 1 < len(searches):
            lines += start_search(searches[index + 1], search, searches[0], vdd) + ["resume"]
    names = " ".join(one.name for one in searches)
    taps = " ".join(f"tap{code}" for code in CM_CODES)
    lines += [f"print {names}", f"print {taps}", "print failures", ".endc"]
    return lines


def window(search):
    return [f"let window_low = {search.center} - {search.half:.6g}", f"let window_high = {search.center} + {search.half:.6g}",
            "let low = window_low", "let high = window_high"] + apply_level(search)


def apply_level(search):
    return ["let level = (low + high) / 2", f"let sig_level = level - {STEP_MV * search.code * 1e-3:.6g}",
            "alter vsig dc = $&sig_level"]


def start_search(search, previous, initial, vdd):
    """Pin moves ahead of a search, then its window unless a settling edge comes first.

    Each pin ramps to the first search's level; its series source holds the difference.
    """
    lines = [f"* START {search.name}"]
    pins = (("vtrim", 6, "trim"), ("vcode", 4, "code"), ("vcal_dac_move", 1, "cal_dac"))
    for source, count, field in pins:
        wanted, was, ramp = (bits(getattr(one, field), count) for one in (search, previous, initial))
        for bit in range(count):
            if wanted[bit] != was[bit]:
                name = source if count == 1 else f"{source}{bit}"
                lines.append(f"alter {name} dc = {(wanted[bit] - ramp[bit]) * vdd:.6g}")
    if not search.settle:
        lines += window(search)
    return lines


# CHANNEL
CHANNEL_CODE = 8
CHANNEL_EDGE = stimulus.TRIP_EDGE + stimulus.TRIP_SETTLE_EDGES   # first decision after calibration
CHANNEL_DECISIONS = 8
CHANNEL_HALF = 2.56e-3


def channel_deck(title, header, netlist, kit_cells, subckts, vdd, root=spice.ROOT,
                 codes=(CHANNEL_CODE,), decisions=CHANNEL_DECISIONS, half=CHANNEL_HALF):
    """The whole channel with its logic: calibration from power-up, then a bisection at each code.

    The code pins ramp to the first code; a series source on each moves them two edges ahead of
    the next code's first decision, as in the trip bench.
    """
    root = Path(root)
    bench = "\n".join((root / f"benches/{name}.inc").read_text() for name in ("supply", "channel")).replace("$ROOT", str(root))
    bench = "\n".join(line for line in bench.splitlines() if not line.lower().startswith((".include", ".inc ")))
    cosim = (root / "benches/cosim.inc").read_text().replace("$ROOT", str(root))
    stride = decisions + stimulus.TRIP_SETTLE_EDGES
    starts = [CHANNEL_EDGE + index * stride for index in range(len(codes))]
    stop = stimulus.edge(starts[-1] + decisions - 1) + stimulus.SEARCH_READ + 0.1e-6
    trims = " ".join(f"v(trim{bit}_d)" for bit in range(6))
    lines = [title] + header_lines(header, netlist, kit_cells) + [f".include {subckts}", KLU, "", bench, cosim, ""]
    lines += ["Xdut vdd 0 vcm vrefn sig ibias clk code0 code1 code2 code3 cal_d trim0_d trim1_d trim2_d trim3_d"
              " trim4_d trim5_d spike spike_b empac"]
    for bit, level in enumerate(bits(codes[0], 4)):
        lines += [f"Vcode{bit}_ramp code{bit}_r 0 pwl(0 0 5u {{vdd*{level}}})", f"Vcode{bit} code{bit}_src code{bit}_r dc 0"]
    tap = -STEP_MV * codes[0] * 1e-3
    lines += [f"Vsig sig_src vcm_src dc {tap:.6g}", "",
              f".save v(spike) v(spike_b) v(cal_d) v(done_d) {trims}", "",
              ".control", "set noaskquit"]
    lines += [f"stop when time = {stimulus.edge(first + step) + stimulus.SEARCH_READ:.9g}"
              for first in starts for step in range(decisions)]
    lines += [f"let low = {-half:.6g}", f"let high = {half:.6g}", "let level = 0", "let failures = 0",
              f"tran 50n {stop:.9g}", "let last = length(v(spike)) - 1",
              f"let calibrating = v(cal_d)[last] gt {vdd / 2:.6g}", f"let done = v(done_d)[last] gt {vdd / 2:.6g}",
              "if calibrating or (done lt 0.5)", "  echo Error: calibration had not finished at the first decision",
              "  let failures = failures + 1", "end"]
    for index, code in enumerate(codes):
        tap = -STEP_MV * code * 1e-3
        for step in range(decisions):
            lines += [f"* code {code}: decision {step + 1}", "let last = length(v(spike)) - 1",
                      "if v(spike)[last] gt v(spike_b)[last]", "  let low = level", "else", "  let high = level", "end"]
            if step < decisions - 1:
                lines += ["let level = (low + high) / 2", f"let sig_level = level + {tap:.6g}", "alter vsig dc = $&sig_level",
                          "resume"]
        lines += [f"let channel_trip{code} = (low + high) / 2",
                  f"if (high gt {half - half / 2 ** decisions:.6g}) or (low lt {-half + half / 2 ** decisions:.6g})",
                  f"  echo Error: the channel's trip point at code {code} lies outside its window",
                  "  let failures = failures + 1", "end"]
        if index + 1 < len(codes):
            following = codes[index + 1]
            for bit, (old, new, ramp) in enumerate(zip(bits(code, 4), bits(following, 4), bits(codes[0], 4))):
                if old != new:
                    lines.append(f"alter vcode{bit} dc = {(new - ramp) * vdd:.6g}")
            lines += [f"let low = {-half:.6g}", f"let high = {half:.6g}", "let level = 0",
                      f"alter vsig dc = {-STEP_MV * following * 1e-3:.6g}", "resume"]
    lines.append("let channel_code = 0")
    for bit in range(6):
        lines += [f"if v(trim{bit}_d)[last] gt {vdd / 2:.6g}", f"  let channel_code = channel_code + {1 << bit}", "end"]
    names = " ".join(f"channel_trip{code}" for code in codes)
    lines += [f"print {names}", "print channel_code failures", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# AMPLIFIER
def amplifier_deck(title, header, netlist, kit_cells, subckts, probes):
    """Operating point, gain and .noise of the amplifier at trim code 32, latch held in reset.

    The gates are driven through 100 Ohm, as in the noise bench, so the noise is the amplifier's
    own. probes are instance paths whose gm and id the operating point prints.
    """
    lines = [title] + header_lines(header, netlist, kit_cells) + [f".include {subckts}", ""]
    lines += [
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 2u",
        "Vcm cm 0 0.9",
        "Vdiff inp_s cm dc 0 ac 1",
        "Rinp inp_s inp 100",
        "Rinm cm inm 100",
        "",
        "* TRIM AT MID CODE",
        "Vlow low_s 0 0",
        "Vhigh high_s 0 {vdd}",
        "Xbcal low_s 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_2",
        "Xblow low_s 0 0 vdd vdd trim_low sky130_fd_sc_hd__buf_2",
        "Xbhigh high_s 0 0 vdd vdd trim_high sky130_fd_sc_hd__buf_2",
        "",
        "* AMPLIFIER",
        "Vclk clk 0 0",
        "Xamp vdd 0 ibias inp inm clk cal_b trim_low trim_low trim_low trim_low trim_low trim_high spike spike_b amplifier",
        "",
        ".control",
        "op",
    ]
    for index, probe in enumerate(probes):
        lines += [f"let gm{index} = @{probe}[gm]", f"let id{index} = @{probe}[id]", f"print gm{index} id{index}"]
    lines += [
        "ac lin 1 1k 1k",
        "let preamp_gain = mag(v(xamp.outp) - v(xamp.outm))",
        "print preamp_gain",
        "noise v(xamp.outp,xamp.outm) vdiff dec 20 1k 1G",
        "setplot noise2",
        "let noise_estimate = inoise_total",
        "print noise_estimate",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
