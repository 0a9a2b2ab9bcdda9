import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from empac import datasheet, measure, stimulus
from test_measure import VDD, logic_wave, trip_table, write_table

CASES = Path(__file__).parent / "cases" / "datasheet"
EXTRACTED = "".join(f"* {cell}, extracted by Magic\n.subckt {cell}\n.ends\n" for cell in datasheet.DRAWN)


# MODEL FILES
def test_model_errors_read():
    draws, codes, trims, errors = datasheet.read_model_errors(CASES / "model_errors.csv")
    assert len(errors) == 48 and sorted(set(draws)) == [0, 1, 2]
    assert errors[(draws == 1) & (codes == 5)][0] == pytest.approx(-1.25)
    assert trims.max() == 32
    assert datasheet.worst_error(errors) == pytest.approx(1.25)


def test_model_codes_read_in_code_order(tmp_path):
    codes, errors = datasheet.read_model_codes(CASES / "model_codes.csv")
    assert list(codes) == list(range(16))
    assert errors[0] == pytest.approx(-0.4) and errors[15] == pytest.approx(0.35)
    lines = (CASES / "model_codes.csv").read_text().splitlines()
    (tmp_path / "model_codes.csv").write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    codes, errors = datasheet.read_model_codes(tmp_path / "model_codes.csv")
    assert list(codes) == list(range(16)) and errors[15] == pytest.approx(0.35)


@pytest.mark.parametrize("change", [
    lambda lines: ["code,draw,final_trim,trip_error_mv"] + lines[1:],
    lambda lines: lines[:10] + lines[11:],
    lambda lines: lines + [lines[5]],
    lambda lines: lines[:3] + ["0,2,30,x"] + lines[4:],
    lambda lines: lines[:3] + ["0,2,30"] + lines[4:],
    lambda lines: lines[:3] + ["0,2,30,nan"] + lines[4:],
    lambda lines: lines[:3] + ["0,16,30,0.1"] + lines[4:],
    lambda lines: lines[:1],
])
def test_garbled_model_errors_fail(tmp_path, change):
    lines = (CASES / "model_errors.csv").read_text().splitlines()
    (tmp_path / "model_errors.csv").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_errors(tmp_path / "model_errors.csv")


def test_missing_or_garbled_model_codes_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_codes(tmp_path / "model_codes.csv")
    lines = (CASES / "model_codes.csv").read_text().splitlines()
    for garbled in (lines[:-1], lines + [lines[3]], ["code,trip_error"] + lines[1:]):
        (tmp_path / "model_codes.csv").write_text("\n".join(garbled) + "\n")
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_model_codes(tmp_path / "model_codes.csv")


# FIGURES OF THE CURVES
@pytest.mark.parametrize("values", [[0.3, -1.1, 0.2], [-1.1, 0.3, 0.2], [1.1, -0.3]])
def test_worst_error_takes_the_magnitude(values):
    assert datasheet.worst_error(values) == pytest.approx(1.1)


def test_trim_steps():
    codes, trips = datasheet.read_trim_sweep(CASES / "trim_sweep.dat")
    mean_step, carry = datasheet.trim_steps(codes, trips)
    assert mean_step == pytest.approx(57.6 / 63)
    assert carry == pytest.approx(1.8)
    mean_step, carry = datasheet.trim_steps(codes, -trips)
    assert mean_step < 0 and carry == pytest.approx(-1.8)


def test_model_spread_per_code():
    draws, codes, _, errors = datasheet.read_model_errors(CASES / "model_errors.csv")
    low, high = datasheet.model_spread(np.arange(16), codes, errors)
    assert low[5] == pytest.approx(-1.25) and high[12] == pytest.approx(0.9)
    assert low[0] == pytest.approx(-0.5) and high[0] == pytest.approx(0.1)


# RUN FILES
def test_trim_sweep_needs_the_carry_codes(tmp_path):
    (tmp_path / "trim_sweep.dat").write_text("code trip_mv\n0 28\n16 13.6\n63 -29.6\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trim_sweep(tmp_path / "trim_sweep.dat")
    (tmp_path / "trim_sweep.dat").write_text("code trip_mv\n0 28\n32 -1.7\n31 0.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_trim_sweep(tmp_path / "trim_sweep.dat")


def test_delay_sweep_keeps_a_wrong_decision_as_nan(tmp_path):
    overdrive, rise, fall = datasheet.read_delay_sweep(CASES / "delay_sweep.dat")
    assert list(overdrive) == [0.1, 1, 10] and rise[0] == 4.0 and np.isnan(fall[0])
    (tmp_path / "delay_sweep.dat").write_text("overdrive_mv delay_rise_ns delay_fall_ns\n1 2.0 -2.2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_delay_sweep(tmp_path / "delay_sweep.dat")


def test_noise_reads_the_input_density(tmp_path):
    frequency, density = datasheet.read_noise(CASES / "noise.dat")
    assert frequency[1] == pytest.approx(1e6) and density[1] == pytest.approx(2e-8)
    (tmp_path / "noise.dat").write_text("frequency onoise_spectrum inoise_spectrum\n1e3 1e-7 2e-7\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_noise(tmp_path / "noise.dat")


def test_printed_figure_takes_the_last(tmp_path):
    (tmp_path / "run.log").write_text("noise_estimate_uvrms = 4.0e+02\nnoise_estimate_uvrms = 4.41e+02\n")
    assert datasheet.printed_figure(tmp_path / "run.log", "noise_estimate_uvrms") == pytest.approx(441)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed_figure(tmp_path / "run.log", "delay_ns")


def test_netlist_from_the_cells_file(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert datasheet.netlist(tmp_path).startswith("extracted core")
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace("latch, extracted by Magic", "latch"))
    assert datasheet.netlist(tmp_path) == "schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.netlist(tmp_path)


def test_run_note(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_note(tmp_path, "trip")
    (tmp_path / "trip.run").write_text("command = signoff sim x trip\ncommit = abc1234\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_note(tmp_path, "trip")
    (tmp_path / "trip.run").write_text("command = signoff sim x trip\ncommit = abc1234\ndate = 2026-01-01 10:00 UTC\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_note(tmp_path, "trip")
    (tmp_path / "trip.time").write_text("Command exited with non-zero status 1\n180.1 user 1.2 sys 181.0 wall\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_note(tmp_path, "trip")
    (tmp_path / "trip.time").write_text("180.1 user 1.2 sys 181.0 wall\n")
    assert datasheet.run_note(tmp_path, "trip")["commit"] == "abc1234"


# TRANSISTOR CURVES
def test_trip_points_keep_their_sign(tmp_path):
    trip_table(tmp_path, [stimulus.tap_mv(0) + 0.3, stimulus.tap_mv(8), stimulus.tap_mv(15) - 0.7])
    codes, errors = datasheet.trip_points(tmp_path, VDD)
    assert list(codes) == [0, 8, 15]
    assert errors == pytest.approx([0.3, 0.0, -0.7], abs=0.04)


def calibration_run(path, schedule, done_cycles):
    """Trim bits that take each code of schedule [(cycle, code)] at the falling edge before that cycle."""
    time = np.arange(0, stimulus.RELEASE + (done_cycles + 6) * stimulus.PERIOD, 10e-9)
    changes = [[(0, 32 >> bit & 1)] for bit in range(6)]
    for cycle, code in schedule:
        when = stimulus.RELEASE + (cycle - 1) * stimulus.PERIOD - 0.25e-6
        for bit in range(6):
            changes[bit].append((when, code >> bit & 1))
    done_at = stimulus.RELEASE + (done_cycles - 0.25) * stimulus.PERIOD
    spikes = [(0, 0)] + [(stimulus.RELEASE + (cycle - 0.75) * stimulus.PERIOD, cycle % 3 == 0) for cycle in range(1, done_cycles + 6)]
    columns = {"time": time, "v(done_d)": logic_wave(time, [(0, 0), (done_at, 1)]), "v(spike)": logic_wave(time, spikes)}
    columns |= {f"v(trim{bit}_d)": logic_wave(time, changes[bit]) for bit in range(6)}
    write_table(path, columns)


def test_calibration_sequence(tmp_path):
    calibration_run(tmp_path / "trip.dat", [(8, 48), (15, 40), (22, 44), (43, 45)], 43)
    cycles, codes, decisions, done = datasheet.calibration_sequence(measure.read_table(tmp_path / "trip.dat"), VDD)
    assert done == 43
    code_at = dict(zip(cycles.tolist(), codes.tolist()))
    assert dict(zip(cycles.tolist(), decisions.tolist()))[9] == 1 and decisions[cycles == 10][0] == 0
    assert code_at[0] == 32 and code_at[7] == 32 and code_at[8] == 48
    assert code_at[14] == 48 and code_at[15] == 40 and code_at[22] == 44 and code_at[43] == 45
    assert cycles[-1] >= 46


# PICTURES
def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def fake_runs(path):
    """A runs folder with the model's case files at every corner and a trip run at tt."""
    for corner in datasheet.CORNERS:
        folder = path / "model" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        for name in ("model_errors.csv", "model_codes.csv"):
            shutil.copy(CASES / name, folder / name)
    trip = path / "trip" / "spec" / "trip" / "tt"
    trip.mkdir(parents=True)
    trip_table(trip, [stimulus.tap_mv(0) + 0.3, stimulus.tap_mv(8) - 0.2, stimulus.tap_mv(15) - 0.5])
    (trip / "cells.spice").write_text(EXTRACTED)
    for name, command in (("model", "signoff sim signoff/empac.toml model --corner tt,ss_cold,ff_hot"),
                          ("trip", "signoff sim signoff/empac.toml trip --corner tt --samples 0")):
        (path / f"{name}.run").write_text(f"command = {command}\ncommit = abc1234\ndate = 2026-01-01 10:00 UTC\n")
        (path / f"{name}.time").write_text("100.0 user 1.0 sys 101.0 wall\n")


def test_model_curves_drawn_small(tmp_path):
    fake_runs(tmp_path / "runs")
    assert datasheet.main([str(tmp_path / "runs"), str(tmp_path), "--only", "trip", "residual"]) == 0
    for name in ("datasheet_trip_code.png", "datasheet_model_residual.png"):
        assert png_size(tmp_path / name) == (640, 400)
        assert (tmp_path / name).stat().st_size < 80_000


def test_missing_model_files_fail(tmp_path, capsys):
    fake_runs(tmp_path / "runs")
    (tmp_path / "runs" / "model" / "spec" / "model" / "tt" / "model_codes.csv").unlink()
    assert datasheet.main([str(tmp_path / "runs"), str(tmp_path), "--only", "trip"]) == 1
    assert "model_codes.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet_trip_code.png").exists()
    shutil.rmtree(tmp_path / "runs" / "model" / "spec" / "model" / "ff_hot")
    assert datasheet.main([str(tmp_path / "runs"), str(tmp_path), "--only", "residual"]) == 1


def test_every_curve_fails_without_runs(tmp_path):
    assert datasheet.main([str(tmp_path / "absent"), str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))
