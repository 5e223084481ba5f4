# ---------------------------------------------------------------------------
# test_step_check.py  tests of the step-halving check
# ---------------------------------------------------------------------------
import pathlib

import pytest

import step_check

CASES = pathlib.Path(__file__).parent / "cases" / "step_check"


def test_max_step_is_halved():
    assert step_check.halve_tran("tran 0.1n 4.98u 0 0.5n") == "tran 0.1n 4.98u 0 2.5e-10"


def test_print_step_is_halved_without_a_limit():
    assert step_check.halve_tran("  tran 5p 5n") == "  tran 2.5e-12 5n"


def test_other_lines_are_kept():
    assert step_check.halve_tran("meas tran x find v(a) at=1n") == "meas tran x find v(a) at=1n"


def test_deck_keeps_everything_but_the_step():
    text = (CASES / "deck.sp").read_text()
    halved = step_check.halve_deck(text)
    assert "tran 0.1n 40n 0 2.5e-10" in halved
    assert halved.count("\n") == text.count("\n")


def test_deck_without_tran_fails():
    with pytest.raises(step_check.StepError):
        step_check.halve_deck("title\nR1 a 0 1\n.end\n")


def test_tran_with_three_arguments_fails():
    with pytest.raises(step_check.StepError):
        step_check.halve_tran("tran 1n 10n 0")


def test_garbled_step_fails():
    with pytest.raises(step_check.StepError):
        step_check.halve_tran("tran 0.1n 10n 0 fast")


def test_figures_from_logs():
    found = step_check.figures(CASES / "normal")
    assert found == {"read_pj": 5.0, "margin_mv": 700.0, "errors": 0.0, "cpu_s": 12.0}


def test_folder_without_logs_fails():
    with pytest.raises(step_check.StepError):
        step_check.figures(CASES / "empty")


@pytest.mark.parametrize("order", [0, 1])
def test_compare_in_both_orders(order):
    normal = step_check.figures(CASES / "normal")
    halved = step_check.figures(CASES / "halved")
    if order:
        normal, halved = halved, normal
    rows = {row[0]: row for row in step_check.compare(normal, halved)}
    assert "cpu_s" not in rows
    assert rows["read_pj"][3] == pytest.approx(1.575, abs=0.01)
    assert rows["read_pj"][4]
    assert rows["margin_mv"][3] == pytest.approx(1.4286, abs=0.01)
    assert rows["margin_mv"][4]
    assert not rows["errors"][4]


def test_a_move_of_two_percent_misses():
    rows = step_check.compare({"access_ns": 5.0}, {"access_ns": 5.2})
    assert not rows[0][4]


def test_a_figure_missing_on_one_side_misses():
    rows = step_check.compare({"margin_mv": 700.0}, {})
    assert rows == [("margin_mv", 700.0, None, None, False)]


def test_figures_near_zero_are_judged_on_their_unit():
    rows = step_check.compare({"zero_loss_lsb": 0.0875}, {"zero_loss_lsb": 0.0831})
    assert rows[0][4]
    assert rows[0][3] == pytest.approx(0.44, abs=0.01)


def test_a_move_of_three_hundredths_of_an_lsb_misses():
    rows = step_check.compare({"one_residue_lsb": 0.50}, {"one_residue_lsb": 0.53})
    assert not rows[0][4]


def test_intermediate_measures_are_not_compared():
    assert step_check.compare({"in_sense": 0.00069}, {"in_sense": 0.00075}) == []


def test_a_named_count_moved_by_one_misses():
    rows = step_check.compare({"errors_10us": 0.0}, {"errors_10us": 1.0})
    assert rows == [("errors_10us", 0.0, 1.0, None, False)]


def test_a_step_held_in_a_variable_is_halved_at_its_set_line():
    text = "t\n.control\nset maxstep = 5p\ntran 5p $window 0 $maxstep\n.endc\n"
    halved = step_check.halve_deck(text)
    assert "set maxstep = 2.5e-12" in halved
    assert "tran 5p $window 0 $maxstep" in halved


def test_a_step_variable_without_a_set_line_fails():
    with pytest.raises(step_check.StepError):
        step_check.halve_deck("t\n.control\ntran 5p 1n 0 $maxstep\n.endc\n")


CONFIG = """name = "x"
[[bench]]
name = "a"
deck = "a.sp"

[[fault]]
patch = "one.patch"
fails = "spec:a"

[[bench]]
name = "b"
deck = "b.sp"

[[row]]
id = "b_row"

[[fault]]
patch = "two.patch"
fails = "spec:b_row"
"""


def test_every_fault_table_is_dropped_and_what_follows_kept():
    text = step_check.drop_faults(CONFIG)
    assert "[[fault]]" not in text
    assert "patch" not in text and "fails" not in text
    assert 'deck = "b.sp"' in text
    assert 'id = "b_row"' in text
    assert text.count("[[bench]]") == 2


def test_a_config_without_faults_is_kept():
    text = 'name = "x"\n[[bench]]\nname = "a"\n'
    assert step_check.drop_faults(text) == text


def test_a_corner_with_conditions_is_found_beside_its_name():
    found = step_check.figures(CASES / "bench" / "ff")
    assert found == {"margin_mv": 650.0}


def test_two_folders_for_one_corner_fail():
    with pytest.raises(step_check.StepError):
        step_check.figures(CASES / "twice" / "ff")


def test_a_corner_with_no_folder_fails():
    with pytest.raises(step_check.StepError):
        step_check.figures(CASES / "bench" / "ss")


def test_a_measure_line_is_a_figure(tmp_path):
    (tmp_path / "run.log").write_text(
        "vpp_peak_v          =  2.075907e+00 at=  1.850089e-07\n"
        "read_a = 4.9e-06 from= 4.6e-07 to= 5.0e-07\n"
        "peak_v = 2.0 at= later\n")
    found = step_check.figures(tmp_path)
    assert found == {"vpp_peak_v": pytest.approx(2.075907), "read_a": pytest.approx(4.9e-06)}
