import pytest

from empac import crossed

BOUNDS = {"trim_range": (20, None), "delay": (None, 10), "noise_estimate": (None, 500), "cal_cycles": (None, 120), "classify": (None, 0),
          "tdm_classify": (None, 0), "tdm_events": (None, 0), "tdm_crosstalk": (None, 0.1), "tdm_trip_error": (None, 2)}
LIMITS = ["--limits", "signoff/empac.limits.toml", "--limits", "signoff/empac.toml"]


def log(corner, trim_range, delays, crosstalk=0.02):
    lines = [f"trim {corner}: spike_level=1e-05..1.8, trip0={trim_range}, trim_range_mv={trim_range}, lsb_mv=0.8, lsb_mean_mv=0.75"]
    lines += [f"delay {corner} temp={temp}: trip_mv=-0.5, delay_ns={delay}" for temp, delay in zip((0, 70), delays)]
    lines.append(f"noise {corner}: noise_estimate_uvrms=414.5, output_noise_uvrms=432.7")
    lines.append(f"classify {corner}: cal_cycles=43, classify_errors=0, power_uw=73.7, tdm_classify_errors=0, "
                 f"tdm_event_errors=0, tdm_crosstalk_mv={crosstalk}, tdm_trip_error_mv=0.35, tdm_power_uw=74.6")
    lines.append(f"row delay, met on the schematic: 1.5 ns (at most 10) at {corner} temp=70")
    lines.append(f"row power, missed: 91.2 uW (at most 90) at {corner}")
    lines.append(f"row tdm_power, missed: 92.0 uW (at most 90) at {corner}")
    return "\n".join(lines)


@pytest.mark.parametrize("delays", [(1.2, 3.4), (3.4, 1.2)])
def test_table_takes_the_slower_temperature(delays):
    text, misses = crossed.table(crossed.read_log(log("sf_cold", 23.1, delays)), ["sf_cold"], BOUNDS)
    assert "| sf_cold | 23.1 | 0.8 | 0.75 | 3.4 | 414.5 | 43 | 0 | 73.7 | 0 | 0 | 0.02 | 0.35 | 74.6 |" in text
    assert misses == 0


def test_table_marks_a_miss():
    text, misses = crossed.table(crossed.read_log(log("sf_cold", 18.7, (1.2, 11.0))), ["sf_cold"], BOUNDS)
    assert "18.7 (misses)" in text and "11 (misses)" in text
    assert misses == 2


def test_range_takes_the_smaller_value():
    found = crossed.read_log(log("a", 24.0, (1, 1)) + "\n" + "trim a: trim_range_mv=21.5")
    text, _ = crossed.table(found, ["a"], BOUNDS)
    assert "| a | 21.5 |" in text


def test_missing_corner_or_figure_fails():
    found = crossed.read_log(log("sf_cold", 23.1, (1, 1)))
    with pytest.raises(crossed.CrossedError):
        crossed.table(found, ["fs_hot"], BOUNDS)
    del found["sf_cold"]["delay_ns"]
    with pytest.raises(crossed.CrossedError):
        crossed.table(found, ["sf_cold"], BOUNDS)


def test_garbled_log_gives_nothing():
    assert crossed.read_log("trim sf_cold trim_range_mv=23\nnoise: x=1") == {}


def test_power_at_a_crossing_is_a_figure_alone(tmp_path):
    path = tmp_path / "crossed.log"
    path.write_text(log("sf_cold", 23.1, (1.2, 3.4)))
    assert crossed.main([str(path), "--corners", "sf_cold", *LIMITS]) == 0
    assert crossed.unmet(crossed.verdicts(path.read_text())) == []


@pytest.mark.parametrize("status", ["missed", "not measured"])
def test_other_rows_not_met_fail(tmp_path, status):
    path = tmp_path / "crossed.log"
    path.write_text(log("sf_cold", 23.1, (1.2, 3.4)) + f"\nrow delay, {status}: 11 ns (at most 10) at sf_cold temp=0")
    assert crossed.unmet(crossed.verdicts(path.read_text())) == ["delay"]
    assert crossed.main([str(path), "--corners", "sf_cold", *LIMITS]) == 1


def test_figure_miss_fails(tmp_path):
    path = tmp_path / "crossed.log"
    path.write_text(log("sf_cold", 18.7, (1.2, 3.4)))
    assert crossed.main([str(path), "--corners", "sf_cold", *LIMITS]) == 1


def test_log_without_verdicts_fails(tmp_path):
    path = tmp_path / "crossed.log"
    path.write_text("\n".join(line for line in log("sf_cold", 23.1, (1.2, 3.4)).splitlines() if not line.startswith("row ")))
    with pytest.raises(crossed.CrossedError):
        crossed.unmet(crossed.verdicts(path.read_text()))
    assert crossed.main([str(path), "--corners", "sf_cold", *LIMITS]) == 1


def test_crosstalk_miss_is_marked():
    text, misses = crossed.table(crossed.read_log(log("sf_cold", 23.1, (1, 1), crosstalk=0.15)), ["sf_cold"], BOUNDS)
    assert "0.15 (misses)" in text and misses == 1


def test_default_limits_hold_our_own_rows(tmp_path):
    path = tmp_path / "crossed.log"
    path.write_text(log("sf_cold", 23.1, (1.2, 3.4), crosstalk=0.15))
    assert crossed.main([str(path), "--corners", "sf_cold"]) == 1
