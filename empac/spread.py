import argparse
import csv
import math
import re
import sys
from pathlib import Path

from scipy import stats

MEAN_ROW = "offset_mean_before_cal"
SIGMA_ROW = "offset_sigma_before_cal"
CONFIDENCE = 0.95


class SpreadError(Exception):
    """The offset spread's rows are missing or unreadable."""


# CHI-SQUARE
def chi_square_quantile(probability, dof):
    if not 0 < probability < 1 or dof < 1:
        raise SpreadError(f"no chi-square quantile for p = {probability} with {dof} degrees of freedom")
    return float(stats.chi2.ppf(probability, dof))


def sigma_interval(sigma, samples, confidence=CONFIDENCE):
    """Interval of the true sigma, given the sample sigma of normal samples."""
    dof, tail = samples - 1, (1 - confidence) / 2
    return (sigma * math.sqrt(dof / chi_square_quantile(1 - tail, dof)),
            sigma * math.sqrt(dof / chi_square_quantile(tail, dof)))


def sample_range(sigma, samples, confidence=CONFIDENCE):
    """Range in which the sample sigma of this many samples falls, if the true sigma is this one."""
    dof, tail = samples - 1, (1 - confidence) / 2
    return (sigma * math.sqrt(chi_square_quantile(tail, dof) / dof),
            sigma * math.sqrt(chi_square_quantile(1 - tail, dof) / dof))


# SIGNOFF ROWS
def read_rows(path):
    """(samples, mean, sigma) in mV from signoff's values.csv of the offset spread."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = {row.get("row"): row for row in csv.DictReader(handle)}
    found = {}
    for name in (MEAN_ROW, SIGMA_ROW):
        if name not in rows:
            raise SpreadError(f"{path} has no row {name}")
        row = rows[name]
        count = re.search(r"\bof (\d+) samples\b", row.get("where") or "")
        try:
            value = float(row.get("value"))
        except (TypeError, ValueError):
            raise SpreadError(f"{path}: {name} = {row.get('value')!r} is not a number") from None
        if not count or not math.isfinite(value) or row.get("unit") != "mV":
            raise SpreadError(f"{path}: {name} gives no sample count, no finite value or no mV")
        found[name] = int(count[1]), value
    (samples, mean), (sigma_samples, sigma) = found[MEAN_ROW], found[SIGMA_ROW]
    if samples != sigma_samples or samples < 2 or sigma <= 0:
        raise SpreadError(f"{path}: the mean is of {samples} samples and the sigma {sigma} mV of {sigma_samples}")
    return samples, mean, sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mean and sigma of the offset before calibration, with the sigma's interval")
    parser.add_argument("values", help="spec/values.csv of the offset_spread run")
    parser.add_argument("--model-sigma", type=float, help="the model bench's offset_sigma_before_cal_mv, to compare")
    args = parser.parse_args(argv)
    try:
        samples, mean, sigma = read_rows(args.values)
        low, high = sigma_interval(sigma, samples)
        printed = {"samples": samples, "offset_mean_before_cal_mv": mean, "offset_sigma_before_cal_mv": sigma,
                   "offset_sigma_low_mv": low, "offset_sigma_high_mv": high}
        if args.model_sigma is not None:
            if args.model_sigma <= 0:
                raise SpreadError(f"a model sigma of {args.model_sigma} mV")
            model_low, model_high = sample_range(args.model_sigma, samples)
            printed.update({"model_sigma_mv": args.model_sigma, "model_sample_low_mv": model_low,
                            "model_sample_high_mv": model_high, "gap_shown": int(not low <= args.model_sigma <= high)})
    except SpreadError as error:
        print(f"offset spread failed: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
