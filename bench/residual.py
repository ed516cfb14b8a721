#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# residual.py   held samples against their end-point line
# ---------------------------------------------------------------------------
"""Reads function_samples.txt from the run folder and prints residual_mv."""

import os
import sys

LEVELS = 16
PRE_STEPS = 2
FOLLOW_TOLERANCE = 0.25


class MeasurementError(Exception):
    pass


def read_samples(path):
    """Rows of kind (pre or sample), level and held value."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3 or fields[0] not in ("pre", "sample"):
            raise MeasurementError(f"{path}:{number}: unreadable row {text!r}")
        try:
            rows.append((fields[0], float(fields[1]), float(fields[2])))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {text!r}")
    return rows


def check_follow(rows):
    """The pre-step must move the held output by the input step."""
    pre = [row for row in rows if row[0] == "pre"]
    if len(pre) != PRE_STEPS:
        raise MeasurementError(f"{len(pre)} pre-step rows, {PRE_STEPS} expected")
    (_, level_a, held_a), (_, level_b, held_b) = pre
    if level_b == level_a:
        raise MeasurementError("pre-step has no step")
    ratio = (held_b - held_a) / (level_b - level_a)
    if abs(ratio - 1) > FOLLOW_TOLERANCE:
        raise MeasurementError(f"output moved {ratio:.2f} of the pre-step")
    return ratio


def residual_mv(rows):
    """Largest departure from the line through the lowest and highest level."""
    samples = [(level, held) for kind, level, held in rows if kind == "sample"]
    if len(samples) != LEVELS:
        raise MeasurementError(f"{len(samples)} samples, {LEVELS} expected")
    low = min(samples)
    high = max(samples)
    if high[0] == low[0]:
        raise MeasurementError("all levels are equal")
    slope = (high[1] - low[1]) / (high[0] - low[0])
    worst = 0.0
    for level, held in samples:
        departure = held - (low[1] + slope * (level - low[0]))
        if abs(departure) > abs(worst):
            worst = departure
    return abs(worst) * 1000


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        rows = read_samples(os.path.join(folder, "function_samples.txt"))
        check_follow(rows)
        value = residual_mv(rows)
    except MeasurementError as error:
        print(f"residual.py: {error}", file=sys.stderr)
        return 1
    print(f"residual_mv = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
