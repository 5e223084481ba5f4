# ---------------------------------------------------------------------------
# test_cosim.py  macro cycles of the refresh benches' CPU scripts
# ---------------------------------------------------------------------------
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["tests/cases/cosim/tb.sv", "tb/gamet_cosim.sv", "rtl/gamet_ctrl.sv",
           "rtl/gamet_refresh.sv", "rtl/gamet_trim.sv"]
ROW = 5
PATTERNS = {0: 0xA965, 1: 0x2165}


def macro_cycles(tmp_path, script):
    """(k, we, re, a, cs, din, stby) of every cycle that the macro registers."""
    program = tmp_path / f"cosim_{script}.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", f"tb.SCRIPT={script}", "-o", str(program)]
                   + [str(ROOT / source) for source in SOURCES], check=True)
    run = subprocess.run(["vvp", "-n", str(program)], check=True,
                         capture_output=True, text=True)
    cycles = [tuple(int(word) for word in line.split()[1:])
              for line in run.stdout.splitlines() if line.startswith("cycle ")]
    assert len(cycles) == 60
    return cycles


def accesses(cycles):
    """(k, kind, a, cs, din) of every write and read outside standby."""
    found = []
    for k, we, re, a, cs, din, stby in cycles:
        if stby:
            continue
        if we:
            found.append((k, "write", a, None, din))
        elif re:
            found.append((k, "read", a, cs, None))
    return found


def reads(first, row=ROW):
    return [(first + column, "read", row, column, None) for column in range(4)]


def test_refresh_script_matches_the_deck(tmp_path):
    # The deck stops CLK after edge 6, so nothing may reach the macro from
    # cycle 6 until the burst that the refresh pulse starts.
    pattern = PATTERNS[0]
    found = accesses(macro_cycles(tmp_path, 0))
    assert found == ([(5, "write", ROW, None, pattern)] + reads(11)
                     + [(16, "write", ROW, None, pattern)] + reads(18))


def test_standby_script_matches_the_deck(tmp_path):
    # Word 3 is read before standby, so DOUT holds the burst's last word.
    pattern = PATTERNS[1]
    cycles = macro_cycles(tmp_path, 1)
    found = accesses(cycles)
    assert found == ([(5, "write", ROW, None, pattern), (6, "read", ROW, 3, None)]
                     + reads(24) + [(29, "write", ROW, None, pattern)] + reads(50))

    # STBY reaches the macro one cycle after the cycle of the last access
    # (the read at edge 6, the write-back at edge 29): it rises after edges
    # 7 and 30. Two wake cycles come before each first read.
    standby = [cycle[6] for cycle in cycles]
    assert standby[6:8] == [0, 0]
    assert standby[8:22] == [1] * 14
    assert standby[22:31] == [0] * 9
    assert standby[31:48] == [1] * 17
    assert standby[48:] == [0] * 12


@pytest.mark.parametrize("script", [0, 1])
def test_write_back_follows_what_was_read(tmp_path, script):
    # The array answers with the stored word, so a write-back of anything
    # but the pattern means a word was taken at the wrong edge.
    write_backs = [din for _, kind, _, _, din in accesses(macro_cycles(tmp_path, script))
                   if kind == "write"]
    assert write_backs == [PATTERNS[script], PATTERNS[script]]
