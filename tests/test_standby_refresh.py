# ---------------------------------------------------------------------------
# test_standby_refresh.py  standby current with refresh, sum of two sources
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import standby_refresh as bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "standby_refresh"


def test_known_sum(capsys):
    assert bench.main(["x", str(CASES / "run.log"), str(CASES / "ctrl_standby.inc")]) == 0
    out = capsys.readouterr().out
    assert "ctrl_standby_ua = 10.0000" in out
    assert "standby_refresh_ua = 14.2500" in out


def test_power_divided_not_multiplied():
    text = ".param ctrl_standby_uw = 4\n.param ctrl_library_v = 2\n"
    assert bench.control_current(text) == pytest.approx(2.0)


def test_macro_figure_read_once():
    assert bench.macro_current("a = 1\nmacro_refresh_ua = 3.5\n") == pytest.approx(3.5)
    with pytest.raises(bench.FigureError):
        bench.macro_current((CASES / "twice.log").read_text())
    with pytest.raises(bench.FigureError):
        bench.macro_current("idle_running_ua = 2\n")


@pytest.mark.parametrize("text", ["macro_refresh_ua = nan\n", "macro_refresh_ua = 4,2\n",
                                  "macro_refresh_ua = -1\n"])
def test_garbled_macro_figure(text):
    with pytest.raises(bench.FigureError):
        bench.macro_current(text)


@pytest.mark.parametrize("text", [".param ctrl_standby_uw = 20\n",
                                  ".param ctrl_library_v = 1.95\n",
                                  ".param ctrl_standby_uw = x\n.param ctrl_library_v = 1.95\n",
                                  ".param ctrl_standby_uw = 0\n.param ctrl_library_v = 1.95\n",
                                  ".param ctrl_standby_uw = 1\n.param ctrl_standby_uw = 2\n"
                                  ".param ctrl_library_v = 1.95\n"])
def test_garbled_include(text):
    with pytest.raises(bench.FigureError):
        bench.control_current(text)


def test_missing_files(tmp_path):
    assert bench.main(["x", str(tmp_path / "none.log"), str(CASES / "ctrl_standby.inc")]) == 1
    assert bench.main(["x", str(CASES / "run.log"), str(tmp_path / "none.inc")]) == 1


def test_committed_include_reads():
    assert bench.control_current(bench.INCLUDE.read_text()) > 0
