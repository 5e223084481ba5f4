# ---------------------------------------------------------------------------
# test_refresh_rtl.py  parsing of the refresh bench and reset test
# ---------------------------------------------------------------------------
import pathlib

import pytest

import refresh_rtl

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "refresh_rtl"


def text(name):
    return (CASES / name).read_text()


def replace_in_case(source, case, old, new):
    lines = []
    for line in source.splitlines():
        if line.startswith(f"case {case} "):
            assert old in line
            line = line.replace(old, new)
        lines.append(line)
    return "\n".join(lines)


def test_clean_bench_has_no_failure():
    failures, lost, results = refresh_rtl.parse_bench(text("bench_clean.out"))
    assert failures == 0
    assert lost == 3230
    assert sorted(results) == sorted(name for name, _, _ in refresh_rtl.CASES)
    assert results["off_01"]["lost"] == 1829
    assert results["off_02"]["lost"] == 1401
    assert results["refresh_03"]["bursts"] == 212


def test_fault_bench_counts():
    failures, lost, results = refresh_rtl.parse_bench(text("bench_fault.out"))
    assert failures == 26792
    assert lost == 3230
    assert results["refresh_03"]["failures"] == 3063
    assert results["refresh_03"]["misreads"] == 2607
    assert results["refresh_03"]["broken"] == 212
    assert results["off_01"]["failures"] == 0


def test_summary_picks_longest_gap_and_shortest_retention():
    _, _, results = refresh_rtl.parse_bench(text("bench_clean.out"))
    totals = refresh_rtl.summary(results)
    assert totals["max_gap_cycles"] == 6431
    assert totals["retention_cycles"] == 17404
    assert totals["bursts"] == 1720
    assert totals["test_sessions"] == 46


@pytest.mark.parametrize("first, second", [("6400", "6500"), ("6500", "6400")])
def test_summary_worst_gap_in_either_order(first, second):
    source = replace_in_case(text("bench_clean.out"), "refresh_02", "max_gap 6404", f"max_gap {first}")
    source = replace_in_case(source, "refresh_03", "max_gap 6404", f"max_gap {second}")
    _, _, results = refresh_rtl.parse_bench(source)
    assert refresh_rtl.summary(results)["max_gap_cycles"] == 6500


@pytest.mark.parametrize("first, second", [("9000", "9500"), ("9500", "9000")])
def test_summary_worst_retention_in_either_order(first, second):
    source = replace_in_case(text("bench_clean.out"), "refresh_03", "retention 17404",
                             f"retention {first}")
    source = replace_in_case(source, "refresh_05", "retention 17804", f"retention {second}")
    _, _, results = refresh_rtl.parse_bench(source)
    assert refresh_rtl.summary(results)["retention_cycles"] == 9000


def test_gap_of_a_case_without_refresh_is_left_out():
    source = replace_in_case(text("bench_clean.out"), "off_01", "max_gap 47271", "max_gap 99999")
    _, _, results = refresh_rtl.parse_bench(source)
    assert refresh_rtl.summary(results)["max_gap_cycles"] == 6431


def test_loss_with_refresh_is_a_failure():
    # one misread on a die with refresh on, the totals raised to match
    source = replace_in_case(text("bench_clean.out"), "refresh_04", "misreads 0", "misreads 1")
    source = replace_in_case(source, "refresh_04", "failures 0 lost 0", "failures 1 lost 0")
    source = source.replace("failures = 0", "failures = 1")
    failures, lost, _ = refresh_rtl.parse_bench(source)
    assert failures == 1
    assert lost == 3230


def test_wrong_trim_is_a_failure_with_refresh_off_too():
    # a trim that went wrong in test mode is a protocol failure on any die
    source = replace_in_case(text("bench_clean.out"), "off_01", "trim_wrong 0", "trim_wrong 1")
    source = replace_in_case(source, "off_01", "failures 0 lost 1829", "failures 1 lost 1829")
    source = source.replace("failures = 0", "failures = 1")
    failures, lost, results = refresh_rtl.parse_bench(source)
    assert failures == 1
    assert lost == 3230
    assert results["off_01"]["trim_wrong"] == 1


def test_wrong_trim_left_out_of_failures_fails():
    source = replace_in_case(text("bench_clean.out"), "refresh_06", "trim_wrong 0", "trim_wrong 2")
    with pytest.raises(refresh_rtl.BenchError, match="does not add up"):
        refresh_rtl.parse_bench(source)


def test_loss_booked_as_failure_without_refresh_fails():
    source = replace_in_case(text("bench_clean.out"), "off_02", "failures 0 lost 1401",
                             "failures 1401 lost 0")
    with pytest.raises(refresh_rtl.BenchError, match="does not add up"):
        refresh_rtl.parse_bench(source)


def test_case_that_does_not_add_up_fails():
    source = replace_in_case(text("bench_clean.out"), "refresh_01", "stray 0", "stray 2")
    with pytest.raises(refresh_rtl.BenchError, match="does not add up"):
        refresh_rtl.parse_bench(source)


def test_missing_case_fails():
    lines = [line for line in text("bench_clean.out").splitlines()
             if not line.startswith("case off_02 ")]
    with pytest.raises(refresh_rtl.BenchError, match="off_02"):
        refresh_rtl.parse_bench("\n".join(lines))


def test_repeated_case_fails():
    lines = text("bench_clean.out").splitlines()
    repeated = next(line for line in lines if line.startswith("case refresh_05 "))
    with pytest.raises(refresh_rtl.BenchError, match="twice"):
        refresh_rtl.parse_bench("\n".join(lines + [repeated]))


def test_wrong_seed_fails():
    source = replace_in_case(text("bench_clean.out"), "refresh_06", "seed 6", "seed 16")
    with pytest.raises(refresh_rtl.BenchError, match="seed 16"):
        refresh_rtl.parse_bench(source)


def test_short_run_fails():
    source = replace_in_case(text("bench_clean.out"), "refresh_07", "cycles 80000", "cycles 8000")
    with pytest.raises(refresh_rtl.BenchError, match="8000 cycles"):
        refresh_rtl.parse_bench(source)


def test_garbled_case_line_fails():
    source = replace_in_case(text("bench_clean.out"), "refresh_08", "unwoken 0", "unwoken none")
    with pytest.raises(refresh_rtl.BenchError, match="unparsed"):
        refresh_rtl.parse_bench(source)


def test_missing_field_fails():
    source = replace_in_case(text("bench_clean.out"), "refresh_08", " early_stby 0", "")
    with pytest.raises(refresh_rtl.BenchError, match="unparsed"):
        refresh_rtl.parse_bench(source)


def test_garbled_total_fails():
    source = text("bench_clean.out").replace("failures = 0", "failures = O")
    with pytest.raises(refresh_rtl.BenchError, match="not a count"):
        refresh_rtl.parse_bench(source)


def test_total_that_disagrees_with_cases_fails():
    source = text("bench_clean.out").replace("lost_without_refresh = 3230",
                                             "lost_without_refresh = 3229")
    with pytest.raises(refresh_rtl.BenchError, match="differs"):
        refresh_rtl.parse_bench(source)


def test_missing_lost_figure_fails():
    lines = [line for line in text("bench_clean.out").splitlines()
             if not line.startswith("lost_without_refresh")]
    with pytest.raises(refresh_rtl.BenchError, match="no lost_without_refresh"):
        refresh_rtl.parse_bench("\n".join(lines))


def test_unfinished_bench_fails():
    lines = [line for line in text("bench_clean.out").splitlines() if " = " not in line]
    lines.append("bench stopped at 82000 cycles with cases unfinished")
    with pytest.raises(refresh_rtl.BenchError):
        refresh_rtl.parse_bench("\n".join(lines))


def test_empty_bench_output_fails():
    with pytest.raises(refresh_rtl.BenchError):
        refresh_rtl.parse_bench("")


def test_reset_counts():
    assert refresh_rtl.parse_reset(text("reset_clean.out")) == 0
    assert refresh_rtl.parse_reset(text("reset_unreset.out")) == 16


def test_reset_without_figure_fails():
    lines = [line for line in text("reset_clean.out").splitlines()
             if not line.startswith("unknown_outputs")]
    with pytest.raises(refresh_rtl.BenchError, match="no unknown_outputs"):
        refresh_rtl.parse_reset("\n".join(lines))


def test_reset_garbled_figure_fails():
    with pytest.raises(refresh_rtl.BenchError, match="not a count"):
        refresh_rtl.parse_reset("unknown_outputs = -1\n")


def test_missing_sources_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert refresh_rtl.main(["refresh_rtl.py", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "missing source" in captured.err
