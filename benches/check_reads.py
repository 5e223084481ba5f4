# ---------------------------------------------------------------------------
# check_reads.py  count misread words in a bench's DOUT record
# ---------------------------------------------------------------------------
"""Reads the DOUT record that a deck wrote with wrdata and prints errors.

Usage: check_reads.py SEQUENCE [RECORD VDD]

RECORD defaults to dout.dat in $SIGNOFF_DIR and VDD to $SIGNOFF_VDD.

The record holds ngspice wrdata columns: time and value of DOUT3, DOUT2,
DOUT1 and DOUT0, in that order, and optionally of VPP. A bit counts as read
only when it lies within 30% of a rail at the sample instant. With VPP, the
lowest and highest VPP over the word-line pulse of every write are printed.
"""

import os
import sys

import numpy as np

import stimulus


class RecordError(Exception):
    pass


def load_record(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] not in (8, 10):
        raise RecordError(f"{path}: expected 8 or 10 columns of wrdata, got {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time is not monotonic")
    vpp = data[:, 9] if data.shape[1] == 10 else None
    return time, data[:, [1, 3, 5, 7]], vpp


def bit_at(time, trace, instant, vdd):
    if instant < time[0] or instant > time[-1]:
        raise RecordError(f"sample at {instant:.4g} s lies outside the record")
    value = float(np.interp(instant, time, trace))
    if value >= 0.7 * vdd:
        return 1
    if value <= 0.3 * vdd:
        return 0
    return None


def count_errors(cycles, time, douts, vdd):
    """Words whose four DOUT bits do not all match the expected word."""
    errors = []
    reads = 0
    instants = stimulus.sample_times(cycles)
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        reads += 1
        instant = instants[index]
        word = 0
        for group in range(4):
            bit = bit_at(time, douts[:, 3 - group], instant, vdd)
            if bit is None:
                word = None
                break
            word |= bit << group
        if word != cycle.expect:
            errors.append((index, cycle, word))
    if reads == 0:
        raise RecordError("the sequence has no read")
    return reads, errors


# VPP is judged from 4 ns after the edge, once the bootstrap has settled,
# to 2 ns before CLK falls.
VPP_FROM = 4e-9
VPP_TO = 18e-9


def vpp_during_writes(cycles, time, vpp):
    edges = stimulus.edge_times(cycles)
    lows, highs = [], []
    for edge, cycle in zip(edges, cycles):
        if not cycle.we or cycle.stby:
            continue
        inside = (time >= edge + VPP_FROM) & (time <= edge + VPP_TO)
        if not np.any(inside):
            raise RecordError(f"no VPP sample in the write at {edge:.4g} s")
        lows.append(vpp[inside].min())
        highs.append(vpp[inside].max())
    if not lows:
        raise RecordError("the sequence has no write")
    return min(lows), max(highs)


def main(argv):
    if len(argv) == 2:
        folder = os.environ.get("SIGNOFF_DIR")
        vdd_text = os.environ.get("SIGNOFF_VDD")
        if folder is None or vdd_text is None:
            print("check_reads: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
            return 2
        name, path = argv[1], os.path.join(folder, "dout.dat")
    elif len(argv) == 4:
        name, path, vdd_text = argv[1:]
    else:
        print(__doc__, file=sys.stderr)
        return 2
    if name not in stimulus.SEQUENCES:
        print(f"unknown sequence {name}", file=sys.stderr)
        return 2
    try:
        vdd = float(vdd_text)
        time, douts, vpp = load_record(path)
        cycles = stimulus.SEQUENCES[name]()
        reads, errors = count_errors(cycles, time, douts, vdd)
        if vpp is not None:
            vpp_low, vpp_high = vpp_during_writes(cycles, time, vpp)
    except (RecordError, ValueError) as error:
        print(f"check_reads: {error}", file=sys.stderr)
        return 1
    for index, cycle, word in errors[:20]:
        shown = "undecided" if word is None else f"{word:04b}"
        print(f"misread cycle {index}: word ({cycle.row}, {cycle.column}) "
              f"expected {cycle.expect:04b}, read {shown}")
    print(f"reads = {reads}")
    if vpp is not None:
        print(f"vpp_write_min_v = {vpp_low:.4f}")
        print(f"vpp_write_max_v = {vpp_high:.4f}")
    figures = dict.fromkeys(cycle.figure for cycle in stimulus.SEQUENCES[name]()
                            if cycle.expect is not None)
    for figure in figures:
        count = sum(1 for _, cycle, _ in errors if cycle.figure == figure)
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
