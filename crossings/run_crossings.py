#!/usr/bin/python3
"""Each block's shortest bench at the crossings of the specification's ranges, with doc/crossings.rst as the record."""

import argparse
import concurrent.futures
import csv
import datetime
import io
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
HOURS_PER_RUN = 2

# sample of largest untrimmed offset on the extracted comparator, -12.42 mV at slow (-12.33 at tt,
# -12.20 at fast), from the trim rows of signoff run signoff/daltrim.toml (16 samples a corner) in
# the two-core clean-clone run of 55ed7d6
LARGEST_UNTRIMMED_SEED = 14

BENCHES = [
    ("sampler", "sampler_switch"),
    ("sampler", "hold"),
    ("sampler", "soa"),
    ("dac_array, dac_driver", "dac_span"),
    ("comparator", "trim_range"),
    ("comparator", "noise"),
    ("comparator", "trim"),
    ("clock_gate", "clock_gate"),
]

MEANING = {
    "sampler_switch": "The crossing as it stands.",
    "hold": "The crossing as it stands. The row's own 1.08 V is every crossing's supply.",
    "soa": "The crossing's process and passives under the row's own supply and temperatures. Overstress grows with "
           "the supply, and every crossing sits at 1.08 V.",
    "dac_span": "The crossing as it stands.",
    "trim_range": "The crossing's process and passives at the trim condition (27 C, 1.2 V), which the rows set "
                  "and the bench applies itself.",
    "noise": "The crossing's process, passives and supply at the row's own 85 C. Noise grows with temperature, "
             "so the 0 C crossings are run hot.",
    "trim": "The crossing's process and passives at the trim condition (27 C, 1.2 V), for the one sample named below.",
    "clock_gate": "The crossing as it stands.",
}

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
CORNER_KEYS = ("process", "res", "cap", "hbt", "vdd", "temp")


def read_config(path, seen=()):
    """The configuration with its includes merged, lists of tables added up."""
    path = ROOT / path
    if path in seen:
        return {}
    table = tomllib.loads(path.read_text())
    merged = {}
    includes = table.pop("include", [])
    for other in [includes] if isinstance(includes, str) else includes:
        _merge(merged, read_config(other, (*seen, path)))
    _merge(merged, table)
    return merged


def _merge(into, table):
    for key, value in table.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            _merge(into[key], value)
        else:
            into[key] = value


def own_corners():
    """The crossings, which are the [[corner]] entries of the crossings configuration itself."""
    return tomllib.loads((ROOT / CONFIG).read_text()).get("corner", [])


def rows_of(config, bench):
    return [row for row in config.get("spec", []) if row.get("figure", "").split(".")[0] == bench]


def condition(corner, rows):
    """What a run at this crossing simulates once the rows' own conditions are applied."""
    point = {key: [corner.get(key)] for key in CORNER_KEYS}
    for row in rows:
        for name, value in row.get("at", {}).items():
            if name in point:
                point[name] = value if isinstance(value, list) else [value]

    def words(name, unit):
        return " and ".join(f"{value:g}" for value in point[name]) + f" {unit}"

    return f"{point['process'][0]}, passives {point['res'][0]}, {words('vdd', 'V')}, {words('temp', 'C')}"


def command(bench, crossing, samples, schematic):
    words = [SIGNOFF, "sim", CONFIG, bench, "--corner", crossing, "-j", "1", "--out", str(OUT / f"{bench}-{crossing}")]
    if samples:
        words += ["--samples", str(samples)]
    if schematic:
        words.append("--schematic")
    return words


def run(words):
    """Exit code (None where signoff could not finish), its output, and the seconds taken."""
    start = time.monotonic()
    try:
        process = subprocess.Popen(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True)
    except OSError as error:
        return None, f"could not start {words[0]}: {error}", 0.0
    try:
        text, _ = process.communicate(timeout=HOURS_PER_RUN * 3600)
        code = process.returncode
    except subprocess.TimeoutExpired:
        # signoff's simulators run in its session, so they go with it
        os.killpg(process.pid, signal.SIGKILL)
        text, _ = process.communicate()
        code, text = None, f"timed out after {HOURS_PER_RUN} hours\n{text}"
    return code, text, time.monotonic() - start


def values_of(folder):
    """{row: [(where, value)]} from the run's spec/values.csv."""
    found = {}
    path = ROOT / folder / "spec" / "values.csv"
    if path.exists():
        with open(path, newline="") as stream:
            for entry in csv.DictReader(stream):
                found.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    return found


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "max" in row:
        return f"at most {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return "reported"


def worst(row, found):
    """The value nearest its limit, or beyond it, and where it was found."""
    def margin(item):
        value = item[1]
        if math.isnan(value):
            return -math.inf
        if "min" in row or "max" in row:
            return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)
        return -abs(value)
    return min(found, key=margin)


def judge(row, value):
    if row.get("stretch"):
        return "reported"
    if row.get("corners") == ["tt"]:
        return "reported, specified at typical"
    if math.isnan(value):
        return "no value"
    return "met" if row.get("min", -math.inf) <= value <= row.get("max", math.inf) else "missed"


def last_words(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    picked = [line for line in lines if "SIGNOFF ERROR" in line or re.search(r"(?i)\berror\b|failed|no bench|there is no", line)]
    return (picked or lines or ["no output"])[-1][:300]


def outcome(block, bench, crossing, corner, rows, samples, result):
    """Table lines of one run, and whether the run failed."""
    words, (code, text, _) = result
    where = condition(corner, rows)
    lines, failed = [], False
    statuses = {match[1]: (match[2], match[3]) for match in map(ROW_LINE.match, text.splitlines()) if match}
    values = values_of(words[words.index("--out") + 1])
    if code not in (0, 1) or not statuses:
        reason = last_words(text) if code is not None else text.splitlines()[0]
        return [[block, bench, crossing, where, row["name"], "", limit_text(row), f"did not run: {reason}"] for row in rows], True
    for row in rows:
        status, said = statuses.get(row["name"], ("not measured", "signoff printed no line for this row"))
        found = values.get(row["name"], [])
        if samples:
            found = [(place, value) for place, value in found if place.endswith(f"sample {LARGEST_UNTRIMMED_SEED}")]
        if status.startswith("not measured") or not found:
            lines.append([block, bench, crossing, where, row["name"], "", limit_text(row), f"did not run: {said}"])
            failed = True
            continue
        place, value = worst(row, found)
        verdict = judge(row, value)
        failed |= verdict == "no value"
        shown = f"{value:.4g} {row.get('unit', '')}".strip()
        if len(found) > 1:
            shown += " at " + place.removeprefix(crossing).strip()
        lines.append([block, bench, crossing, where, row["name"], shown, limit_text(row), verdict])
    return lines, failed


def drawn_source(config, schematic):
    """Which cells signoff takes from their layout: in kind models a netlist key on the cell or the library asks for the drawn one."""
    library = config.get("library", {})
    drawn = []
    for name in library.get("cells", []):
        keys = dict(library) | next((entry for entry in config.get("cell", []) if entry.get("name") == name), {})
        if any(key in keys for key in ("layout", "extracted", "parasitics", "netlist")):
            drawn.append(name)
    if not drawn:
        return "Every cell was simulated from its schematic, since the configuration gives none a layout yet."
    names = " and ".join(drawn)
    if schematic:
        return f"The cells {names} were simulated from their schematics, because the run asked for it (--schematic)."
    return f"The cells {names} were simulated from their extractions, and the other cells from their schematics."


def rst_table(header, lines):
    text = io.StringIO()
    csv.writer(text, lineterminator="\n").writerows(lines)
    head = io.StringIO()
    csv.writer(head, lineterminator="").writerow(header)
    return [".. csv-table::", f"   :header: {head.getvalue()}", "", *("   " + line for line in text.getvalue().splitlines())]


def write_doc(started, invocation, source, corners, results, runs, failures):
    crossings = [[corner["name"], corner["process"], f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')}, {corner.get('hbt', 'typ')}",
                  f"{corner['vdd']:g} V", f"{corner['temp']:g} C"] for corner in corners]
    meanings = [[bench, MEANING.get(bench, "The crossing as it stands.")] for _, bench in BENCHES]
    title = "Crossings of process, passives, supply and temperature"
    text = [
        title, "=" * len(title), "",
        "This page is generated by crossings/run_crossings.py (make crossings), outside CI. Do not edit it by hand.", "",
        "The shortest bench of each block was run once at each crossing of the specification's ranges that the three "
        "sign-off corners leave out, and every figure is compared with the limit of its own row.", "",
        "Crossings", "---------", "",
        *rst_table(["crossing", "transistors", "res, cap, hbt", "supply", "temperature"], crossings), "",
        "Every crossing sets vref = 1.0 V and vcm = 0.6 V.", "",
        "Conditions", "----------", "",
        "A row's own supply or temperature replaces the crossing's where the row sets one.", "",
        *rst_table(["bench", "condition at a crossing"], meanings), "",
        f"The trim bench runs sample {LARGEST_UNTRIMMED_SEED}, the sample of largest untrimmed offset over the 16 samples "
        "of the trim rows at tt, slow and fast. A row's samples always start at sample 1, so the run draws samples 1 to "
        f"{LARGEST_UNTRIMMED_SEED} and only sample {LARGEST_UNTRIMMED_SEED} is reported.", "",
        "Rows that the specification sets at the typical corner alone, and reported rows, are listed but not judged.", "",
        "Results", "-------", "",
        *rst_table(["block", "bench", "crossing", "condition", "row", "value", "limit", "status"], results), "",
        "Runs", "----", "",
        f"Run on {started:%Y-%m-%d} from ``{invocation}``, one signoff run for each bench and crossing. {source}", "",
        *rst_table(["command", "exit", "seconds"], runs), "",
    ]
    if failures:
        text += ["Failures", "--------", "", *[f"- {line}" for line in failures], ""]
    (ROOT / DOC).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", action="store_true", help="simulate the comparator from its schematic even where it is drawn")
    args = parser.parse_args()
    started = datetime.datetime.now()
    invocation = " ".join(["make crossings"] if os.environ.get("MAKELEVEL") else [shlex.quote(word) for word in ["crossings/run_crossings.py", *sys.argv[1:]]])
    jobs = max(1, int(os.environ.get("JOBS") or len(os.sched_getaffinity(0))))

    config = read_config(CONFIG)
    corners = own_corners()
    configured = {entry.get("name") for entry in config.get("bench", [])}
    source = drawn_source(config, args.schematic)

    names = [corner["name"] for corner in corners]
    plans, skipped = [], {}
    for block, bench in BENCHES:
        rows = rows_of(config, bench)
        if bench not in configured:
            skipped[bench] = f"no bench {bench} in the configuration"
        elif not rows:
            skipped[bench] = f"no row judges bench {bench}"
        else:
            samples = max(LARGEST_UNTRIMMED_SEED, 2) if any(row.get("samples") for row in rows) else 0
            plans += [(block, bench, corner, rows, samples) for corner in corners]

    # longest first, one core a run
    commands = [command(bench, corner["name"], samples, args.schematic) for _, bench, corner, _, samples in plans]
    longest = sorted(range(len(plans)), key=lambda index: -(plans[index][4] * 20 + (60 if plans[index][1] == "clock_gate" else 10)))
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {index: pool.submit(run, commands[index]) for index in longest}
        done = [(commands[index], futures[index].result()) for index in range(len(plans))]

    results, runs, failures = [], [], []
    for block, bench in BENCHES:
        if bench in skipped:
            results += [[block, bench, name, "", "", "", "", f"did not run: {skipped[bench]}"] for name in names]
            failures.append(f"{bench}: {skipped[bench]}")
    for plan, (words, result) in zip(plans, done):
        block, bench, corner, rows, samples = plan
        lines, failed = outcome(block, bench, corner["name"], corner, rows, samples, (words, result))
        results += lines
        runs.append([" ".join(shlex.quote(word) for word in words), str(result[0]), f"{result[2]:.0f}"])
        if failed:
            failures.append(f"{bench} at {corner['name']}: " + next(line[7] for line in lines if line[7].startswith(("did not run", "no value"))))
    order = {bench: index for index, (_, bench) in enumerate(BENCHES)}
    results.sort(key=lambda line: (order[line[1]], names.index(line[2])))

    write_doc(started, invocation, source, corners, results, runs, failures)
    missed = [line for line in results if line[7] == "missed"]
    for line in results:
        print(" | ".join(line))
    print(f"wrote {DOC}")
    if failures or missed:
        print(f"crossings: {len(failures)} runs failed, {len(missed)} rows missed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
