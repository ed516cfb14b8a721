#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_plots.py   datasheet plots from fresh simulations
# ---------------------------------------------------------------------------

import argparse
import collections
import csv
import io
import pathlib
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import sfdr  # noqa: E402

MAIN_CONFIG  = "signoff/akisvtrackhold.toml"
PLOT_CONFIG  = "bench/plots/plots.toml"
CORNER       = "tt"
CORNER_TEXT  = "tt (1.8 V, 27 C)"
FS_MHZ       = 100.0
LEVELS       = 13
MODEL_SIZE   = 4096
MODEL_CYCLES = 65
SETTLED_MV   = 0.05     # largest change between a level's last two held samples
AGREE_MV     = 0.005    # waveform reads against the deck's own measures
AGREE_DB     = 0.01     # plotted spectrum against the SFDR figure
FLOOR_DBC    = -130.0   # plot level of an empty bin, below the axis
ZOOM_MV      = 6.0      # error panel of the settling plot
LEAD_NS      = 1.0      # settling window ahead of a period's clock rise
READ_NS      = 9.0      # held read after a period's clock rise
GAP_NS       = 0.02     # widest sample spacing of a read window
WIDTH_IN     = 8.0
DPI          = 100
PALETTE      = 128

# signoff heads the extracted core's netlist in a run folder with this line
EXTRACTED_MARK = "sv_core, extracted by Magic"
BLOCKS_TEXT    = "Extracted sv_core; sv_clkgen, sv_bias and sv_buffer from their schematics"

PLOTS = ("transfer", "settle", "sfdr_1_64", "sfdr_7_64", "model")

# settle bench periods, in the order the deck echoes its figures
SETTLE_STEPS = (("rising",  1500.0, 3480.0, +1),
                ("falling", 3500.0, 5480.0, -1))

Spectrum   = collections.namedtuple("Spectrum", "bins levels_dbc carrier_v worst_bin worst_dbc")
SettleStep = collections.namedtuple("SettleStep",
                                    "name step_ns settled_ns offset_ns vout settled clock error_mv")


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_table(path, columns, skip=0):
    """Rows of exactly `columns` numbers after `skip` lines, blank and # lines left out."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()[skip:]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(lines, skip + 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != columns:
            raise PlotError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {text!r}")
    if not rows:
        raise PlotError(f"{path}: no rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise PlotError(f"{path}: a value is not finite")
    return table


def read_waveform(path, names):
    """Columns of an ngspice wrdata file written with one scale and vector names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    expected = ["time"] + list(names)
    if header != expected:
        raise PlotError(f"{path}: header {header}, {expected} expected")
    table = read_table(path, len(header), skip=1)
    if table.shape[0] < 2 or numpy.any(numpy.diff(table[:, 0]) < 0):
        raise PlotError(f"{path}: time does not run forward")
    return {name: table[:, index] for index, name in enumerate(header)}


def read_echoed(path, name, count=1):
    """The values a deck echoed as 'name = number' into its log, in order.

    Returns the value itself when one is expected.
    """
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    values = []
    for line in lines:
        key, equals, value = line.partition("=")
        if equals and key.strip() == name:
            try:
                values.append(float(value))
            except ValueError:
                raise PlotError(f"{path}: {name} is not a number: {value.strip()!r}")
    if len(values) != count:
        raise PlotError(f"{path}: {len(values)} values of {name}, {count} expected")
    return values[0] if count == 1 else values


def read_row_figure(path, row, corner=CORNER):
    """A row's figure at one corner from the run's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    values = [record.get("value") for record in records
              if record.get("row") == row and record.get("where") == corner]
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} figures of row {row} at {corner}, one expected")
    try:
        return float(values[0])
    except (TypeError, ValueError):
        raise PlotError(f"{path}: row {row} has no number: {values[0]!r}")


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def endpoint_error_mv(levels, outputs):
    """Departure of each output from the line through the lowest and highest level, and its slope."""
    levels = numpy.asarray(levels, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if levels.shape != outputs.shape or levels.ndim != 1 or levels.size < 3:
        raise PlotError(f"{levels.size} levels and {outputs.size} outputs, three or more pairs expected")
    if numpy.unique(levels).size != levels.size:
        raise PlotError("a level is repeated")
    low = numpy.argmin(levels)
    high = numpy.argmax(levels)
    slope = (outputs[high] - outputs[low]) / (levels[high] - levels[low])
    line = outputs[low] + slope * (levels - levels[low])
    return (outputs - line) * 1000, slope


def value_at(time, values, instant):
    """Linear read of a waveform at one instant inside its time span."""
    if not time[0] <= instant <= time[-1]:
        raise PlotError(f"{instant * 1e9:.1f} ns is outside the waveform")
    return float(numpy.interp(instant, time, values))


def period_window(time, rise_ns):
    """Time within the period of the samples from LEAD_NS before a clock rise to the read.

    The settle bench resolves its waveform only inside its read windows, and
    a span sampled more coarsely than GAP_NS is refused, so that no plot is
    drawn from the coarse stretches between them.
    """
    offset_ns = numpy.asarray(time, dtype=float) * 1e9 - rise_ns
    inside = offset_ns[(offset_ns >= -LEAD_NS) & (offset_ns <= READ_NS)]
    edges = numpy.concatenate(([-LEAD_NS], inside, [READ_NS]))
    if numpy.diff(edges).max() > GAP_NS:
        raise PlotError(f"{rise_ns - LEAD_NS:.0f} to {rise_ns + READ_NS:.0f} ns is not sampled "
                        f"as a read window")
    return inside


def settle_step(wave, name, step_ns, settled_ns, direction):
    """VOUT of a step period against the settled period of the same level, at the same phase."""
    # both periods inside read windows
    time_ns = wave["time"] * 1e9
    offset_ns = period_window(wave["time"], step_ns)
    period_window(wave["time"], settled_ns)

    # input step in the named direction
    before, after = numpy.interp([step_ns - LEAD_NS, step_ns + READ_NS], time_ns, wave["v(vins)"])
    if not (after - before) * direction > 0:
        raise PlotError(f"the input makes no {name} step at {step_ns:.0f} ns")

    # Both periods are read on the step period's samples, and the read itself
    # is interpolated as the deck's measure takes it.
    grid_ns = numpy.append(offset_ns[offset_ns < READ_NS], READ_NS)
    vout = numpy.interp(grid_ns + step_ns, time_ns, wave["v(vout)"])
    settled = numpy.interp(grid_ns + settled_ns, time_ns, wave["v(vout)"])
    clock = numpy.interp(grid_ns + step_ns, time_ns, wave["v(clk)"])
    if not numpy.all(numpy.isfinite([vout, settled, clock])):
        raise PlotError(f"a sample of the {name} step is not finite")
    return SettleStep(name, step_ns, settled_ns, grid_ns, vout, settled, clock,
                      (vout - settled) * 1000)


def settle_steps(wave, echoed_mv):
    """Both steps of the settle bench, each read checked against the figure the deck echoed."""
    missing = [name for name in ("time", "v(vout)", "v(vins)", "v(clk)") if name not in wave]
    if missing:
        raise PlotError(f"the waveform has no {', '.join(missing)}")
    if len(echoed_mv) != len(SETTLE_STEPS):
        raise PlotError(f"{len(echoed_mv)} echoed figures, {len(SETTLE_STEPS)} expected")

    steps = []
    for (name, step_ns, settled_ns, direction), echoed in zip(SETTLE_STEPS, echoed_mv):
        step = settle_step(wave, name, step_ns, settled_ns, direction)
        read_mv = step.error_mv[-1]
        if not abs(read_mv - echoed) <= AGREE_MV:
            raise PlotError(f"{name} step reads {read_mv:.4f} mV from the waveform, "
                            f"{echoed:.4f} mV in the deck")
        steps.append(step)
    return steps


def read_settle_run(folder):
    """Both steps from a settle run's waveform and log."""
    wave = read_waveform(folder / "settle_wave.txt", ["v(vout)", "v(vins)", "v(clk)"])
    echoed_mv = read_echoed(folder / "run.log", "settle_error_mv", count=len(SETTLE_STEPS))
    return settle_steps(wave, echoed_mv)


def spectrum_dbc(samples, cycles):
    """One-sided spectrum of a coherent record below its carrier, DC left out."""
    samples = numpy.asarray(samples, dtype=float)
    size = samples.size
    if size < 8 or size % 2:
        raise PlotError(f"{size} samples, an even record of eight or more expected")
    if not numpy.all(numpy.isfinite(samples)):
        raise PlotError("a sample is not finite")
    if not 0 < cycles < size // 2:
        raise PlotError(f"{cycles} cycles do not fit below Nyquist in {size} samples")

    # The Nyquist bin has no mirror image and is not doubled.
    amplitude = numpy.abs(numpy.fft.rfft(samples))[1:] * 2 / size
    amplitude[-1] /= 2
    carrier = amplitude[cycles - 1]
    if carrier <= 0 or carrier < amplitude.max():
        raise PlotError(f"bin {cycles} is not the largest bin and cannot be the carrier")

    spurs = amplitude.copy()
    spurs[cycles - 1] = 0
    worst = int(numpy.argmax(spurs))
    if spurs[worst] <= 0:
        raise PlotError("no spur above zero, record is not a simulation")

    with numpy.errstate(divide="ignore"):
        levels = numpy.maximum(20 * numpy.log10(amplitude / carrier), FLOOR_DBC)
    worst_dbc = 20 * numpy.log10(spurs[worst] / carrier)
    return Spectrum(numpy.arange(1, size // 2 + 1), levels, carrier, worst + 1, worst_dbc)


def harmonic_order(bin_number, cycles, size):
    """Lowest harmonic of the carrier that folds onto a bin, or None."""
    for order in range(2, size):
        folded = order * cycles % size
        if min(folded, size - folded) == bin_number:
            return order
    return None


# ---------------------------------------------------------------------------
# Simulation runs
# ---------------------------------------------------------------------------

def simulate(config, bench, out, judged=False):
    """One bench at tt with no mismatch, into an emptied run folder.

    signoff sim exits 1 when a row misses. A judged bench is accepted with 1,
    and its caller then requires the row's figure in the run's values.csv.
    """
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--samples", "0",
               "--out", str(out)]
    print(" ".join(command), flush=True)
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"cannot run signoff: {error}")
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode not in ((0, 1) if judged else (0,)):
        raise PlotError(f"{bench}: signoff sim exited {run.returncode}")
    shown = command[:8] + ["--out", display_path(out)]
    return out / "spec" / bench / CORNER, " ".join(shown)


def display_path(path):
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def check_extracted(folder):
    """The run must have simulated the extracted core, not its schematic."""
    try:
        cells = (folder / "cells.spice").read_text()
    except OSError as error:
        raise PlotError(f"cannot read the run's netlist: {error}")
    if EXTRACTED_MARK not in cells:
        raise PlotError(f"{folder}: the run did not simulate the extracted sv_core")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def new_figure(height_in, rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_IN, height_in), dpi=DPI,
                                   sharex=True, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, title, footer, path):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.005, footer, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)

    # A palette of 128 colours keeps a dense waveform plot under 100 kB.
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)
    print(f"wrote {path}")


def draw_transfer(levels, shift_mv, footer, path):
    outputs = levels + shift_mv / 1000
    error_mv, slope = endpoint_error_mv(levels, outputs)
    figure, (top, bottom) = new_figure(6.4, rows=2)

    # transfer and end-point line
    ends = numpy.array([levels.min(), levels.max()])
    low = numpy.argmin(levels)
    top.plot(ends, outputs[low] + slope * (ends - levels[low]), color="0.6", lw=1,
             label="end-point line")
    top.plot(levels, outputs, "o", color="C0", ms=4, label="held VOUT")
    top.set_ylabel("held VOUT (V)")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    top.text(0.98, 0.05, f"end-point gain error {(slope - 1) * 100:+.2f}%",
             transform=top.transAxes, ha="right", fontsize=8)

    # both errors
    bottom.plot(levels, error_mv, "o-", color="C0", ms=4, lw=1)
    bottom.set_ylabel("error from end-point line (mV)", color="C0")
    bottom.set_xlabel("DC input VIN (V)")
    bottom.grid(alpha=0.3)
    ideal = bottom.twinx()
    ideal.plot(levels, shift_mv, "s--", color="C1", ms=3, lw=1)
    ideal.set_ylabel("VOUT - VIN (mV)", color="C1")

    finish(figure, f"Held transfer over 0.55 to 0.85 V at {CORNER_TEXT}, extracted core",
           footer, path)
    return error_mv, slope


def draw_settle(steps, footer, path):
    figure, (top, bottom) = new_figure(6.4, rows=2)
    colours = ("C0", "C1")

    # track phase shaded from the bench clock
    reference = steps[0]
    track = reference.clock > reference.clock.max() / 2
    for axis in (top, bottom):
        axis.fill_between(reference.offset_ns, 0, 1, where=track, color="0.92", lw=0,
                          transform=axis.get_xaxis_transform(), label="track phase")

    # VOUT of each step and of its settled period
    for step, colour in zip(steps, colours):
        top.plot(step.offset_ns, step.vout, color=colour, lw=1, label=f"{step.name} step")
    for step in steps:
        later_ns = step.settled_ns - step.step_ns
        top.plot(step.offset_ns, step.settled, color="0.35", lw=0.8, ls=":",
                 label=f"settled period, {later_ns:.0f} ns later" if step is reference else None)
    top.set_ylabel("VOUT (V)")
    top.legend(loc="center right", fontsize=7)
    top.grid(alpha=0.3)

    # difference from the settled period, zoomed
    reads_mv = [step.error_mv[-1] for step in steps]
    highest = max(reads_mv)
    for step, colour, read_mv in zip(steps, colours, reads_mv):
        bottom.plot(step.offset_ns, step.error_mv, color=colour, lw=1, label=f"{step.name} step")
        bottom.plot(READ_NS, read_mv, "o", color=colour, ms=4)
        bottom.annotate(f"{read_mv:+.3f} mV", (READ_NS, read_mv), textcoords="offset points",
                        xytext=(-8, 6 if read_mv == highest else -12), ha="right", fontsize=8,
                        color=colour)
    bottom.axhspan(-1, 1, color="C2", alpha=0.15, lw=0, label="within 1 mV")
    bottom.axvline(READ_NS, color="C3", lw=0.8, ls="--", label="read")
    zoom = max(ZOOM_MV, 1.3 * max(abs(read_mv) for read_mv in reads_mv))
    bottom.set_ylim(-zoom, zoom)
    bottom.set_ylabel("VOUT - settled VOUT (mV)")
    bottom.set_xlabel("time from the period's clock rise (ns)")
    bottom.legend(loc="lower left", fontsize=7)
    bottom.grid(alpha=0.3)
    bottom.set_xlim(-LEAD_NS, READ_NS + 0.25)

    finish(figure, f"Settling of 300 mV steps at a track start, {CORNER_TEXT}, extracted core",
           footer, path)


def draw_spectrum(samples, cycles, sfdr_value, subject, footer, path):
    """Spectrum with its carrier and worst spur, titled with the SFDR figure."""
    spectrum = spectrum_dbc(samples, cycles)
    if abs(-spectrum.worst_dbc - sfdr_value) > AGREE_DB:
        raise PlotError(f"worst spur {spectrum.worst_dbc:.3f} dBc against an SFDR of {sfdr_value:.3f} dB")
    size = numpy.asarray(samples).size
    frequency = spectrum.bins * FS_MHZ / size
    figure, (axis,) = new_figure(4.0)

    if size <= 256:
        axis.vlines(frequency, FLOOR_DBC, spectrum.levels_dbc, color="C0", lw=1.5)
    else:
        axis.plot(frequency, spectrum.levels_dbc, color="C0", lw=0.6)
    carrier_mhz = cycles * FS_MHZ / size
    spur_mhz = spectrum.worst_bin * FS_MHZ / size
    axis.plot(carrier_mhz, 0, "o", color="C3", ms=4, label="carrier")
    axis.plot(spur_mhz, spectrum.worst_dbc, "v", color="C1", ms=5, label="worst spur")
    axis.axhline(spectrum.worst_dbc, color="C1", lw=0.6, ls=":")
    axis.set_ylim(-120, 8)
    axis.set_xlim(0, FS_MHZ / 2)
    axis.set_xlabel("frequency (MHz), fs = 100 MS/s")
    axis.set_ylabel("level (dBc)")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)

    order = harmonic_order(spectrum.worst_bin, cycles, size)
    spur_name = f"H{order} " if order else ""
    title = (f"{subject}\ncarrier {spectrum.carrier_v * 1000:.1f} mV at {carrier_mhz:.6g} MHz, "
             f"worst spur {spur_name}at {spur_mhz:.6g} MHz {spectrum.worst_dbc:.1f} dBc, "
             f"SFDR {sfdr_value:.1f} dB")
    finish(figure, title, footer, path)
    return spectrum


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def plot_transfer(runs, figures):
    folder, command = simulate(PLOT_CONFIG, "transfer", runs / "transfer")
    check_extracted(folder)
    table = read_table(folder / "transfer_samples.txt", 3)
    if table.shape[0] != LEVELS:
        raise PlotError(f"{table.shape[0]} levels, {LEVELS} expected")

    # Each level is held for four periods, and its last two held samples must
    # agree before the last is taken as the DC transfer.
    moving = numpy.abs(table[:, 1] - table[:, 2]).max()
    if moving > SETTLED_MV:
        raise PlotError(f"held output still moves by {moving:.3f} mV over a period")

    error_mv, slope = draw_transfer(table[:, 0], table[:, 1], f"Run: {command}\n{BLOCKS_TEXT}.",
                                    figures / "transfer.png")
    worst = error_mv[numpy.argmax(numpy.abs(error_mv))]
    print(f"transfer: end-point gain error {(slope - 1) * 100:+.3f}%, "
          f"worst end-point error {worst:+.3f} mV, VOUT - VIN {table[:, 1].min():.2f} "
          f"to {table[:, 1].max():.2f} mV, settled within {moving:.3f} mV")


def plot_settle(runs, figures):
    folder, command = simulate(MAIN_CONFIG, "settle", runs / "settle", judged=True)
    check_extracted(folder)
    steps = read_settle_run(folder)
    draw_settle(steps, f"Run: {command}\n{BLOCKS_TEXT}.", figures / "settle.png")
    print("settle: " + ", ".join(f"{step.name} {step.error_mv[-1]:+.3f} mV" for step in steps))


def plot_sfdr_1_64(runs, figures):
    folder, command = simulate(MAIN_CONFIG, "sfdr", runs / "sfdr", judged=True)
    check_extracted(folder)
    samples = sfdr.read_samples(folder / "sfdr_samples.txt")
    value = sfdr.sfdr_db(samples, cycles=1)
    row = read_row_figure(runs / "sfdr" / "spec" / "values.csv", "sfdr")
    if abs(value - row) > AGREE_DB:
        raise PlotError(f"SFDR {value:.3f} dB against the row's {row:.3f} dB")
    draw_spectrum(samples, 1, value,
                  f"Held-sample spectrum at 1/64 of fs, {CORNER_TEXT}, extracted core",
                  f"Run: {command}\n{BLOCKS_TEXT}, 64 held samples.",
                  figures / "sfdr_1_64.png")
    print(f"sfdr_1_64: SFDR {value:.2f} dB")


def plot_sfdr_7_64(runs, figures):
    folder, command = simulate(PLOT_CONFIG, "sfdr_7_64", runs / "sfdr_7_64")
    check_extracted(folder)
    samples = sfdr.read_samples(folder / "sfdr_samples.txt")
    value = sfdr.sfdr_db(samples, cycles=7)
    draw_spectrum(samples, 7, value,
                  f"Held-sample spectrum at 7/64 of fs, {CORNER_TEXT}, extracted core",
                  f"Run: {command}\n{BLOCKS_TEXT}, 64 held samples.",
                  figures / "sfdr_7_64.png")
    print(f"sfdr_7_64: SFDR {value:.2f} dB")


def plot_model_samples(samples_path, row_value, command, path):
    """Spectrum of the model's 4096-sample record, checked against the row figure."""
    samples = sfdr.read_samples(samples_path)
    value = sfdr.sfdr_db(samples, cycles=MODEL_CYCLES, size=MODEL_SIZE)
    if abs(value - row_value) > AGREE_DB:
        raise PlotError(f"SFDR {value:.3f} dB against the row's {row_value:.3f} dB")
    draw_spectrum(samples, MODEL_CYCLES, value,
                  f"Behavioural model spectrum at 65/4096 of fs, {CORNER_TEXT}",
                  f"Run: {command}\nBehavioural model with its tt parameters, 4096 held samples.",
                  path)
    return value


def plot_model(runs, figures):
    out = runs / "model"
    _, command = simulate(MAIN_CONFIG, "model", out, judged=True)
    found = sorted((out / "spec" / "model").glob("**/model_sfdr_samples.txt"))
    if len(found) != 1:
        raise PlotError(f"{len(found)} model_sfdr_samples.txt in {out}, one expected")
    row = read_row_figure(out / "spec" / "values.csv", "sfdr_model")
    value = plot_model_samples(found[0], row, command, figures / "sfdr_model_4096.png")
    print(f"model: SFDR {value:.2f} dB")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=", ".join(PLOTS))
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build/plots")
    parser.add_argument("--figures", type=pathlib.Path, default=ROOT / "doc/plots")
    args = parser.parse_args()
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; plots are {', '.join(PLOTS)}")

    makers = {"transfer": plot_transfer, "settle": plot_settle, "sfdr_1_64": plot_sfdr_1_64,
              "sfdr_7_64": plot_sfdr_7_64, "model": plot_model}
    failed = []
    for name in args.plots or PLOTS:
        try:
            makers[name](args.runs.resolve(), args.figures.resolve())
        except (PlotError, sfdr.MeasurementError) as error:
            print(f"make_plots.py: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"make_plots.py: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
