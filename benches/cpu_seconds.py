# ---------------------------------------------------------------------------
# cpu_seconds.py  CPU time of the calling ngspice process
# ---------------------------------------------------------------------------
"""Prints cpu_s = N, the user and system CPU seconds of the nearest ngspice
ancestor of this process. A deck calls it with `shell` at its end."""

import os
import sys


def read_stat(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def ngspice_ticks(pid):
    for _ in range(8):
        if pid <= 1:
            break
        name, parent, ticks = read_stat(pid)
        if name.startswith("ngspice"):
            return ticks
        pid = parent
    raise LookupError("no ngspice among the calling processes")


def main():
    try:
        ticks = ngspice_ticks(os.getppid())
    except (OSError, LookupError, ValueError) as error:
        print(f"cpu_seconds: {error}", file=sys.stderr)
        return 1
    print(f"\ncpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
