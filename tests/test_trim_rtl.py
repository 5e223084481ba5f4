# ---------------------------------------------------------------------------
# test_trim_rtl.py  parsing of the trim bench and reset test
# ---------------------------------------------------------------------------
import pathlib

import pytest

import trim_rtl

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "trim_rtl"


def text(name):
    return (CASES / name).read_text()


def test_clean_bench_has_no_failure():
    total, results = trim_rtl.parse_bench(text("bench_clean.out"))
    assert total == 0
    assert sorted(results) == sorted(trim_rtl.CASES)


def test_failures_are_summed_over_cases():
    total, results = trim_rtl.parse_bench(text("bench_three.out"))
    assert total == 3
    assert results["normal_05"] == 2
    assert results["inverted"] == 1
    assert sum(1 for count in results.values() if count) == 2


def test_missing_case_fails():
    with pytest.raises(trim_rtl.BenchError, match="settling"):
        trim_rtl.parse_bench(text("bench_missing_case.out"))


def test_repeated_case_fails():
    lines = text("bench_clean.out").splitlines()
    repeated = next(line for line in lines if line.startswith("case dead_one"))
    with pytest.raises(trim_rtl.BenchError, match="twice"):
        trim_rtl.parse_bench("\n".join(lines + [repeated]))


def test_garbled_total_fails():
    with pytest.raises(trim_rtl.BenchError, match="not a count"):
        trim_rtl.parse_bench(text("bench_garbled.out"))


def test_total_that_disagrees_with_cases_fails():
    with pytest.raises(trim_rtl.BenchError, match="differs"):
        trim_rtl.parse_bench(text("bench_sum.out"))


def test_unfinished_bench_fails():
    with pytest.raises(trim_rtl.BenchError):
        trim_rtl.parse_bench(text("bench_unfinished.out"))


def test_garbled_case_line_fails():
    lines = [line.replace("failures 0", "failures none") if line.startswith("case typical")
             else line for line in text("bench_clean.out").splitlines()]
    with pytest.raises(trim_rtl.BenchError, match="unparsed"):
        trim_rtl.parse_bench("\n".join(lines))


def test_empty_bench_output_fails():
    with pytest.raises(trim_rtl.BenchError):
        trim_rtl.parse_bench("")


def test_reset_counts():
    assert trim_rtl.parse_reset(text("reset_clean.out")) == 0
    assert trim_rtl.parse_reset(text("reset_unreset.out")) == 12


def test_reset_without_figure_fails():
    lines = [line for line in text("reset_clean.out").splitlines()
             if not line.startswith("unknown_outputs")]
    with pytest.raises(trim_rtl.BenchError, match="no unknown_outputs"):
        trim_rtl.parse_reset("\n".join(lines))


def test_reset_garbled_figure_fails():
    with pytest.raises(trim_rtl.BenchError, match="not a count"):
        trim_rtl.parse_reset("unknown_outputs = -1\n")


def test_missing_sources_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert trim_rtl.main(["trim_rtl.py", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "missing source" in captured.err
