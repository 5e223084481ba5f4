# ---------------------------------------------------------------------------
# stimulus.py  cycle sequences and PWL pin drive for the benches
# ---------------------------------------------------------------------------
"""Cycle-level test sequences of the GAMET benches.

A sequence is a list of Cycle records. Cycle k is registered by the macro at
the k-th rising edge of CLK, t = FIRST_EDGE + k * PERIOD, and its pins change
LAUNCH after the previous edge, as a CPU launches them. Running this file
writes one SPICE include per bench into the folder given.
"""

import argparse
import pathlib
from dataclasses import dataclass

PERIOD = 40e-9
FIRST_EDGE = 20e-9
LAUNCH = 0.5e-9
EDGE = 0.2e-9
SAMPLE = 19e-9
RAMP = 100e-9
SOURCE_OHMS = 100

PINS = (["STBY", "WE", "RE", "A3", "A2", "A1", "A0", "CS1", "CS0"]
        + [f"DIN{bit}" for bit in range(15, -1, -1)]
        + ["TRIM3", "TRIM2", "TRIM1", "TRIM0"])


@dataclass
class Cycle:
    stby: int = 0
    we: int = 0
    re: int = 0
    row: int = 0
    column: int = 0
    din: int = 0
    trim: int = 8
    expect: int | None = None
    label: str = ""
    figure: str = "errors"
    hold: float = 0.0

    def pins(self):
        levels = {"STBY": self.stby, "WE": self.we, "RE": self.re}
        for bit in range(4):
            levels[f"A{bit}"] = (self.row >> bit) & 1
            levels[f"TRIM{bit}"] = (self.trim >> bit) & 1
        for bit in range(2):
            levels[f"CS{bit}"] = (self.column >> bit) & 1
        for bit in range(16):
            levels[f"DIN{bit}"] = (self.din >> bit) & 1
        return levels


def edge_times(cycles):
    """Rising edges of CLK; a cycle's hold keeps CLK low that much longer."""
    times = []
    held = 0.0
    for index, cycle in enumerate(cycles):
        held += cycle.hold
        times.append(FIRST_EDGE + index * PERIOD + held)
    return times


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def sample_times(cycles):
    return [edge + SAMPLE for edge in edge_times(cycles)]


# ---------------------------------------------------------------- data
def checkerboard_row(row):
    """DIN of one row: cell (r, c) holds (r + c) mod 2."""
    return sum(((row + column) % 2) << column for column in range(16))


def word_of_row(din, column):
    """Word (A, CS) of a row: bit g is cell (A, 4g + CS)."""
    return sum(((din >> (4 * group + column)) & 1) << group for group in range(4))


def address_row(row):
    """DIN of one row so that word (A, CS) reads (A + CS) mod 16."""
    din = 0
    for column in range(4):
        word = (row + column) % 16
        for group in range(4):
            din |= ((word >> group) & 1) << (4 * group + column)
    return din


# ---------------------------------------------------------------- sequences
def wake(count_standby=5, count_idle=2):
    return ([Cycle(stby=1, label="standby")] * count_standby
            + [Cycle(label="wake")] * count_idle)


def march():
    """Checkerboard in 16 row writes and 64 word reads."""
    cycles = wake()
    rows = {}
    for row in range(16):
        rows[row] = checkerboard_row(row)
        cycles.append(Cycle(we=1, row=row, din=rows[row], label="write checkerboard"))
    for row in range(16):
        for column in range(4):
            cycles.append(Cycle(re=1, row=row, column=column,
                                expect=word_of_row(rows[row], column),
                                label="read checkerboard"))
    cycles.append(Cycle(label="idle"))
    return cycles


def address():
    """Words that differ from row to row and column to column.

    They catch a merged row, a merged column and swapped DOUT bits, which a
    checkerboard hides.
    """
    cycles = wake(count_standby=1)
    rows = {}
    for row in range(16):
        rows[row] = address_row(row)
        cycles.append(Cycle(we=1, row=row, din=rows[row], label="write address"))
    for row in range(16):
        cycles.append(Cycle(re=1, row=row, column=0,
                            expect=word_of_row(rows[row], 0), label="read address"))
    for column in range(4):
        cycles.append(Cycle(re=1, row=5, column=column,
                            expect=word_of_row(rows[5], column), label="read address"))
    cycles.append(Cycle(label="idle"))
    return cycles


def energy():
    """Checkerboard row 0, then repeated reads of word (0, 0)."""
    cycles = wake(count_standby=1)
    cycles.append(Cycle(we=1, row=0, din=checkerboard_row(0), label="write"))
    cycles.append(Cycle(we=1, row=1, din=checkerboard_row(1), label="write"))
    for _ in range(4):
        cycles.append(Cycle(re=1, row=0, column=0, expect=0, label="read"))
    cycles.append(Cycle(label="idle"))
    return cycles


RETENTION_WAITS = (("errors_10us", 10e-6), ("errors_100us", 100e-6))


def retention():
    """Write ones to row 0, stop CLK low with WBL at 0 V, read at 10 and 100 us.

    Each wait counts from the rising edge of the write cycle to the rising
    edge of the first read after it.
    """
    cycles = wake(count_standby=1)
    write_index = len(cycles)
    cycles.append(Cycle(we=1, row=0, din=0xFFFF, label="write ones"))
    for figure, wait in RETENTION_WAITS:
        elapsed = edge_times(cycles + [Cycle()])[-1] - edge_times(cycles)[write_index]
        hold = wait - elapsed
        for column in range(4):
            cycles.append(Cycle(re=1, row=0, column=column, expect=0xF, label="read ones",
                                figure=figure, hold=hold if column == 0 else 0.0))
        cycles.append(Cycle(label="idle"))
    return cycles


def standby_entry():
    """A write and a read, each with STBY rising in the cycle after it.

    STBY rises LAUNCH after the edge of the access, so the access must
    complete. The row is read back after the wake-up time of two cycles.
    """
    row = 3
    din = checkerboard_row(row)
    cycles = wake(count_standby=1)
    cycles.append(Cycle(we=1, row=row, din=din, label="write, standby next"))
    cycles += [Cycle(stby=1, label="standby")] * 2
    cycles += [Cycle(label="wake")] * 2
    cycles.append(Cycle(re=1, row=row, column=0, expect=word_of_row(din, 0), label="read back"))
    cycles.append(Cycle(re=1, row=row, column=1, expect=word_of_row(din, 1),
                        label="read back, standby next"))
    cycles += [Cycle(stby=1, label="standby")] * 2
    cycles += [Cycle(label="wake")] * 2
    for column in (2, 3):
        cycles.append(Cycle(re=1, row=row, column=column, expect=word_of_row(din, column),
                            label="read back"))
    cycles.append(Cycle(label="idle"))
    return cycles


STANDBY_HOLD = 400e-9


STANDBY_RUNNING = 12


def standby():
    """A write and a read, then standby with CLK stopped low and then running.

    The read leaves DOUT at 0000. The sense amplifiers' output latches leak
    more holding 0 than 1 at ff, and without a read their state is whatever
    the operating point left.
    """
    cycles = wake(count_standby=1)
    cycles.append(Cycle(we=1, row=0, din=checkerboard_row(0), label="write"))
    cycles.append(Cycle(re=1, row=0, column=0, expect=0, label="read"))
    cycles.append(Cycle(stby=1, label="standby"))
    cycles.append(Cycle(stby=1, label="standby", hold=STANDBY_HOLD))
    cycles += [Cycle(stby=1, label="standby, clock running")] * STANDBY_RUNNING
    return cycles


# ---------------------------------------------------------------- read cycles
# The read bench is paced by its sequencer (tb/gamet_read_seq.sv) in d_cosim.
# Macro cycle k of that run starts at edge_time(k). It reads the last offset
# step in READ_OFFSET_CYCLE, the trimmed words (0, 0) and (0, 1) in
# READ_ZERO_CYCLE and READ_ONE_CYCLE, and word (0, 0) and word (1, 0) in turn
# from RIPPLE_FIRST_CYCLE on. The deck takes these numbers from the include
# that read_cycles_include() writes; test_stimulus.py checks them against the
# sequencer in Icarus. The column bench reads under ripple from its cycle 4 on.
READ_OFFSET_CYCLE = 16
READ_ZERO_CYCLE = 45
READ_ONE_CYCLE = 46
RIPPLE_FIRST_CYCLE = 50
COLUMN_FIRST_CYCLE = 4
RIPPLE_READS = 16
RIPPLE_PEAK = 0.05
RIPPLE_PERIOD = 20e-9
RIPPLE_EDGE = 1e-9
RIPPLE_PHASES = 8


def ripple_points(first_cycle=RIPPLE_FIRST_CYCLE):
    """Square ripple whose phase steps by 2.5 ns at each read's precharge.

    Reads 2p and 2p + 1 share phase p, so every phase meets both data.
    Inside a read window the ripple is high for half a period from the
    window's start plus p times 2.5 ns. Window times are counted in whole
    steps of 2.5 ns to keep the edges exact.
    """
    step = RIPPLE_PERIOD / RIPPLE_PHASES
    half = RIPPLE_PHASES // 2
    window = round(PERIOD / step)
    changes = []
    for read in range(RIPPLE_READS):
        start = edge_time(first_cycle + read) - PERIOD / 2
        phase = read // 2
        for position in range(window):
            since = (position - phase) % RIPPLE_PHASES
            if position == 0 or since in (0, half):
                level = RIPPLE_PEAK if since < half else -RIPPLE_PEAK
                changes.append((start + position * step, level))
    end = edge_time(first_cycle + RIPPLE_READS) - PERIOD / 2
    changes.append((end, 0.0))

    points = [(0.0, 0.0)]
    for when, level in changes:
        if level != points[-1][1]:
            points.append((when, points[-1][1]))
            points.append((when + RIPPLE_EDGE, level))
    return points


def ripple_include(first_cycle=RIPPLE_FIRST_CYCLE, bench="read"):
    text = " ".join(f"{time:.6g} {value:.4g}" for time, value in ripple_points(first_cycle))
    return (f"* generated by benches/stimulus.py, ripple of the {bench} bench\n"
            f"VRIPPLE vdd_source vdd_rippled PWL({text})\n")


def read_cycles_include():
    """The read bench's cycle numbers as parameters of its control section."""
    numbers = {"offset_cycle": READ_OFFSET_CYCLE, "zero_cycle": READ_ZERO_CYCLE,
               "one_cycle": READ_ONE_CYCLE, "ripple_first": RIPPLE_FIRST_CYCLE,
               "ripple_last": RIPPLE_FIRST_CYCLE + RIPPLE_READS - 1}
    lines = ["* generated by benches/stimulus.py, cycles of the read bench"]
    lines += [f".csparam {name}={value}" for name, value in numbers.items()]
    return "\n".join(lines) + "\n"


SEQUENCES = {"march": march, "address": address, "energy": energy, "retention": retention,
             "standby": standby, "stby_entry": standby_entry}


# ---------------------------------------------------------------- SPICE
def pwl_points(levels, edges):
    """Time and level pairs of one pin; level changes LAUNCH after each edge."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = edges[index - 1] + LAUNCH
            points.append((start, levels[index - 1]))
            points.append((start + EDGE, levels[index]))
    return points


def clock_points(edges):
    """CLK high for half a period from each edge, low otherwise."""
    points = [(0.0, 0)]
    for edge in edges:
        points.append((edge - EDGE / 2, 0))
        points.append((edge + EDGE / 2, 1))
        points.append((edge + PERIOD / 2 - EDGE / 2, 1))
        points.append((edge + PERIOD / 2 + EDGE / 2, 0))
    return points


def spice_level(level):
    return "{vdd}" if level else "0"


def spice_include(cycles, supply_ramp):
    lines = [f"* generated by benches/stimulus.py, {len(cycles)} cycles"]
    if supply_ramp:
        lines.append(f"VSUPPLY vdd_source 0 PWL(0 0 {RAMP:.4g} {{vdd}})")
    else:
        lines.append("VSUPPLY vdd_source 0 {vdd}")
    edges = edge_times(cycles)
    text = " ".join(f"{time:.7g} {spice_level(level)}" for time, level in clock_points(edges))
    lines.append(f"VCLK clk_source 0 PWL({text})")
    lines.append(f"RCLK clk_source CLK {SOURCE_OHMS}")
    for pin in PINS:
        levels = [cycle.pins()[pin] for cycle in cycles]
        points = pwl_points(levels, edges)
        text = " ".join(f"{time:.7g} {spice_level(level)}" for time, level in points)
        if pin == "STBY" and supply_ramp:
            # STBY rises with the supply so that the macro wakes in standby
            text = text.replace("0 {vdd}", f"0 0 {RAMP:.4g} {{vdd}}", 1)
        lines.append(f"V{pin} {pin.lower()}_source 0 PWL({text})")
        lines.append(f"R{pin} {pin.lower()}_source {pin} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the bench stimulus includes")
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    for name, make in SEQUENCES.items():
        cycles = make()
        (args.folder / f"{name}.inc").write_text(spice_include(cycles, name == "march"))
        end = edge_times(cycles)[-1] + PERIOD
        print(f"{name}: {len(cycles)} cycles, {end * 1e9:.0f} ns")
    (args.folder / "read_ripple.inc").write_text(ripple_include())
    (args.folder / "read_cycles.inc").write_text(read_cycles_include())
    (args.folder / "column_ripple.inc").write_text(ripple_include(COLUMN_FIRST_CYCLE, "column"))


if __name__ == "__main__":
    main()
