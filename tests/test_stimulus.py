# ---------------------------------------------------------------------------
# test_stimulus.py  bench sequences, pin drive and ripple
# ---------------------------------------------------------------------------
import pathlib
import subprocess

import pytest

import stimulus


def test_checkerboard_rows():
    assert stimulus.checkerboard_row(0) == 0xAAAA
    assert stimulus.checkerboard_row(1) == 0x5555


def test_word_of_row_picks_column_of_each_group():
    # bit g of word (A, CS) is cell (A, 4g + CS)
    din = 1 << 1 | 1 << 6 | 1 << 15
    assert stimulus.word_of_row(din, 1) == 0b0001
    assert stimulus.word_of_row(din, 2) == 0b0010
    assert stimulus.word_of_row(din, 3) == 0b1000
    assert stimulus.word_of_row(din, 0) == 0


def test_address_rows_give_distinct_words():
    for row in range(16):
        din = stimulus.address_row(row)
        assert [stimulus.word_of_row(din, cs) for cs in range(4)] == [
            (row + cs) % 16 for cs in range(4)]


def test_march_reads():
    cycles = stimulus.march()
    reads = [cycle for cycle in cycles if cycle.expect is not None]
    assert len(reads) == 64
    assert sum(cycle.we for cycle in cycles) == 16
    assert all(cycle.expect == (0xF if (cycle.row + cycle.column) % 2 else 0)
               for cycle in reads)


def test_address_reads():
    cycles = stimulus.address()
    reads = [cycle for cycle in cycles if cycle.expect is not None]
    assert len(reads) == 16 + 4
    assert sum(cycle.we for cycle in cycles) == 16
    # rows 0 and 8 differ, so a merged A3 shows
    column_zero = {cycle.row: cycle.expect for cycle in reads if cycle.column == 0}
    assert column_zero[0] != column_zero[8]
    assert len({cycle.expect for cycle in reads if cycle.row == 5}) == 4


def test_pins_change_after_the_edge():
    levels = [0, 1, 1, 0]
    edges = [20e-9, 60e-9, 100e-9, 140e-9]
    points = stimulus.pwl_points(levels, edges)
    assert points[0] == (0.0, 0)
    assert points[1] == pytest.approx((20.5e-9, 0))
    assert points[2] == pytest.approx((20.7e-9, 1))
    assert points[3] == pytest.approx((100.5e-9, 1))
    assert points[4] == pytest.approx((100.7e-9, 0))


def test_hold_delays_later_edges():
    cycles = [stimulus.Cycle(), stimulus.Cycle(hold=1e-6), stimulus.Cycle()]
    assert stimulus.edge_times(cycles) == pytest.approx([20e-9, 1.06e-6, 1.1e-6])


def test_retention_waits():
    cycles = stimulus.retention()
    edges = stimulus.edge_times(cycles)
    write = next(i for i, cycle in enumerate(cycles) if cycle.we)
    for figure, wait in stimulus.RETENTION_WAITS:
        first = next(i for i, cycle in enumerate(cycles) if cycle.figure == figure)
        assert edges[first] - edges[write] == pytest.approx(wait)


def ripple_at(time):
    points = stimulus.ripple_points()
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


@pytest.mark.parametrize("read", range(stimulus.RIPPLE_READS))
def test_ripple_phase_steps_each_precharge(read):
    # high for 10 ns from start + phase * 2.5 ns, low for the next 10 ns
    start = stimulus.edge_time(stimulus.RIPPLE_FIRST_CYCLE + read) - 20e-9
    shift = (read // 2) * 2.5e-9
    assert ripple_at(start + shift + 5e-9) == pytest.approx(0.05)
    assert ripple_at(start + shift + 15e-9) == pytest.approx(-0.05)
    if shift + 25e-9 < 39e-9:
        assert ripple_at(start + shift + 25e-9) == pytest.approx(0.05)
    if shift > 6e-9:
        # the part of the window ahead of the phase is the end of a high half
        assert ripple_at(start + shift - 5e-9) == pytest.approx(-0.05)


def test_ripple_is_off_outside_the_reads():
    start = stimulus.edge_time(stimulus.RIPPLE_FIRST_CYCLE) - 20e-9
    end = stimulus.edge_time(stimulus.RIPPLE_FIRST_CYCLE + stimulus.RIPPLE_READS) - 20e-9
    assert ripple_at(start - 1e-9) == 0
    assert ripple_at(end + 2e-9) == 0
    times = [time for time, _ in stimulus.ripple_points()]
    assert times == sorted(times)


ROOT = pathlib.Path(__file__).resolve().parents[1]


def sequencer_reads(tmp_path):
    """(cycle, a, cs, force) of every read of the read bench's sequencer."""
    program = tmp_path / "read_seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program),
                    str(ROOT / "tests/cases/read_seq/tb.sv"),
                    str(ROOT / "tb/gamet_read_seq.sv"), str(ROOT / "rtl/gamet_trim.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(program)], check=True,
                         capture_output=True, text=True)
    reads = [tuple(int(word) for word in line.split()[1:])
             for line in run.stdout.splitlines() if line.startswith("read ")]
    assert reads, "the sequencer printed no read"
    return reads


def test_read_cycles_match_the_sequencer(tmp_path):
    reads = sequencer_reads(tmp_path)
    forced = [read for read in reads if read[3]]
    assert len(forced) == 7
    assert forced[-1][0] == stimulus.READ_OFFSET_CYCLE
    ripple = reads[-stimulus.RIPPLE_READS:]
    assert [read[0] for read in ripple] == list(
        range(stimulus.RIPPLE_FIRST_CYCLE, stimulus.RIPPLE_FIRST_CYCLE + stimulus.RIPPLE_READS))
    assert [read[1] for read in ripple] == [index % 2 for index in range(stimulus.RIPPLE_READS)]
    trim = reads[len(forced):-stimulus.RIPPLE_READS]
    # the trim ends with its checks of word (0, 0) and word (0, 1)
    assert trim[-2][:3] == (stimulus.READ_ZERO_CYCLE, 0, 0)
    assert trim[-1][:3] == (stimulus.READ_ONE_CYCLE, 0, 1)


def test_read_cycles_include():
    lines = stimulus.read_cycles_include().splitlines()
    assert lines[0].startswith("*")
    assert all(line.startswith(".csparam ") for line in lines[1:])
    numbers = dict(line.split()[1].split("=") for line in lines[1:])
    assert numbers == {
        "offset_cycle": str(stimulus.READ_OFFSET_CYCLE),
        "zero_cycle": str(stimulus.READ_ZERO_CYCLE),
        "one_cycle": str(stimulus.READ_ONE_CYCLE),
        "ripple_first": str(stimulus.RIPPLE_FIRST_CYCLE),
        "ripple_last": str(stimulus.RIPPLE_FIRST_CYCLE + stimulus.RIPPLE_READS - 1)}


def test_standby_entry_follows_each_access():
    cycles = stimulus.standby_entry()
    accesses = [index for index, cycle in enumerate(cycles) if cycle.we or cycle.re]
    followed = [index for index in accesses
                if index + 1 < len(cycles) and cycles[index + 1].stby]
    assert [cycles[index].we for index in followed] == [1, 0]
    # every read comes at least two cycles after STBY falls
    for index in accesses:
        if cycles[index].re:
            assert not any(cycle.stby for cycle in cycles[index - 2:index + 1])
    reads = [cycle for cycle in cycles if cycle.expect is not None]
    assert sorted(cycle.column for cycle in reads) == [0, 1, 2, 3]
    assert {cycle.expect for cycle in reads} == {0b0000, 0b1111}


def test_standby_windows_of_the_deck():
    # standby.sp averages 400 to 640 ns with CLK stopped and 740 to 1140 ns
    # with CLK running, STBY high in both
    cycles = stimulus.standby()
    edges = stimulus.edge_times(cycles)
    stopped = [edge for edge in edges if 400e-9 <= edge <= 640e-9]
    running = [edge for edge in edges if 740e-9 <= edge < 1140e-9]
    assert stopped == []
    assert len(running) == 10
    assert all(cycle.stby for cycle, edge in zip(cycles, edges) if edge >= 220e-9)
    assert edges[-1] + stimulus.PERIOD == pytest.approx(1180e-9)
