# ---------------------------------------------------------------------------
# test_residual.py   known transfers through residual.py
# ---------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

import residual

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCRIPT = pathlib.Path(residual.__file__)
ORDER = [7, 15, 0, 11, 3, 13, 5, 9, 1, 14, 6, 2, 12, 8, 4, 10]


def rows(gain=1.0, offset=0.65, errors=None, pre=(0.68, 0.70), follow=1.0):
    """Pre-step rows and 16 shuffled samples with planted errors by level index."""
    errors = errors or {}
    table = [("pre", pre[0], offset + gain * pre[0]),
             ("pre", pre[1], offset + gain * pre[0] + follow * gain * (pre[1] - pre[0]))]
    for index in ORDER:
        level = 0.55 + 0.02 * index
        table.append(("sample", level, offset + gain * level + errors.get(index, 0.0)))
    return table


# known answers
def test_straight_line_with_gain_error_reads_zero():
    assert residual.residual_mv(rows(gain=0.97)) == pytest.approx(0, abs=1e-9)


def test_planted_bow():
    assert residual.residual_mv(rows(errors={7: 0.003})) == pytest.approx(3.0, abs=1e-6)


def test_negative_departure_reads_positive():
    assert residual.residual_mv(rows(errors={9: -0.0025})) == pytest.approx(2.5, abs=1e-6)


def test_factor_two_is_seen():
    assert residual.residual_mv(rows(errors={4: 0.004})) > 2 * residual.residual_mv(
        rows(errors={4: 0.0019}))


# end points move the line
def test_end_point_error_tilts_line():
    # 2 mV on the top level tilts the line by 1 mV at mid range
    value = residual.residual_mv(rows(errors={15: 0.002}))
    assert value == pytest.approx(2.0 * 14 / 15, abs=1e-6)


# worst of two unequal departures, both orders
def test_worst_second_larger():
    assert residual.residual_mv(rows(errors={3: 0.002, 11: -0.0035})) == pytest.approx(3.5, abs=1e-6)


def test_worst_first_larger():
    assert residual.residual_mv(rows(errors={3: -0.0035, 11: 0.002})) == pytest.approx(3.5, abs=1e-6)


# pre-step
def test_follower_passes():
    assert residual.check_follow(rows()) == pytest.approx(1.0)


def test_track_only_circuit_fails_pre_step():
    with pytest.raises(residual.MeasurementError):
        residual.check_follow(rows(follow=0.0))


def test_inverted_output_fails_pre_step():
    with pytest.raises(residual.MeasurementError):
        residual.check_follow(rows(follow=-1.0))


# inputs that must fail
def test_missing_sample_fails():
    with pytest.raises(residual.MeasurementError):
        residual.residual_mv(rows()[:-1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(residual.MeasurementError):
        residual.read_samples(tmp_path / "function_samples.txt")


def test_garbled_file_fails():
    with pytest.raises(residual.MeasurementError):
        residual.read_samples(CASES / "function_garbled.txt")


def test_script_reads_case_file(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    (tmp_path / "function_samples.txt").write_text(
        (CASES / "function_bow.txt").read_text())
    run = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split("=")[1]) == pytest.approx(4.0, abs=1e-3)


def test_script_fails_without_file(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert run.returncode != 0 and "residual_mv" not in run.stdout
