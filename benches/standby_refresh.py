# ---------------------------------------------------------------------------
# standby_refresh.py  standby current with refresh, macro and control top
# ---------------------------------------------------------------------------
"""Adds the control top's standby current from its flow to the macro's
average standby current with refresh, and prints the total.

Usage: standby_refresh.py [LOG INCLUDE]

LOG defaults to run.log in $SIGNOFF_DIR, the refresh_stby deck's output,
and INCLUDE to flow/ctrl_standby.inc.
"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "flow" / "ctrl_standby.inc"

FIGURE = re.compile(r"^macro_refresh_ua = (\S+)$")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FigureError(f"{what} = {text} is not a number") from error
    if value != value or value in (float("inf"), float("-inf")):
        raise FigureError(f"{what} = {text} is not finite")
    return value


def macro_current(log_text):
    """The deck's macro_refresh_ua, printed exactly once."""
    found = [FIGURE.match(line.strip()) for line in log_text.splitlines()]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise FigureError(f"expected one macro_refresh_ua line, found {len(found)}")
    value = number(found[0], "macro_refresh_ua")
    if value <= 0:
        raise FigureError(f"macro_refresh_ua = {value} is not a supply current")
    return value


def control_current(include_text):
    """The control top's standby current: its power over the library's voltage."""
    values = {}
    for line in include_text.splitlines():
        match = PARAM.match(line)
        if match is None:
            continue
        name, text = match.groups()
        if name in values:
            raise FigureError(f"{name} is given twice")
        values[name] = number(text, name)
    for name in ("ctrl_standby_uw", "ctrl_library_v"):
        if name not in values:
            raise FigureError(f"no {name} in the include")
    if values["ctrl_standby_uw"] <= 0 or values["ctrl_library_v"] <= 0:
        raise FigureError("the include holds a power or a voltage that is not positive")
    return values["ctrl_standby_uw"] / values["ctrl_library_v"]


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error


def main(argv):
    if len(argv) == 1:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("standby_refresh: SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        log, include = pathlib.Path(folder) / "run.log", INCLUDE
    elif len(argv) == 3:
        log, include = argv[1:]
    else:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        macro = macro_current(read(log))
        control = control_current(read(include))
    except FigureError as error:
        print(f"standby_refresh: {error}", file=sys.stderr)
        return 1
    print(f"ctrl_standby_ua = {control:.4f}")
    print(f"standby_refresh_ua = {macro + control:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
