# ---------------------------------------------------------------------------
# test_input_timing.py  tests of the input timing bench's judging
# ---------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

import input_timing as bench
import measure

CASES = pathlib.Path(__file__).parent / "cases" / "input_timing"
VDD = 1.8
EDGE = bench.EDGE


def ramp(time, start, level, width=0.2e-9):
    """0 V until start, then a linear rise to level over width."""
    return level * np.clip((time - start) / width, 0.0, 1.0)


def record(rises, select=1, wbl=0.0, stored=None):
    """A record in which the named word lines rise at the given times."""
    time = np.linspace(0.0, bench.STOP, 3001)
    columns = {"time": time, "v(clk)": ramp(time, EDGE - 0.1e-9, VDD),
               "v(wbl0)": np.full_like(time, wbl)}
    for kind in ("rwl", "wwl"):
        for row in range(bench.ROWS):
            start = rises.get(f"{kind}{row}")
            columns[f"v({kind}{row})"] = (np.zeros_like(time) if start is None
                                          else ramp(time, start, VDD))
    for k in range(4):
        columns[f"v(sel{k})"] = np.full_like(time, VDD if k == select else 0.0)
    for row in range(bench.ROWS):
        level = 0.0 if stored is None else stored[row]
        columns[f"v(xc{row}.sn)"] = np.full_like(time, level)
    return columns


def read_five(delay=1.0e-9, **changes):
    return bench.signature(record({"rwl5": EDGE + delay - 0.1e-9}, **changes), VDD)


AIM = bench.intended(bench.READ5)


# ---------------------------------------------------------------- signature
def test_signature_known_rise():
    sig = read_five(1.0e-9)
    assert sig["lines"]["rwl5"]["rise"] == pytest.approx(EDGE + 1.0e-9, abs=2e-12)
    assert sig["lines"]["rwl4"]["rise"] is None
    assert sig["lines"]["rwl5"]["late"] == pytest.approx(VDD)


def test_reference_read_is_accepted():
    bench.check_reference(read_five(), AIM, VDD, 0.0)


def test_reference_with_wrong_line_fails():
    sig = bench.signature(record({"rwl10": EDGE + 1e-9}), VDD)
    with pytest.raises(bench.BenchError):
        bench.check_reference(sig, AIM, VDD, 0.0)


def test_reference_with_wrong_column_fails():
    with pytest.raises(bench.BenchError):
        bench.check_reference(read_five(select=2), AIM, VDD, 0.0)


def test_reference_write_that_stores_nothing_fails():
    aim = bench.intended(bench.WRITE5)
    sig = bench.signature(record({"wwl5": EDGE + 1e-9}, wbl=VDD), VDD)
    with pytest.raises(bench.BenchError):
        bench.check_reference(sig, aim, VDD, 0.0)
    stored = [0.0] * bench.ROWS
    stored[5] = 1.1
    sig = bench.signature(record({"wwl5": EDGE + 1e-9}, wbl=VDD, stored=stored), VDD)
    bench.check_reference(sig, aim, VDD, 0.0)


# ---------------------------------------------------------------- judge
def test_same_edge_passes():
    ref = read_five()
    assert bench.judge(read_five(), ref, AIM, VDD)


def test_push_out_under_ten_percent_passes_over_fails():
    ref = read_five(1.0e-9)
    assert bench.judge(read_five(1.08e-9), ref, AIM, VDD)
    assert not bench.judge(read_five(1.15e-9), ref, AIM, VDD)
    assert not bench.judge(read_five(2.0e-9), ref, AIM, VDD)


def test_wrong_line_fails():
    ref = read_five()
    sig = bench.signature(record({"rwl5": EDGE + 0.9e-9, "rwl7": EDGE + 0.9e-9}), VDD)
    assert not bench.judge(sig, ref, AIM, VDD)


def test_glitch_over_tenth_of_vdd_fails():
    ref = read_five()
    sig = read_five()
    sig["lines"]["rwl13"]["peak"] = 0.2 * VDD
    assert not bench.judge(sig, ref, AIM, VDD)
    sig["lines"]["rwl13"]["peak"] = 0.05 * VDD
    assert bench.judge(sig, ref, AIM, VDD)


def test_line_cut_before_clk_falls_fails():
    ref = read_five()
    sig = read_five()
    sig["lines"]["rwl5"]["late"] = 0.5 * VDD
    assert not bench.judge(sig, ref, AIM, VDD)


def test_wrong_column_fails():
    assert not bench.judge(read_five(select=0), read_five(), AIM, VDD)


def test_wrong_stored_level_fails():
    stored = [0.0] * bench.ROWS
    stored[5] = 0.3
    assert not bench.judge(read_five(stored=stored), read_five(), AIM, VDD)


# ---------------------------------------------------------------- search
@pytest.mark.parametrize("good, bad", [(-2e-9, 2e-9), (2e-9, -2e-9)])
def test_bisect_finds_the_boundary_from_either_side(good, bad):
    boundary = 0.3e-9

    def passes(launch):
        return launch < boundary if good < bad else launch > boundary

    found = bench.bisect(passes, good, bad, 10e-12)
    assert abs(found - boundary) <= 10e-12
    assert passes(found)


def test_bisect_without_a_good_end_fails():
    with pytest.raises(bench.BenchError):
        bench.bisect(lambda launch: False, -2e-9, 2e-9, 10e-12)


def test_bisect_when_nothing_fails_fails():
    with pytest.raises(bench.BenchError):
        bench.bisect(lambda launch: True, -2e-9, 2e-9, 10e-12)


@pytest.mark.parametrize("values", [(0.25e-9, -0.1e-9), (-0.1e-9, 0.25e-9)])
def test_worst_in_both_orders(values):
    assert bench.worst(values) == 0.25e-9


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst([])


# ---------------------------------------------------------------- deck
def test_launch_moves_only_the_pins_that_differ():
    commands = bench.launch_commands(bench.READ5, bench.READ10, 1.5e-9, VDD)
    moved = [line for line in commands if "1.8000 ]" in line and " 0.0000 " in line
             or "0.0000 ]" in line and " 1.8000 " in line]
    assert sorted(line.split("[")[0] for line in moved) == \
        sorted(f"alter @va{bit}" for bit in range(4))
    assert "1.40000e-09" in commands[0] and "1.60000e-09" in commands[0]


# ---------------------------------------------------------------- records
def test_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_record(CASES / "garbled.dat")


def test_short_or_incomplete_record_fails():
    with pytest.raises(measure.MeasureError):
        bench.signature(measure.read_record(CASES / "short.dat"), VDD)


def test_missing_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_record(CASES / "absent.dat")


def test_session_log_with_a_warning_fails():
    bench.check_log("Warning: Eta0 = -0.0286127 is negative.\n", "test")
    with pytest.raises(bench.BenchError):
        bench.check_log("Warning: singular matrix:  check node xdec.a\n", "test")
    with pytest.raises(bench.BenchError):
        bench.check_log("Error: no such vector v(rwl5)\n", "test")
