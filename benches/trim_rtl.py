# ---------------------------------------------------------------------------
# trim_rtl.py  trim controller bench and reset test in Icarus
# ---------------------------------------------------------------------------
"""Compiles and runs the trim controller's self-checking bench on the model
and its reset test, and prints failures and unknown_outputs.

Usage: trim_rtl.py [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, else build/trim_rtl. Each run's own output
is kept there as trim_bench.out and trim_reset.out.
"""

import os
import re
import subprocess
import sys

# The model's package must be compiled ahead of the bench that reads it.
BENCH_SOURCES = ["model/gamet_array.sv", "rtl/gamet_trim.sv", "tb/gamet_trim_tb.sv"]
RESET_SOURCES = ["tb/gamet_trim_reset.sv", "rtl/gamet_trim.sv"]
INCLUDE_DIRS = ["model"]

DIES = 24
CASES = (["typical"] + [f"normal_{die:02d}" for die in range(1, DIES + 1)]
         + ["dead_zero", "dead_one", "inverted", "settling", "restart_a", "restart_b"])

CASE_LINE = re.compile(r"^case (\w+) seed (\d+): (.*) failures (\d+)$")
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


def parse_bench(text):
    """Total failures of the bench, checked against its case lines."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE_LINE.match(line.strip())
        if match is None:
            raise BenchError(f"unparsed case line: {line.strip()}")
        name, _, _, failures = match.groups()
        if name in results:
            raise BenchError(f"case {name} is printed twice")
        results[name] = int(failures)
    missing = [name for name in CASES if name not in results]
    if missing:
        raise BenchError(f"missing cases: {' '.join(missing)}")
    extra = [name for name in results if name not in CASES]
    if extra:
        raise BenchError(f"unknown cases: {' '.join(extra)}")

    found = figures(text)
    if count(found, "cases") != len(CASES):
        raise BenchError(f"the bench ran {found['cases']} cases, not {len(CASES)}")
    total = count(found, "failures")
    if total != sum(results.values()):
        raise BenchError(f"failures = {total} differs from the case lines' "
                         f"{sum(results.values())}")
    return total, results


def parse_reset(text):
    return count(figures(text), "unknown_outputs")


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


def simulate(name, top, sources, folder):
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"missing source {source}")
    program = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.out")
    if os.path.exists(log):
        os.remove(log)
    includes = [f"-I{path}" for path in INCLUDE_DIRS]
    run(["iverilog", "-g2012", "-Wall", "-o", program, "-s", top, *includes, *sources], log)
    return run(["vvp", "-n", program], log)


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "build/trim_rtl")
    os.makedirs(folder, exist_ok=True)
    try:
        bench_text = simulate("trim_bench", "gamet_trim_tb", BENCH_SOURCES, folder)
        failures, _ = parse_bench(bench_text)
        reset_text = simulate("trim_reset", "gamet_trim_reset", RESET_SOURCES, folder)
        unknown = parse_reset(reset_text)
    except BenchError as error:
        print(f"trim_rtl: {error}", file=sys.stderr)
        return 1
    lines = {line.split()[1]: line for line in bench_text.splitlines()
             if line.startswith("case ")}
    for name in CASES:
        print(lines[name])
    for line in reset_text.splitlines():
        if line.startswith("unknown "):
            print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
