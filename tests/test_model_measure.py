# ---------------------------------------------------------------------------
# test_model_measure.py  model bench measurements on known signals
# ---------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"


# ---------------------------------------------------------------- records
def test_record_columns_by_name():
    record = measure.read_record(CASES / "record.dat")
    assert sorted(record) == ["time", "v(rbl)", "v(sae)"]
    assert record["time"][4] == pytest.approx(4e-9)
    assert record["v(rbl)"][2] == pytest.approx(1.5)
    assert measure.column(record, "V(SAE)")[5] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["garbled.dat", "nonfinite.dat", "header_only.dat", "absent.dat"])
def test_bad_record_fails(name):
    with pytest.raises(MeasureError):
        measure.read_record(CASES / name)


def test_missing_vector_fails():
    record = measure.read_record(CASES / "record.dat")
    with pytest.raises(MeasureError):
        measure.column(record, "v(dout)")


# ---------------------------------------------------------------- waveforms
def test_crossings_of_the_record():
    record = measure.read_record(CASES / "record.dat")
    time = record["time"]
    assert measure.crossing(time, record["v(sae)"], 0.9, 0.0, "rise") == pytest.approx(4e-9)
    assert measure.crossing(time, record["v(rbl)"], 0.9, 0.0, "fall") == pytest.approx(6e-9)
    assert measure.crossing(time, record["v(rbl)"], 1.2, 0.0) == pytest.approx(4e-9)
    with pytest.raises(MeasureError):
        measure.crossing(time, record["v(rbl)"], 0.9, 0.0, "rise")


def test_crossing_keeps_its_edge_and_start():
    time = np.linspace(0, 10e-9, 101)
    pulse = np.where((time > 2e-9) & (time < 6e-9), 1.8, 0.0)
    rise = measure.crossing(time, pulse, 0.9, 0.0, "rise")
    fall = measure.crossing(time, pulse, 0.9, 0.0, "fall")
    assert 2.0e-9 < rise < 2.2e-9
    assert 5.8e-9 < fall < 6.1e-9
    assert measure.crossing(time, pulse, 0.9, 3e-9) == pytest.approx(fall)
    with pytest.raises(MeasureError):
        measure.crossing(time, pulse, 0.9, 7e-9)
    with pytest.raises(MeasureError):
        measure.crossing(time, pulse, 0.9, 0.0, "up")


def test_edge_time_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    ramp = np.clip((time - 2e-9) / 2e-9, 0, 1) * 1.8
    assert measure.edge_time(time, ramp, 1.8, 0.0) == pytest.approx(2e-9, rel=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_time_constant_of_an_exponential(sign):
    time = np.linspace(0, 100e-9, 5001)
    step = np.where(time > 20e-9, 1 - np.exp(-(time - 20e-9) / 7e-9), 0.0)
    signal = 0.9 + sign * 0.45 * step
    assert measure.time_constant(time, signal, 20e-9, 0.1) == pytest.approx(7e-9, rel=0.01)


def test_time_constant_needs_a_step():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.time_constant(time, np.full(101, 0.9), 20e-9, 0.1)


def test_value_at_inside_only():
    time = np.array([0.0, 1e-9, 2e-9])
    assert measure.value_at(time, [0.0, 1.0, 3.0], 1.5e-9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.value_at(time, [0.0, 1.0, 3.0], 3e-9)


def test_capacitance_from_charge():
    assert measure.capacitance(50e-15, 1.8, 1.3) == pytest.approx(100e-15)
    with pytest.raises(MeasureError):
        measure.capacitance(50e-15, 1.3, 1.8)


# ---------------------------------------------------------------- cell
def test_leakage_fit_of_an_exponential():
    levels = np.arange(0.05, 1.6, 0.05)
    currents = -2e-12 * np.exp((levels - 1.0) / 0.5)
    middle, current, slope = measure.leakage_fit(levels, currents, 0.6, 1.4)
    assert middle == pytest.approx(1.0)
    assert current == pytest.approx(2e-12, rel=1e-6)
    assert slope == pytest.approx(0.5, rel=1e-6)


def test_leakage_fit_fails():
    levels = np.arange(0.05, 1.6, 0.05)
    with pytest.raises(MeasureError):
        measure.leakage_fit(levels, 1e-12 * np.exp(-levels), 0.6, 1.4)
    with pytest.raises(MeasureError):
        measure.leakage_fit(levels, np.zeros_like(levels), 0.6, 1.4)
    with pytest.raises(MeasureError):
        measure.leakage_fit(levels, np.exp(levels), 0.61, 0.69)


def test_read_threshold_between_levels():
    levels = [0.4, 0.5, 0.6, 0.7, 0.8]
    lines = [1.7, 1.5, 1.1, 0.5, 0.1]
    assert measure.read_threshold(levels, lines, 0.9) == pytest.approx(0.6 + 0.2 / 0.6 * 0.1)
    assert measure.read_threshold(levels[::-1], lines[::-1], 0.9) == pytest.approx(0.6333333)


def test_read_threshold_fails():
    with pytest.raises(MeasureError):
        measure.read_threshold([0.4, 0.5, 0.6], [1.7, 1.6, 1.5], 0.9)
    with pytest.raises(MeasureError):
        measure.read_threshold([0.4, 0.5, 0.6], [0.3, 0.2, 0.1], 0.9)
    with pytest.raises(MeasureError):
        measure.read_threshold([0.4, 0.5, 0.6], [0.1, 0.5, 1.7], 0.9)


def test_spreads():
    assert measure.sample_sigma([1, 2, 3, 4, 5]) == pytest.approx(math.sqrt(2.5))
    assert measure.log_sigma(np.exp([1, 2, 3, 4, 5]) * -1e-12) == pytest.approx(math.sqrt(2.5))
    with pytest.raises(MeasureError):
        measure.sample_sigma([1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.log_sigma([1e-12, 0.0, 2e-12])


# ---------------------------------------------------------------- figures
def test_worst_access_in_both_orders():
    assert measure.worst_access([4.2e-9, 5.1e-9]) == pytest.approx(5.1e-9)
    assert measure.worst_access([5.1e-9, 4.2e-9]) == pytest.approx(5.1e-9)
    with pytest.raises(MeasureError):
        measure.worst_access([])


def test_access_error_both_sides():
    assert measure.access_error_pct(4.5e-9, 5.0e-9) == pytest.approx(10.0)
    assert measure.access_error_pct(5.5e-9, 5.0e-9) == pytest.approx(10.0)
    assert measure.access_error_pct(10e-9, 5.0e-9) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        measure.access_error_pct(5e-9, 0.0)


def test_figures_of_a_log():
    text = (CASES / "offset.log").read_text()
    figures = measure.parse_figures(text, ["offset_sample0", "offset_sample1", "offset_bad"])
    assert figures["offset_sample1"] == pytest.approx(-4.296875e-3)
    assert figures["offset_bad"] == 0


def test_figures_fail():
    with pytest.raises(MeasureError):
        measure.parse_figures((CASES / "offset_garbled.log").read_text(), ["offset_sample0"])
    with pytest.raises(MeasureError):
        measure.parse_figures((CASES / "offset.log").read_text(), ["offset_sample3"])
    with pytest.raises(MeasureError):
        measure.parse_figures("a = 1\na = 2\n", ["a"])
    with pytest.raises(MeasureError):
        measure.parse_figures("a = nan\n", ["a"])
