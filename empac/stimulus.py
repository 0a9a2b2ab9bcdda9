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
    edges, offsets, _ = classify_pattern()
    stop = edge(edges[-1]) + READ + 0.1e-6
    lines = [f".param tstop={stop:.6g}"]
    lines.append("Vsig sig_src vcm_src " + pwl_text(steps_pwl(edges, offsets * 1e-3, offsets[0] * 1e-3)))
    for bit in range(4):
        level = CLASSIFY_CODE >> bit & 1
        lines.append(f"Vcode{bit} code{bit}_src 0 pwl(0 0 5u {{vdd*{level}}})")
    return lines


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
