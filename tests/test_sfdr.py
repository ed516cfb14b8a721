# ---------------------------------------------------------------------------
# test_sfdr.py   known spectra through sfdr.py
# ---------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import numpy
import pytest

import sfdr

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCRIPT = pathlib.Path(sfdr.__file__)


def tone(harmonics):
    """64 coherent samples, 150 mV carrier, harmonics given in dBc by order."""
    n = numpy.arange(sfdr.SAMPLES)
    phase = 2 * numpy.pi * n / sfdr.SAMPLES + 0.3
    signal = 1.35 + 0.15 * numpy.sin(phase)
    for order, level_dbc in harmonics.items():
        signal += 0.15 * 10 ** (level_dbc / 20) * numpy.sin(order * phase + 1.1)
    return signal


# planted harmonic
def test_planted_third_harmonic():
    assert sfdr.sfdr_db(tone({3: -50})) == pytest.approx(50, abs=0.05)


def test_factor_two_is_seen():
    # a factor of 2 in the spur is 6 dB
    assert sfdr.sfdr_db(tone({2: -44})) == pytest.approx(44, abs=0.05)
    assert sfdr.sfdr_db(tone({2: -44 + 6.02})) < 38.1


# worst of two unequal spurs, both orders
def test_worst_spur_second_larger():
    assert sfdr.sfdr_db(tone({2: -47, 5: -61})) == pytest.approx(47, abs=0.05)


def test_worst_spur_fifth_larger():
    assert sfdr.sfdr_db(tone({2: -61, 5: -47})) == pytest.approx(47, abs=0.05)


def test_nyquist_bin_counts():
    samples = tone({}) + 0.15 * 10 ** (-52 / 20) * numpy.cos(numpy.pi * numpy.arange(64))
    assert sfdr.sfdr_db(samples) == pytest.approx(52, abs=0.05)


# inputs that must fail
def test_dead_output_fails():
    with pytest.raises(sfdr.MeasurementError):
        sfdr.sfdr_db(numpy.full(64, 1.35))


def test_half_amplitude_fails():
    with pytest.raises(sfdr.MeasurementError):
        sfdr.sfdr_db(1.35 + 0.5 * (tone({3: -60}) - 1.35))


def test_short_record_fails():
    with pytest.raises(sfdr.MeasurementError):
        sfdr.sfdr_db(tone({})[:63])


def test_missing_file_fails(tmp_path):
    with pytest.raises(sfdr.MeasurementError):
        sfdr.read_samples(tmp_path / "sfdr_samples.txt")


def test_garbled_file_fails():
    with pytest.raises(sfdr.MeasurementError):
        sfdr.read_samples(CASES / "sfdr_garbled.txt")


def test_script_exit_codes(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert run.returncode != 0 and "sfdr_db" not in run.stdout

    numpy.savetxt(tmp_path / "sfdr_samples.txt", tone({4: -55}), header="held_v")
    run = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert run.returncode == 0
    assert float(run.stdout.split("=")[1]) == pytest.approx(55, abs=0.05)


# the model bench's 4096-sample record at 65/4096 of fs
def long_tone(cycles, harmonics):
    phase = 2 * numpy.pi * cycles * numpy.arange(4096) / 4096 + 0.2
    signal = 1.35 + 0.15 * numpy.sin(phase)
    for order, level_dbc in harmonics.items():
        signal += 0.15 * 10 ** (level_dbc / 20) * numpy.sin(order * phase + 0.7)
    return signal


def test_long_record_planted_harmonics():
    samples = long_tone(65, {2: -71, 3: -63})
    assert sfdr.sfdr_db(samples, cycles=65, size=4096) == pytest.approx(63, abs=0.05)
    samples = long_tone(65, {2: -63, 3: -71})
    assert sfdr.sfdr_db(samples, cycles=65, size=4096) == pytest.approx(63, abs=0.05)


def test_long_record_wrong_bin_or_length_fails():
    with pytest.raises(sfdr.MeasurementError):
        sfdr.sfdr_db(long_tone(64, {}), cycles=65, size=4096)
    with pytest.raises(sfdr.MeasurementError):
        sfdr.sfdr_db(long_tone(65, {})[:4095], cycles=65, size=4096)
