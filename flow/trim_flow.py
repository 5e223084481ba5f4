#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_flow.py  trim controller through the stock flow
# ---------------------------------------------------------------------------
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "gamet_trim.sdc"
DESIGN = "sky130hd/gamet_trim/base"
CORES = 2
LIBRARIES = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# The SDC sets the same derates. They are set again here, so the figures
# never depend on what the SDC holds.
STA_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design gamet_trim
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

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# report parsing
# ---------------------------------------------------------------------------
def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matches, expected exactly one")
    return found[0]


def parse_slack(text):
    """Worst setup and hold slack (ns) of one OpenSTA log."""
    if one_match(r"^constrained (\S+)\s*$", text, "check_setup") != "1":
        raise FlowError("check_setup found unconstrained or unclocked paths")
    setup = float(one_match(rf"^worst slack max {NUMBER}\s*$", text, "setup slack"))
    hold = float(one_match(rf"^worst slack min {NUMBER}\s*$", text, "hold slack"))
    return setup, hold


def worst(*slacks):
    if not slacks:
        raise FlowError("no slack to judge")
    return min(slacks)


def parse_violations(metrics_text, report_text):
    """Routed DRC violations, from the router's metrics and its report."""
    try:
        count = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"router metrics: {error!r}") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"router metrics: DRC count {count!r} is not a count")
    listed = len(re.findall(r"^violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise FlowError(f"router report lists {listed} violations, metrics {count}")
    return count


def parse_size(metrics_text):
    """Standard-cell count and core area (um2) of the final design."""
    try:
        metrics = json.loads(metrics_text)
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__core__area"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics: {error!r}") from None
    if not isinstance(cells, int) or cells <= 0 or not isinstance(area, (int, float)) or area <= 0:
        raise FlowError(f"final metrics: cells {cells!r}, core area {area!r}")
    return cells, float(area)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# ---------------------------------------------------------------------------
# flow and timing runs
# ---------------------------------------------------------------------------
def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    env = dict(os.environ)
    # Yosys's ABC hangs with a long TMPDIR.
    env["TMPDIR"] = "/tmp"
    return env


def run(command, log, env):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=WORK, env=env, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited {status}, see {log}\n{tail}")


def run_flow(env):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"], WORK / "flow.log", env)


def run_sta(corner, env):
    results = WORK / "results" / DESIGN
    library = (pathlib.Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
               / LIBRARIES[corner])
    for path in (library, results / "6_final.v", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(library=library, netlist=results / "6_final.v",
                                        sdc=SDC, spef=results / "6_final.spef"))
    log = WORK / f"sta_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, env)
    return parse_slack(read(log))


def main():
    start = time.monotonic()
    try:
        env = environment()
        run_flow(env)
        violations = parse_violations(read(WORK / "logs" / DESIGN / "5_2_route.json"),
                                      read(WORK / "reports" / DESIGN / "5_route_drc.rpt"))
        cells, area = parse_size(read(WORK / "logs" / DESIGN / "6_report.json"))
        slacks = {corner: run_sta(corner, env) for corner in LIBRARIES}
    except FlowError as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {worst(setup, hold):.4f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
