#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# refresh_flow.py  control top through the stock flow, with standby power
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from trim_flow import (  # noqa: E402
    LIBRARIES, NUMBER, FlowError, one_match, parse_size, parse_slack, parse_violations,
    read, worst)

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "refresh_flow"
CONFIG = ROOT / "flow" / "ctrl_config.mk"
SDC = ROOT / "flow" / "gamet_ctrl.sdc"
DESIGN = "sky130hd/gamet_ctrl/base"
TOP = "gamet_ctrl"
CORES = 2

# The standby bench runs on the routed netlist with the cells' functional
# models, so that every net of the power report has its own activity. Each
# register's output moves 0.1 ns after its clock, which keeps the gated
# clocks free of races. The model array's package is compiled ahead of the
# bench that reads it.
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]
STANDBY_TOP = "gamet_ctrl_standby"
STANDBY_SCOPE = "gamet_ctrl_standby/dut"
PERIOD_NS = 40.0
ROW_INTERVAL = 400
LEAST_INTERVALS = 2
POWER_CORNER = "fast"

STA_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -late 1.05
set_timing_derate -early 0.95
puts "constrained [check_setup -verbose]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
"""

POWER_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
read_vcd -scope {scope} {vcd}
report_activity_annotation
report_power -digits 6
"""


# ---------------------------------------------------------------------------
# report parsing
# ---------------------------------------------------------------------------
def parse_power(text):
    """Total power (W) from the Total row of report_power."""
    row = one_match(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%\s*$",
                    text, "power total")
    internal, switching, leakage, total = (float(value) for value in row)
    if min(internal, switching, leakage, total) < 0:
        raise FlowError("power report holds a negative power")
    if abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
        raise FlowError(f"power parts {internal:g} + {switching:g} + {leakage:g} "
                        f"do not add up to {total:g}")
    return total


def parse_window(text):
    """The standby window that the bench dumped: start and end (ns), cycles
    and the bursts inside it."""
    values = {}
    for name in ("window_start_ns", "window_end_ns", "window_cycles", "wakes", "write_backs"):
        values[name] = float(one_match(rf"^{name} = {NUMBER}\s*$", text, name))
    cycles = values["window_cycles"]
    length = values["window_end_ns"] - values["window_start_ns"]
    if cycles < LEAST_INTERVALS * ROW_INTERVAL or cycles % ROW_INTERVAL != 0:
        raise FlowError(f"window of {cycles:g} cycles is not whole row intervals, "
                        f"at least {LEAST_INTERVALS}")
    if abs(length - cycles * PERIOD_NS) > 1e-3:
        raise FlowError(f"window of {length:g} ns does not match {cycles:g} cycles")
    intervals = cycles / ROW_INTERVAL
    if values["wakes"] != intervals or values["write_backs"] != intervals:
        raise FlowError(f"window of {intervals:g} intervals holds {values['wakes']:g} wakes "
                        f"and {values['write_backs']:g} write-backs")
    return values


def parse_annotation(text):
    """Pins annotated from the VCD. A pin left to the default activity would
    say nothing about standby, so none may be left."""
    annotated = int(one_match(r"^vcd\s+(\d+)\s*$", text, "annotated pins"))
    left = int(one_match(r"^unannotated\s+(\d+)\s*$", text, "unannotated pins"))
    if annotated == 0 or left != 0:
        raise FlowError(f"the VCD annotated {annotated} pins and left {left}")
    return annotated


# ---------------------------------------------------------------------------
# flow, standby bench and timing runs
# ---------------------------------------------------------------------------
def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    env = dict(os.environ)
    # Yosys's ABC hangs with a long TMPDIR.
    env["TMPDIR"] = "/tmp"
    return env


def run(command, log, env, folder):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=folder, env=env, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited {status}, see {log}\n{tail}")


def run_flow(env):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"], WORK / "flow.log", env, WORK)


def run_standby(env, folder):
    models = pathlib.Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources = [ROOT / "model/gamet_array.sv", WORK / "results" / DESIGN / "6_final.v",
               *(models / name for name in CELL_MODELS), ROOT / "tb/gamet_ctrl_standby.sv"]
    for path in sources:
        if not path.is_file():
            raise FlowError(f"missing {path}")
    program = folder / "gamet_ctrl_standby.vvp"
    vcd = folder / "gamet_ctrl_standby.vcd"
    for path in (program, vcd):
        path.unlink(missing_ok=True)
    log = folder / "gamet_ctrl_standby.log"
    run(["iverilog", "-g2012", *CELL_DEFINES, "-DGAMET_SF_PARAMS", "-I", str(ROOT / "model"),
         "-o", str(program), "-s", STANDBY_TOP, *(str(path) for path in sources)],
        folder / "gamet_ctrl_standby_compile.log", env, folder)
    run(["vvp", "-n", str(program), f"+vcd={vcd}"], log, env, folder)
    window = parse_window(read(log))
    if not vcd.is_file():
        raise FlowError(f"missing {vcd}")
    return vcd, window


def library(env, corner):
    return (pathlib.Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
            / LIBRARIES[corner])


def final_views(env, corner):
    results = WORK / "results" / DESIGN
    views = {"library": library(env, corner), "netlist": results / "6_final.v",
             "spef": results / "6_final.spef"}
    for path in views.values():
        if not path.is_file():
            raise FlowError(f"missing {path}")
    return views


def run_sta(corner, env):
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(top=TOP, sdc=SDC, **final_views(env, corner)))
    log = WORK / f"sta_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, env, WORK)
    return parse_slack(read(log))


def run_power(env, folder, vcd):
    script = folder / "standby_power.tcl"
    script.write_text(POWER_SCRIPT.format(top=TOP, sdc=SDC, scope=STANDBY_SCOPE, vcd=vcd,
                                          **final_views(env, POWER_CORNER)))
    log = folder / "standby_power.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, env, folder)
    text = read(log)
    return parse_power(text), parse_annotation(text)


def main():
    start = time.monotonic()
    try:
        env = environment()
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or WORK / "standby")
        run_flow(env)
        folder.mkdir(parents=True, exist_ok=True)
        violations = parse_violations(read(WORK / "logs" / DESIGN / "5_2_route.json"),
                                      read(WORK / "reports" / DESIGN / "5_route_drc.rpt"))
        cells, area = parse_size(read(WORK / "logs" / DESIGN / "6_report.json"))
        slacks = {corner: run_sta(corner, env) for corner in LIBRARIES}
        vcd, window = run_standby(env, folder)
        power, annotated = run_power(env, folder, vcd)
    except FlowError as error:
        print(f"refresh_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {worst(setup, hold):.4f}")
    print(f"standby_power_uw = {power * 1e6:.4f}")
    print(f"standby activity: {vcd}, routed netlist in Icarus, "
          f"{window['window_start_ns']:.0f} to {window['window_end_ns']:.0f} ns, "
          f"{window['window_cycles']:.0f} cycles, {window['wakes']:.0f} bursts from standby, "
          f"{POWER_CORNER} library {LIBRARIES[POWER_CORNER]}")
    print(f"annotated_pins = {annotated}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
