#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# input_timing.py  setup and hold of the macro's inputs
# ---------------------------------------------------------------------------
"""Input timing bench. At the corner that signoff sets, it moves the launch
of one input at a time across CLK's rising edge on the row decoder, the DIN
clock gate and a write driver with their loads, and bisects for the launch
at which the latched action first goes wrong.

Usage: input_timing.py
"""

import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TEMPLATE = ROOT / "benches" / "input_launch.sp"

# ---------------------------------------------------------------- timing
REACH = 1e-9
EDGE = REACH + 1e-9
RESOLUTION = 20e-12
STOP = EDGE + 23e-9
LEVEL_AT = EDGE + 19e-9
STORED_AT = EDGE + 22.5e-9
PUSH_OUT = 0.10
ROWS = 16


# Some of the kit's BSIM4 bins carry a negative Eta0, which BSIM4 reports at
# every instance and clamps. Any other warning fails the run.
KIT_WARNING = re.compile(r"^Warning: Eta0 = -[0-9.e+-]+ is negative\.$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- operations
# A state is what the pins ask of the edge: an idle cycle, a read of row
# and CS, or a write of row with DIN0, and STBY.
def state(we=0, re=0, a=5, cs=1, din=1, stby=0):
    return {"we": we, "re": re, "a": a, "cs": cs, "din": din, "stby": stby}


READ5 = state(re=1)
READ10 = state(re=1, a=10)
WRITE5 = state(we=1)
WRITE10 = state(we=1, a=10)
IDLE = state()

# Each input is moved between two states that differ in it alone.
INPUTS = [
    ("a", "read", READ5, READ10),
    ("a", "write", WRITE5, WRITE10),
    ("cs", "read", READ5, state(re=1, cs=2)),
    ("we", "write", IDLE, WRITE5),
    ("re", "read", IDLE, READ5),
    ("stby", "read", READ5, state(re=1, stby=1)),
    ("din", "write", state(we=1, din=0), WRITE5),
]
GROUPS = ["a", "cs", "we", "re", "stby", "din"]


def intended(pins):
    """What the edge must do for a state: the word line that rises, whether
    it is a read, the column selected and the level written."""
    if pins["stby"] or not (pins["we"] or pins["re"]):
        return {"line": None, "read": False, "cs": None, "din": None}
    if pins["we"]:
        return {"line": f"wwl{pins['a']}", "read": False, "cs": None, "din": pins["din"]}
    return {"line": f"rwl{pins['a']}", "read": True, "cs": pins["cs"], "din": None}


# ---------------------------------------------------------------- deck
PINS = ["WE", "RE", "STBY", "A3", "A2", "A1", "A0", "CS1", "CS0", "DIN0"]


def pin_levels(pins):
    levels = {"WE": pins["we"], "RE": pins["re"], "STBY": pins["stby"], "DIN0": pins["din"]}
    for bit in range(4):
        levels[f"A{bit}"] = (pins["a"] >> bit) & 1
    for bit in range(2):
        levels[f"CS{bit}"] = (pins["cs"] >> bit) & 1
    return levels


def launch_commands(first, second, launch, vdd):
    """alter commands that hold every pin at its level in the first state
    and move the pins that differ to the second with a 200 ps ramp centred
    on the launch."""
    before, after = pin_levels(first), pin_levels(second)
    commands = []
    for pin in PINS:
        start, end = before[pin] * vdd, after[pin] * vdd
        commands.append(f"alter @v{pin.lower()}[pwl] = [ 0 {start:.4f} {launch - 0.1e-9:.5e} "
                        f"{start:.4f} {launch + 0.1e-9:.5e} {end:.4f} ]")
    return commands


def fill(values):
    text = TEMPLATE.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.search(r"@[A-Z_]+@", text)
    if leftover:
        raise BenchError(f"input_launch.sp: unfilled {leftover.group(0)}")
    return text


def deck(env, sn_start):
    sources = "\n".join(f"V{pin} {pin.lower()}_src 0 PWL(0 0 1n 0)\nR{pin} {pin.lower()}_src {pin} 100"
                        for pin in PINS)
    cells = "\n".join(f"XC{r} WWL{r} WBL0 RWL{r} RBL 0 gamet_cell" for r in range(ROWS))
    loads = "\n".join(f"CWWL{r} WWL{r} 0 {15 * 2.8 + 8:.1f}f\n"
                      f"CRWL{r} RWL{r} 0 {15 * 1.9 + 8:.1f}f" for r in range(ROWS))
    select = []
    for k in range(4):
        select += [f"XSM{k}G{g} SEL{k} SEL_B{k} RBL MUX{k} VDD 0 gamet_mux_switch"
                   for g in range(4)]
        select += [f"CSEL{k} SEL{k} 0 12f", f"CSELB{k} SEL_B{k} 0 12f"]
    initial = "\n".join(f".ic v(xc{r}.sn)={sn_start:.4f}" for r in range(ROWS))
    return fill({"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
                 "CLK_START": f"{EDGE - 0.1e-9:.4e}", "PIN_SOURCES": sources,
                 "COLUMN_CELLS": cells, "WORD_LINE_LOADS": loads,
                 "SELECT_LOADS": "\n".join(select), "INITIAL": initial})


SAVED = (["v(clk)", "v(wbl0)"] + [f"v(rwl{r})" for r in range(ROWS)]
         + [f"v(wwl{r})" for r in range(ROWS)] + [f"v(sel{k})" for k in range(4)]
         + [f"v(xc{r}.sn)" for r in range(ROWS)])


# ---------------------------------------------------------------- judging
def signature(record, vdd):
    """The levels and times of one run that judge its edge."""
    time = measure.column(record, "time")
    if time[-1] < STOP * 0.999:
        raise MeasureError(f"the record ends at {time[-1]:.3e} s, before {STOP:.3e} s")
    lines = {}
    for kind in ("rwl", "wwl"):
        for row in range(ROWS):
            name = f"{kind}{row}"
            wave = measure.column(record, f"v({name})")
            try:
                rise = measure.crossing(time, wave, vdd / 2, EDGE - 1e-9, "rise")
            except MeasureError:
                rise = None
            lines[name] = {"peak": float(np.max(wave)),
                           "late": measure.value_at(time, wave, LEVEL_AT), "rise": rise}
    window = time >= EDGE
    select = {}
    for k in range(4):
        wave = measure.column(record, f"v(sel{k})")
        select[k] = (time[window], wave[window])
    stored = [measure.value_at(time, measure.column(record, f"v(xc{r}.sn)"), STORED_AT)
              for r in range(ROWS)]
    return {"lines": lines, "select": select,
            "wbl": measure.value_at(time, measure.column(record, "v(wbl0)"), LEVEL_AT),
            "stored": stored}


def select_levels(select, start, end):
    """Lowest and highest level of each SEL over a window."""
    levels = {}
    for k, (time, wave) in select.items():
        inside = (time >= start) & (time <= end)
        if not inside.any():
            raise MeasureError(f"no sample of SEL{k} between {start:.3e} and {end:.3e} s")
        levels[k] = (float(np.min(wave[inside])), float(np.max(wave[inside])))
    return levels


def check_reference(sig, aim, vdd, sn_start):
    """The run with the launch far from the edge must do what the state
    asks, or the bench itself is wrong."""
    active = [name for name, line in sig["lines"].items() if line["peak"] > vdd / 2]
    wanted = [aim["line"]] if aim["line"] else []
    if active != wanted:
        raise BenchError(f"reference run raised {active or 'no line'}, not {wanted or 'none'}")
    if aim["line"] and sig["lines"][aim["line"]]["late"] < 0.9 * sig["lines"][aim["line"]]["peak"]:
        raise BenchError(f"reference run: {aim['line']} fell before CLK")
    if aim["read"]:
        levels = select_levels(sig["select"], sig["lines"][aim["line"]]["rise"], LEVEL_AT)
        for k, (low, high) in levels.items():
            if (k == aim["cs"] and low < 0.9 * vdd) or (k != aim["cs"] and high > 0.1 * vdd):
                raise BenchError(f"reference run: SEL{k} wrong for CS {aim['cs']}")
    written = aim["din"] if aim["din"] is not None else 0
    if abs(sig["wbl"] - written * vdd) > 0.1 * vdd:
        raise BenchError(f"reference run: WBL0 at {sig['wbl']:.3f} V")
    if aim["din"] is not None:
        row = int(aim["line"][3:])
        moved = sig["stored"][row] - sn_start
        if (aim["din"] == 1 and moved < 0.3 * vdd) or (aim["din"] == 0 and moved > -0.3 * vdd):
            raise BenchError(f"reference run: row {row} of column 0 not written")


def judge(sig, ref, aim, vdd):
    """True when a run's edge did what the reference run's did: the same
    word line, at most 10% later and still high before CLK falls, no other
    line above 10% of VDD, the same column selected while the line is up,
    the same WBL level and the same stored levels."""
    for name, line in sig["lines"].items():
        good = ref["lines"][name]
        if good["peak"] > vdd / 2:
            if line["rise"] is None or line["late"] < 0.9 * good["late"]:
                return False
            if line["rise"] - EDGE > (1 + PUSH_OUT) * (good["rise"] - EDGE):
                return False
        elif line["peak"] > 0.1 * vdd:
            return False
    if aim["read"]:
        start = ref["lines"][aim["line"]]["rise"]
        levels = select_levels(sig["select"], start, LEVEL_AT)
        for k, (low, high) in levels.items():
            if (k == aim["cs"] and low < 0.9 * vdd) or (k != aim["cs"] and high > 0.1 * vdd):
                return False
    if abs(sig["wbl"] - ref["wbl"]) > 0.1 * vdd:
        return False
    return all(abs(a - b) <= 0.05 * vdd for a, b in zip(sig["stored"], ref["stored"]))


def bisect(passes, good, bad, resolution):
    """Launch nearest the edge that still passes, to within resolution.
    passes(launch) must pass at good and fail at bad."""
    if not passes(good):
        raise BenchError(f"the launch at {good:.3e} s fails, the search has no good end")
    if passes(bad):
        raise BenchError(f"the launch at {bad:.3e} s passes, the input has no effect")
    while abs(bad - good) > resolution:
        middle = 0.5 * (good + bad)
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good


def worst(values):
    """The largest of the times of every case, the one that binds."""
    values = list(values)
    if not values or any(not np.isfinite(value) for value in values):
        raise BenchError("no time to take the worst of")
    return float(max(values))


# ---------------------------------------------------------------- runs
class Session:
    """One interactive ngspice holding the circuit, so that the kit's models
    are expanded once and every launch is an alter and a tran."""

    def __init__(self, env, folder, vdd, sn_start, label):
        self.folder, self.vdd, self.sn_start, self.label = folder, vdd, sn_start, label
        self.count = 0
        path = folder / f"{label}.sp"
        path.write_text(deck(env, sn_start))
        self.log = folder / f"{label}.log"
        self.output = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-i", str(path)], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=self.output,
                                        stderr=subprocess.STDOUT, text=True)
        self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])

    def send(self, commands):
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice {self.label} has exited, see {self.log}") from None

    def run(self, first, second, launch):
        self.count += 1
        record = self.folder / f"{self.label}_{self.count}.dat"
        flag = self.folder / f"{self.label}_{self.count}.done"
        self.send(launch_commands(first, second, launch, self.vdd)
                  + [f"tran 10p {STOP:.4e} 0 0.1n", f"wrdata {record} {' '.join(SAVED)}",
                     "destroy all", f"shell touch {flag}"])
        # ngspice carries on after a failed command, so the record is
        # checked for its length and the log for errors at the end.
        while not flag.exists():
            if self.process.poll() is not None:
                raise BenchError(f"ngspice {self.label} exited with {self.process.returncode}, "
                                 f"see {self.log}")
            time.sleep(0.05)
        flag.unlink()
        result = signature(measure.read_record(record), self.vdd)
        record.unlink()
        return result

    def close(self):
        self.send(["quit"])
        status = self.process.wait()
        self.output.close()
        if status != 0:
            raise BenchError(f"ngspice {self.label} exited with {status}, see {self.log}")
        check_log(self.log.read_text(errors="replace"), self.label)


def check_log(text, label):
    """Any error or warning of a session fails the bench, apart from the
    kit's own model warning."""
    for line in text.splitlines():
        if KIT_WARNING.match(line.strip()):
            continue
        lowered = line.lower()
        if any(word in lowered for word in ("error", "warning", "fatal",
                                            "timestep too small", "singular matrix")):
            raise BenchError(f"ngspice {label}: {line.strip()}")


def search(session, first, second, kind):
    """Setup: the pins move from first to second at the launch, and the edge
    must act on second. Hold: they move from second to first, and the edge
    must still act on second. Returns the time in seconds, setup before the
    edge and hold after it."""
    aim = intended(second)
    if kind == "setup":
        good, bad, moves = EDGE - REACH, EDGE + REACH, (first, second)
    else:
        good, bad, moves = EDGE + REACH, EDGE - REACH, (second, first)
    ref = session.run(*moves, good)
    check_reference(ref, aim, session.vdd, session.sn_start)

    def passes(launch):
        if launch == good:
            return True
        return judge(session.run(*moves, launch), ref, aim, session.vdd)

    launch = bisect(passes, good, bad, RESOLUTION)
    return EDGE - launch if kind == "setup" else launch - EDGE


def stored_start(second, vdd):
    """Every cell starts at the opposite of what the edge must write, a 0
    where it must write nothing."""
    aim = intended(second)
    return 0.0 if aim["din"] in (None, 1) else vdd


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    sessions = []
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        cases = []
        for group, operation, low, high in INPUTS:
            for kind in ("setup", "hold"):
                for first, second in ((low, high), (high, low)):
                    cases.append((group, operation, kind, first, second))
        times = {(group, kind): [] for group in GROUPS for kind in ("setup", "hold")}
        for level in (0.0, vdd):
            session = Session(env, folder, vdd, level, f"stored_{level:.2f}")
            sessions.append(session)
            for group, operation, kind, first, second in cases:
                if stored_start(second, vdd) != level:
                    continue
                found = search(session, first, second, kind)
                print(f"{group} {operation} {kind} to {describe(second)}: "
                      f"{found * 1e9:.3f} ns", flush=True)
                times[(group, kind)].append(found)
            session.close()
        figures = {(group, kind): worst(values) for (group, kind), values in times.items()}
        setup = worst(figures[(group, "setup")] for group in GROUPS)
        hold = worst(figures[(group, "hold")] for group in GROUPS)
    except (BenchError, MeasureError, OSError) as failure:
        for session in sessions:
            session.process.kill()
        print(f"input_timing: {failure}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_ns = {setup * 1e9:.3f}")
    print(f"hold_ns = {hold * 1e9:.3f}")
    for group in GROUPS:
        print(f"setup_{group}_ns = {figures[(group, 'setup')] * 1e9:.3f}")
        print(f"hold_{group}_ns = {figures[(group, 'hold')] * 1e9:.3f}")
    print(f"runs = {sum(session.count for session in sessions)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


def describe(pins):
    if pins["stby"]:
        return "standby"
    if pins["we"]:
        return f"write row {pins['a']} DIN {pins['din']}"
    if pins["re"]:
        return f"read row {pins['a']} CS {pins['cs']}"
    return "idle"


if __name__ == "__main__":
    sys.exit(main())
