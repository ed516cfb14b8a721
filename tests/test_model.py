# ---------------------------------------------------------------------------
# test_model.py   model self-test and the model bench's fits
# ---------------------------------------------------------------------------
import math
import re
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from characterise import CharacterisationError  # noqa: E402


# ---------------------------------------------------------------------------
# Model self-test in Icarus
# ---------------------------------------------------------------------------
def self_test(folder):
    binary = folder / "test.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                    str(ROOT / "model/sv_trackhold.sv"), str(ROOT / "model/sv_trackhold_test.sv"),
                    str(ROOT / "model/sv_trackhold_clock.sv")],
                   check=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def test_self_test_passes(tmp_path):
    shutil.copy(CASES / "sv_trackhold_params.svh", tmp_path)
    run = self_test(tmp_path)
    assert run.returncode == 0 and "PASS" in run.stdout


def test_self_test_fails_on_unknown_output(tmp_path):
    text = (CASES / "sv_trackhold_params.svh").read_text()
    text = text.replace("=  0.650;", "= 0.0 / 0.0;")
    assert "0.0 / 0.0" in text
    (tmp_path / "sv_trackhold_params.svh").write_text(text)
    run = self_test(tmp_path)
    assert run.returncode != 0 and "unknown" in run.stdout


@pytest.mark.parametrize("original, mutated, failure", [
    ("held = transfer(sample + lead(sample) * rate) + PEDESTAL_V;",
     "held = transfer(sample + lead(sample) * rate) - PEDESTAL_V;", "FAIL dc held"),
    ("held = transfer(sample + lead(sample) * rate) + PEDESTAL_V;",
     "held = transfer(sample - lead(sample) * rate) + PEDESTAL_V;", "FAIL ramp held"),
    ("held = held + DROOP_V_PER_S * dt;", "held = held - DROOP_V_PER_S * dt;", "FAIL dc held"),
    ("sample = vin + (sample - vin) * $exp(-dt / TAU_S);",
     "sample = vin + (sample - vin) * $exp(-dt / (2 * TAU_S));", "FAIL step"),
])
def test_self_test_catches_a_changed_equation(tmp_path, original, mutated, failure):
    shutil.copy(CASES / "sv_trackhold_params.svh", tmp_path)
    model = (ROOT / "model/sv_trackhold.sv").read_text()
    assert original in model
    (tmp_path / "sv_trackhold.sv").write_text(model.replace(original, mutated))
    binary = tmp_path / "test.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary),
                    str(tmp_path / "sv_trackhold.sv"), str(ROOT / "model/sv_trackhold_test.sv"),
                    str(ROOT / "model/sv_trackhold_clock.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode != 0 and failure in run.stdout


# ---------------------------------------------------------------------------
# Static transfer fit
# ---------------------------------------------------------------------------
HOLD_TIME_S = (characterise.HELD_READ_NS - characterise.EDGE_NS) * 1e-9


def transfer_rows(offset, pedestal, k1, k2, k3, droop, levels=characterise.LEVELS):
    rows = []
    for level in levels:
        u = level - 0.70
        tracked = level + offset + 0.004 * u
        held = (level + offset + pedestal + k1 * u + k2 * u ** 2 + k3 * u ** 3
                + droop * HOLD_TIME_S)
        rows.append((level, tracked, held))
    return rows


def test_fit_recovers_known_transfer():
    fit = characterise.fit_transfer(transfer_rows(0.651, -1.2e-3, -0.018, 0.031, -0.27, -4e4),
                                    -4e4)
    assert fit["offset"] == pytest.approx(0.651, abs=1e-9)
    assert fit["pedestal"] == pytest.approx(-1.2e-3, abs=1e-9)
    assert fit["k1"] == pytest.approx(-0.018, abs=1e-9)
    assert fit["k2"] == pytest.approx(0.031, abs=1e-7)
    assert fit["k3"] == pytest.approx(-0.27, abs=1e-6)
    assert fit["residual"] < 1e-9


def test_fit_sees_signs_and_factors():
    fit = characterise.fit_transfer(transfer_rows(0.651, 1.2e-3, 0.018, -0.062, 0.54, 4e4), 4e4)
    assert fit["pedestal"] == pytest.approx(1.2e-3, abs=1e-9)
    assert fit["k1"] == pytest.approx(0.018, abs=1e-9)
    assert fit["k2"] == pytest.approx(-0.062, abs=1e-7)
    assert fit["k3"] == pytest.approx(0.54, abs=1e-6)


def test_pedestal_is_taken_back_to_the_edge():
    rows = transfer_rows(0.65, 1.0e-3, 0, 0, 0, -1e5)
    assert characterise.fit_transfer(rows, -1e5)["pedestal"] == pytest.approx(1.0e-3, abs=1e-9)
    assert characterise.fit_transfer(rows, 0)["pedestal"] == pytest.approx(
        1.0e-3 - 1e5 * HOLD_TIME_S, abs=1e-9)


def test_fit_needs_seven_levels_over_the_range():
    with pytest.raises(CharacterisationError):
        characterise.fit_transfer(transfer_rows(0.65, 0, 0, 0, 0, 0, (0.55, 0.6, 0.7, 0.8, 0.85,
                                                                       0.65)), 0)
    with pytest.raises(CharacterisationError):
        characterise.fit_transfer(transfer_rows(0.65, 0, 0, 0, 0, 0,
                                                (0.60, 0.62, 0.65, 0.70, 0.75, 0.78, 0.80)), 0)


def test_fit_needs_the_middle_level():
    with pytest.raises(CharacterisationError):
        characterise.fit_transfer(transfer_rows(0.65, 0, 0, 0, 0, 0,
                                                (0.55, 0.60, 0.65, 0.72, 0.75, 0.80, 0.85)), 0)


def test_dead_output_fails_the_fit():
    rows = [(level, 1.3, 1.3) for level in characterise.LEVELS]
    with pytest.raises(CharacterisationError):
        characterise.fit_transfer(rows, 0)


def test_follow_check():
    assert characterise.check_follow(0.70, 0.68, 1.33, 1.35, "x") == pytest.approx(1.0)
    with pytest.raises(CharacterisationError):
        characterise.check_follow(0.70, 0.68, 1.35, 1.35, "x")
    with pytest.raises(CharacterisationError):
        characterise.check_follow(0.70, 0.68, 1.35, 1.33, "x")


def test_droop_rate_sign_and_scale():
    assert characterise.droop_rate_v_per_s(1.350, 1.349) == pytest.approx(-5e4)
    assert characterise.droop_rate_v_per_s(1.349, 1.350) == pytest.approx(5e4)


# ---------------------------------------------------------------------------
# Settling time constant
# ---------------------------------------------------------------------------
def step_waves(tau, rising=True, delay=0.2e-9):
    times = numpy.arange(0, 6e-9, 10e-12)
    final = numpy.full(times.size, 1.50 if rising else 1.20)
    sign = -1 if rising else 1
    settling = numpy.where(times < delay, 1.0, numpy.exp(-(times - delay) / tau))
    return times, final + sign * 0.3 * settling, final


@pytest.mark.parametrize("tau", [0.4e-9, 0.8e-9])
@pytest.mark.parametrize("rising", [True, False])
def test_tau_of_an_exponential(tau, rising):
    times, output, final = step_waves(tau, rising)
    assert characterise.settling_tau_s(times, output, final, 0.3, 0, 5e-9) == pytest.approx(
        tau, rel=0.01)


def test_tau_ignores_the_delay_before_the_step_moves():
    times, output, final = step_waves(0.5e-9, delay=1.0e-9)
    assert characterise.settling_tau_s(times, output, final, 0.3, 0, 5e-9) == pytest.approx(
        0.5e-9, rel=0.01)


def test_tau_fails_when_the_error_stays_large():
    times, output, final = step_waves(3e-9)
    with pytest.raises(CharacterisationError):
        characterise.settling_tau_s(times, output, final, 0.3, 0, 5e-9)


def test_tau_fails_when_nothing_stepped():
    times = numpy.arange(0, 6e-9, 10e-12)
    flat = numpy.full(times.size, 1.35)
    with pytest.raises(CharacterisationError):
        characterise.settling_tau_s(times, flat, flat, 0.3, 0, 5e-9)


# ---------------------------------------------------------------------------
# Agreement and reading
# ---------------------------------------------------------------------------
def test_agreement_worst_in_both_orders():
    transistor = numpy.linspace(1.2, 1.5, 32)
    model = transistor.copy()
    model[3] += 0.4e-3
    model[20] -= 1.1e-3
    assert characterise.agreement_mv(model, transistor) == pytest.approx(-1.1, abs=1e-9)
    model = transistor.copy()
    model[3] -= 1.1e-3
    model[20] += 0.4e-3
    assert characterise.agreement_mv(model, transistor) == pytest.approx(-1.1, abs=1e-9)
    assert characterise.agreement_mv(transistor, model) == pytest.approx(1.1, abs=1e-9)


def test_agreement_fails_on_unequal_or_unknown_records():
    with pytest.raises(CharacterisationError):
        characterise.agreement_mv(numpy.ones(31), numpy.ones(32))
    with pytest.raises(CharacterisationError):
        characterise.agreement_mv([1.0, math.nan], [1.0, 1.0])


def test_values_of_a_log():
    text = (CASES / "model_dc.log").read_text()
    values = characterise.read_values(text, ["pre", "first", "track", "held"])
    assert values == [1.0744312345, 1.0252, 1.02564, 1.02541]


def test_garbled_short_or_repeated_log_fails():
    names = ["pre", "first", "track", "held"]
    with pytest.raises(CharacterisationError):
        characterise.read_values((CASES / "model_dc_garbled.log").read_text(), names)
    with pytest.raises(CharacterisationError):
        characterise.read_values((CASES / "model_dc.log").read_text(), names + ["late"])
    text = (CASES / "model_dc.log").read_text() + "held = 1.1\n"
    with pytest.raises(CharacterisationError):
        characterise.read_values(text, names)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(CharacterisationError):
        characterise.read_waves(tmp_path / "step_waves.txt", ["v(outup)"])


def test_bench_without_its_environment_fails():
    run = subprocess.run([sys.executable, str(ROOT / "model/characterise.py")],
                         env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode != 0 and " = " not in run.stdout


# ---------------------------------------------------------------------------
# Acquisition lead
# ---------------------------------------------------------------------------
def test_lead_of_a_known_transfer():
    fit = characterise.fit_transfer(transfer_rows(0.47, -0.5e-3, -0.012, 0.02, -0.1, -6e3), -6e3)
    slope, tau = 1.5e6, 0.5e-9
    levels = (0.60, 0.70, 0.80)
    leads = {0.60: 2.1e-9, 0.70: 1.6e-9, 0.80: 1.1e-9}
    held = [characterise.static_held(fit, level, -6e3) + leads[level] * slope * (1 + fit["k1"])
            for level in levels]
    lead, lead_slope, measured = characterise.fit_lead(fit, -6e3, levels, held, slope, tau)
    assert measured == pytest.approx([2.1e-9, 1.6e-9, 1.1e-9], abs=1e-15)
    assert lead == pytest.approx(1.6e-9 + tau, abs=1e-15)
    assert lead_slope == pytest.approx(-5e-9, abs=1e-13)


def test_lagging_sample_gives_a_negative_lead():
    fit = characterise.fit_transfer(transfer_rows(0.47, 0, 0, 0, 0, 0), 0)
    held = [characterise.static_held(fit, level, 0) - 1e-9 * 1.5e6 for level in (0.6, 0.7, 0.8)]
    lead, lead_slope, _ = characterise.fit_lead(fit, 0, (0.6, 0.7, 0.8), held, 1.5e6, 0.0)
    assert lead == pytest.approx(-1e-9, abs=1e-15) and abs(lead_slope) < 1e-14


def test_incredible_lead_fails():
    fit = characterise.fit_transfer(transfer_rows(0.47, 0, 0, 0, 0, 0), 0)
    held = [characterise.static_held(fit, level, 0) + 0.02 for level in (0.6, 0.7, 0.8)]
    with pytest.raises(CharacterisationError):
        characterise.fit_lead(fit, 0, (0.6, 0.7, 0.8), held, 1.5e6, 0.5e-9)


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------
def test_ramp_deck_reads_every_period():
    text = characterise.ramp_deck("header.spice", "cells.spice")
    reads = re.findall(r"meas tran m_held(\d+) find v\(vout\) at=(\S+)n", text)
    assert [int(index) for index, _ in reads] == list(range(32))
    assert [float(at) for _, at in reads] == [39 + 10 * k for k in range(32)]
    assert "pwl(0 0.55 30n 0.55 350n 0.85)" in text


def test_lead_ramp_passes_its_level_at_the_edge():
    text = characterise.lead_deck("header.spice", "cells.spice", 0.60)
    source = re.search(r"Vin\s+vins\s+0\s+pwl\(([^)]*)\)", text).group(1).split()
    times = [float(value.rstrip("n")) for value in source[0::2]]
    values = [float(value) for value in source[1::2]]
    at_edge = numpy.interp(characterise.LEAD_EDGE_NS, times, values)
    assert at_edge == pytest.approx(0.60, abs=1e-9)
    assert (values[-1] - values[1]) / (times[-1] - times[1]) == pytest.approx(1.5e-3)


def test_dc_deck_steps_from_inside_the_range():
    low = characterise.dc_deck("header.spice", "cells.spice", 0.55)
    high = characterise.dc_deck("header.spice", "cells.spice", 0.85)
    assert "pwl(0 0.5700 20n 0.5700 20.1n 0.5500)" in low
    assert "pwl(0 0.8300 20n 0.8300 20.1n 0.8500)" in high


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        characterise.run_ngspice(tmp_path, "bad", "bad deck\nX1 a b nosuchsub\n.tran 1n 10n\n.end\n")
