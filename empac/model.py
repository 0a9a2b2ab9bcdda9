"""Model bench: block runs for the real-number model's parameters at one corner, the model's
calibration yield over mismatch draws, and its trip point against the calibrated channel's."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import decks, spice

BOLTZMANN = 1.380649e-23
INPUT_CAP = 0.5e-12      # MIM capacitor on each comparator input
LIMIT_MV = 2.0           # the specification's trip-error limit
DRAWS = 1000
SEED = 20261220
BENCH = "build/model/empac_model_bench"
UNIT = (2.0, 16.0)       # trim DAC unit source, w and l in um
SEGMENT = (1.41, 20.5)   # ladder segment, w and l in um, as designed
SOURCE_OHMS = 100.0      # vcm and vrefn bench sources
CROSS_WEIGHT = 0.23      # cross-coupled nfet threshold referred to the latch input, measured at tt
V_TOP, V_BOTTOM, PITCH = 0.9, 0.836, 4e-3


class ModelError(Exception):
    """A parameter, a run or a result of the model bench is missing or wrong."""


# KIT COEFFICIENTS
class Kit:
    """Matching constants and resistor values from the model files that the header includes."""

    def __init__(self, header):
        header = Path(header)
        if not header.is_file():
            raise ModelError(f"{header} is missing")
        self.text = ""
        for path in re.findall(r"^\.include\s+(\S+)", header.read_text(), re.M | re.I):
            if Path(path).is_file():
                self.text += Path(path).read_text(errors="replace") + "\n"

    def value(self, name):
        found = re.findall(rf"\b{re.escape(name)}\s*=\s*\{{?\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", self.text)
        if not found:
            raise ModelError(f"the kit's model files give no {name}")
        return float(found[0])

    def vth_sigma(self, model, w, l):
        """Threshold sigma of one instance; nfet_01v8 scales its draw with its size."""
        sigma = self.value(f"sw_mm_vth0_sky130_fd_pr__{model}") / math.sqrt(w * l)
        if model == "nfet_01v8":
            sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        return sigma

    def segment(self, w=SEGMENT[0], l=SEGMENT[1]):
        """(ohms, relative sigma) of one res_high_po segment: body and head."""
        weff, leff = w - 0.001, l + 0.247
        body = self.value("sw_sky130_fd_pr__res_high_po_rs") * leff / weff
        head = self.value("rhead_ps") / (weff + 0.1558)
        body_sigma = self.value("sw_mm_sky130_fd_pr__res_high_po") / math.sqrt(w * l) * body
        head_sigma = self.value("sw_mm_sky130_fd_pr__res_generic_po_head") / math.sqrt(w) * head
        return body + head, math.hypot(body_sigma, head_sigma) / (body + head)


# DEVICES
def probes(netlist_text):
    """Devices that set the offset and the unit current, by block and role, with their sizes."""
    roles = {}
    for cell, path in (("preamp", "xamp.xpreamp"), ("latch", "xamp.xlatch"), ("trim_dac", "xamp.xdac")):
        for name, nodes, model, sizes in spice.netlist_devices(netlist_text, cell):
            model = model.replace("sky130_fd_pr__", "")
            gate, others = nodes[1], {nodes[0], nodes[2]}
            role = None
            if cell == "preamp" and model == "nfet_01v8" and gate in ("inp", "inm"):
                role = "pair"
            elif cell == "preamp" and model == "pfet_01v8_lvt" and gate in ("outp", "outm") and gate in others:
                role = "load"
            elif cell == "latch" and model == "nfet_01v8_lvt" and gate in ("outp", "outm"):
                role = "latch"
            elif (cell == "latch" and model == "nfet_01v8" and gate in ("latch_a", "latch_b")
                  and others & {"latch_a", "latch_b"} - {gate} and others & {"node_a", "node_b"}):
                role = "cross"
            elif (cell == "trim_dac" and model == "nfet_01v8" and gate == "nbias" and "vss" in others
                  and any(node.startswith("unit") for node in others)
                  and (sizes.get("w"), sizes.get("l")) == UNIT):
                role = "unit"
            if role:
                output = next((node for node in others if node in ("outp", "outm")), None)
                roles.setdefault(role, []).append({"path": f"m.{path}.{name}.msky130_fd_pr__{model}", "model": model,
                                                   "gate": gate, "output": output, "w": sizes["w"], "l": sizes["l"]})
    for role in ("pair", "load", "latch", "cross", "unit"):
        if role not in roles:
            raise ModelError(f"no {role} devices found in the netlist")
    return roles


def offset_sigma(roles, gm, gain, kit):
    """Input-referred offset sigma before calibration, from threshold mismatch alone.

    Each pair finger counts by its share of its side's gm; a load by its gm over the gm of the pair
    side that drives its output; the latch pair by equal shares, divided by the preamplifier's gain.
    The cross-coupled nfets turn on once their sources (node_a, node_b) have fallen about a threshold
    below their gates, so a threshold error of theirs stands against the difference that the latch
    pair has built up there by then, its input times its gain while it integrates. That gain is
    taken as fixed (CROSS_WEIGHT is its inverse), and the cross pair counts as the latch pair does.
    """
    pair_gm = {side: sum(gm[d["path"]] for d in roles["pair"] if d["gate"] == side) for side in ("inp", "inm")}
    pair_out = {out: sum(gm[d["path"]] for d in roles["pair"] if d["output"] == out) for out in ("outp", "outm")}
    if min(pair_gm.values()) <= 0 or min(pair_out.values()) <= 0 or gain <= 0:
        raise ModelError("the operating point gives no gm in the input pair or no gain")
    variance = {"pair": 0.0, "load": 0.0, "latch": 0.0, "cross": 0.0}
    for device in roles["pair"]:
        variance["pair"] += (gm[device["path"]] / pair_gm[device["gate"]] * kit.vth_sigma(device["model"], device["w"], device["l"])) ** 2
    for device in roles["load"]:
        variance["load"] += (gm[device["path"]] / pair_out[device["gate"]] * kit.vth_sigma(device["model"], device["w"], device["l"])) ** 2
    for role, sides, weight in (("latch", ("outp", "outm"), 1.0), ("cross", ("latch_a", "latch_b"), CROSS_WEIGHT)):
        for side in sides:
            devices = [d for d in roles[role] if d["gate"] == side]
            if not devices:
                raise ModelError(f"no {role} device has its gate on {side}")
            variance[role] += sum(kit.vth_sigma(d["model"], d["w"], d["l"]) ** 2 for d in devices) / len(devices) ** 2 * (weight / gain) ** 2
    return math.sqrt(sum(variance.values())), {role: math.sqrt(value) for role, value in variance.items()}


# CORE RESULTS
def core_parameters(trips):
    """Model terms from the split core's searches (volts of sig about the ideal tap)."""
    steps = [trips["trip31"] - trips[name] for name in ("trip30", "trip29", "trip27", "trip23", "trip15")]
    steps.append(trips["trip32"] - trips["trip31"] + sum(steps))
    half = trips["trip31"] - trips["half31"]
    if min(steps) <= 0 or half <= 0:
        raise ModelError(f"a trim step is not towards a spike: steps {steps}, half unit {half}")
    trim31 = sum(0.5 * step if bit < 5 else -0.5 * step for bit, step in enumerate(steps)) + 0.5 * half
    offset = trips["trip31"] - trips["tap0"]
    shifts = {0: 0.0}
    for code in (8, 15):
        shifts[code] = trips[f"code{code}"] - trips[f"tap{code}"] - offset
    known = sorted(shifts)
    cm_shift = list(np.interp(range(16), known, [shifts[code] for code in known]))
    return {"steps": steps, "half": half, "v_os": offset - trim31, "cm_shift": cm_shift,
            "major_carry": trips["trip32"] - trips["trip31"]}


def kt_over_c(temp_c):
    """Differential sampled noise of the two input capacitors."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / INPUT_CAP)


# MODEL RUNS
def write_parameters(path, values):
    lines = [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_bench(bench, folder, values, name):
    folder = Path(folder)
    parameters, errors, draws = folder / f"{name}_parameters.txt", folder / f"{name}_errors.csv", folder / f"{name}_draws.csv"
    write_parameters(parameters, values)
    if not Path(bench).is_file():
        raise ModelError(f"{bench} is missing; run make all")
    result = subprocess.run([str(bench), f"+parameters={parameters}", f"+errors={errors}", f"+draws={draws}"],
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model bench failed on {name} (see {name}.log)")
    return read_errors(errors, int(values["draws"]))


def read_errors(path, draws):
    """{draw: (final code, [16 trip errors in mV])}, checked complete."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["draw", "code", "final_trim", "trip_error_mv"]:
            raise ModelError(f"{path} has the header {reader.fieldnames}")
        results = {}
        try:
            for row in reader:
                draw, code = int(row["draw"]), int(row["code"])
                final, errors = results.setdefault(draw, (int(row["final_trim"]), [math.nan] * 16))
                if final != int(row["final_trim"]) or not 0 <= code < 16:
                    raise ModelError(f"{path}: draw {draw} has a bad row")
                errors[code] = float(row["trip_error_mv"])
        except (TypeError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from None
    if sorted(results) != list(range(draws + 1)) or any(math.isnan(e) for _, errors in results.values() for e in errors):
        raise ModelError(f"{path} does not hold 16 codes for each of draws 0 to {draws}")
    return results


def yield_figures(results, limit_mv=LIMIT_MV):
    """Worst error, yield and sigma over the mismatched draws (draw 0 is the nominal case)."""
    errors = np.array([results[draw][1] for draw in sorted(results) if draw > 0])
    if not len(errors):
        raise ModelError("no mismatched draws")
    worst = np.abs(errors).max(axis=1)
    return {"trip_error_mv": float(worst.max()), "yield_after_cal_pct": float(100.0 * np.mean(worst <= limit_mv)),
            "residual_sigma_after_cal_mv": float(errors.std())}


def agreement(model_error_mv, channel_error_mv):
    return abs(model_error_mv - channel_error_mv)


def write_csvs(folder, results):
    folder = Path(folder)
    with open(folder / "model_errors.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["draw", "code", "final_trim", "trip_error_mv"])
        for draw in sorted(results):
            if draw > 0:
                final, errors = results[draw]
                out.writerows([draw, code, final, f"{error:.6f}"] for code, error in enumerate(errors))
    with open(folder / "model_codes.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["code", "trip_error_mv"])
        out.writerows([code, f"{error:.6f}"] for code, error in enumerate(results[0][1]))


# BENCH
def simulate(folder, header, netlist, vdd, pdk_root, root, channel_codes=(decks.CHANNEL_CODE,)):
    """The three transistor runs, side by side: split core, channel, amplifier."""
    folder = Path(folder)
    kit_cells = folder / "kit_cells.spice"
    kit_cells.write_text(spice.kit_cell(pdk_root, "sky130_fd_sc_hd__buf_2"))
    netlist_text = Path(netlist).read_text()
    roles = probes(netlist_text)
    paths = [device["path"] for role in roles.values() for device in role]
    runs = {}
    for name, split in (("core", True), ("channel", False), ("amplifier", False)):
        (folder / name).mkdir(exist_ok=True)
        subckts = folder / name / "channel.spice"
        subckts.write_text(spice.channel_subckts(root, split=split, drawn=spice.subckt_names(netlist_text)))
        if name == "core":
            text = decks.core_deck("Empac model bench: trip-point searches of the split core", header, netlist, kit_cells, subckts, vdd)
        elif name == "channel":
            text = decks.channel_deck("Empac model bench: channel calibrated, then searched at each code", header, netlist,
                                      kit_cells, subckts, vdd, root=root, codes=channel_codes)
        else:
            text = decks.amplifier_deck("Empac model bench: amplifier operating point, gain and noise", header, netlist,
                                        kit_cells, subckts, paths)
        (folder / name / f"{name}.sp").write_text(text)
        runs[name] = folder / name / f"{name}.sp"
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(spice.run, deck, deck.with_suffix(".log")) for name, deck in runs.items()}
        logs = {name: future.result() for name, future in futures.items()}

    core_names = [search.name for search in decks.CORE_SEARCHES] + [f"tap{code}" for code in decks.CM_CODES]
    trips = spice.printed(logs["core"], core_names + ["failures"])
    channel = spice.printed(logs["channel"], [f"channel_trip{code}" for code in channel_codes] + ["channel_code", "failures"])
    if trips.pop("failures") or channel.pop("failures"):
        raise ModelError("a trip point lies outside its search window (see core/core.log and channel/channel.log)")
    gm_names = [f"gm{index}" for index in range(len(paths))] + [f"id{index}" for index in range(len(paths))]
    amplifier = spice.printed(logs["amplifier"], gm_names + ["preamp_gain", "noise_estimate"])
    gm = {path: abs(amplifier[f"gm{index}"]) for index, path in enumerate(paths)}
    current = {path: abs(amplifier[f"id{index}"]) for index, path in enumerate(paths)}
    return roles, trips, channel, amplifier, gm, current


def parameters(roles, trips, amplifier, gm, current, kit, temp_c):
    core = core_parameters(trips)
    sigma_os, parts = offset_sigma(roles, gm, amplifier["preamp_gain"], kit)
    units = roles["unit"]
    gm_over_id = float(np.median([gm[d["path"]] / current[d["path"]] for d in units]))
    unit_vth = kit.vth_sigma("nfet_01v8", *UNIT)
    segment_ohms, segment_sigma = kit.segment()
    noise = math.hypot(amplifier["noise_estimate"], kt_over_c(temp_c))
    values = {"v_os": core["v_os"], "sigma_os": sigma_os}
    values.update({f"step{bit}": step for bit, step in enumerate(core["steps"])})
    values.update({"step_half": core["half"], "sigma_unit": gm_over_id * unit_vth,
                   # two units in series act as one unit of twice the length
                   "sigma_half": gm_over_id * unit_vth / math.sqrt(2),
                   "segment_ohms": segment_ohms, "sigma_segment": segment_sigma, "source_ohms": SOURCE_OHMS,
                   "v_top": V_TOP, "v_bottom": V_BOTTOM, "tap_pitch": PITCH, "noise_rms": noise, "seed": SEED})
    values.update({f"cm_shift{code}": shift for code, shift in enumerate(core["cm_shift"])})
    extra = {"parts": parts, "gm_over_id": gm_over_id, "major_carry": core["major_carry"]}
    return values, extra


def figures(values, extra, amplifier, results, channel):
    model_final, model_errors = results[0]
    channel_error = channel[f"channel_trip{decks.CHANNEL_CODE}"] * 1e3
    printed = yield_figures(results)
    printed["agreement_mv"] = agreement(model_errors[decks.CHANNEL_CODE], channel_error)
    codes = sorted(int(name[len("channel_trip"):]) for name in channel if name.startswith("channel_trip"))
    if codes != [decks.CHANNEL_CODE]:
        for code in codes:
            printed[f"channel_error{code}_after_cal_mv"] = abs(channel[f"channel_trip{code}"]) * 1e3
            printed[f"agreement_code{code}_mv"] = agreement(model_errors[code], channel[f"channel_trip{code}"] * 1e3)
        printed["agreement_all_codes_mv"] = max(printed[f"agreement_code{code}_mv"] for code in codes)
    printed.update({
        "model_trip8_after_cal_mv": -decks.STEP_MV * decks.CHANNEL_CODE + model_errors[decks.CHANNEL_CODE],
        "channel_trip8_after_cal_mv": -decks.STEP_MV * decks.CHANNEL_CODE + channel_error,
        "model_code": model_final,
        "channel_code": int(channel["channel_code"]),
        "model_error0_after_cal_mv": abs(model_errors[0]),
        "model_error8_after_cal_mv": abs(model_errors[8]),
        "model_error15_after_cal_mv": abs(model_errors[15]),
        "offset_before_cal_mv": abs(values["v_os"]) * 1e3,
        "offset_sigma_before_cal_mv": values["sigma_os"] * 1e3,
        "pair_sigma_before_cal_mv": extra["parts"]["pair"] * 1e3,
        "load_sigma_before_cal_mv": extra["parts"]["load"] * 1e3,
        "latch_sigma_before_cal_mv": extra["parts"]["latch"] * 1e3,
        "cross_sigma_before_cal_mv": extra["parts"]["cross"] * 1e3,
        "preamp_gain": amplifier["preamp_gain"],
    })
    printed.update({f"step{bit}_mv": values[f"step{bit}"] * 1e3 for bit in range(6)})
    printed.update({
        "step_half_mv": values["step_half"] * 1e3,
        "major_carry_mv": extra["major_carry"] * 1e3,
        "cm_shift8_mv": values["cm_shift8"] * 1e3,
        "cm_shift15_mv": values["cm_shift15"] * 1e3,
        "unit_sigma_pct": values["sigma_unit"] * 100,
        "unit_gm_over_id": extra["gm_over_id"],
        "segment_sigma_pct": values["sigma_segment"] * 100,
        "noise_estimate_uvrms": amplifier["noise_estimate"] * 1e6,
        "model_noise_uvrms": values["noise_rms"] * 1e6,
    })
    return printed


def channel_codes(text):
    """Codes for the channel's searches; code 8, which the agreement row needs, is always among them."""
    try:
        codes = list(range(16)) if text == "all" else [int(word) for word in text.split(",")]
    except ValueError:
        raise ModelError(f"unreadable codes: {text}") from None
    if decks.CHANNEL_CODE not in codes or any(not 0 <= code < 16 for code in codes) or len(set(codes)) != len(codes):
        raise ModelError(f"codes {text} must be distinct, within 0 to 15 and include {decks.CHANNEL_CODE}")
    return tuple(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--bench", default=BENCH)
    parser.add_argument("--channel-codes", default=str(decks.CHANNEL_CODE),
                        help="codes searched on the channel after calibration, comma-separated, or all")
    args = parser.parse_args(argv)
    try:
        env = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                                        "SIGNOFF_TEMP", "PDK_ROOT")}
        missing = [name for name, value in env.items() if not value]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set")
        folder, root = Path(env["SIGNOFF_DIR"]), Path.cwd()
        vdd, temp_c = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
        codes = channel_codes(args.channel_codes)
        roles, trips, channel, amplifier, gm, current = simulate(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                                                 vdd, env["PDK_ROOT"], root, codes)
        values, extra = parameters(roles, trips, amplifier, gm, current, Kit(env["SIGNOFF_HEADER"]), temp_c)
        values["draws"] = args.draws
        results = run_bench(root / args.bench, folder, values, "model")
        write_csvs(folder, results)
        printed = figures(values, extra, amplifier, results, channel)
    except (ModelError, spice.SpiceError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
