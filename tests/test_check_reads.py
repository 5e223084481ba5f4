# ---------------------------------------------------------------------------
# test_check_reads.py  misread counting on synthetic DOUT records
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import check_reads
import stimulus

VDD = 1.8


def record(cycles, words, path, swap=False):
    """Piecewise-constant DOUT holding each read's word from its edge on."""
    edges = stimulus.edge_times(cycles)
    time = [0.0]
    bits = [[0, 0, 0, 0]]
    for index, cycle in enumerate(cycles):
        word = words.get(index, cycle.expect)
        if word is None:
            continue
        column = [(word >> group) & 1 for group in (3, 2, 1, 0)]
        if swap:
            column.reverse()
        time += [edges[index] + 8e-9, edges[index] + 8.1e-9]
        bits += [bits[-1], column]
    time.append(edges[-1] + 40e-9)
    bits.append(bits[-1])
    table = []
    for t, b in zip(time, bits):
        row = []
        for value in b:
            row += [t, value * VDD]
        table.append(row)
    np.savetxt(path, np.array(table))
    return path


def run(name, path):
    cycles = stimulus.SEQUENCES[name]()
    time, douts, _ = check_reads.load_record(path)
    return check_reads.count_errors(cycles, time, douts, VDD)


def test_clean_march_has_no_error(tmp_path):
    cycles = stimulus.march()
    reads, errors = run("march", record(cycles, {}, tmp_path / "dout.dat"))
    assert reads == 64
    assert errors == []


def test_one_flipped_bit_is_one_error(tmp_path):
    cycles = stimulus.march()
    index = next(i for i, c in enumerate(cycles) if c.expect == 0xF)
    reads, errors = run("march", record(cycles, {index: 0x7}, tmp_path / "dout.dat"))
    assert [entry[0] for entry in errors] == [index]


def test_swapped_dout_bits_are_caught(tmp_path):
    cycles = stimulus.address()
    _, errors = run("address", record(cycles, {}, tmp_path / "dout.dat", swap=True))
    assert len(errors) > 0


@pytest.mark.parametrize("late", [True, False])
def test_retention_errors_go_to_their_own_figure(tmp_path, late):
    cycles = stimulus.retention()
    figure = "errors_100us" if late else "errors_10us"
    index = next(i for i, c in enumerate(cycles) if c.figure == figure)
    _, errors = run("retention", record(cycles, {index: 0xE}, tmp_path / "dout.dat"))
    assert [entry[1].figure for entry in errors] == [figure]


def test_mid_rail_bit_is_undecided(tmp_path):
    cycles = stimulus.energy()
    path = record(cycles, {}, tmp_path / "dout.dat")
    data = np.loadtxt(path)
    data[1:, 1] = 0.5 * VDD
    np.savetxt(path, data)
    _, errors = run("energy", path)
    assert len(errors) == 4
    assert all(entry[2] is None for entry in errors)


def test_missing_record_fails(tmp_path):
    with pytest.raises(check_reads.RecordError):
        check_reads.load_record(tmp_path / "absent.dat")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "dout.dat"
    path.write_text("0 0 0 0\nnot a number\n")
    with pytest.raises(check_reads.RecordError):
        check_reads.load_record(path)


def test_short_record_fails(tmp_path):
    cycles = stimulus.march()
    path = record(cycles, {}, tmp_path / "dout.dat")
    data = np.loadtxt(path)
    np.savetxt(path, data[: len(data) // 2])
    with pytest.raises(check_reads.RecordError):
        run("march", path)


def test_command_line_prints_figures(tmp_path, capsys):
    cycles = stimulus.retention()
    path = record(cycles, {}, tmp_path / "dout.dat")
    assert check_reads.main(["check_reads.py", "retention", str(path), str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "errors_10us = 0" in out
    assert "errors_100us = 0" in out


def test_command_line_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert check_reads.main(["check_reads.py", "march"]) != 0


def test_vpp_window_of_writes(tmp_path):
    cycles = stimulus.energy()
    edges = stimulus.edge_times(cycles)
    time = np.arange(0, edges[-1] + 40e-9, 0.5e-9)
    vpp = np.full_like(time, VDD)
    writes = [edge for edge, cycle in zip(edges, cycles) if cycle.we]
    # first write boosts to 2.05 V, second to 2.10 V, a spike outside both
    for edge, level in zip(writes, (2.05, 2.10)):
        vpp[(time >= edge + 2e-9) & (time <= edge + 20e-9)] = level
    vpp[(time > writes[1] + 30e-9) & (time < writes[1] + 31e-9)] = 2.5
    low, high = check_reads.vpp_during_writes(cycles, time, vpp)
    assert low == pytest.approx(2.05)
    assert high == pytest.approx(2.10)
    swapped = vpp.copy()
    for edge, level in zip(writes, (2.10, 2.05)):
        swapped[(time >= edge + 2e-9) & (time <= edge + 20e-9)] = level
    assert check_reads.vpp_during_writes(cycles, time, swapped) == pytest.approx((2.05, 2.10))


def test_vpp_needs_a_write():
    cycles = [stimulus.Cycle(re=1, expect=0)]
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(check_reads.RecordError):
        check_reads.vpp_during_writes(cycles, time, np.ones_like(time))
