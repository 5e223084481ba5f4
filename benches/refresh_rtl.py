# ---------------------------------------------------------------------------
# refresh_rtl.py  refresh sequencer bench and reset test in Icarus
# ---------------------------------------------------------------------------
"""Compiles and runs the refresh sequencer's self-checking bench on the
model at sf and the control top's reset test, and prints failures,
unknown_outputs and lost_without_refresh.

Usage: refresh_rtl.py [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, else build/refresh_rtl. Each run's own
output is kept there as refresh_bench.out and refresh_reset.out.
"""

import os
import re
import resource
import subprocess
import sys

# The model's package must be compiled ahead of the bench that reads it.
BENCH_SOURCES = ["model/gamet_array.sv", "rtl/gamet_refresh.sv", "rtl/gamet_ctrl.sv",
                 "rtl/gamet_trim.sv", "tb/gamet_refresh_tb.sv"]
RESET_SOURCES = ["tb/gamet_refresh_reset.sv", "rtl/gamet_refresh.sv", "rtl/gamet_ctrl.sv",
                 "rtl/gamet_trim.sv"]
INCLUDE_DIRS = ["model"]
DEFINES = ["GAMET_SF_PARAMS"]

# ---------------------------------------------------------------- bench shape
DIES = 8
OFF_DIES = 2
CYCLES = 80000
CASES = ([(f"refresh_{die:02d}", die, 1) for die in range(1, DIES + 1)]
         + [(f"off_{die:02d}", die, 0) for die in range(1, OFF_DIES + 1)])

ACTIVITY = ["cycles", "reads", "writes", "held", "late", "standbys", "bursts",
            "wake_bursts", "test_bursts", "preempts", "test_sessions", "max_gap",
            "retention"]
DATA = ["misreads", "cells_low", "writeback"]
PROTOCOL = ["dropped", "stray", "broken", "replaced", "unwoken", "early_stby",
            "asleep_access", "stalled", "test_missed", "late_refresh", "unknown",
            "unexercised", "trim_wrong"]
FIELDS = ACTIVITY + DATA + PROTOCOL + ["failures", "lost"]

CASE_LINE = re.compile(r"^case (\w+) seed (\d+) refresh ([01]): (.*)$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match is None:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = value
    return found


def count(found, name):
    if name not in found:
        raise BenchError(f"no {name} line")
    value = found[name]
    if not value.isdigit():
        raise BenchError(f"{name} = {value} is not a count")
    return int(value)


def parse_case(line):
    """Name and fields of one case line, its sums checked."""
    match = CASE_LINE.match(line.strip())
    if match is None:
        raise BenchError(f"unparsed case line: {line.strip()}")
    name, seed, refresh, rest = match.groups()
    words = rest.split()
    keys = words[0::2]
    values = words[1::2]
    if keys != FIELDS or len(values) != len(FIELDS):
        raise BenchError(f"unparsed case line: {line.strip()}")
    if not all(value.isdigit() for value in values):
        raise BenchError(f"unparsed case line: {line.strip()}")
    fields = dict(zip(keys, map(int, values)))
    fields["seed"] = int(seed)
    fields["refresh"] = int(refresh)

    # Without refresh the data lost is the case's own figure, not a failure.
    data = sum(fields[key] for key in DATA)
    protocol = sum(fields[key] for key in PROTOCOL)
    failures, lost = (data + protocol, 0) if fields["refresh"] else (protocol, data)
    if fields["failures"] != failures or fields["lost"] != lost:
        raise BenchError(f"case {name} does not add up: failures {fields['failures']} "
                         f"lost {fields['lost']} against {failures} and {lost}")
    return name, fields


def parse_bench(text):
    """Totals of the bench, checked against its case lines."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        name, fields = parse_case(line)
        if name in results:
            raise BenchError(f"case {name} is printed twice")
        results[name] = fields

    expected = {name: (seed, refresh) for name, seed, refresh in CASES}
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError(f"missing cases: {' '.join(missing)}")
    extra = [name for name in results if name not in expected]
    if extra:
        raise BenchError(f"unknown cases: {' '.join(extra)}")
    for name, fields in results.items():
        if (fields["seed"], fields["refresh"]) != expected[name]:
            raise BenchError(f"case {name} ran seed {fields['seed']} "
                             f"refresh {fields['refresh']}")
        if fields["cycles"] != CYCLES:
            raise BenchError(f"case {name} ran {fields['cycles']} cycles, not {CYCLES}")

    found = figures(text)
    if count(found, "cases") != len(CASES):
        raise BenchError(f"the bench ran {found['cases']} cases, not {len(CASES)}")
    if count(found, "cycles") != CYCLES:
        raise BenchError(f"the bench ran {found['cycles']} cycles, not {CYCLES}")
    failures = count(found, "failures")
    lost = count(found, "lost_without_refresh")
    if failures != sum(fields["failures"] for fields in results.values()):
        raise BenchError(f"failures = {failures} differs from the case lines' sum")
    if lost != sum(fields["lost"] for fields in results.values()):
        raise BenchError(f"lost_without_refresh = {lost} differs from the case lines' sum")
    return failures, lost, results


def parse_reset(text):
    return count(figures(text), "unknown_outputs")


def summary(results):
    """Activity over the cases with refresh, for the log and the datasheet."""
    on = [fields for fields in results.values() if fields["refresh"]]
    totals = {key: sum(fields[key] for fields in on)
              for key in ["reads", "writes", "held", "late", "standbys", "bursts",
                          "wake_bursts", "test_bursts", "preempts", "test_sessions"]}
    totals["max_gap_cycles"] = max(fields["max_gap"] for fields in on)
    totals["retention_cycles"] = min(fields["retention"] for fields in results.values())
    return totals


# ---------------------------------------------------------------- runs
def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def simulate(name, top, sources, folder, defines=()):
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"missing source {source}")
    program = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.out")
    if os.path.exists(log):
        os.remove(log)
    options = [f"-I{path}" for path in INCLUDE_DIRS] + [f"-D{define}" for define in defines]
    run(["iverilog", "-g2012", "-Wall", "-o", program, "-s", top, *options, *sources], log)
    return run(["vvp", "-n", program], log)


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "build/refresh_rtl")
    os.makedirs(folder, exist_ok=True)
    try:
        bench_text = simulate("refresh_bench", "gamet_refresh_tb", BENCH_SOURCES, folder,
                              DEFINES)
        failures, lost, results = parse_bench(bench_text)
        reset_text = simulate("refresh_reset", "gamet_refresh_reset", RESET_SOURCES, folder)
        unknown = parse_reset(reset_text)
    except BenchError as error:
        print(f"refresh_rtl: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    for line in bench_text.splitlines():
        if line.startswith("case "):
            print(line)
    for line in reset_text.splitlines():
        if line.startswith("unknown "):
            print(line)
    for name, value in summary(results).items():
        print(f"{name} = {value}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"lost_without_refresh = {lost}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
