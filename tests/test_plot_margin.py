# ---------------------------------------------------------------------------
# test_plot_margin.py  worst margin of each ripple phase
# ---------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

import stimulus

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_margin", ROOT / "doc/plot_margin.py")
plot_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_margin)


def record(margin_of):
    rows = []
    for read in range(stimulus.RIPPLE_READS):
        for group in range(4):
            rows.append([stimulus.RIPPLE_FIRST_CYCLE + read, group, read % 2,
                         margin_of(read, group)])
    return np.array(rows)


def test_known_phases():
    data = record(lambda read, group: 0.5 + 0.01 * (read // 2) + 0.1 * (read % 2) + 0.001 * group)
    worst = plot_margin.worst_by_phase([data])
    assert worst[0] == pytest.approx([500 + 10 * p for p in range(8)])
    assert worst[1] == pytest.approx([600 + 10 * p for p in range(8)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_dies_in_either_order(order):
    dies = [record(lambda read, group: 0.8), record(lambda read, group: 0.7 if read == 5 else 0.9)]
    worst = plot_margin.worst_by_phase([dies[index] for index in order])
    assert worst[1, 2] == pytest.approx(700)
    assert worst[0, 2] == pytest.approx(800)


def test_missing_phase_fails():
    data = record(lambda read, group: 0.8)
    with pytest.raises(plot_margin.RecordError):
        plot_margin.worst_by_phase([data[data[:, 0] != stimulus.RIPPLE_FIRST_CYCLE + 3]])


def test_wrong_datum_fails():
    data = record(lambda read, group: 0.8)
    data[0, 2] = 1
    with pytest.raises(plot_margin.RecordError):
        plot_margin.worst_by_phase([data])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "margins.dat"
    path.write_text("50 0 0 0.8\n51 0 one 0.7\n")
    with pytest.raises(plot_margin.RecordError):
        plot_margin.read_record(path)
    with pytest.raises(plot_margin.RecordError):
        plot_margin.read_record(tmp_path / "absent.dat")
