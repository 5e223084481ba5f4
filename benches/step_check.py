# ---------------------------------------------------------------------------
# step_check.py  rerun benches with their time step halved
# ---------------------------------------------------------------------------
"""Copies the sign-off configuration with every bench's transient step
halved, and compares the figures of a normal and a halved run.

    step_check.py write CONFIG FOLDER     halved decks and configuration
    step_check.py compare NORMAL HALVED   figures of two run folders

A run folder that does not exist is looked for as the one folder beside it
named after the corner and its conditions (ff_temp_70_vdd_1.62).

A figure is a printed name that ends in a unit (margin_mv, balance_lsb) or
a count (errors). It passes when it moves by less than LIMIT_PCT of the
larger of its two values and one unit of its scale (1 LSB, 10 mV, 1 ns),
or, for a count, by nothing at all. Other printed names are intermediate
measures and are not compared. compare exits 1 on any miss and 2 on
unreadable input.
"""

import pathlib
import re
import sys

LIMIT_PCT = 2.0
COUNTS = ("errors", "wrong", "failures", "reads")
FLOORS = {"lsb": 1.0, "mv": 10.0, "ns": 1.0, "v": 0.1, "pj": 1.0, "ua": 1.0,
          "pct": 1.0, "deg": 10.0, "s": 0.0}
# "name = value", or a measure's "name = value at= t" or "from= t to= t"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)"
                    r"(?:\s+[a-z]+=\s*[-+0-9.eE]+)*\s*$")
TRAN = re.compile(r"^(\s*tran\s+)(.*)$", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class StepError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip(), re.IGNORECASE)
    if not match:
        raise StepError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2).lower(), 1.0)


def step_index(words, line):
    """Index of the step argument: the maximum step, else the print step."""
    if len(words) >= 4:
        return 3
    if len(words) == 2:
        return 0
    raise StepError(f"tran line with {len(words)} arguments: {line.strip()}")


def halve_tran(line):
    """A control-section tran line with its step limit halved.

    With four or more arguments the fourth, the maximum step, is halved;
    with two, the print step is, which ngspice then takes as its limit.
    """
    match = TRAN.match(line)
    if not match:
        return line
    words = match.group(2).split()
    index = step_index(words, line)
    words[index] = f"{spice_number(words[index]) / 2:.6g}"
    return match.group(1) + " ".join(words)


SET = re.compile(r"^(\s*set\s+)([A-Za-z_][A-Za-z0-9_]*)(\s*=\s*)(\S+)\s*$")


def halve_deck(text):
    """The deck with each transient's step halved, where a step given as a
    control variable ($name) is halved at its set line."""
    lines = text.splitlines()
    variables = set()
    halved = []
    for line in lines:
        match = TRAN.match(line)
        if match:
            words = match.group(2).split()
            step = words[step_index(words, line)]
            if step.startswith("$"):
                variables.add(step[1:])
                halved.append(line)
                continue
        halved.append(halve_tran(line))
    for number, line in enumerate(halved):
        match = SET.match(line)
        if match and match.group(2) in variables:
            value = f"{spice_number(match.group(4)) / 2:.6g}"
            halved[number] = match.group(1) + match.group(2) + match.group(3) + value
            variables.discard(match.group(2))
    if variables:
        raise StepError(f"no set line for {sorted(variables)}")
    if halved == lines:
        raise StepError("the deck has no tran line")
    return "\n".join(halved) + "\n"


def write(config, folder):
    config = pathlib.Path(config)
    folder = pathlib.Path(folder)
    text = config.read_text()
    decks = re.findall(r'^deck\s*=\s*"([^"]+)"', text, re.MULTILINE)
    if not decks:
        raise StepError(f"{config} names no deck")
    for deck in decks:
        target = folder / deck
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(halve_deck(pathlib.Path(deck).read_text()))
        text = text.replace(f'"{deck}"', f'"{target}"')
    (folder / config.name).write_text(drop_faults(text))
    return decks


TABLE = re.compile(r"^\s*\[")


def drop_faults(text):
    """The configuration without its [[fault]] tables: planted faults belong
    to the sign-off run, not to this check. Each table runs to the next
    table header, so benches and rows after a fault are kept."""
    kept = []
    in_fault = False
    for line in text.splitlines():
        if TABLE.match(line):
            in_fault = line.strip() == "[[fault]]"
        if not in_fault:
            kept.append(line)
    return "\n".join(kept) + "\n"


def run_folder(path):
    """The run folder of one corner. A run at a corner with stated
    conditions is named after the corner and its conditions
    (ff_temp_70_vdd_1.62), so a missing folder is looked for as the one
    folder beside it whose name starts with the corner and an underscore."""
    path = pathlib.Path(path)
    if path.is_dir():
        return path
    matches = sorted(p for p in path.parent.glob(path.name + "_*") if p.is_dir())
    if len(matches) != 1:
        raise StepError(f"{len(matches)} run folders for {path}")
    return matches[0]


def figures(folder):
    """name = number lines of every log in a run folder, last one wins."""
    found = {}
    logs = sorted(run_folder(folder).glob("*.log"))
    if not logs:
        raise StepError(f"no log in {folder}")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    if not found:
        raise StepError(f"no figure in the logs of {folder}")
    return found


def unit_floor(name):
    """The scale floor of a figure, or None for an intermediate measure."""
    suffix = name.rsplit("_", 1)[-1].lower()
    if "_" in name and suffix in FLOORS:
        return FLOORS[suffix]
    return None


def compare(normal, halved):
    """Rows of (name, normal, halved, change in percent, passed)."""
    rows = []
    for name in sorted(set(normal) | set(halved)):
        if name == "cpu_s":
            continue
        floor = unit_floor(name)
        count = name.split("_")[0] in COUNTS
        if not count and floor is None:
            continue
        if name not in normal or name not in halved:
            rows.append((name, normal.get(name), halved.get(name), None, False))
            continue
        before, after = normal[name], halved[name]
        if count:
            passed = before == after
            change = 0.0 if passed else None
        else:
            scale = max(abs(before), abs(after), floor)
            change = 0.0 if scale == 0 else 100.0 * abs(after - before) / scale
            passed = change < LIMIT_PCT
        rows.append((name, before, after, change, passed))
    return rows


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "write":
            for deck in write(argv[2], argv[3]):
                print(f"halved {deck}")
            return 0
        if len(argv) == 4 and argv[1] == "compare":
            rows = compare(figures(argv[2]), figures(argv[3]))
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (OSError, StepError) as error:
        print(f"step_check: {error}", file=sys.stderr)
        return 2
    missed = 0
    for name, before, after, change, passed in rows:
        shown = "n/a" if change is None else f"{change:.2f} %"
        print(f"{name:24s} {before!s:>14} {after!s:>14} {shown:>9}  {'ok' if passed else 'MOVED'}")
        missed += not passed
    print(f"step_misses = {missed}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
