import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "empac_cal.sv", ROOT / "model" / "empac_model.sv", ROOT / "tb" / "empac_model_top.sv"]

# TRIM STEPS
# Trip points (mV) of the trim bench at tt on the extracted core, at trim codes 0, 31, 32 and 63
# before calibration. Bits 0 to 4 are binary multiples of one unit, and the unit and bit 5 follow
# from the mean step and the 31 to 32 step; the half unit is half a unit.
TRIP0, TRIP31, TRIP32, TRIP63 = 29.275, 0.1831, -0.71045, -29.861


def steps_from_trips():
    span = TRIP0 - TRIP63
    carry = TRIP31 - TRIP32
    unit = (span - carry) / 62
    return [unit * 2**j for j in range(5)] + [(span + carry) / 2], unit / 2


TT_STEPS, TT_HALF = steps_from_trips()

# The design review's case took an even 0.8 mV unit.
REVIEW_STEPS, REVIEW_HALF = [0.8 * 2**j for j in range(6)], 0.4


def residual_in_cal(offset, code, steps, half):
    """Decision level during calibration (half unit on the no-spike side), mV."""
    return offset + sum(s * (((code >> j) & 1) - 0.5) for j, s in enumerate(steps)) - half / 2


def expected_code(offset, steps, half):
    """Highest code that the comparator does not call a spike in calibration, else code 0."""
    kept = [code for code in range(64) if residual_in_cal(offset, code, steps, half) <= 0]
    return max(kept, default=0)


@pytest.fixture(scope="session")
def model_binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is missing")
    build = tmp_path_factory.mktemp("model_build")
    result = subprocess.run(
        ["verilator", "--binary", "-j", "1", "--top-module", "empac_model_top", "-Wno-fatal",
         "-Mdir", str(build), "-o", "empac_model_top", *map(str, SOURCES)],
        capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"Verilator did not build the model:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return build / "empac_model_top"


def calibrate(binary, offset, steps=TT_STEPS, half=TT_HALF, tap_error=None):
    args = [str(binary), f"+v_os_mv={offset:.6f}", f"+step_half_mv={half:.6f}"]
    args += [f"+step{j}_mv={s:.6f}" for j, s in enumerate(steps)]
    if tap_error is not None:
        args += [f"+tap_error_code={tap_error[0]}", f"+tap_error_mv={tap_error[1]:.6f}"]
    result = subprocess.run(args, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE))
    errors = [float(figures[f"trip_error_mv_{k}"]) for k in range(16)]
    return int(figures["final_code"]), int(figures["cycles"]), errors


# DR1: SIGN AND ORIGIN OF THE TRIM TERM
@pytest.mark.parametrize("offset", [10.0, -10.0, 30.0, -30.0])
def test_offset_ends_at_the_computed_code(model_binary, offset):
    code, cycles, errors = calibrate(model_binary, offset)
    assert code == expected_code(offset, TT_STEPS, TT_HALF)
    assert cycles <= 120
    if 0 < code < 63:
        assert abs(errors[8]) <= TT_HALF + 1e-6


def test_tt_steps_give_expected_codes():
    # A positive offset leans towards a spike, so it needs a lower code.
    assert [expected_code(v, TT_STEPS, TT_HALF) for v in (10.0, -10.0, 30.0, -30.0)] == [21, 42, 0, 63]


@pytest.mark.parametrize("offset, code", [(10.0, 19), (-10.0, 44)])
def test_review_steps_give_the_review_codes(model_binary, offset, code):
    assert expected_code(offset, REVIEW_STEPS, REVIEW_HALF) == code
    assert calibrate(model_binary, offset, REVIEW_STEPS, REVIEW_HALF)[0] == code


# DR2: A CODE BOUNDARY
def test_boundary_moves_the_code_by_one(model_binary):
    # At this offset the comparator sits exactly at its threshold in calibration at code 32.
    boundary = -residual_in_cal(0.0, 32, TT_STEPS, TT_HALF)
    below, _, errors_below = calibrate(model_binary, boundary - 0.1)
    above, _, errors_above = calibrate(model_binary, boundary + 0.1)
    assert (below, above) == (32, 31)
    assert 0 < errors_below[8] <= TT_HALF
    assert -TT_HALF < errors_above[8] < 0


# DR3: ONE PLANTED TAP ERROR
def test_tap_error_shows_at_its_code_alone(model_binary):
    _, _, clean = calibrate(model_binary, 3.0)
    _, _, planted = calibrate(model_binary, 3.0, tap_error=(5, 1.5))
    shifts = [p - c for p, c in zip(planted, clean)]
    assert shifts[5] == pytest.approx(1.5, abs=1e-6)
    assert all(abs(shift) < 1e-6 for k, shift in enumerate(shifts) if k != 5)
    assert max(clean) - min(clean) < 1e-6


def test_missing_step_stops_the_run(model_binary):
    result = subprocess.run([str(model_binary), "+v_os_mv=1"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "final_code" not in result.stdout
