import numpy as np
import pytest

from empac import measure, stimulus

VDD = 1.8
VCM = 0.9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def logic_wave(time, changes):
    """A 0/vdd waveform with 1 ns edges; changes is [(time, level)]."""
    points_t, points_v = [0.0], [changes[0][1] * VDD]
    for when, level in changes[1:]:
        points_t += [when, when + 1e-9]
        points_v += [points_v[-1], level * VDD]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


# READING
def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    path.write_text("time v(a)\n0 1\n1e-9 1 3\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_table_round_trip(tmp_path):
    path = tmp_path / "ok.dat"
    write_table(path, {"time": np.array([0, 1e-9, 2e-9]), "v(a)": np.array([0.1, 0.2, 0.3])})
    table = measure.read_table(path)
    assert table["v(a)"][2] == pytest.approx(0.3)


# EDGES AND LEVELS
def test_crossing_tells_edges_apart():
    time = np.linspace(0, 4e-6, 4001)
    wave = logic_wave(time, [(0, 0), (1e-6, 1), (3e-6, 0)])
    assert measure.first_crossing(time, wave, VDD / 2) == pytest.approx(1.0005e-6, abs=2e-12)
    assert measure.first_crossing(time, wave, VDD / 2, rising=False) == pytest.approx(3.0005e-6, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, wave, VDD / 2, after=2e-6)


def test_undecided_level_fails():
    time = np.array([0.0, 1e-6])
    with pytest.raises(measure.MeasureError):
        measure.logic_at(time, np.array([0.9, 0.9]), 0.5e-6, VDD)
    assert measure.logic_at(time, np.array([1.7, 1.7]), 0.5e-6, VDD)[0] == 1


# FIGURES
def test_cal_cycles_counts_whole_cycles():
    time = np.linspace(0, 100e-6, 100001)
    done_at = stimulus.RELEASE + 42.75e-6
    done = logic_wave(time, [(0, 0), (done_at, 1)])
    assert measure.cal_cycles(time, done, VDD) == 43


def test_power_has_its_sign_and_scale():
    time = np.linspace(0, 10e-6, 101)
    volts = np.full_like(time, 1.8)
    amps = np.where(time < 5e-6, -20e-6, -40e-6)
    assert measure.mean_power_uw(time, volts, amps, 0, 4e-6) == pytest.approx(36, rel=1e-3)
    assert measure.mean_power_uw(time, volts, amps, 0, 10e-6) == pytest.approx(54, rel=2e-2)
    with pytest.raises(measure.MeasureError):
        measure.mean_power_uw(time, volts, amps, 0, 20e-6)


def test_classify_errors_count():
    assert measure.classify_errors([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    with pytest.raises(measure.MeasureError):
        measure.classify_errors([1, 0], [1, 0, 1])


def test_bracket_midpoint():
    levels = np.array([2.4, -2.4, 0.0, -1.2, -0.6])
    assert measure.bracket_trip(levels, [0, 1, 0, 1, 0]) == pytest.approx(-0.9)
    assert measure.bracket_trip(levels[::-1], [0, 1, 0, 1, 0][::-1]) == pytest.approx(-0.9)
    assert measure.bracket_trip([1.0, 0.8, 0.6, 0.4], [0, 0, 1, 1]) == pytest.approx(0.7)


def test_bracket_without_crossing_fails():
    levels = np.array([1.0, 0.8, 0.6])
    for decisions in ([0, 0, 0], [1, 1, 1]):
        with pytest.raises(measure.MeasureError):
            measure.bracket_trip(levels, decisions)
    with pytest.raises(measure.MeasureError):
        measure.bracket_trip(levels, [1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.bracket_trip(levels, [0, 1])


# BENCHES
def search(trip_mv, centre_mv, window_mv, decisions):
    """Levels and decisions of the bench's search: top and bottom of the window, then bisection."""
    below, above = centre_mv - window_mv, centre_mv + window_mv
    levels, spikes = [above, below], []
    for index in range(decisions):
        level = levels[index]
        spikes.append(int(level < trip_mv))
        if spikes[-1]:
            below = level
        else:
            above = level
        if index >= 1:
            levels.append((below + above) / 2)
    return np.array(levels[:decisions]), np.array(spikes)


def search_columns(time, segments, trips_mv, window_mv):
    """Spike and sig waveforms of searches, one segment a trip point."""
    changes, points = [(0, 0)], [(0.0, 0.0)]
    for (code, edges), trip_mv in zip(segments, trips_mv):
        levels, spikes = search(trip_mv, stimulus.tap_mv(code), window_mv, len(edges))
        changes += [(stimulus.edge(index) + 2e-9, spike) for index, spike in zip(edges, spikes)]
        points += stimulus.steps_pwl(edges, levels * 1e-3, points[-1][1])[1:]
    sig = np.interp(time, *zip(*points))
    return {"v(spike)": logic_wave(time, changes), "v(sig_src)": VCM + sig, "v(vcm_src)": np.full_like(time, VCM)}


def trip_table(path, trips_mv, tap_error_mv=0.0):
    """A trip run whose comparator flips at the given offset for each code, with the taps off by tap_error_mv."""
    segments = stimulus.search_pattern()
    stop = stimulus.edge(segments[-1][1][-1]) + 0.6e-6
    time = np.arange(0, stop, 10e-9)
    columns = {"time": time} | search_columns(time, segments, trips_mv, stimulus.TRIP_WINDOW_MV)
    inp = np.full_like(time, VCM)
    for code, edges in segments:
        window = (time >= stimulus.edge(edges[0]) - stimulus.PERIOD) & (time <= stimulus.edge(edges[-1]) + 0.5e-6)
        inp[window] = VCM + (stimulus.tap_mv(code) + tap_error_mv) * 1e-3
    columns["core_inp"] = inp
    columns |= {f"v(trim{bit}_d)": np.full_like(time, VDD * (bit == 5)) for bit in range(6)}
    write_table(path / "trip.dat", columns)


@pytest.mark.parametrize("order", [(0.3, -1.1), (-1.1, 0.3)])
def test_trip_takes_the_worst_code(tmp_path, order):
    first, last = order
    trip_table(tmp_path, [stimulus.tap_mv(0) + first, stimulus.tap_mv(8), stimulus.tap_mv(15) + last])
    figures = measure.trip(tmp_path, VDD)
    assert figures["trip_error_mv"] == pytest.approx(1.1, abs=0.04)
    assert figures["offset_after_cal_mv"] == pytest.approx(1.1, abs=0.04)
    assert figures["trim_code"] == 32


def test_trip_separates_tap_and_comparator(tmp_path):
    trip_table(tmp_path, [stimulus.tap_mv(code) - 0.5 for code in stimulus.TRIP_CODES], tap_error_mv=-0.5)
    figures = measure.trip(tmp_path, VDD)
    assert figures["trip_error_mv"] == pytest.approx(0.5, abs=0.04)
    assert figures["offset_after_cal_mv"] < 0.04


def test_trip_beyond_the_window_fails(tmp_path):
    trip_table(tmp_path, [stimulus.tap_mv(0) + 2.6, stimulus.tap_mv(8), stimulus.tap_mv(15)])
    with pytest.raises(measure.MeasureError):
        measure.trip(tmp_path, VDD)


# STIMULUS
def test_classify_pattern_is_balanced_and_fixed():
    edges, offsets, expected = stimulus.classify_pattern()
    assert len(edges) == 64 and 20 < expected.sum() < 44
    assert set(np.round(offsets - stimulus.tap_mv(8), 6)) == {-3.0, 3.0}
    assert np.all((offsets < stimulus.tap_mv(8)) == (expected == 1))


def test_committed_stimuli_match_generator(tmp_path):
    stimulus.write(tmp_path)
    for name in ("classify", "trip", "drift"):
        committed = (stimulus.Path(__file__).parents[1] / "benches" / f"{name}_stimulus.inc").read_text()
        assert committed == (tmp_path / f"{name}_stimulus.inc").read_text()


def drift_table(path, trip_mv, code=8):
    """A held-code run whose comparator flips below trip_mv."""
    edges = stimulus.drift_pattern()
    time = np.arange(0, stimulus.edge(edges[-1]) + 0.6e-6, 10e-9)
    columns = {"time": time} | search_columns(time, [(8, edges)], [trip_mv], stimulus.DRIFT_WINDOW_MV)
    columns |= {f"v(trim{bit}_m)": np.full_like(time, VDD * (code >> bit & 1)) for bit in range(6)}
    write_table(path, columns)


def calibration_table(path, code=8, done=True):
    time = np.arange(0, 60e-6, 10e-9)
    columns = {"time": time, "v(cal_m)": logic_wave(time, [(0, 1), (53e-6, 0)] if done else [(0, 1)])}
    columns |= {f"v(trim{bit}_m)": np.full_like(time, VDD * (code >> bit & 1)) for bit in range(6)}
    write_table(path, columns)


@pytest.mark.parametrize("cold, hot", [(-0.4, 0.9), (0.9, -0.4)])
def test_drift_takes_the_larger_side(tmp_path, cold, hot):
    base = stimulus.tap_mv(8) + 0.03
    calibration_table(tmp_path / "driftcal.dat")
    for temp, shift in ((37, 0.0), (0, cold), (70, hot)):
        drift_table(tmp_path / f"drift{temp}.dat", base + shift)
    figures = measure.drift(tmp_path, VDD)
    assert figures["drift_mv"] == pytest.approx(0.9, abs=0.07)
    assert figures["trip_37c_mv"] == pytest.approx(base, abs=0.04)


def test_drift_reads_levels_from_the_run(tmp_path):
    """A search applied 1 mV lower than it was decided on moves every trip point by 1 mV."""
    calibration_table(tmp_path / "driftcal.dat")
    for temp in (37, 0, 70):
        drift_table(tmp_path / f"drift{temp}.dat", stimulus.tap_mv(8) + 0.3)
        table = measure.read_table(tmp_path / f"drift{temp}.dat")
        table["v(sig_src)"] -= 1e-3
        write_table(tmp_path / f"drift{temp}.dat", table)
    assert measure.drift(tmp_path, VDD)["trip_37c_mv"] == pytest.approx(stimulus.tap_mv(8) - 0.7, abs=0.04)


def test_drift_needs_the_held_code(tmp_path):
    base = stimulus.tap_mv(8)
    calibration_table(tmp_path / "driftcal.dat", code=40)
    for temp, code in ((37, 40), (0, 40), (70, 41)):
        drift_table(tmp_path / f"drift{temp}.dat", base, code)
    with pytest.raises(measure.MeasureError):
        measure.drift(tmp_path, VDD)
    drift_table(tmp_path / "drift70.dat", base, 40)
    assert measure.drift(tmp_path, VDD)["trim_code"] == 40
    calibration_table(tmp_path / "driftcal.dat", code=40, done=False)
    with pytest.raises(measure.MeasureError):
        measure.drift(tmp_path, VDD)
    calibration_table(tmp_path / "driftcal.dat", code=40)
    (tmp_path / "drift70.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.drift(tmp_path, VDD)
