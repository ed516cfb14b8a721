#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sfdr.py   spurious-free range of coherent held samples
# ---------------------------------------------------------------------------
"""Reads sfdr_samples.txt from the run folder and prints sfdr_db."""

import os
import sys

import numpy

SAMPLES = 64
CYCLES = 1
AMPLITUDE_V = 0.15
AMPLITUDE_TOLERANCE = 0.25


class MeasurementError(Exception):
    pass


def read_samples(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    values = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            values.append(float(text))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {text!r}")
    return numpy.array(values)


def sfdr_db(samples, cycles=CYCLES, amplitude=AMPLITUDE_V, size=SAMPLES):
    """Carrier over the largest other bin, in dB, for a coherent record."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.size != size:
        raise MeasurementError(f"{samples.size} samples, {size} expected")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasurementError("a sample is not finite")

    # one-sided amplitude spectrum, DC left out
    spectrum = numpy.abs(numpy.fft.rfft(samples)) * 2 / samples.size
    spectrum[samples.size // 2] /= 2
    carrier = spectrum[cycles]

    # the output must follow the input before a range means anything
    if abs(carrier / amplitude - 1) > AMPLITUDE_TOLERANCE:
        raise MeasurementError(
            f"carrier {carrier * 1000:.1f} mV against {amplitude * 1000:.0f} mV in")

    spurs = numpy.delete(spectrum[1:], cycles - 1)
    worst = spurs.max()
    if worst <= 0:
        raise MeasurementError("no spur above zero, record is not a simulation")
    return 20 * numpy.log10(carrier / worst)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        value = sfdr_db(read_samples(os.path.join(folder, "sfdr_samples.txt")))
    except MeasurementError as error:
        print(f"sfdr.py: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
