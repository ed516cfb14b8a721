#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py   block benches at corners the sign-off leaves out
# ---------------------------------------------------------------------------
import concurrent.futures
import csv
import fnmatch
import math
import pathlib
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/akisvtrackhold.toml"
BUILD = "build/crossings"
GENERATED = f"{BUILD}/akisvtrackhold_crossings.toml"
DOCUMENT = "doc/crossings.rst"
PENDING = "signoff/pending"
GENERATOR = "bench/crossings.py"
PARALLEL = 2

# ---------------------------------------------------------------------------
# Crossings and benches
# ---------------------------------------------------------------------------

# Passives follow the sign-off corner whose process a crossing keeps, so
# ff_low_hot is ff_hot at 1.7 V, ss_high_cold is ss_cold at 1.9 V and
# ss_low_hot is ss_cold at 125 C.
CROSSINGS = [
    {"name": "ff_low_hot",   "process": "ff", "vdd": 1.7, "temp": 125, "passives": "low"},
    {"name": "ss_high_cold", "process": "ss", "vdd": 1.9, "temp": -40, "passives": "high"},
    {"name": "ss_low_hot",   "process": "ss", "vdd": 1.7, "temp": 125, "passives": "high"},
    {"name": "tt_rc_high",   "process": "tt", "vdd": 1.8, "temp": 27,  "passives": "high"},
    {"name": "tt_rc_low",    "process": "tt", "vdd": 1.8, "temp": 27,  "passives": "low"},
    {"name": "sf",           "process": "sf", "vdd": 1.8, "temp": 27,  "passives": None},
    {"name": "fs",           "process": "fs", "vdd": 1.8, "temp": 27,  "passives": None},
]

IN_TRACK = "extracted sv_core in static track, sv_bias and sv_buffer schematics"
CLOCKED = "extracted sv_core, sv_clkgen, sv_bias and sv_buffer schematics"
BIAS = "sv_bias and sv_buffer schematics"
BENCHES = [
    {"block": "sv_core",       "bench": "track_offset", "netlists": IN_TRACK},
    {"block": "sv_core",       "bench": "headroom",     "netlists": IN_TRACK},
    {"block": "whole circuit", "bench": "step",         "netlists": CLOCKED},
    {"block": "whole circuit", "bench": "hold",         "netlists": CLOCKED},
    {"block": "whole circuit", "bench": "settle",       "netlists": CLOCKED},
    {"block": "sv_clkgen",     "bench": "clkgen",       "netlists": "sv_clkgen schematic"},
    {"block": "sv_bias",       "bench": "startup",      "netlists": BIAS},
    {"block": "sv_buffer",     "bench": "buffer",       "netlists": BIAS},
]

NUMBER_WORDS = {6: "six", 7: "seven", 8: "eight"}

JUDGED = "judged"
STRETCH = "stretch"
PRINTED = "printed only"


class CrossingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load_config(path, root=ROOT):
    """Specs and benches of a configuration and every file it includes."""
    try:
        with open(root / path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}")
    merged = {"spec": list(data.get("spec", [])), "bench": list(data.get("bench", [])),
              "corner": list(data.get("corner", [])), "name": data.get("name")}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner = load_config(included, root)
        for key in ("spec", "bench", "corner"):
            merged[key] += inner[key]
        merged["name"] = merged["name"] or inner["name"]
    return merged


def pending_keys(path, root=ROOT):
    """First word of every row of a pending list."""
    try:
        text = (root / path).read_text()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}")
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]


def is_pending(config, row, keys):
    return any(fnmatch.fnmatchcase(f"{config['name']}:spec:{row}", key) for key in keys)


def bench_rows(config, bench):
    """Rows whose figure a single run of the bench prints."""
    rows = []
    for spec in config["spec"]:
        if spec["figure"].split(".")[0] != bench or "samples" in spec:
            continue
        if "at" in spec:
            raise CrossingError(f"row {spec['name']} has at points, which a crossing run does not set")
        rows.append(spec)
    if not rows:
        raise CrossingError(f"bench {bench} carries no row")
    return rows


def row_kind(spec, corner):
    if "corners" in spec and corner not in spec["corners"]:
        return PRINTED
    if spec.get("stretch"):
        return STRETCH
    return JUDGED


def corner_entry(crossing):
    lines = ["[[corner]]",
             f'name    = "{crossing["name"]}"',
             f'process = "{crossing["process"]}"',
             f'vdd     = {crossing["vdd"]}',
             f'temp    = {crossing["temp"]}']
    if crossing["passives"]:
        lines += [f'res     = "{crossing["passives"]}"',
                  f'cap     = "{crossing["passives"]}"']
    return "\n".join(lines)


def generated_config():
    rule = "# " + "-" * 75
    head = [rule,
            f"# akisvtrackhold_crossings.toml   generated by {GENERATOR}",
            rule,
            f'include = "{CONFIG}"']
    return "\n".join(head) + "\n\n" + "\n\n".join(corner_entry(c) for c in CROSSINGS) + "\n"


# ---------------------------------------------------------------------------
# Run results
# ---------------------------------------------------------------------------

def read_values(path, corner):
    """Row name -> list of values from the values.csv of one run."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}")
    values = {}
    for line, record in enumerate(records, 2):
        if None in record or None in record.values() or not {"row", "where", "value"} <= set(record):
            raise CrossingError(f"{path}:{line}: garbled line")
        where = record["where"]
        if where != corner and not where.startswith(corner + ","):
            raise CrossingError(f"{path}:{line}: value at {where!r}, not at {corner}")
        try:
            value = float(record["value"])
        except ValueError:
            raise CrossingError(f"{path}:{line}: not a number: {record['value']!r}")
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{line}: value is not finite")
        values.setdefault(record["row"], []).append(value)
    return values


def collect(folder, status, rows, corner):
    """Values of every expected row from one run folder, or an error."""
    if status not in (0, 1):
        raise CrossingError(f"signoff sim exited {status} in {folder}")
    values = read_values(pathlib.Path(folder) / "spec" / "values.csv", corner)
    known = {spec["name"] for spec in rows}
    stray = set(values) - known
    if stray:
        raise CrossingError(f"{folder}: rows {sorted(stray)} not on this bench")
    missing = [spec["name"] for spec in rows if spec["name"] not in values]
    if missing:
        raise CrossingError(f"{folder}: no figure for {', '.join(missing)}")
    return values


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def margin(value, spec):
    bounds = []
    if "min" in spec:
        bounds.append(value - spec["min"])
    if "max" in spec:
        bounds.append(spec["max"] - value)
    if not bounds:
        raise CrossingError(f"row {spec['name']} has no limit")
    return min(bounds)


def judge(values, spec):
    """The value nearest to or furthest past the limit, and whether all meet it."""
    if not values:
        raise CrossingError(f"row {spec['name']} has no value")
    worst = min(values, key=lambda value: margin(value, spec))
    return worst, margin(worst, spec) >= 0


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "min" in spec:
        return f"at least {number(spec['min'])}"
    return f"at most {number(spec['max'])}"


def number(value):
    return f"{value:.4g}"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_one(crossing, bench):
    folder = ROOT / BUILD / f"{crossing}.{bench}"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", GENERATED, bench, "--corner", crossing,
               "--samples", "0", "--out", str(folder.relative_to(ROOT))]
    start = time.monotonic()
    with open(f"{folder}.log", "w") as log:
        try:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            log.write(f"{error}\n")
            status = None
    return folder, status, time.monotonic() - start


def bench_sources(config, benches, root=ROOT):
    """Deck or script of each bench, and the bench files that it names."""
    found = set()
    for bench in config["bench"]:
        if bench["name"] not in benches:
            continue
        source = bench.get("deck") or bench["command"].split()[-1]
        text = (root / source).read_text()
        found.add(source)
        found |= {f"bench/{path.name}" for path in (root / "bench").iterdir() if path.name in text}
    return sorted(found)


def revision(config):
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise CrossingError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.split()

    paths = ["cells", "layout", "signoff"] + bench_sources(config, {e["bench"] for e in BENCHES})
    changed = git("diff", "--name-only", "HEAD", "--", *paths)
    changed += git("ls-files", "--others", "--exclude-standard", "--", *paths)
    commit = git("rev-parse", "--short=12", "HEAD")[0]
    if changed:
        return f"revision {commit} with local changes to {', '.join(sorted(changed))}"
    return f"revision {commit}"


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def title(text, mark="="):
    return f"{text}\n{mark * len(text)}"


def cell_text(result, kind):
    if result is None:
        return "no figure, run failed"
    worst, met = result
    if kind == PRINTED:
        return number(worst)
    word = "met" if met else "**missed**"
    return f"{number(worst)} {word}"


def passives_text(passives):
    return {"low": "low", "high": "high", None: "typical"}[passives]


def corner_text(corner):
    words = [] if corner["process"] == corner["name"] else [corner["process"]]
    words += [f"{corner['vdd']} V", f"{corner['temp']} C"]
    if "res" in corner:
        words.append(f"resistors and capacitors {corner['res']}")
    return f"{corner['name']} ({', '.join(words)})"


def stretch_text(names):
    if not names:
        return ""
    if len(names) == 1:
        return f"The stretch row {names[0]} is marked in the same way and gates nothing. "
    return f"The stretch rows ({', '.join(names)}) are marked in the same way and gate nothing. "


def document(config, results, times, failures, source, pending):
    names = [c["name"] for c in CROSSINGS]
    specs = {s["name"]: s for s in config["spec"]}
    bench_specs = [(entry, bench_rows(config, entry["bench"])) for entry in BENCHES]
    signed = [corner_text(c) for c in config["corner"]]
    out = [f".. Generated by {GENERATOR} (make crossings) from its runs under",
           "   build/crossings/. Edit the generator, not this file.",
           "",
           "=" * 41,
           "akisvtrackhold crossings",
           "=" * 41,
           ""]

    # corners
    out += [title("1 Corners"), "",
            f"akisvtrackhold is signed off at {', '.join(signed[:-1])} and {signed[-1]}. "
            "Each block's shortest bench with a row on that block, and the settle bench, "
            f"are run again at {NUMBER_WORDS[len(CROSSINGS)]} corners that these leave out, "
            "outside CI. "
            f"Every figure here is from ``signoff sim {GENERATED} BENCH --corner CROSSING "
            f"--samples 0`` on {source}, one bench at one corner with no mismatch. The "
            "configuration is written by the generator and includes the project's own, so "
            "the benches, cells and limits are those of the sign-off.", "",
            "The crossings are listed in the following table.", "",
            list_table(["Crossing", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                       [[f"``{c['name']}``", c["process"], f"{c['vdd']} V", f"{c['temp']} C",
                         passives_text(c["passives"])] for c in CROSSINGS]),
            ""]

    # benches
    body = []
    for entry, rows in bench_specs:
        longest = max((times[(n, entry["bench"])] for n in names if (n, entry["bench"]) in times),
                      default=None)
        body.append([entry["block"], f"``{entry['bench']}``", entry["netlists"],
                     ", ".join(r["name"] for r in rows),
                     "not run" if longest is None else f"{longest:.0f} s"])
    out += [title("2 Benches"), "",
            "The benches and the blocks they hold are given in the following table, with the "
            f"longest wall time of the {NUMBER_WORDS[len(CROSSINGS)]} runs of each. The core "
            "has two direct-current benches of about equal length, and both are run because "
            "they judge different devices. The step bench is the shortest of the whole circuit "
            "but holds the track phase on, so the hold bench is run as well for the main row "
            "with the clock running. The settle bench holds each level for microseconds, "
            "because the slow end of the ranges binds the settling row.", "",
            list_table(["Block", "Bench", "Netlists", "Rows", "Run time"], body, [10, 10, 24, 40, 8]),
            ""]

    # judged rows
    body = []
    printed = []
    for entry, rows in bench_specs:
        for spec in rows:
            kinds = {row_kind(spec, n) for n in names}
            line = [spec["name"], f"``{entry['bench']}``", limit_text(spec), spec.get("unit", "")]
            line += [cell_text(results.get((n, spec["name"])), row_kind(spec, n)) for n in names]
            (printed if kinds == {PRINTED} else body).append(line)
    header = ["Row", "Bench", "Limit", "Unit"] + [f"``{n}``" for n in names]
    widths = [16, 9, 9, 5] + [10] * len(names)
    stretch = sorted(s["name"] for _, rows in bench_specs for s in rows if s.get("stretch"))
    out += [title("3 Results"), "",
            "The following table gives the worst figure of each row at each crossing, against "
            "the specification's limit or the project's budget. A row is met when every value "
            "that its bench prints lies inside the limit, and the figure shown is the value "
            "nearest to the limit or furthest past it. "
            + stretch_text(stretch)
            + "A missed limit is recorded here and does not fail ``make crossings``, which "
            "fails only when a run fails or prints no figure for one of its rows.", "",
            list_table(header, body, widths), ""]

    # printed only
    out += [title("4 Rows printed only"), ""]
    if printed:
        reasons = " ".join(
            f"{line[0]} holds at {' and '.join(specs[line[0]]['corners'])} only."
            for line in printed)
        out += ["Rows that name their corners are not judged at the crossings. "
                f"{reasons} Their figures are given in the following table without a verdict.", "",
                list_table(header, printed, widths), ""]
    else:
        out += ["Every row of these benches is judged at every crossing.", ""]

    # misses
    misses = []
    for entry, rows in bench_specs:
        for spec in rows:
            for n in names:
                result = results.get((n, spec["name"]))
                if result and not result[1] and row_kind(spec, n) != PRINTED:
                    note = ""
                    if spec.get("stretch"):
                        note = ", a stretch row"
                    elif is_pending(config, spec["name"], pending):
                        note = ", a row already listed in signoff/pending"
                    misses.append(f"- {spec['name']} at ``{n}``: {number(result[0])} "
                                  f"{spec.get('unit', '')} against {limit_text(spec)}{note}.")
    out += [title("5 Misses"), ""]
    if misses:
        out += ["The crossings miss the following limits.", ""] + misses + [""]
    else:
        out += ["No judged row misses its limit at a crossing.", ""]
    if failures:
        out += ["The following runs failed and gave no figure.", ""]
        out += [f"- {failure}" for failure in failures] + [""]

    # not run
    run_benches = {entry["bench"] for entry in BENCHES}
    other = sorted({s["figure"].split(".")[0] for s in config["spec"]} - run_benches)
    sampled = sorted(s["name"] for s in config["spec"] if "samples" in s)
    out += [title("6 Not run"), "",
            "The other row benches (" + ", ".join(other) + ") are not run at the crossings, "
            "and neither are the mismatch rows (" + ", ".join(sampled) + "). The core's own "
            "configuration, signoff/sv_core.toml, with its core_tau bench, is not run here.", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    try:
        config = load_config(CONFIG)
        plan = {entry["bench"]: bench_rows(config, entry["bench"]) for entry in BENCHES}
        declared = {bench["name"] for bench in config["bench"]}
        unknown = sorted(set(plan) - declared)
        if unknown:
            raise CrossingError(f"benches {unknown} are not in {CONFIG}")
        source = revision(config)
        pending = pending_keys(PENDING)
    except CrossingError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1

    # configuration with the crossing corners
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    (ROOT / GENERATED).write_text(generated_config())
    check = subprocess.run(["signoff", "validate", GENERATED], cwd=ROOT)
    if check.returncode != 0:
        print(f"crossings.py: signoff validate {GENERATED} exited {check.returncode}", file=sys.stderr)
        return 1

    # two runs at a time, the long block benches first
    jobs = [(c["name"], entry["bench"]) for entry in reversed(BENCHES) for c in CROSSINGS]
    results, times, failures = {}, {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(run_one, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            crossing, bench = futures[future]
            folder, status, seconds = future.result()
            times[(crossing, bench)] = seconds
            try:
                values = collect(folder, status, plan[bench], crossing)
            except CrossingError as error:
                failures.append(f"{bench} at {crossing}: {error}")
                print(f"{bench} {crossing}: FAILED, {error}", flush=True)
                continue
            for spec in plan[bench]:
                results[(crossing, spec["name"])] = judge(values[spec["name"]], spec)
            print(f"{bench} {crossing}: {seconds:.0f} s, " + ", ".join(
                f"{spec['name']} {number(results[(crossing, spec['name'])][0])}"
                for spec in plan[bench]), flush=True)

    (ROOT / DOCUMENT).write_text(document(config, results, times, sorted(failures), source, pending))
    print(f"wrote {DOCUMENT}")
    if failures:
        print(f"crossings.py: {len(failures)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
