import numpy as np
import pytest

from empac import measure, stimulus
from test_measure import VCM, VDD, search, write_table

STOP = stimulus.edge(stimulus.tdm_stop_edge()) + 0.6e-6


def steps(time, changes, start=0.0):
    """A waveform that takes each value at its time, with 1 ns edges; changes is [(time, value)]."""
    points_t, points_v = [0.0], [start]
    for when, value in sorted(changes):
        points_t += [when, when + 1e-9]
        points_v += [points_v[-1], value]
    points_t.append(time[-1] + 1e-6)
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def falling(index):
    return stimulus.edge(index) + 0.5 * stimulus.PERIOD


def classify_table(path, trips_mv=(-32.2, -32.1), flip=None, drop_event=None, swap=None, kick_mv=80.0,
                   kick_tau=20e-9, frame_amps=-50e-6, tap_error_mv=0.0):
    """A classify run of the channel: calibration, samples, frames, wrap and searches, as the bench expects."""
    falls = falling(np.arange(stimulus.CLASSIFY_EDGE, stimulus.tdm_stop_edge()))
    time = np.unique(np.concatenate((np.arange(0, 100e-6, 100e-9), np.arange(100e-6, STOP, 5e-9), falls)))
    schedule = stimulus.scan_schedule(stimulus.tdm_stop_edge())
    if swap is not None:
        schedule[swap] = ((schedule[swap][0] + 1) % 32, schedule[swap][1])
    samples, _, sample_expected = stimulus.classify_pattern()
    _, frames = stimulus.tdm_pattern()
    decided = {index: int(wanted) for index, wanted in zip(samples, sample_expected)}
    decided |= {index: wanted for index, _, _, wanted in frames}
    sequence = [(index, 0, 8, decided[index]) for index in samples] + list(frames)
    events = stimulus.tdm_events(sequence, {})
    if flip is not None:
        decided[flip] = 1 - decided[flip]
    if drop_event is not None:
        events = [one for one in events if one[0] != drop_event]

    # SEARCHES
    # Channel 1's source level, moved SEARCH_READ after each of its decisions as the control script does.
    sig1_offset = [(0.0, 0.0)]
    for trip_mv, edges in zip(trips_mv, stimulus.search_edges()):
        levels, spikes = search(trip_mv, stimulus.tap_mv(8), stimulus.SEARCH_WINDOW_MV, len(edges))
        moves = [edges[0] - 2] + list(edges[:-1])
        sig1_offset += [(stimulus.edge(move) + 0.1e-6, (level - stimulus.tap_mv(8)) * 1e-3) for move, level in zip(moves, levels)]
        decided |= {int(index): int(spike) for index, spike in zip(edges, spikes)}

    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vcm_src)": np.full_like(time, VCM)}
    frame_window = (time >= falling(stimulus.FRAME_START - 1)) & (time <= falling(stimulus.WRAP_EDGE - 1))
    columns["i(vdd)"] = np.where(frame_window, frame_amps, -40e-6)
    columns["v(spike)"] = steps(time, [(stimulus.edge(index) + 2e-9, VDD * value) for index, value in decided.items()])
    columns["v(done_d)"] = steps(time, [(falling(stimulus.DONE_EDGE), VDD)])
    columns |= {f"v(trim{bit}_d)": np.full_like(time, VDD * (bit == 5)) for bit in range(6)}

    # SELECT, CODE AND EVENT LINES
    for line in range(8):
        columns[f"v(sel{line}_d)"] = steps(time, [(falling(index - 1), VDD * (channel % 8 == line))
                                                   for index, (channel, _) in schedule.items()])
    for line in range(4):
        columns[f"v(group{line}_d)"] = steps(time, [(falling(index - 1), VDD * (channel // 8 == line))
                                                     for index, (channel, _) in schedule.items()])
    for bit in range(4):
        columns[f"v(code{bit}_d)"] = steps(time, [(falling(index - 1), VDD * (code >> bit & 1))
                                                   for index, (_, code) in schedule.items()])
    fired = dict(events)
    columns["v(event_valid_d)"] = steps(time, [(falling(index), VDD * (index in fired)) for index in schedule])
    for bit in range(5):
        columns[f"v(event_channel{bit}_d)"] = steps(time, [(falling(index), VDD * (fired.get(index, 0) >> bit & 1))
                                                            for index in schedule])

    # RECORDING CHANNELS
    # Each node follows its source, with a decaying kick at each selection in the frames.
    sources = {}
    for channel in range(32):
        points = np.array(stimulus.tdm_source_points(channel))
        sources[channel] = VCM + np.interp(time, points[:, 0], points[:, 1])
        node = sources[channel].copy()
        for index, selected, _, _ in frames:
            if selected == channel:
                start = falling(index - 1)
                after = (time >= start) & (time <= start + 0.45e-6)
                node[after] += kick_mv * 1e-3 * np.exp(-(time[after] - start) / kick_tau)
        columns[f"v(sig{channel})"] = node
    columns["v(sig1_src)"] = sources[1] + steps(time, sig1_offset)
    columns["v(sig1)"] = columns["v(sig1_src)"] + (columns["v(sig1)"] - sources[1])
    columns["core_inp"] = VCM + steps(time, [(falling(index - 1), (stimulus.tap_mv(code) + tap_error_mv) * 1e-3)
                                                  for index, (_, code) in schedule.items()])
    inm = np.full_like(time, VCM)
    for index, (channel, _) in schedule.items():
        window = (time > falling(index - 1)) & (time <= falling(index))
        inm[window] = columns["v(sig1_src)" if channel == 1 else f"v(sig{channel})"][window]
    columns["core_inm"] = inm
    write_table(path / "classify.dat", columns)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    path = tmp_path_factory.mktemp("clean")
    classify_table(path)
    return measure.read_table(path / "classify.dat")


# SCHEDULE
def test_codes_each_twice_and_unlike_side_by_side():
    codes = np.array(stimulus.TDM_CODES)
    assert len(codes) == 32 and codes[0] == stimulus.RESET_CODE
    assert np.all(np.bincount(codes, minlength=16) == 2)
    assert np.min(np.abs(codes - np.roll(codes, 1))) >= 5


def test_schedule_frames_wrap_and_searches():
    schedule = stimulus.scan_schedule(stimulus.tdm_stop_edge())
    frame = [schedule[stimulus.FRAME_START + channel] for channel in range(32)]
    assert [channel for channel, _ in frame] == list(range(32))
    assert schedule[stimulus.FRAME_START] == (0, 8)
    assert [code for _, code in frame[1:]] == list(stimulus.TDM_CODES[1:])
    assert schedule[stimulus.WRAP_EDGE - 1][0] == 31 and schedule[stimulus.WRAP_EDGE][0] == 0
    for (_, code), edges in zip(stimulus.SEARCH_AGGRESSORS, stimulus.search_edges()):
        assert all(schedule[int(index)] == (1, 8) for index in edges)
        assert all(schedule[int(index) - 1] == (0, code) for index in edges)


def level_at_decision(channel, index):
    return 1e3 * np.interp(stimulus.edge(index), *zip(*stimulus.tdm_source_points(channel)))


def test_roles_swap_and_the_wrap_follows_an_aggressor():
    _, frames = stimulus.tdm_pattern()
    assert len(frames) == 65
    channels = {index: channel for index, channel, _, _ in frames}
    for index, channel, code, wanted in frames:
        level = level_at_decision(channel, index)
        victim = abs(abs(level - stimulus.tap_mv(code)) - 3.0) < 1e-6
        frame = (index - stimulus.FRAME_START) // 32
        assert victim == (channel % 2 == 1 - frame) or index == stimulus.WRAP_EDGE
        assert wanted == (level < stimulus.tap_mv(code))
        # Channel 0 opens frame 2 right after channel 31's victim decision of frame 1.
        if victim and index not in (stimulus.FRAME_START, stimulus.FRAME_START + 32):
            before = level_at_decision(channels[index - 1], index - 1)
            assert abs(before) == pytest.approx(450.0) and (before > 0) == bool(wanted)
    wrap = frames[-1]
    assert wrap[1] == 0 and frames[-2][1] == 31
    assert abs(level_at_decision(31, stimulus.WRAP_EDGE - 1)) == pytest.approx(450.0)


# FIGURES
def test_clean_run(clean, tmp_path):
    figures = measure.tdm(clean, VDD)
    assert figures["tdm_classify_errors"] == 0
    assert figures["tdm_event_errors"] == 0
    assert figures["tdm_events_expected"] > 10
    assert figures["tdm_crosstalk_mv"] == pytest.approx(0.1, abs=0.02)
    assert figures["tdm_trip_error_mv"] == pytest.approx(0.2, abs=0.02)
    assert figures["tdm_power_uw"] == pytest.approx(90.0, rel=1e-3)
    assert figures["tdm_power_per_channel_uw"] == pytest.approx(90.0 / 32, rel=1e-3)
    assert figures["kick_peak_mv"] == pytest.approx(80.0, rel=0.02)
    assert figures["kick_settle_ns"] == pytest.approx(20 * np.log(80.0), abs=2)
    assert figures["tap_error_at_decision_mv"] < 1e-3


@pytest.mark.parametrize("trips", [(-32.9, -31.6), (-31.6, -32.9)])
def test_crosstalk_and_trip_error_in_both_orders(tmp_path, trips):
    classify_table(tmp_path, trips_mv=trips)
    figures = measure.tdm(measure.read_table(tmp_path / "classify.dat"), VDD)
    assert figures["tdm_crosstalk_mv"] == pytest.approx(1.3, abs=0.02)
    assert figures["tdm_trip_error_mv"] == pytest.approx(0.9, abs=0.02)


def test_wrong_decision_and_missing_event_are_counted(tmp_path):
    _, frames = stimulus.tdm_pattern()
    classify_table(tmp_path, flip=stimulus.WRAP_EDGE, drop_event=None)
    figures = measure.tdm(measure.read_table(tmp_path / "classify.dat"), VDD)
    assert figures["tdm_classify_errors"] == 1
    events = stimulus.tdm_events([(index, 0, 8, int(wanted)) for index, wanted in
                                  zip(*stimulus.classify_pattern()[::2])] + list(frames), {})
    classify_table(tmp_path, drop_event=events[-1][0])
    figures = measure.tdm(measure.read_table(tmp_path / "classify.dat"), VDD)
    assert figures["tdm_classify_errors"] == 0
    assert figures["tdm_event_errors"] == 1


def test_wrong_channel_selected_fails(tmp_path):
    classify_table(tmp_path, swap=stimulus.FRAME_START + 5)
    with pytest.raises(measure.MeasureError):
        measure.tdm(measure.read_table(tmp_path / "classify.dat"), VDD)


def test_missing_column_fails(clean):
    broken = {name: values for name, values in clean.items() if name != "v(event_valid_d)"}
    with pytest.raises(measure.MeasureError):
        measure.tdm(broken, VDD)


def test_kick_peak_and_settling():
    time = np.arange(0, 1e-6, 1e-9)
    node = 0.9 + 0.05 * np.exp(-time / 10e-9)
    peak, settle = measure.kick(time, node, np.full_like(time, 0.9), 0.0, 0.45e-6)
    assert peak == pytest.approx(50.0, rel=1e-3)
    assert settle == pytest.approx(10e-9 * np.log(50.0), abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.kick(time, 0.9 + 0.05 * np.exp(-time / 1e-6), np.full_like(time, 0.9), 0.0, 0.45e-6)
