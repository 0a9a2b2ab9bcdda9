import math
from pathlib import Path

import numpy as np
import pytest

from empac import decks, model, spice

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).resolve().parent.parent / model.BENCH
STEPS = [0.9e-3 * 2 ** bit for bit in range(6)]
HALF = 0.45e-3


# CORE TERMS
def trim_term(code, half_on_spike_side, steps=STEPS, half=HALF):
    total = sum(step * ((code >> bit & 1) - 0.5) for bit, step in enumerate(steps))
    return total + half * (half_on_spike_side - 0.5)


def synthetic_trips(v_os, steps=STEPS, half=HALF, taps=(-0.08e-3, 0.01e-3, 0.07e-3), shifts=(0.2e-3, -0.3e-3)):
    trips = {f"trip{code}": taps[0] + v_os + trim_term(code, 1, steps, half) for code in (31, 32, 30, 29, 27, 23, 15)}
    trips["half31"] = taps[0] + v_os + trim_term(31, 0, steps, half)
    for code, tap, shift in zip((8, 15), taps[1:], shifts):
        trips[f"code{code}"] = tap + v_os + trim_term(31, 1, steps, half) + shift
    trips.update({"tap0": taps[0], "tap8": taps[1], "tap15": taps[2]})
    return trips


def test_core_terms_come_back_with_their_signs():
    steps = [0.91e-3, 1.8e-3, 3.7e-3, 7.1e-3, 14.6e-3, 29.5e-3]
    terms = model.core_parameters(synthetic_trips(1.3e-3, steps, 0.43e-3))
    assert terms["steps"] == pytest.approx(steps, abs=1e-9)
    assert terms["half"] == pytest.approx(0.43e-3, abs=1e-9)
    assert terms["v_os"] == pytest.approx(1.3e-3, abs=1e-9)
    assert terms["cm_shift"][0] == 0
    assert terms["cm_shift"][8] == pytest.approx(0.2e-3, abs=1e-9)
    assert terms["cm_shift"][15] == pytest.approx(-0.3e-3, abs=1e-9)
    assert terms["cm_shift"][4] == pytest.approx(0.1e-3, abs=1e-9)
    assert terms["major_carry"] == pytest.approx(steps[5] - sum(steps[:5]), abs=1e-9)


def test_a_step_away_from_a_spike_fails():
    trips = synthetic_trips(0.0)
    trips["trip30"], trips["trip31"] = trips["trip31"], trips["trip30"]
    with pytest.raises(model.ModelError):
        model.core_parameters(trips)


# OFFSET SIGMA
def test_offset_sigma_adds_pair_loads_latch_and_cross_pair(monkeypatch):
    monkeypatch.setattr(model, "CROSS_WEIGHT", 0.5)
    kit = model.Kit.__new__(model.Kit)
    kit.text = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 4e-3\nsw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 8e-3\n"
    pair = [{"path": f"p{side}{index}", "model": "nfet_01v8_lvt", "gate": gate, "output": out, "w": 4, "l": 1}
            for side, (gate, out) in enumerate((("inp", "outm"), ("inm", "outp"))) for index in range(4)]
    loads = [{"path": f"l{out}", "model": "pfet_01v8_lvt", "gate": out, "output": out, "w": 4, "l": 1} for out in ("outp", "outm")]
    latch = [{"path": f"k{out}", "model": "nfet_01v8_lvt", "gate": out, "output": None, "w": 1, "l": 1} for out in ("outp", "outm")]
    cross = [{"path": f"c{side}{index}", "model": "nfet_01v8_lvt", "gate": side, "output": None, "w": 0.5, "l": 1}
             for side in ("latch_a", "latch_b") for index in range(2)]
    gm = {device["path"]: 100e-6 for device in pair}
    gm.update({"loutp": 200e-6, "loutm": 200e-6, "koutp": 0.0, "koutm": 0.0})
    sigma, parts = model.offset_sigma({"pair": pair, "load": loads, "latch": latch, "cross": cross}, gm, 4.0, kit)
    # Pair: 2 mV a finger, 1 mV a side. Loads: 4 mV each at half the pair side's gm. Latch: 4 mV over 4.
    # Cross pair: two fingers of 5.66 mV a side, 4 mV a side, half of it over 4.
    assert parts["pair"] == pytest.approx(math.sqrt(2) * 1e-3)
    assert parts["load"] == pytest.approx(math.sqrt(2) * 2e-3)
    assert parts["latch"] == pytest.approx(math.sqrt(2) * 1e-3)
    assert parts["cross"] == pytest.approx(math.sqrt(2) * 0.5e-3)
    assert sigma == pytest.approx(math.sqrt(12.5) * 1e-3)
    with pytest.raises(model.ModelError):
        model.offset_sigma({"pair": pair, "load": loads, "latch": latch, "cross": cross[:2]}, gm, 4.0, kit)


def test_kit_reads_its_constants(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'kit_constants.spice'}\n.temp 37\n")
    kit = model.Kit(header)
    assert kit.value("sw_sky130_fd_pr__res_high_po_rs") == 325.0
    # nfet_01v8 carries the kit's size factor: 1.084 at w=2 l=16
    assert kit.vth_sigma("nfet_01v8", 2, 16) == pytest.approx(3.356e-3 / math.sqrt(32) * 1.0840, rel=1e-3)
    ohms, sigma = kit.segment()
    assert 4900 < ohms < 5100
    assert 0.003 < sigma < 0.006
    with pytest.raises(model.ModelError):
        kit.value("sw_mm_vth0_sky130_fd_pr__nokit")


def test_missing_header_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Kit(tmp_path / "absent.spice")


# RESULTS
def errors_file(path, rows, header="draw,code,final_trim,trip_error_mv"):
    path.write_text(header + "\n" + "\n".join(",".join(str(value) for value in row) for row in rows) + "\n")
    return path


def full_rows(errors_by_draw):
    return [(draw, code, 31, error) for draw, errors in errors_by_draw.items() for code, error in enumerate(errors)]


@pytest.mark.parametrize("order", [1, -1])
def test_yield_takes_the_worst_magnitude_of_the_draws(tmp_path, order):
    draws = {0: [5.0] * 16, 1: [0.3] * 16, 2: [0.1] * 15 + [-2.5]}
    draws = {0: draws[0], 1: draws[1 if order > 0 else 2], 2: draws[2 if order > 0 else 1]}
    results = model.read_errors(errors_file(tmp_path / "e.csv", full_rows(draws)), 2)
    figures = model.yield_figures(results)
    assert figures["trip_error_mv"] == pytest.approx(2.5)
    assert figures["yield_after_cal_pct"] == pytest.approx(50.0)


def test_agreement_is_a_magnitude():
    assert model.agreement(-0.2, 0.1) == pytest.approx(0.3)
    assert model.agreement(0.1, -0.2) == pytest.approx(0.3)


def test_short_or_garbled_results_fail(tmp_path):
    rows = full_rows({0: [0.1] * 16, 1: [0.1] * 16})
    with pytest.raises(model.ModelError):
        model.read_errors(errors_file(tmp_path / "short.csv", rows[:-1]), 1)
    with pytest.raises(model.ModelError):
        model.read_errors(errors_file(tmp_path / "header.csv", rows, "draw,code,trim,error"), 1)
    with pytest.raises(model.ModelError):
        model.read_errors(errors_file(tmp_path / "word.csv", rows[:-1] + [(1, 15, 31, "x")]), 1)
    with pytest.raises(model.ModelError):
        model.read_errors(tmp_path / "absent.csv", 1)


# NETLISTS AND DECKS
def test_split_core_moves_only_the_dac_cal_line():
    comparator = (spice.ROOT / "spice/comparator.spice").read_text()
    core = spice.split_core(comparator)
    assert ".subckt comparator_split" in core and core.rstrip().endswith(".ends comparator_split")
    amplifier = next(line for line in core.splitlines() if line.startswith("Xamp"))
    switch = next(line for line in core.splitlines() if line.startswith("Xswitch"))
    assert " cal_dac_b " in amplifier and " cal_b " not in amplifier
    assert " cal_b " in switch
    with pytest.raises(spice.SpiceError):
        spice.split_core(comparator.replace("Xamp", "Xother"))


def test_channel_subcircuits_leave_out_drawn_levels():
    def names(text):
        return sorted(spice.subckt_names(text))

    assert names(spice.channel_subckts()) == ["amplifier", "comparator", "empac"]
    assert names(spice.channel_subckts(drawn={"comparator", "preamp"})) == ["amplifier", "empac"]
    assert names(spice.channel_subckts(drawn={"empac", "comparator"})) == ["amplifier"]
    assert names(spice.channel_subckts(split=True, drawn={"empac"})) == ["amplifier", "comparator_split", "empac_split"]
    assert spice.subckt_names(".SUBCKT Empac a b\n.ends\n* .subckt latch\n") == {"empac"}


def test_printed_values_must_appear_once():
    text = "trip31 = -2.7e-04\nconst.tap0 = -7.9e-05\nfailures = 0\nfailures = 0\n"
    assert spice.printed(text, ["trip31", "tap0"]) == {"trip31": -2.7e-4, "tap0": -7.9e-5}
    with pytest.raises(spice.SpiceError):
        spice.printed(text, ["failures"])
    with pytest.raises(spice.SpiceError):
        spice.printed(text, ["trip32"])


def test_core_searches_reach_the_resolution():
    for search in decks.CORE_SEARCHES:
        assert search.resolution() <= 0.02e-3


def test_klu_in_the_transients_and_never_in_the_noise_deck():
    """KLU breaks .noise, so the amplifier deck keeps the default solver."""
    core = decks.core_deck("core", "h", "n", "k", "s", 1.8)
    channel = decks.channel_deck("channel", "h", "n", "k", "s", 1.8)
    amplifier = decks.amplifier_deck("amplifier", "h", "n", "k", "s", ["m.xamp.xpreamp.m1.msky130_fd_pr__nfet_01v8"])
    assert decks.KLU in core.splitlines() and decks.KLU in channel.splitlines()
    assert "noise v(" in amplifier and "klu" not in amplifier.lower()


# MODEL BENCH
def nominal_values(**changes):
    values = {"v_os": 0.0, "sigma_os": 0.0, "step_half": HALF, "sigma_unit": 0.0, "sigma_half": 0.0,
              "segment_ohms": 5000.0, "sigma_segment": 0.0, "source_ohms": 0.0, "v_top": 0.9, "v_bottom": 0.836,
              "tap_pitch": 4e-3, "noise_rms": 0.0, "seed": 7, "draws": 0}
    values.update({f"step{bit}": step for bit, step in enumerate(STEPS)})
    values.update({f"cm_shift{code}": 0.0 for code in range(16)})
    values.update(changes)
    return values


def search(v_os, steps=STEPS, half=HALF):
    """Successive approximation as the logic does it, noise-free, with the half unit on the no-spike side."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        if v_os + trim_term(trial, 0, steps, half) <= 0:
            code = trial
    return code


@pytest.mark.parametrize("v_os", [10e-3, -10e-3, 30e-3, -30e-3, 0.0])
def test_bench_calibrates_as_the_search_does(tmp_path, v_os):
    results = model.run_bench(BENCH, tmp_path, nominal_values(v_os=v_os), "case")
    final, errors = results[0]
    assert final == search(v_os)
    for code in (0, 8, 15):
        assert errors[code] == pytest.approx((v_os + trim_term(final, 1)) * 1e3, abs=1e-5)


def test_offset_either_side_of_a_code_boundary(tmp_path):
    # With these steps the code 31 to 32 boundary sits at v_os = -0.5 LSB + half / 2 = -0.225 mV.
    boundary = -(trim_term(32, 0))
    low = model.run_bench(BENCH, tmp_path, nominal_values(v_os=boundary - 0.1e-3), "low")[0][0]
    high = model.run_bench(BENCH, tmp_path, nominal_values(v_os=boundary + 0.1e-3), "high")[0][0]
    assert (low, high) == (32, 31)


def test_a_common_mode_shift_shows_at_its_code_alone(tmp_path):
    plain = model.run_bench(BENCH, tmp_path, nominal_values(), "plain")[0][1]
    shifted = model.run_bench(BENCH, tmp_path, nominal_values(cm_shift5=1e-3), "shifted")[0][1]
    moved = [code for code in range(16) if abs(shifted[code] - plain[code]) > 1e-6]
    assert moved == [5]
    assert shifted[5] - plain[5] == pytest.approx(1.0, abs=1e-5)


def test_ladder_drop_lowers_code_0_and_lifts_code_15(tmp_path):
    errors = model.run_bench(BENCH, tmp_path, nominal_values(source_ohms=100.0), "drop")[0][1]
    plain = model.run_bench(BENCH, tmp_path, nominal_values(), "plain")[0][1]
    drop = 64e-3 / (16 * 5000 + 200) * 100 * 1e3
    assert errors[0] - plain[0] == pytest.approx(-drop, abs=1e-5)
    assert errors[15] - plain[15] == pytest.approx(drop * 14 / 16, abs=1e-5)


def test_draws_have_the_asked_spread(tmp_path):
    values = nominal_values(sigma_os=2e-3, sigma_unit=0.01, sigma_segment=0.005, draws=400)
    model.run_bench(BENCH, tmp_path, values, "spread")
    draws = np.genfromtxt(tmp_path / "spread_draws.csv", delimiter=",", names=True)[1:]
    assert np.std(draws["v_os_mv"]) == pytest.approx(2.0, rel=0.12)
    assert np.std(draws["step0_mv"] / 0.9) == pytest.approx(0.01, rel=0.12)
    assert np.std(draws["step5_mv"] / 28.8) == pytest.approx(0.01 / math.sqrt(32), rel=0.12)
    # tap 8 of 16 segments moves by 4 mV x sigma x sqrt(16) / 2 / ... : 64 mV * sigma * sqrt(8 * 8 / 16) / 16
    assert np.std(draws["tap_error8_mv"]) == pytest.approx(64 * 0.005 * 2 / 16, rel=0.15)


def test_missing_parameter_fails(tmp_path):
    values = nominal_values()
    del values["step3"]
    with pytest.raises(model.ModelError):
        model.run_bench(BENCH, tmp_path, values, "broken")


def test_channel_codes_keep_code_8():
    assert model.channel_codes("8") == (8,)
    assert model.channel_codes("all") == tuple(range(16))
    for text in ("0,15", "8,8", "8,16", "eight"):
        with pytest.raises(model.ModelError):
            model.channel_codes(text)


def test_probes_find_the_offset_devices_and_units():
    text = "".join((spice.ROOT / f"spice/{cell}.spice").read_text() for cell in ("preamp", "latch", "trim_dac"))
    roles = model.probes(text)
    assert [len(roles[role]) for role in ("pair", "load", "latch", "cross", "unit")] == [2, 2, 2, 2, 63]
    assert {device["gate"] for device in roles["cross"]} == {"latch_a", "latch_b"}
    assert {device["gate"]: device["output"] for device in roles["pair"]} == {"inp": "outm", "inm": "outp"}
    assert roles["unit"][0]["path"] == "m.xamp.xdac.xs0_0.msky130_fd_pr__nfet_01v8"
    with pytest.raises(model.ModelError):
        model.probes(text.replace("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"))


def test_probes_find_the_cross_pair_as_magic_writes_it():
    text = "".join((spice.ROOT / f"spice/{cell}.spice").read_text() for cell in ("preamp", "latch", "trim_dac"))
    # Magic may write a device's source first.
    swapped = model.probes(text.replace("XMcross_na latch_a latch_b node_a vss", "XMcross_na node_a latch_b latch_a vss"))
    assert [device["path"] for device in swapped["cross"]] == ["m.xamp.xlatch.xmcross_na.msky130_fd_pr__nfet_01v8",
                                                               "m.xamp.xlatch.xmcross_nb.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(model.ModelError):
        model.probes(text.replace("node_a vss sky130_fd_pr__nfet_01v8 ", "node_a vss sky130_fd_pr__nfet_01v8_lvt ")
                     .replace("node_b vss sky130_fd_pr__nfet_01v8 ", "node_b vss sky130_fd_pr__nfet_01v8_lvt "))
