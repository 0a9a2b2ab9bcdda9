"""Clock schedule and input patterns of the Empac channel benches."""

import argparse
import sys
from pathlib import Path

import numpy as np

# SCHEDULE
PERIOD = 1e-6
FIRST_EDGE = 6.5e-6     # edge 0, the origin of edge numbers
RELEASE = 10.25e-6      # reset release, between two falling edges, once the bias has settled
SETTLE = 0.9e-6         # an input moves this long before the edge that decides on it
READ = 0.4e-6           # a decision is read this long after its edge
STEP_MV = 4.0

# The clock of the channel benches starts at edge 4, whose falling edge arms the logic, and the
# last calibration vote is taken at edge 46; done rises at the falling edge after it.
DONE_EDGE = 46

CLASSIFY_EDGE = DONE_EDGE + 1
CLASSIFY_SAMPLES = 64
CLASSIFY_SEED = 20261219
CLASSIFY_CODE = 8
OVERDRIVE_MV = 3.0

# TRIP SEARCH
# The benches search each trip point within a window about the ideal tap: one decision at each
# end of the window, then bisection. A decision is read SEARCH_READ after its edge, and the next
# level is applied then, 0.9 us ahead of the next edge.
SEARCH_READ = 0.1e-6
TRIP_EDGE = DONE_EDGE + 1
TRIP_CODES = (0, 8, 15)
TRIP_SETTLE_EDGES = 0   # the next code moves with the search level, 0.9 us ahead of its first edge
TRIP_DECISIONS = 8
TRIP_WINDOW_MV = 2.4
DRIFT_CODES = (8,)
DRIFT_DECISIONS = 8
DRIFT_WINDOW_MV = 2.0
DRIFT_CAL_STOP = 0.7e-6  # after the last calibration edge, 0.2 us after done rises
DRIFT_START = 5         # first held-code decision, the edge after the clock's first


def edge(index):
    return FIRST_EDGE + index * PERIOD


def tap_mv(code):
    """Ideal threshold below common mode."""
    return -STEP_MV * code


def classify_pattern():
    """Seeded signs: +1 puts sig 3 mV above the threshold (no spike), -1 below it."""
    signs = np.random.default_rng(CLASSIFY_SEED).choice((-1, 1), CLASSIFY_SAMPLES)
    offsets = tap_mv(CLASSIFY_CODE) + OVERDRIVE_MV * signs
    edges = CLASSIFY_EDGE + np.arange(CLASSIFY_SAMPLES)
    return edges, offsets, (signs < 0).astype(int)


def search_pattern(codes=TRIP_CODES, decisions=TRIP_DECISIONS, start=TRIP_EDGE):
    """(code, edges) of each search; the code pins change two edges ahead of its first decision."""
    segments = []
    for code in codes:
        edges = start + TRIP_SETTLE_EDGES + np.arange(decisions)
        segments.append((code, edges))
        start = edges[-1] + 1
    return segments


def steps_pwl(edges, offsets_mv, before_mv):
    """PWL points of a signal that takes each value SETTLE ahead of its edge."""
    points = [(0.0, before_mv)]
    for index, value in zip(edges, offsets_mv):
        moved = edge(index) - SETTLE
        points.append((moved, points[-1][1]))
        points.append((moved + 1e-9, value))
    return points


def code_pwl(bit, schedule):
    """Code pin level as a fraction of vdd, ramped with the supply; schedule is [(edge, code)]."""
    points = [(0.0, 0.0), (5e-6, float(schedule[0][1] >> bit & 1))]
    for index, code in schedule[1:]:
        moved = edge(index) - SETTLE
        points.append((moved, points[-1][1]))
        points.append((moved + 1e-9, float(code >> bit & 1)))
    return points


def pwl_text(points, scale=""):
    words = " ".join(f"{time:.10g} {value:.6g}{scale}" for time, value in points)
    return f"pwl({words})"


def classify_deck_lines():
    """Stop time, the constants of channel 1's searches, the 32 sources and the configuration port."""
    stop = edge(tdm_stop_edge()) + READ + 0.1e-6
    first = search_edges()[0]
    lines = [f".param tstop={stop:.6g}",
             f".csparam search_arm={edge(SEARCH_ARM) + SEARCH_READ:.6g} search_first={edge(first[0]) + SEARCH_READ:.6g} "
             f"search_step=2 search_stride={2 * SEARCH_DECISIONS} search_decisions={SEARCH_DECISIONS} "
             f"search_segments={len(SEARCH_AGGRESSORS)} search_window={SEARCH_WINDOW_MV * 1e-3:.6g}"]
    return lines + tdm_deck_lines()


def search_deck_lines(segments, window_mv):
    """Base signal at each tap, code pins, and the constants that the search in the deck reads."""
    changes = [one[1][0] - TRIP_SETTLE_EDGES for one in segments]
    taps = np.array([tap_mv(one[0]) for one in segments])
    first, decisions = segments[0][1][0], len(segments[0][1])
    stride = segments[1][1][0] - first if len(segments) > 1 else decisions
    lines = [f".csparam search_first={edge(first) + SEARCH_READ:.6g} search_decisions={decisions} "
             f"search_stride={stride} search_segments={len(segments)} search_window={window_mv * 1e-3:.6g}"]
    lines.append("Vsig sig_base vcm_src " + pwl_text(steps_pwl(changes, taps * 1e-3, taps[0] * 1e-3)))
    schedule = [(0, segments[0][0])] + [(change, one[0]) for change, one in zip(changes[1:], segments[1:])]
    for bit in range(4):
        points = code_pwl(bit, schedule)
        words = " ".join(f"{time:.10g} {{vdd*{value:g}}}" for time, value in points)
        lines.append(f"Vcode{bit} code{bit}_src 0 pwl({words})")
    return lines


def stop_time(segments):
    return edge(segments[-1][1][-1]) + READ + 0.1e-6


def trip_deck_lines():
    segments = search_pattern()
    return [f".param tstop={stop_time(segments):.6g}"] + search_deck_lines(segments, TRIP_WINDOW_MV)


def drift_pattern():
    """Edges of the search that a held-code drift run makes from power-up."""
    (_, edges), = search_pattern(DRIFT_CODES, DRIFT_DECISIONS, DRIFT_START)
    return edges


def drift_deck_lines():
    segments = search_pattern(DRIFT_CODES, DRIFT_DECISIONS, DRIFT_START)
    stops = f".param tstop_cal={edge(DONE_EDGE) + DRIFT_CAL_STOP:.6g} tstop_held={stop_time(segments):.6g}"
    return [stops] + search_deck_lines(segments, DRIFT_WINDOW_MV)


# TIME-MULTIPLEXED MODE
# The classify bench goes on after its 64 samples on channel 0 with two frames of 32 channels, one
# more decision on channel 0 for the wrap, and two searches of channel 1's trip point with two
# channels active. Edges are numbered as above; F(e) is the falling edge after edge e, where the
# scan and the configuration port act.
CHANNELS = 32
LAST_CHANNEL_ADDRESS = 32
RESET_CODE = 8
# Each code twice, channel 0 at the reset code, neighbours at least five codes apart, wrap included.
TDM_CODES = (8, 0, 15, 0, 15, 1, 14, 1, 14, 2, 13, 2, 13, 7, 12, 7,
             12, 6, 11, 6, 11, 5, 10, 5, 10, 4, 9, 4, 9, 3, 8, 3)
TDM_SEED = 20261220
VICTIM_MV = 3.0
AGGRESSOR_MV = 450.0
CFG_SETUP = 0.4e-6       # configuration lines move 100 ns after the rising edge before the write
MOVE_AFTER = 0.6e-6      # an unselected source moves this long after its decision edge
FRAME_START = CLASSIFY_EDGE + CLASSIFY_SAMPLES            # channel 0's first decision of frame 1
WRAP_EDGE = FRAME_START + 2 * CHANNELS                    # channel 0 as a victim after channel 31
SEARCH_CHANNEL = 1
SEARCH_CODE = 8
SEARCH_AGGRESSORS = ((AGGRESSOR_MV, 15), (-AGGRESSOR_MV, 0))   # channel 0's level and code, each search
SEARCH_DECISIONS = 10    # both ends of the window, then 8 halvings to 0.019 mV
SEARCH_WINDOW_MV = 2.4
SEARCH_START = WRAP_EDGE + 3    # channel 1's first counted decision; the one at WRAP_EDGE + 1 follows a victim
SEARCH_ARM = FRAME_START + CHANNELS + 6   # the search source leaves zero after channel 1's frame-2 decision
# Channel 0 takes each search's level, and the write of its code, after these decisions of its own.
AGGRESSOR_SWITCHES = (WRAP_EDGE, SEARCH_START + 2 * SEARCH_DECISIONS - 3)
FRAME_LEVELS_EDGE = CLASSIFY_EDGE + 13   # channels 1 to 31 leave vcm after this edge, during the samples


def tdm_writes():
    """[(edge e, address, data)]: written at F(e)."""
    writes = [(CLASSIFY_EDGE + channel, channel, code) for channel, code in enumerate(TDM_CODES)]
    writes.append((FRAME_START - 1, LAST_CHANNEL_ADDRESS, CHANNELS - 1))
    writes.append((FRAME_START + CHANNELS + SEARCH_CHANNEL, SEARCH_CHANNEL, SEARCH_CODE))
    writes.append((WRAP_EDGE - 1, LAST_CHANNEL_ADDRESS, SEARCH_CHANNEL))
    writes += [(index, 0, code) for index, (_, code) in zip(AGGRESSOR_SWITCHES, SEARCH_AGGRESSORS)]
    return writes


def scan_schedule(last_edge, writes=None):
    """{edge: (channel, code)} of every decision from CLASSIFY_EDGE on, as the scan logic selects them.

    At F(e) the scan selects the next channel from the file as it stood before that edge's write.
    """
    writes = {edge_index: (address, data) for edge_index, address, data in (tdm_writes() if writes is None else writes)}
    codes, last = [RESET_CODE] * CHANNELS, 0
    channel, schedule = 0, {}
    for index in range(CLASSIFY_EDGE, last_edge + 1):
        schedule[index] = (channel, codes[channel])
        following = 0 if channel >= last else channel + 1
        if index in writes:
            address, data = writes[index]
            if address < CHANNELS:
                codes[address] = data
            elif address == LAST_CHANNEL_ADDRESS:
                last = data
        channel = following
    return schedule


def search_edges():
    """Channel 1's counted decisions in each search."""
    return [SEARCH_START + 2 * SEARCH_DECISIONS * search + 2 * np.arange(SEARCH_DECISIONS) for search in range(2)]


def tdm_stop_edge():
    return int(search_edges()[-1][-1])


def tdm_pattern():
    """Levels and expected decisions of both frames and the wrap decision.

    Returns (levels, decisions): levels[channel] is [(edge from which it holds, mV about vcm)],
    decisions is [(edge, channel, code, expected)] in time order.
    """
    schedule = scan_schedule(WRAP_EDGE)
    rng = np.random.default_rng(TDM_SEED)
    frames = [range(FRAME_START, FRAME_START + CHANNELS), range(FRAME_START + CHANNELS, WRAP_EDGE)]
    victims = {}
    for frame, edges in enumerate(frames):
        for index in edges:
            channel = schedule[index][0]
            if channel % 2 == (1 - frame):
                victims[index] = rng.choice((-1, 1))
    victims[WRAP_EDGE] = rng.choice((-1, 1))

    offsets = {}
    for index, sign in victims.items():
        channel, code = schedule[index]
        offsets[index] = tap_mv(code) + VICTIM_MV * sign
        if index - 1 not in victims:
            offsets[index - 1] = AGGRESSOR_MV if sign < 0 else -AGGRESSOR_MV
    decisions = []
    for index in range(FRAME_START, WRAP_EDGE + 1):
        channel, code = schedule[index]
        decisions.append((index, channel, code, int(offsets[index] < tap_mv(code))))

    # Channel 0 leaves the single-channel samples SETTLE ahead of its first frame decision; every
    # other level moves MOVE_AFTER the edge that last decided that channel.
    levels = {channel: [(0, 0.0)] for channel in range(1, CHANNELS)}
    levels[0] = []
    previous = {}
    for index in sorted(offsets):
        channel = schedule[index][0]
        if channel == 0 and index == FRAME_START:
            levels[0].append((index, offsets[index]))
        elif channel not in previous:
            levels[channel].append((FRAME_LEVELS_EDGE, offsets[index]))
        else:
            levels[channel].append((previous[channel], offsets[index]))
        previous[channel] = index
    levels[SEARCH_CHANNEL].append((previous[SEARCH_CHANNEL], tap_mv(SEARCH_CODE)))
    levels[0] += [(index, level) for index, (level, _) in zip(AGGRESSOR_SWITCHES, SEARCH_AGGRESSORS)]
    return levels, decisions


def tdm_events(decisions, first_previous):
    """[(edge, channel)] of the events that a decision sequence implies; previous decisions start at spike.

    first_previous gives decisions already taken, {channel: decision}, such as channel 0's samples.
    """
    previous = {channel: 1 for channel in range(CHANNELS)} | dict(first_previous)
    events = []
    for index, channel, _, decision in decisions:
        if decision and not previous[channel]:
            events.append((index, channel))
        previous[channel] = decision
    return events


def tdm_source_points(channel):
    """PWL points (s, V about vcm) of one recording channel's source in the classify bench."""
    levels, _ = tdm_pattern()
    if channel == 0:
        edges, offsets, _ = classify_pattern()
        points = steps_pwl(edges, offsets * 1e-3, offsets[0] * 1e-3)
        points.append((edge(FRAME_START) - SETTLE, points[-1][1]))
        points.append((edge(FRAME_START) - SETTLE + 1e-9, levels[0][0][1] * 1e-3))
        changes = levels[0][1:]
    else:
        points = [(0.0, levels[channel][0][1] * 1e-3)]
        changes = levels[channel][1:]
    for index, level in changes:
        moved = edge(index) + MOVE_AFTER
        points.append((moved, points[-1][1]))
        points.append((moved + 1e-9, level * 1e-3))
    return points


def tdm_deck_lines():
    """Sources of the 32 recording channels and the configuration port of the classify bench."""
    lines = []
    for channel in range(CHANNELS):
        source = f"sig{channel}_base" if channel == SEARCH_CHANNEL else f"sig{channel}_src"
        lines.append(f"Vsig{channel} {source} vcm_src " + pwl_text(tdm_source_points(channel)))

    # CONFIGURATION PORT
    # Each line is a fraction of vdd; the lines of a write move CFG_SETUP ahead of its falling edge.
    writes = tdm_writes()
    names = ["cfg_we"] + [f"cfg_addr{bit}" for bit in range(6)] + [f"cfg_data{bit}" for bit in range(5)]
    waves = {name: [(0.0, 0.0)] for name in names}
    written = {index for index, _, _ in writes}
    for index, address, data in writes:
        moved = edge(index) + 0.5 * PERIOD - CFG_SETUP
        values = {"cfg_we": 1} | {f"cfg_addr{bit}": address >> bit & 1 for bit in range(6)}
        values |= {f"cfg_data{bit}": data >> bit & 1 for bit in range(5)}
        for name, value in values.items():
            waves[name] += [(moved, waves[name][-1][1]), (moved + 1e-9, float(value))]
        if index + 1 not in written:
            ends = moved + PERIOD
            waves["cfg_we"] += [(ends, 1.0), (ends + 1e-9, 0.0)]
    for name in names:
        words = " ".join(f"{time:.10g} {{vdd*{value:g}}}" for time, value in waves[name])
        lines.append(f"V{name} {name}_a 0 pwl({words})")
    return lines


GENERATED = "* Generated by empac/stimulus.py ({name}); edit the generator, not this file."


def write(folder):
    decks = (("classify", classify_deck_lines()), ("trip", trip_deck_lines()), ("drift", drift_deck_lines()))
    for name, lines in decks:
        text = "\n".join([GENERATED.format(name=name), *lines]) + "\n"
        (Path(folder) / f"{name}_stimulus.inc").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="benches")
    write(parser.parse_args(argv).folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
