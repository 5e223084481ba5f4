# ---------------------------------------------------------------------------
# test_cpu_seconds.py  CPU time lookup of the calling simulator
# ---------------------------------------------------------------------------
import os

import pytest

import cpu_seconds


def test_own_process_stat_parses():
    name, parent, ticks = cpu_seconds.read_stat(os.getpid())
    assert name.startswith("python") or name.startswith("pytest")
    assert parent == os.getppid()
    assert ticks >= 0


def test_no_ngspice_ancestor_is_an_error():
    with pytest.raises(LookupError):
        cpu_seconds.ngspice_ticks(os.getpid())


def test_command_fails_outside_ngspice(capsys):
    assert cpu_seconds.main() == 1
    assert "cpu_s" not in capsys.readouterr().out
