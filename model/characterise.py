#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterise.py   model parameters from the transistors, and agreement
# ---------------------------------------------------------------------------
"""The model bench. Run by signoff from the project's root, once a corner.

It simulates the whole track-and-hold through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR, fits the model's parameters, writes
sv_trackhold_params.svh there, runs the model in Icarus Verilog and prints
every parameter and the two figures as "name = value".
"""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import sfdr  # noqa: E402

# ---------------------------------------------------------------------------
# Timing and stimuli
# ---------------------------------------------------------------------------
PERIOD_NS     = 10.0
EDGE_NS       = 5.05     # CLK mid-fall, the model's sampling edge
HELD_READ_NS  = 9.0

VMID             = 0.70
LEVELS           = (0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85)
PRE_STEP_V       = 0.02
FOLLOW_TOLERANCE = 0.25

# slow ramps through three levels, at the full-scale sine's largest slope
LEAD_LEVELS         = (0.60, 0.70, 0.80)
LEAD_SLOPE_V_PER_NS = 1.5e-3
LEAD_EDGE_NS        = 55.05
LEAD_RUN_IN_NS      = 30.0
LEAD_LIMIT_NS       = 5.0

STEP_LOW_V    = 0.55
STEP_HIGH_V   = 0.85
STEP_START_NS = 30.0     # start of the fourth track

DROOP_FROM_NS = 59.0     # normal read of the extended hold
DROOP_TO_NS   = 79.0     # 20 ns later

RAMP = {"low": 0.55, "high": 0.85, "start": 30e-9, "stop": 350e-9, "first": 3, "count": 32}
SINE = {"mid": 0.70, "amplitude": 0.15, "cycles": 65, "first": 8, "count": 4096}
SAMPLE_RATE_HZ = 100e6

WORKERS = 3              # ngspice runs at a time, one thread each


class CharacterisationError(Exception):
    pass


# ---------------------------------------------------------------------------
# Decks, one track-and-hold each
# ---------------------------------------------------------------------------
def deck(title, header, netlist, source, stop_ns, control, clock=None, extra=""):
    """Kit, cells, supplies, clocks, and one track-and-hold fed through 200 ohm."""
    clock = clock or "pulse(0 {vdd} 0 100p 100p 4.9n 10n)"
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/cells/akisvtrackhold.spice
.include {ROOT}/bench/strongarm_load.spice

* supplies
Vdd    vdd   0     {{vdd}}
Vsa    vsa   0     {{vdd}}
Vref   ref   0     1.35

* clock through 50 ohm, comparator clock
Vclk   clks  0     {clock}
Rclk   clks  clk   50
Vsac   sac   0     pulse(0 {{vdd}} 9.2n 100p 100p 2.9n 10n)

* input through 200 ohm
Vin    vins  0     {source}
Rin    vins  vin   200

* track-and-hold and its comparator
Xdut   vdd 0 clk vin vout      akisvtrackhold
Xload  vsa 0 vout ref sac      strongarm_load
{extra}
.save v(vout)
.tran 10p {stop_ns:g}n

.control
run
set numdgt=10
{control}.endc
.end
"""


def held_read(name, at):
    """A read of VOUT, printed once under this name.

    ngspice echoes every measure under its own name, so the measure takes
    another name and the printed vector carries this one.
    """
    return f"meas tran m_{name} find v(vout) at={at}\nlet {name} = m_{name}\n"


def pre_level(level):
    """Pre-step from inside the input range."""
    return level + PRE_STEP_V if level < VMID else level - PRE_STEP_V


def dc_deck(header, netlist, level):
    pre = pre_level(level)
    control = (held_read("pre", "19n") + held_read("first", "29n")
               + held_read("track", "54.9n") + held_read("held", "59n")
               + "print pre first track held\n")
    return deck(f"model bench: held and tracked output at {level:.2f} V",
                header, netlist, f"pwl(0 {pre:.4f} 20n {pre:.4f} 20.1n {level:.4f})", 60, control)


def lead_deck(header, netlist, level):
    slope = LEAD_SLOPE_V_PER_NS
    start = LEAD_EDGE_NS - LEAD_RUN_IN_NS
    source = (f"pwl(0 {level - slope * LEAD_RUN_IN_NS:.6f} {start:g}n "
              f"{level - slope * LEAD_RUN_IN_NS:.6f} {LEAD_EDGE_NS + 10:g}n {level + slope * 10:.6f})")
    control = held_read("held", "59n") + "print held\n"
    return deck(f"model bench: held output of a slow ramp through {level:.2f} V",
                header, netlist, source, 60, control)


def droop_clock():
    """Five normal periods, then a hold extended to 80 ns."""
    points = []
    for period in range(6):
        start = period * PERIOD_NS
        points += [f"{start:g}n 0", f"{start + 0.1:g}n {{vdd}}",
                   f"{start + 5.0:g}n {{vdd}}", f"{start + 5.1:g}n 0"]
    return "pwl(" + " ".join(points) + " 80n 0)"


def droop_deck(header, netlist):
    pre = pre_level(VMID)
    control = (held_read("pre", "19n") + held_read("first", "29n")
               + held_read("early", f"{DROOP_FROM_NS:g}n") + held_read("late", f"{DROOP_TO_NS:g}n")
               + "print pre first early late\n")
    return deck(f"model bench: droop in an extended hold at {VMID:.2f} V", header, netlist,
                f"pwl(0 {pre:.4f} 20n {pre:.4f} 20.1n {VMID:.4f})", 80, control,
                clock=droop_clock())


def step_deck(header, netlist, start_v, end_v):
    """A 300 mV step at a track start, beside a twin held at the new level."""
    at, edge = f"{STEP_START_NS:g}n", f"{STEP_START_NS + 0.1:g}n"
    twin = f"""
* twin at the new level
Vtw    vtws  0     dc {end_v}
Rtw    vtws  vtw   200
Xtw    vdd 0 clk vtw vout_twin akisvtrackhold
XLtw   vsa 0 vout_twin ref sac strongarm_load
.save v(vout_twin)
"""
    control = ("set wr_singlescale\n"
               "set wr_vecnames\n"
               "wrdata {waves} v(vout) v(vout_twin)\n"
               "let done = 1\n"
               "print done\n")
    name = "step_up" if end_v > start_v else "step_down"
    return deck(f"model bench: {abs(end_v - start_v) * 1000:.0f} mV step at a track start",
                header, netlist, f"pwl(0 {start_v} {at} {start_v} {edge} {end_v})",
                STEP_START_NS + 6, control.format(waves=f"{name}_waves.txt"), extra=twin)


def ramp_deck(header, netlist):
    source = (f"pwl(0 {RAMP['low']} {RAMP['start'] * 1e9:g}n {RAMP['low']} "
              f"{RAMP['stop'] * 1e9:g}n {RAMP['high']})")
    last = (RAMP["first"] + RAMP["count"] - 1) * PERIOD_NS + HELD_READ_NS
    control = ""
    for index in range(RAMP["count"]):
        at = (RAMP["first"] + index) * PERIOD_NS + HELD_READ_NS
        control += held_read(f"held{index}", f"{at:g}n")
    control += "print " + " ".join(f"held{index}" for index in range(RAMP["count"])) + "\n"
    return deck("model bench: held outputs over a 32-period ramp", header, netlist, source,
                last + 0.5, control)


# ---------------------------------------------------------------------------
# Reading results
# ---------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_values(text, names):
    """Values printed as 'name = number', each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise CharacterisationError(f"{name} printed twice")
        if not re.fullmatch(NUMBER, value):
            raise CharacterisationError(f"{name} is not a number: {value!r}")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"not printed: {', '.join(missing)}")
    return [found[name] for name in names]


def read_waves(path, names):
    """Columns of a wrdata file with vector names, time first."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"cannot read {path}: {error}")
    if len(header) != len(names) + 1 or data.shape[1] != len(names) + 1 or data.shape[0] < 10:
        raise CharacterisationError(f"{path}: {header} does not hold time and {names}")
    if not numpy.all(numpy.isfinite(data)):
        raise CharacterisationError(f"{path}: a value is not finite")
    return data[:, 0], {name: data[:, column + 1] for column, name in enumerate(names)}


def check_follow(level, pre, held_pre, held_first, what):
    """The held output must move by the input's pre-step."""
    ratio = (held_first - held_pre) / (level - pre)
    if abs(ratio - 1) > FOLLOW_TOLERANCE:
        raise CharacterisationError(f"{what}: output moved {ratio:.2f} of the pre-step")
    return ratio


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------
def droop_rate_v_per_s(early, late, from_ns=DROOP_FROM_NS, to_ns=DROOP_TO_NS):
    return (late - early) / ((to_ns - from_ns) * 1e-9)


def fit_transfer(rows, droop_v_per_s):
    """Offset, pedestal and cubic error from (level, tracked, held) rows.

    The cubic is the held output's departure from the input plus its value at
    VMID, so it passes through zero there: offset and pedestal stand for VMID.
    """
    levels = numpy.array([row[0] for row in rows])
    tracked = numpy.array([row[1] for row in rows])
    held = numpy.array([row[2] for row in rows])
    if len(set(numpy.round(levels, 6))) < 7:
        raise CharacterisationError(f"{len(set(levels))} distinct levels, at least 7 needed")
    if levels.min() > 0.55 + 1e-9 or levels.max() < 0.85 - 1e-9:
        raise CharacterisationError("levels do not span 0.55 to 0.85 V")
    middle = numpy.flatnonzero(numpy.isclose(levels, VMID))
    if middle.size != 1:
        raise CharacterisationError(f"no single level at {VMID} V")
    middle = middle[0]

    offset = tracked[middle] - VMID
    pedestal = (held[middle] - tracked[middle]
                - droop_v_per_s * (HELD_READ_NS - EDGE_NS) * 1e-9)

    u = levels - VMID
    error = held - levels - (held[middle] - VMID)
    basis = numpy.column_stack([u, u ** 2, u ** 3])
    (k1, k2, k3), *_ = numpy.linalg.lstsq(basis, error, rcond=None)
    if abs(k1) > FOLLOW_TOLERANCE:
        raise CharacterisationError(f"held output slope {1 + k1:.2f}, the output does not follow")
    residual = numpy.max(numpy.abs(error - basis @ [k1, k2, k3]))
    return {"offset": offset, "pedestal": pedestal, "k1": k1, "k2": k2, "k3": k3,
            "residual": residual}


def settling_tau_s(times, output, final, step, start, end):
    """Time constant between the 50% and 10% points of a step's error.

    times in s, output and final (a twin at the new level) in V, step the
    input step in V; the crossings must lie between start and end.
    """
    window = (times >= start) & (times <= end)
    if numpy.count_nonzero(window) < 10:
        raise CharacterisationError("no samples in the track window")
    t = times[window]
    ratio = numpy.abs(output[window] - final[window]) / abs(step)
    if ratio[0] < 0.5:
        raise CharacterisationError(f"error starts at {ratio[0]:.2f} of the step, not above half")

    def crossing(level, after):
        below = numpy.flatnonzero((ratio <= level) & (t >= after))
        if below.size == 0:
            raise CharacterisationError(f"error does not fall to {level:.0%} of the step in track")
        k = below[0]
        if k == 0:
            return t[0]
        return t[k - 1] + (ratio[k - 1] - level) / (ratio[k - 1] - ratio[k]) * (t[k] - t[k - 1])

    t50 = crossing(0.5, t[0])
    t10 = crossing(0.1, t50)
    return (t10 - t50) / math.log(5)


def static_held(fit, level, droop_v_per_s):
    """Held output at the read for a DC input, from the fitted transfer."""
    u = level - VMID
    return (level + fit["offset"] + fit["pedestal"] + fit["k1"] * u + fit["k2"] * u ** 2
            + fit["k3"] * u ** 3 + droop_v_per_s * (HELD_READ_NS - EDGE_NS) * 1e-9)


def fit_lead(fit, droop_v_per_s, levels, held, slope_v_per_s, tau_s):
    """Acquisition lead of the sample over the model's tracked input.

    A ramp through a level at the CLK edge is held as the DC transfer of the
    input a lead later. The model's tracked input lags the input by its time
    constant, so the model's lead is the measured one plus tau. Returns the
    lead at VMID, its slope over the input, and the lead at each level.
    """
    levels = numpy.asarray(levels, dtype=float)
    gain = 1 + fit["k1"]
    leads = numpy.array([(value - static_held(fit, level, droop_v_per_s)) / (slope_v_per_s * gain)
                         for level, value in zip(levels, held)])
    if numpy.any(numpy.abs(leads) > LEAD_LIMIT_NS * 1e-9):
        raise CharacterisationError(f"acquisition lead {leads * 1e9} ns is not credible")
    u = levels - VMID
    slope, intercept = numpy.polyfit(u, leads + tau_s, 1)
    return intercept, slope, leads


def agreement_mv(model, transistor):
    """Largest held difference, model against transistors, in mV (signed)."""
    model = numpy.asarray(model, dtype=float)
    transistor = numpy.asarray(transistor, dtype=float)
    if model.size != transistor.size or model.size == 0:
        raise CharacterisationError(f"{model.size} model and {transistor.size} transistor samples")
    if not (numpy.all(numpy.isfinite(model)) and numpy.all(numpy.isfinite(transistor))):
        raise CharacterisationError("a held sample is not finite")
    difference = model - transistor
    return difference[numpy.argmax(numpy.abs(difference))] * 1000


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run_ngspice(folder, name, text):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    if status != 0:
        raise CharacterisationError(f"ngspice {name} exited {status}:\n{output[-3000:]}")
    return output


def run_decks(folder, decks):
    """Every deck, a few at a time; the logs by name, or the first failure."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_ngspice, folder, name, text) for name, text in decks}
        return {name: future.result() for name, future in futures.items()}


def write_parameters(path, corner, values):
    lines = [
        "// " + "-" * 75,
        f"// sv_trackhold_params.svh   model parameters at {corner}",
        "// " + "-" * 75,
        "// Generated by model/characterise.py from the transistors; do not edit.",
    ]
    for name, value in values.items():
        lines.append(f"localparam real {name:<15} = {value:.9e};")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, stimulus, samples, arguments):
    binary = folder / "sv_trackhold.vvp"
    if not binary.exists():
        compile_run = subprocess.run(
            ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
             str(ROOT / "model/sv_trackhold.sv"), str(ROOT / "model/sv_trackhold_bench.sv"),
             str(ROOT / "model/sv_trackhold_clock.sv")],
            capture_output=True, text=True)
        if compile_run.returncode != 0:
            raise CharacterisationError(f"iverilog failed:\n{compile_run.stderr}")
    plusargs = [f"+stimulus={stimulus}", f"+samples={samples}"]
    plusargs += [f"+{key}={value}" for key, value in arguments.items()]
    run = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise CharacterisationError(f"model run {stimulus} failed:\n{run.stdout}{run.stderr}")
    return sfdr.read_samples(samples)


def characterise(folder, header, netlist, corner):
    decks = [("ramp", ramp_deck(header, netlist)),
             ("droop", droop_deck(header, netlist)),
             ("step_up", step_deck(header, netlist, STEP_LOW_V, STEP_HIGH_V)),
             ("step_down", step_deck(header, netlist, STEP_HIGH_V, STEP_LOW_V))]
    decks += [(f"dc_{level * 1000:.0f}", dc_deck(header, netlist, level)) for level in LEVELS]
    decks += [(f"lead_{level * 1000:.0f}", lead_deck(header, netlist, level))
              for level in LEAD_LEVELS]
    logs = run_decks(folder, decks)
    figures = {}

    # droop rate first: the pedestal is taken back to the edge with it
    pre, first, early, late = read_values(logs["droop"], ["pre", "first", "early", "late"])
    check_follow(VMID, pre_level(VMID), pre, first, "droop run")
    droop = droop_rate_v_per_s(early, late)

    # static transfer
    rows = []
    for level in LEVELS:
        pre, first, tracked, held = read_values(logs[f"dc_{level * 1000:.0f}"],
                                                ["pre", "first", "track", "held"])
        check_follow(level, pre_level(level), pre, first, f"{level} V")
        rows.append((level, tracked, held))
    fit = fit_transfer(rows, droop)

    # settling time constant, rising and falling
    start, end = (STEP_START_NS + 0.05) * 1e-9, (STEP_START_NS + EDGE_NS) * 1e-9
    step = STEP_HIGH_V - STEP_LOW_V
    taus = []
    for name in ("step_up", "step_down"):
        read_values(logs[name], ["done"])
        times, waves = read_waves(folder / f"{name}_waves.txt", ["v(vout)", "v(vout_twin)"])
        taus.append(settling_tau_s(times, waves["v(vout)"], waves["v(vout_twin)"], step,
                                   start, end))
    tau = sum(taus) / 2

    # acquisition lead from the slow ramps
    held = [read_values(logs[f"lead_{level * 1000:.0f}"], ["held"])[0] for level in LEAD_LEVELS]
    lead, lead_slope, leads = fit_lead(fit, droop, LEAD_LEVELS, held,
                                       LEAD_SLOPE_V_PER_NS * 1e9, tau)

    parameters = {
        "OFFSET_V": fit["offset"],
        "PEDESTAL_V": fit["pedestal"],
        "K1": fit["k1"],
        "K2_PER_V": fit["k2"],
        "K3_PER_V2": fit["k3"],
        "TAU_S": tau,
        "LEAD_S": lead,
        "LEAD_S_PER_V": lead_slope,
        "DROOP_V_PER_S": droop,
    }
    write_parameters(folder / "sv_trackhold_params.svh", corner, parameters)

    figures["offset_mv"] = fit["offset"] * 1e3
    figures["pedestal_mv"] = fit["pedestal"] * 1e3
    figures["gain_error_pct"] = fit["k1"] * 100
    figures["cubic_k2_per_v"] = fit["k2"]
    figures["cubic_k3_per_v2"] = fit["k3"]
    figures["fit_residual_mv"] = fit["residual"] * 1e3
    figures["tau_rise_ns"] = taus[0] * 1e9
    figures["tau_fall_ns"] = taus[1] * 1e9
    figures["tau_ns"] = tau * 1e9
    for level, value in zip(LEAD_LEVELS, leads):
        figures[f"lead_{level * 1000:.0f}_ns"] = value * 1e9
    figures["lead_ns"] = lead * 1e9
    figures["lead_slope_ns_per_v"] = lead_slope * 1e9
    figures["droop_mv_per_us"] = droop * 1e-3

    # the ramp on the transistors and on the model
    transistor = read_values(logs["ramp"], [f"held{index}" for index in range(RAMP["count"])])
    span = transistor[-1] - transistor[0]
    if abs(span / (RAMP["high"] - RAMP["low"]) - 1) > FOLLOW_TOLERANCE:
        raise CharacterisationError(f"ramp moved the held output by {span * 1e3:.1f} mV")
    model = run_model(folder, "ramp", folder / "model_ramp_samples.txt", RAMP)
    worst = agreement_mv(model, transistor)
    figures["agreement_mv"] = abs(worst)
    figures["agreement_signed_mv"] = worst
    numpy.savetxt(folder / "ramp_samples.txt", numpy.column_stack([transistor, model]),
                  header="transistor_v model_v", fmt="%.9f")

    # long record on the model
    frequency = SINE["cycles"] / SINE["count"] * SAMPLE_RATE_HZ
    sine = {key: SINE[key] for key in ("mid", "amplitude", "first", "count")}
    sine["frequency"] = repr(frequency)
    samples = run_model(folder, "sine", folder / "model_sfdr_samples.txt", sine)
    figures["sfdr_4096_db"] = sfdr.sfdr_db(samples, cycles=SINE["cycles"],
                                           amplitude=SINE["amplitude"], size=SINE["count"])
    return figures


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except KeyError as error:
        print(f"characterise.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = characterise(folder, header, netlist, corner)
    except (CharacterisationError, sfdr.MeasurementError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
