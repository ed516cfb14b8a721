# ---------------------------------------------------------------------------
# test_plots.py   known inputs through the datasheet plot measurements
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc" / "plots"))

import make_plots  # noqa: E402

CASES           = pathlib.Path(__file__).resolve().parent / "cases"
LEVELS          = 0.55 + 0.025 * numpy.arange(13)
SHUFFLED        = [6, 0, 11, 3, 9, 12, 1, 7, 4, 10, 2, 8, 5]
READ_WINDOWS_NS = [(999, 1009), (1479, 1509), (2979, 2989), (3479, 3509), (4979, 4989), (5479, 5489)]
SETTLE_TAU_NS   = 2.0


def tone(size, cycles, harmonics):
    """Coherent record, 150 mV carrier, harmonics given in dBc by order."""
    phase = 2 * numpy.pi * cycles * numpy.arange(size) / size + 0.3
    signal = 1.17 + 0.15 * numpy.sin(phase)
    for order, level_dbc in harmonics.items():
        signal += 0.15 * 10 ** (level_dbc / 20) * numpy.sin(order * phase + 1.1)
    return signal


def write_wave(path, rows, header="time v(vout) v(vins) v(clk)"):
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def settle_wave(rising_mv, falling_mv, windows=True, end_ns=5500.0):
    """Settle bench waveform with a known held error 9 ns after each step.

    VOUT carries a 3 mV ripple locked to the clock, which only a period-aligned
    difference removes, and each step's error decays with a 2 ns time constant.
    """
    time_ns = numpy.arange(0, end_ns + 0.1, 0.2)
    if windows:
        fine = [numpy.arange(start, stop + 0.005, 0.01) for start, stop in READ_WINDOWS_NS]
        time_ns = numpy.unique(numpy.round(numpy.concatenate([time_ns] + fine), 6))
        time_ns = time_ns[time_ns <= end_ns]
    high = (time_ns >= 1500) & (time_ns < 3500)
    vins = numpy.where(high, 0.85, 0.55)
    clock = numpy.where(numpy.round(time_ns % 10, 6) < 5, 1.8, 0.0)
    vout = 1.05 + (vins - 0.55) + 0.003 * numpy.sin(2 * numpy.pi * time_ns / 10 + 0.7)
    for step_ns, read_mv in ((1500, rising_mv), (3500, falling_mv)):
        after = time_ns >= step_ns
        vout[after] += read_mv / 1000 * numpy.exp(-(time_ns[after] - step_ns - 9) / SETTLE_TAU_NS)
    return {"time": time_ns * 1e-9, "v(vout)": vout, "v(vins)": vins, "v(clk)": clock}


# ---------------------------------------------------------------------------
# End-point error
# ---------------------------------------------------------------------------

def test_straight_line_reads_zero_and_its_slope():
    error, slope = make_plots.endpoint_error_mv(LEVELS, 0.47 + 0.98 * LEVELS)
    assert numpy.allclose(error, 0, atol=1e-9)
    assert slope == pytest.approx(0.98, abs=1e-12)


def test_planted_bow_keeps_its_sign_and_size():
    outputs = 0.47 + 0.98 * LEVELS
    outputs[4] += 0.0006
    outputs[9] -= 0.0003
    error, _ = make_plots.endpoint_error_mv(LEVELS, outputs)
    assert error[4] == pytest.approx(0.6, abs=1e-6)
    assert error[9] == pytest.approx(-0.3, abs=1e-6)
    assert numpy.allclose(numpy.delete(error, [4, 9]), 0, atol=1e-6)


@pytest.mark.parametrize("order", [SHUFFLED, SHUFFLED[::-1]])
def test_end_points_are_the_lowest_and_highest_level_in_any_order(order):
    outputs = 0.47 + 0.98 * LEVELS + 0.002 * (LEVELS - 0.70) ** 2 / 0.0225
    error, slope = make_plots.endpoint_error_mv(LEVELS[order], outputs[order])
    expected, expected_slope = make_plots.endpoint_error_mv(LEVELS, outputs)
    assert numpy.allclose(error, expected[order], atol=1e-9)
    assert slope == pytest.approx(expected_slope, abs=1e-12)
    assert error[order.index(6)] == pytest.approx(-2.0, abs=1e-6)


def test_repeated_or_too_few_levels_fail():
    with pytest.raises(make_plots.PlotError):
        make_plots.endpoint_error_mv([0.55, 0.70, 0.70, 0.85], [1.0, 1.1, 1.1, 1.2])
    with pytest.raises(make_plots.PlotError):
        make_plots.endpoint_error_mv([0.55, 0.85], [1.0, 1.3])
    with pytest.raises(make_plots.PlotError):
        make_plots.endpoint_error_mv(LEVELS, LEVELS[:-1])


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def test_planted_third_harmonic_and_carrier_amplitude():
    spectrum = make_plots.spectrum_dbc(tone(64, 1, {3: -50}), 1)
    assert spectrum.carrier_v == pytest.approx(0.15, rel=1e-9)
    assert spectrum.worst_bin == 3
    assert spectrum.worst_dbc == pytest.approx(-50, abs=0.01)
    assert spectrum.levels_dbc[2] == pytest.approx(-50, abs=0.01)


@pytest.mark.parametrize("levels, bin_number, worst", [({2: -61, 5: -47}, 5, -47),
                                                         ({2: -47, 5: -61}, 2, -47)])
def test_worst_of_two_spurs_in_both_orders(levels, bin_number, worst):
    spectrum = make_plots.spectrum_dbc(tone(64, 1, levels), 1)
    assert spectrum.worst_bin == bin_number
    assert spectrum.worst_dbc == pytest.approx(worst, abs=0.01)


def test_folded_harmonics_at_seven_cycles():
    # 7 cycles in 64: H2 lands on bin 14, H5 folds from 35 to bin 29
    spectrum = make_plots.spectrum_dbc(tone(64, 7, {2: -58, 5: -44}), 7)
    assert spectrum.worst_bin == 29
    assert spectrum.worst_dbc == pytest.approx(-44, abs=0.01)
    assert spectrum.levels_dbc[13] == pytest.approx(-58, abs=0.01)
    assert make_plots.harmonic_order(29, 7, 64) == 5
    assert make_plots.harmonic_order(14, 7, 64) == 2


def test_nyquist_bin_is_not_doubled():
    samples = tone(64, 1, {}) + 0.15 * 10 ** (-52 / 20) * numpy.cos(numpy.pi * numpy.arange(64))
    spectrum = make_plots.spectrum_dbc(samples, 1)
    assert spectrum.worst_bin == 32
    assert spectrum.worst_dbc == pytest.approx(-52, abs=0.01)


def test_harmonic_order_of_a_bin_no_harmonic_reaches():
    assert make_plots.harmonic_order(3, 2, 64) is None


def test_wrong_carrier_bin_or_bad_record_fails():
    with pytest.raises(make_plots.PlotError):
        make_plots.spectrum_dbc(tone(64, 1, {3: -50}), 3)
    with pytest.raises(make_plots.PlotError):
        make_plots.spectrum_dbc(numpy.full(64, 1.17), 1)
    with pytest.raises(make_plots.PlotError):
        make_plots.spectrum_dbc(tone(64, 1, {})[:63], 1)
    samples = tone(64, 1, {})
    samples[5] = numpy.nan
    with pytest.raises(make_plots.PlotError):
        make_plots.spectrum_dbc(samples, 1)


def test_spur_that_disagrees_with_the_sfdr_figure_fails(tmp_path):
    with pytest.raises(make_plots.PlotError):
        make_plots.draw_spectrum(tone(64, 1, {3: -50}), 1, 50.5, "test", "test",
                                 tmp_path / "spectrum.png")


# ---------------------------------------------------------------------------
# Model spectrum figure, on a synthetic record
# ---------------------------------------------------------------------------

def test_model_figure_from_a_synthetic_record(tmp_path):
    samples = tmp_path / "model_sfdr_samples.txt"
    numpy.savetxt(samples, tone(4096, 65, {2: -71, 3: -58}), fmt="%.9f")
    png = tmp_path / "sfdr_model_4096.png"
    value = make_plots.plot_model_samples(samples, 58.0, "test run", png)
    assert value == pytest.approx(58, abs=0.01)
    assert png.stat().st_size < 100_000
    with open(png, "rb") as handle:
        header = handle.read(24)
    assert int.from_bytes(header[16:20], "big") == 800


def test_model_figure_against_another_row_figure_fails(tmp_path):
    samples = tmp_path / "model_sfdr_samples.txt"
    numpy.savetxt(samples, tone(4096, 65, {3: -58}), fmt="%.9f")
    with pytest.raises(make_plots.PlotError):
        make_plots.plot_model_samples(samples, 64.0, "test run", tmp_path / "model.png")


def test_model_record_garbled_short_or_missing_fails(tmp_path):
    with pytest.raises(make_plots.sfdr.MeasurementError):
        make_plots.plot_model_samples(CASES / "sfdr_garbled.txt", 58.0, "test", tmp_path / "a.png")
    short = tmp_path / "short.txt"
    numpy.savetxt(short, tone(4096, 65, {3: -58})[:4000], fmt="%.9f")
    with pytest.raises(make_plots.sfdr.MeasurementError):
        make_plots.plot_model_samples(short, 58.0, "test", tmp_path / "b.png")
    with pytest.raises(make_plots.sfdr.MeasurementError):
        make_plots.plot_model_samples(tmp_path / "none.txt", 58.0, "test", tmp_path / "c.png")
    assert not list(tmp_path.glob("*.png"))


# ---------------------------------------------------------------------------
# Settling against the settled period
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rising_mv, falling_mv", [(0.62, -0.17), (-0.17, 0.62)])
def test_settle_reads_the_planted_errors_in_the_deck_order(rising_mv, falling_mv):
    steps = make_plots.settle_steps(settle_wave(rising_mv, falling_mv), [rising_mv, falling_mv])
    assert [step.name for step in steps] == ["rising", "falling"]
    for step, read_mv, level_mv in zip(steps, (rising_mv, falling_mv), (-300, 300)):
        assert step.offset_ns[0] == pytest.approx(-1, abs=0.02)
        assert step.offset_ns[-1] == 9
        assert step.error_mv[-1] == pytest.approx(read_mv, abs=1e-6)

        # ripple cancelled, step level ahead of the clock rise, decay after it
        before = step.offset_ns < -0.05
        after = step.offset_ns > 0.05
        assert numpy.allclose(step.error_mv[before], level_mv, atol=1e-6)
        decay = read_mv * numpy.exp(-(step.offset_ns[after] - 9) / SETTLE_TAU_NS)
        assert numpy.allclose(step.error_mv[after], decay, atol=1e-6)
        assert step.clock[(step.offset_ns > 0.5) & (step.offset_ns < 4.5)].min() == 1.8
        assert step.clock[step.offset_ns > 5.5].max() == 0


@pytest.mark.parametrize("echoed_mv", [[-0.17, 0.62], [-0.62, 0.17], [1.24, -0.34], [0.62, -0.16],
                                       [float("nan"), -0.17], [0.62], [0.62, -0.17, 0.62]])
def test_settle_against_other_echoed_figures_fails(echoed_mv):
    with pytest.raises(make_plots.PlotError):
        make_plots.settle_steps(settle_wave(0.62, -0.17), echoed_mv)


def test_settle_echoed_to_three_decimals_agrees():
    steps = make_plots.settle_steps(settle_wave(0.6234, -0.1716), [0.623, -0.172])
    assert [step.error_mv[-1] for step in steps] == pytest.approx([0.6234, -0.1716], abs=1e-6)


def test_settle_outside_read_windows_or_short_fails():
    with pytest.raises(make_plots.PlotError, match="read window"):
        make_plots.settle_steps(settle_wave(0.62, -0.17, windows=False), [0.62, -0.17])
    with pytest.raises(make_plots.PlotError, match="read window"):
        make_plots.settle_steps(settle_wave(0.62, -0.17, end_ns=5485), [0.62, -0.17])


def test_settle_with_a_missing_vector_a_lost_sample_or_no_step_fails():
    wave = settle_wave(0.62, -0.17)
    del wave["v(clk)"]
    with pytest.raises(make_plots.PlotError):
        make_plots.settle_steps(wave, [0.62, -0.17])
    wave = settle_wave(0.62, -0.17)
    wave["v(vout)"][numpy.argmin(numpy.abs(wave["time"] - 5484e-9))] = numpy.nan
    with pytest.raises(make_plots.PlotError):
        make_plots.settle_steps(wave, [0.62, -0.17])
    wave = settle_wave(0.62, -0.17)
    wave["v(vins)"] = 1.4 - wave["v(vins)"]
    with pytest.raises(make_plots.PlotError, match="rising step"):
        make_plots.settle_steps(wave, [0.62, -0.17])


def test_settle_figure_from_a_synthetic_run(tmp_path):
    wave = settle_wave(0.62, -0.17)
    rows = numpy.column_stack([wave[name] for name in ("time", "v(vout)", "v(vins)", "v(clk)")])
    write_wave(tmp_path / "settle_wave.txt", rows)
    (tmp_path / "run.log").write_text("follow_ratio = 1\nsettle_error_mv = 0.62\n"
                                      "settle_error_mv = -0.17\n")
    steps = make_plots.read_settle_run(tmp_path)
    assert [step.error_mv[-1] for step in steps] == pytest.approx([0.62, -0.17], abs=1e-6)
    png = tmp_path / "settle.png"
    make_plots.draw_settle(steps, "test run", png)
    assert png.stat().st_size < 100_000
    with open(png, "rb") as handle:
        header = handle.read(24)
    assert int.from_bytes(header[16:20], "big") == 800


def test_settle_run_with_a_garbled_or_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text("settle_error_mv = 0.62\nsettle_error_mv = -0.17\n")
    with pytest.raises(make_plots.PlotError):
        make_plots.read_settle_run(tmp_path)
    (tmp_path / "settle_wave.txt").write_text((CASES / "settle_wave_garbled.txt").read_text())
    with pytest.raises(make_plots.PlotError):
        make_plots.read_settle_run(tmp_path)
    wave = settle_wave(0.62, -0.17)
    rows = numpy.column_stack([wave[name] for name in ("time", "v(vout)", "v(vins)", "v(clk)")])
    write_wave(tmp_path / "settle_wave.txt", rows)
    (tmp_path / "run.log").write_text("settle_error_mv = 0.62\n")
    with pytest.raises(make_plots.PlotError):
        make_plots.read_settle_run(tmp_path)


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def test_table_reads_rows_and_rejects_bad_ones(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# level_v shift_mv shift_before_mv\n0.55 475.421 475.402\n\n0.85 471.346 471.336\n")
    table = make_plots.read_table(good, 3)
    assert table.shape == (2, 3) and table[1, 1] == pytest.approx(471.346)
    for name, text in (("short.txt", "0.55 475.421\n"), ("word.txt", "0.55 475.4x1 475.402\n"),
                       ("nan.txt", "0.55 nan 475.402\n"), ("empty.txt", "# level_v\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(make_plots.PlotError):
            make_plots.read_table(path, 3)
    with pytest.raises(make_plots.PlotError):
        make_plots.read_table(tmp_path / "missing.txt", 3)


def test_waveform_reads_columns_and_interpolates(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, [(0, 1.0, 0.55, 0), (10e-9, 1.3, 0.85, 1.8), (20e-9, 1.1, 0.85, 0)])
    wave = make_plots.read_waveform(path, ["v(vout)", "v(vins)", "v(clk)"])
    assert make_plots.value_at(wave["time"], wave["v(vout)"], 5e-9) == pytest.approx(1.15)
    assert make_plots.value_at(wave["time"], wave["v(vout)"], 15e-9) == pytest.approx(1.2)
    with pytest.raises(make_plots.PlotError):
        make_plots.value_at(wave["time"], wave["v(vout)"], 21e-9)


def test_waveform_with_other_vectors_garbled_or_backwards_fails(tmp_path):
    names = ["v(vout)", "v(vins)", "v(clk)"]
    other = tmp_path / "other.txt"
    write_wave(other, [(0, 1, 0.55, 0), (1e-9, 1, 0.55, 0)], header="time v(vout) v(vin) v(clk)")
    backwards = tmp_path / "backwards.txt"
    write_wave(backwards, [(2e-9, 1, 0.55, 0), (1e-9, 1, 0.55, 0)])
    for path in (other, backwards, CASES / "settle_wave_garbled.txt", tmp_path / "missing.txt"):
        with pytest.raises(make_plots.PlotError):
            make_plots.read_waveform(path, names)


def test_echoed_value_must_be_one_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("held_up = 1.3208\nsettle_error_up_mv = -0.232\nsettle_error_down_mv = 3.637\n")
    assert make_plots.read_echoed(log, "settle_error_up_mv") == pytest.approx(-0.232)
    assert make_plots.read_echoed(log, "settle_error_down_mv") == pytest.approx(3.637)
    twice = tmp_path / "twice.log"
    twice.write_text("settle_error_up_mv = -0.232\nsettle_error_up_mv = -0.231\n")
    garbled = tmp_path / "garbled.log"
    garbled.write_text("settle_error_up_mv = -0.2.32\n")
    for path in (twice, garbled, tmp_path / "missing.log"):
        with pytest.raises(make_plots.PlotError):
            make_plots.read_echoed(path, "settle_error_up_mv")
    with pytest.raises(make_plots.PlotError):
        make_plots.read_echoed(log, "settle_error_mv")


def test_echoed_values_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("follow_ratio = 0.99\nsettle_error_mv = -0.232\nsettle_error_mv = 3.637\n")
    assert make_plots.read_echoed(log, "settle_error_mv", count=2) == pytest.approx([-0.232, 3.637])
    log.write_text("settle_error_mv = 3.637\nsettle_error_mv = -0.232\n")
    assert make_plots.read_echoed(log, "settle_error_mv", count=2) == pytest.approx([3.637, -0.232])
    log.write_text("settle_error_mv = -0.232\n")
    with pytest.raises(make_plots.PlotError):
        make_plots.read_echoed(log, "settle_error_mv", count=2)


def test_row_figure_by_row_and_corner():
    values = CASES / "plots_values.csv"
    assert make_plots.read_row_figure(values, "sfdr") == pytest.approx(47.485)
    assert make_plots.read_row_figure(values, "sfdr", corner="ss_cold") == pytest.approx(46.8)
    for row in ("sfdr_model", "gain_error"):
        with pytest.raises(make_plots.PlotError):
            make_plots.read_row_figure(values, row)
    with pytest.raises(make_plots.PlotError):
        make_plots.read_row_figure(CASES / "missing.csv", "sfdr")


def test_run_must_name_the_extracted_core(tmp_path):
    (tmp_path / "cells.spice").write_text("* sv_core, extracted by Magic\n.subckt sv_core\n")
    make_plots.check_extracted(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt sv_core VDD VSS VIN PH1 PH2 VCN VCP VBB SO\n")
    with pytest.raises(make_plots.PlotError):
        make_plots.check_extracted(tmp_path)
    with pytest.raises(make_plots.PlotError):
        make_plots.check_extracted(tmp_path / "missing")


# ---------------------------------------------------------------------------
# Simulation exit codes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code, judged, fails", [(0, False, False), (1, False, True),
                                                 (1, True, False), (2, True, True)])
def test_signoff_exit_codes(tmp_path, monkeypatch, code, judged, fails):
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\nexit {code}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "run"
    if fails:
        with pytest.raises(make_plots.PlotError):
            make_plots.simulate("bench/plots/plots.toml", "transfer", out, judged=judged)
    else:
        folder, _ = make_plots.simulate("bench/plots/plots.toml", "transfer", out, judged=judged)
        assert folder == out / "spec" / "transfer" / "tt"
