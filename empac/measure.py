"""Figures of the Empac channel benches, read from the tables that ngspice writes with wrdata."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import stimulus


class MeasureError(Exception):
    """The waveforms do not hold what the figure needs."""


# READING
def read_table(path):
    """{column name: array} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path} does not start with a header of distinct names after time")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of another length than its header")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path} has a value that is not finite, or time running back")
    return {name: rows[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}")
    return table[name]


def level_at(time, values, when):
    when = np.atleast_1d(when)
    if when.min() < time[0] or when.max() > time[-1]:
        raise MeasureError(f"asked at {when.min():.4g} to {when.max():.4g} s, outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(when, time, values)


def logic_at(time, values, when, vdd):
    """0 or 1 at each time; a level between 30% and 70% of vdd is no decision."""
    levels = level_at(time, values, when)
    if np.any((levels > 0.3 * vdd) & (levels < 0.7 * vdd)):
        raise MeasureError(f"a logic level is undecided: {levels[(levels > 0.3 * vdd) & (levels < 0.7 * vdd)][0]:.3f} V")
    return (levels >= 0.5 * vdd).astype(int)


def first_crossing(time, values, level, after=0.0, rising=True):
    """Time of the first crossing of level after the given time, interpolated."""
    above = values > level if rising else values < level
    start = np.searchsorted(time, after)
    found = np.nonzero(~above[start:-1] & above[start + 1:])[0]
    if not len(found):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {after:.4g} s")
    index = start + found[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# FIGURES
def cal_cycles(time, done, vdd, release=stimulus.RELEASE, period=stimulus.PERIOD):
    """Whole clock cycles from reset release to done rising."""
    return math.ceil((first_crossing(time, done, vdd / 2, after=release) - release) / period - 1e-6)


def classify_errors(decisions, expected):
    decisions, expected = np.asarray(decisions), np.asarray(expected)
    if decisions.shape != expected.shape or not len(decisions):
        raise MeasureError("decisions and expected results differ in number")
    return int(np.sum(decisions != expected))


def mean_power_uw(time, volts, amps, start, stop):
    """Supply power averaged over [start, stop]; amps is the ngspice branch current, negative when it supplies."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the run")
    window = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[window], [stop]))
    power = -np.interp(grid, time, volts) * np.interp(grid, time, amps)
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)) / (stop - start) * 1e6)


def bracket_trip(levels_mv, decisions):
    """Trip point midway between the highest level that gave a spike and the lowest that gave none."""
    levels_mv, decisions = np.asarray(levels_mv, float), np.asarray(decisions)
    if len(levels_mv) < 2 or levels_mv.shape != decisions.shape:
        raise MeasureError("a search needs two or more levels, one decision each")
    spikes, quiet = levels_mv[decisions == 1], levels_mv[decisions == 0]
    if not len(spikes) or not len(quiet):
        raise MeasureError(f"the search from {levels_mv.min():+.2f} to {levels_mv.max():+.2f} mV never crosses the trip point")
    below, above = spikes.max(), quiet.min()
    if below >= above:
        raise MeasureError(f"a spike at {below:+.3f} mV lies above a level with none at {above:+.3f} mV")
    return float((below + above) / 2)


def search_levels_mv(table, edges, source="v(sig_src)"):
    """Level of sig against common mode applied for each decision edge, in mV."""
    time = column(table, "time")
    offset = column(table, source) - column(table, "v(vcm_src)")
    return np.round(level_at(time, offset, stimulus.edge(edges) - 0.05e-6) * 1e3, 4)


def trim_code(time, bits, when, vdd):
    return int(sum(logic_at(time, values, when, vdd)[0] << bit for bit, values in enumerate(bits)))


# TIME-MULTIPLEXED MODE
def one_hot(levels, what):
    """Index of the one high line of each column of a (lines, samples) array."""
    count = levels.sum(axis=0)
    if np.any(count != 1):
        raise MeasureError(f"{what} lines are not one-hot: {int(count[count != 1][0])} high")
    return np.argmax(levels, axis=0)


def selections(table, edges, vdd):
    """(channel, code) on the select and code lines just ahead of each decision edge."""
    time = column(table, "time")
    when = stimulus.edge(np.asarray(edges)) - 0.05e-6
    sel = np.array([logic_at(time, column(table, f"v(sel{line}_d)"), when, vdd) for line in range(8)])
    group = np.array([logic_at(time, column(table, f"v(group{line}_d)"), when, vdd) for line in range(4)])
    code = sum(logic_at(time, column(table, f"v(code{bit}_d)"), when, vdd) << bit for bit in range(4))
    return 8 * one_hot(group, "group") + one_hot(sel, "sel"), code


def check_schedule(table, schedule, vdd):
    """Fails unless the logic selected each channel and code that the bench expects."""
    edges = sorted(schedule)
    channels, codes = selections(table, edges, vdd)
    for index, channel, code in zip(edges, channels, codes):
        if (channel, code) != schedule[index]:
            raise MeasureError(f"edge {index} decided channel {channel} at code {code}, where the bench "
                               f"expects channel {schedule[index][0]} at code {schedule[index][1]}")


def event_errors(table, edges, expected, vdd):
    """Events read a cycle after each decision edge against [(edge, channel)] expected."""
    time = column(table, "time")
    when = stimulus.edge(np.asarray(edges)) + 0.9e-6
    valid = logic_at(time, column(table, "v(event_valid_d)"), when, vdd)
    channel = sum(logic_at(time, column(table, f"v(event_channel{bit}_d)"), when, vdd) << bit for bit in range(5))
    wanted = dict(expected)
    errors = 0
    for index, fired, number in zip(edges, valid, channel):
        if bool(fired) != (index in wanted) or (fired and number != wanted[index]):
            errors += 1
    return errors


def kick(time, node, reference, start, window):
    """Peak of node against reference after start, in mV, and the time until it stays within 1 mV."""
    inside = (time >= start) & (time <= start + window)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no time points in the {window * 1e9:.0f} ns after {start:.4g} s")
    times, error = time[inside], np.abs(node[inside] - np.broadcast_to(reference, time.shape)[inside]) * 1e3
    outside = np.nonzero(error > 1.0)[0]
    if not len(outside):
        return float(error.max()), 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError(f"the node is still {error[-1]:.2f} mV off {window * 1e9:.0f} ns after {start:.4g} s")
    t0, t1, e0, e1 = times[last], times[last + 1], error[last], error[last + 1]
    return float(error.max()), float(t0 + (e0 - 1.0) * (t1 - t0) / (e0 - e1) - start)


def tdm(table, vdd):
    time = column(table, "time")
    vcm = column(table, "v(vcm_src)")
    schedule = stimulus.scan_schedule(stimulus.tdm_stop_edge())
    check_schedule(table, schedule, vdd)

    # DECISIONS AND EVENTS
    _, frames = stimulus.tdm_pattern()
    edges = np.array([one[0] for one in frames])
    decided = logic_at(time, column(table, "v(spike)"), stimulus.edge(edges) + stimulus.READ, vdd)
    samples, _, sample_expected = stimulus.classify_pattern()
    sequence = [(index, 0, stimulus.CLASSIFY_CODE, int(wanted)) for index, wanted in zip(samples, sample_expected)]
    events = stimulus.tdm_events(sequence + list(frames), {})
    figures = {
        "tdm_classify_errors": classify_errors(decided, [one[3] for one in frames]),
        "tdm_event_errors": event_errors(table, np.concatenate((samples, edges)), events, vdd),
        "tdm_events_expected": len(events),
    }

    # CROSSTALK SEARCHES
    trips = []
    for (level, code), search in zip(stimulus.SEARCH_AGGRESSORS, stimulus.search_edges()):
        decisions = logic_at(time, column(table, "v(spike)"), stimulus.edge(search) + stimulus.READ, vdd)
        trips.append(bracket_trip(search_levels_mv(table, search, "v(sig1_src)"), decisions))
        figures[f"tdm_trip_{'high' if level > 0 else 'low'}_mv"] = trips[-1]
    figures["tdm_crosstalk_mv"] = abs(trips[0] - trips[1])
    figures["tdm_trip_error_mv"] = max(abs(trip - stimulus.tap_mv(stimulus.SEARCH_CODE)) for trip in trips)

    # POWER
    start = stimulus.edge(stimulus.FRAME_START) - 0.5 * stimulus.PERIOD
    stop = stimulus.edge(stimulus.WRAP_EDGE - 1) + 0.5 * stimulus.PERIOD
    figures["tdm_power_uw"] = mean_power_uw(time, column(table, "v(vdd)"), column(table, "i(vdd)"), start, stop)
    figures["tdm_power_per_channel_uw"] = figures["tdm_power_uw"] / stimulus.CHANNELS

    # SETTLING
    # The kick is that of each selection in the frames at the recording channel's own node; the
    # input and the tap are read just ahead of each decision.
    peaks, settles, inputs, taps = [], [], [], []
    inp, inm = column(table, "core_inp"), column(table, "core_inm")
    for index, channel, code, _ in frames:
        selected = stimulus.edge(index - 1) + 0.5 * stimulus.PERIOD
        points = np.array(stimulus.tdm_source_points(channel))
        source = vcm + np.interp(time, points[:, 0], points[:, 1])
        peak, settle = kick(time, column(table, f"v(sig{channel})"), source, selected, 0.45e-6)
        peaks.append(peak)
        settles.append(settle)
        before = stimulus.edge(index) - 2e-9
        inputs.append(abs(level_at(time, inm - source, before)[0]) * 1e3)
        taps.append(abs(level_at(time, inp - vcm, before)[0] * 1e3 - stimulus.tap_mv(code)))
    figures["kick_peak_mv"] = max(peaks)
    figures["kick_settle_ns"] = max(settles) * 1e9
    figures["input_error_at_decision_mv"] = max(inputs)
    figures["tap_error_at_decision_mv"] = max(taps)
    return figures


# BENCHES
def classify(folder, vdd):
    table = read_table(Path(folder) / "classify.dat")
    time = column(table, "time")
    edges, _, expected = stimulus.classify_pattern()
    reads = stimulus.edge(edges) + stimulus.READ
    decisions = logic_at(time, column(table, "v(spike)"), reads, vdd)
    start, stop = stimulus.edge(edges[0]) - 0.5 * stimulus.PERIOD, stimulus.edge(edges[-1]) + 0.5 * stimulus.PERIOD
    bits = [column(table, f"v(trim{bit}_d)") for bit in range(6)]
    return {
        "cal_cycles": cal_cycles(time, column(table, "v(done_d)"), vdd),
        "classify_errors": classify_errors(decisions, expected),
        "power_uw": mean_power_uw(time, column(table, "v(vdd)"), column(table, "i(vdd)"), start, stop),
        "trim_code": trim_code(time, bits, reads[0], vdd),
    } | tdm(table, vdd)


def trip(folder, vdd):
    table = read_table(Path(folder) / "trip.dat")
    time = column(table, "time")
    spike, inp, vcm = column(table, "v(spike)"), column(table, "core_inp"), column(table, "v(vcm_src)")
    figures, errors, offsets = {}, [], []
    for code, edges in stimulus.search_pattern():
        decided = stimulus.edge(edges)
        trip_mv = bracket_trip(search_levels_mv(table, edges), logic_at(time, spike, decided + stimulus.READ, vdd))
        tap_mv = float(np.mean(level_at(time, inp - vcm, decided - 0.05e-6))) * 1e3
        figures[f"tap_code{code}_mv"] = tap_mv
        figures[f"trip_code{code}_mv"] = trip_mv
        errors.append(abs(trip_mv - stimulus.tap_mv(code)))
        offsets.append(abs(trip_mv - tap_mv))
    bits = [column(table, f"v(trim{bit}_d)") for bit in range(6)]
    figures["trim_code"] = trim_code(time, bits, time[-1], vdd)
    figures["trip_error_mv"] = max(errors)
    figures["offset_after_cal_mv"] = max(offsets)
    return figures


def held_trip(path, vdd):
    """Trip point at code 8 and the trim code of one held-code drift run."""
    table = read_table(path)
    time = column(table, "time")
    edges = stimulus.drift_pattern()
    decisions = logic_at(time, column(table, "v(spike)"), stimulus.edge(edges) + stimulus.READ, vdd)
    bits = [column(table, f"v(trim{bit}_m)") for bit in range(6)]
    return bracket_trip(search_levels_mv(table, edges), decisions), trim_code(time, bits, time[-1], vdd)


def calibrated_code(path, vdd):
    """Trim code at the end of the calibration run, which must have released cal."""
    table = read_table(path)
    time = column(table, "time")
    if logic_at(time, column(table, "v(cal_m)"), time[-1], vdd)[0]:
        raise MeasureError(f"{path}: calibration had not finished when the run stopped")
    return trim_code(time, [column(table, f"v(trim{bit}_m)") for bit in range(6)], time[-1], vdd)


def drift(folder, vdd):
    figures, trips = {"trim_code": calibrated_code(Path(folder) / "driftcal.dat", vdd)}, {}
    for temp in (37, 0, 70):
        trips[temp], code = held_trip(Path(folder) / f"drift{temp}.dat", vdd)
        if code != figures["trim_code"]:
            raise MeasureError(f"the run at {temp} C held code {code}, not the calibrated {figures['trim_code']}")
        figures[f"trip_{temp}c_mv"] = trips[temp]
    figures["drift_mv"] = max(abs(trips[0] - trips[37]), abs(trips[70] - trips[37]))
    return figures


BENCHES = {"classify": classify, "trip": trip, "drift": drift}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](args.folder, args.vdd)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
