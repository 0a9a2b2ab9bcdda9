"""Table of the crossed-corner runs, read from what `signoff sim` printed for each bench and corner."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

# COLUMNS
# (figure printed by a bench, heading, row of the specification it is held to or None)
COLUMNS = (
    ("trim_range_mv", "trim range (mV)", "trim_range"),
    ("lsb_mv", "31 to 32 step (mV)", None),
    ("lsb_mean_mv", "mean step (mV)", None),
    ("delay_ns", "delay (ns)", "delay"),
    ("noise_estimate_uvrms", "noise (uVrms)", "noise_estimate"),
    ("cal_cycles", "cal cycles", "cal_cycles"),
    ("classify_errors", "classify errors", "classify"),
    ("power_uw", "power (uW)", None),
    ("tdm_classify_errors", "tdm classify errors", "tdm_classify"),
    ("tdm_event_errors", "tdm event errors", "tdm_events"),
    ("tdm_crosstalk_mv", "crosstalk (mV)", "tdm_crosstalk"),
    ("tdm_trip_error_mv", "tdm trip error (mV)", "tdm_trip_error"),
    ("tdm_power_uw", "tdm power (uW)", None),
)
WORST = {"trim_range_mv": min}
LINE = re.compile(r"^(?P<bench>\w+) (?P<where>\w+)(?: (?P<at>[\w=.,-]+))?: (?P<figures>.+)$")
VERDICT = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+):")

# Power is set at the typical corner alone, so signoff's verdict on the power rows at a crossing
# is printed as a figure and judges nothing here.
FIGURE_ONLY = {"power", "tdm_power"}


class CrossedError(Exception):
    """The log does not hold a figure that the table needs."""


def read_log(text):
    """{corner: {figure: [values]}} from the lines 'BENCH CORNER[ AT]: name=value, ...'."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = found.setdefault(match["where"], {})
        for pair in match["figures"].split(", "):
            name, _, value = pair.partition("=")
            try:
                figures.setdefault(name, []).append(float(value))
            except ValueError:
                continue
    return found


def verdicts(text):
    """{row: [status, ...]} from signoff's lines 'row NAME, STATUS: ...'."""
    found = {}
    for line in text.splitlines():
        match = VERDICT.match(line.strip())
        if match:
            found.setdefault(match["row"], []).append(match["status"].strip())
    return found


def unmet(found):
    """Rows that signoff did not find met, less those printed as figures alone."""
    if not found:
        raise CrossedError("the log holds no verdict of signoff on any row")
    return sorted(row for row, statuses in found.items()
                  if row not in FIGURE_ONLY and not all(status.startswith("met") for status in statuses))


def worst(name, values):
    return WORST.get(name, max)(values)


def limits(paths):
    """(min, max) of every row in the given files; the locked file and our own rows."""
    rows = [row for path in paths for row in tomllib.loads(Path(path).read_text()).get("spec", [])]
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


def meets(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def table(found, corners, bounds):
    """Text of a table with one line a corner; a figure that misses its row is marked."""
    lines = ["| corner | " + " | ".join(heading for _, heading, _ in COLUMNS) + " |"]
    lines.append("|---" * (len(COLUMNS) + 1) + "|")
    misses = 0
    for corner in corners:
        if corner not in found:
            raise CrossedError(f"no figures for corner {corner}")
        cells = []
        for name, _, row in COLUMNS:
            if name not in found[corner]:
                raise CrossedError(f"no {name} at {corner}")
            value = worst(name, found[corner][name])
            text = f"{value:.4g}"
            if row and not meets(value, bounds[row]):
                text += " (misses)"
                misses += 1
            cells.append(text)
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--limits", action="append", help="a file with [[spec]] rows; the default is the locked file and signoff/empac.toml")
    args = parser.parse_args(argv)
    try:
        log = Path(args.log).read_text()
        files = args.limits or ["signoff/empac.limits.toml", "signoff/empac.toml"]
        text, misses = table(read_log(log), args.corners.split(","), limits(files))
        rows = unmet(verdicts(log))
    except (CrossedError, OSError, KeyError) as error:
        print(f"crossed table failed: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"\n{misses} figures miss their row")
    if rows:
        print("rows not met at the crossings: " + ", ".join(rows))
    return 1 if misses or rows else 0


if __name__ == "__main__":
    sys.exit(main())
