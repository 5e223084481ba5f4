# ---------------------------------------------------------------------------
# model_bench.py  block runs, model parameters and the model's figures
# ---------------------------------------------------------------------------
"""The model bench. At the corner that signoff sets, it runs the block decks
of model/decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR, measures them, writes the model's parameter include, runs the
model in Icarus and prints its figures as name = number lines.

Usage: model_bench.py
       model_bench.py --typical-from RUN_FOLDER
       model_bench.py --refresh-from RUN_FOLDER

The second form writes model/gamet_params_tt.svh from the include of a run
at tt (build/signoff/NAME/spec/model/tt after `signoff sim ... model
--corner tt`). The third writes model/gamet_params_sf.svh, the corner
whose retention is the shortest, from a run at sf, 1.62 V and 70 C (`signoff
sim ... model --corner sf --at vdd=1.62 --at temp=70`); the refresh
sequencer's bench runs against it.
"""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

import measure
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
DECKS = MODEL / "decks"

# ---------------------------------------------------------------- grids
THRESHOLD_LEVELS = [0.0, 0.2, 0.4, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85,
                    0.9, 0.95, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6]
CURRENT_LEVELS = [round(0.1 * k, 2) for k in range(23)]
# The amplifier trips some 55 mV below REF at mid rail (its offset without
# mismatch), and at ff and 1.98 V an input 80 mV below REF still read as
# above it, so the table starts at 150 mV and the model holds its end values
# inside it.
SENSE_OVERDRIVES = [-0.8, -0.6, -0.4, -0.15, 0.15, 0.4, 0.6, 0.8]
OFFSET_SAMPLES = 8
OFFSET_STEPS = 11
SPREAD_CELLS = 16
WWL_FLOOR_V = 1.9
SINK_CHARGE_SN = 0.5e-6 * 5e-9
SINK_CHARGE_RBL = 5e-6 * 10e-9
DIES = 1000


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- decks
def fill(template, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.search(r"@[A-Z_]+@", text)
    if leftover:
        raise BenchError(f"{template}: unfilled {leftover.group(0)}")
    return text


def run_deck(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}, see {log}")
    # ngspice only warns of an ignored line or a missing vector in batch
    # control, so any warning fails the run.
    for line in output.splitlines():
        if re.search(r"\b(error|warning|fatal)\b", line, re.IGNORECASE) \
                or "timestep too small" in line.lower() or "singular matrix" in line.lower():
            raise BenchError(f"ngspice {name}: {line.strip()}")
    return output


# ---------------------------------------------------------------- chain
def run_chain(common, folder, vdd):
    rows = "\n".join(f"XRC{c} WWL0 0 RWL0 VDD 0 gamet_cell" for c in range(16))
    others = "\n".join(f"CRWL{r} RWL{r} 0 8f\nCWWL{r} WWL{r} 0 8f" for r in range(1, 16))
    precharge = "\n".join(f"XP{c} PRE_B VDD VDD gamet_precharge" for c in range(16))
    select = []
    for k in range(4):
        select += [f"XSM{k}G{g} SEL{k} SEL_B{k} VDD VDD VDD 0 gamet_mux_switch" for g in range(4)]
        select += [f"CSEL{k} SEL{k} 0 12f", f"CSELB{k} SEL_B{k} 0 12f"]
    run_deck("chain", fill("chain.sp", dict(common, ROW_CELLS=rows, OTHER_ROWS=others,
                                            PRECHARGE=precharge,
                                            SELECT_LOADS="\n".join(select))), folder)
    record = measure.read_record(folder / "chain.dat")
    time = measure.column(record, "time")
    half = vdd / 2
    edge = measure.crossing(time, measure.column(record, "v(clk)"), half, 10e-9, "rise")
    rwl = measure.column(record, "v(rwl0)")
    rwl_at = measure.crossing(time, rwl, half, edge, "rise")
    sae_at = measure.crossing(time, measure.column(record, "v(sae)"), half, rwl_at, "rise")
    sae = measure.column(record, "v(sae)")
    return {
        "rwl_delay": rwl_at - edge,
        "chain_delay": sae_at - rwl_at,
        "rwl_edge": measure.edge_time(time, rwl, vdd, edge),
        "sae_edge": measure.edge_time(time, sae, vdd, rwl_at),
    }


def run_reference(common, folder, vdd):
    run_deck("reference", fill("reference.sp", common), folder)
    record = measure.read_record(folder / "reference.dat")
    return measure.time_constant(measure.column(record, "time"),
                                 measure.column(record, "v(ref)"), 20.1e-9, 0.2 * vdd)


# ---------------------------------------------------------------- bit line
def run_rbl(common, folder):
    run_deck("rbl", fill("rbl.sp", common), folder)
    record = measure.read_record(folder / "rbl.dat")
    time = measure.column(record, "time")
    rbl = measure.column(record, "v(rbl)")
    return measure.capacitance(SINK_CHARGE_RBL, measure.value_at(time, rbl, 1.95e-9),
                               measure.value_at(time, rbl, 13e-9))


# ---------------------------------------------------------------- leakage
def run_leakage(common, folder):
    run_deck("leakage", fill("leakage.sp", common), folder)
    record = measure.read_record(folder / "leakage.dat")
    return measure.column(record, "v-sweep"), measure.column(record, "i(vsn)")


# ---------------------------------------------------------------- cell
def run_cell(common, folder, vdd, c_rbl, timing):
    threshold_cells, tran_vectors = [], ["v(xw1.sn)", "v(xw0.sn)", "v(rwlr)"]
    for k, level in enumerate(THRESHOLD_LEVELS):
        threshold_cells += [f"XR{k} 0 0 RWLR RBLR{k} 0 gamet_cell",
                            f"CR{k} RBLR{k} 0 {c_rbl:.4e}",
                            f".ic v(xr{k}.sn)={level} v(rblr{k})={vdd}"]
        tran_vectors += [f"v(rblr{k})", f"v(xr{k}.sn)"]
    current_cells, dc_vectors = [], []
    for k, level in enumerate(CURRENT_LEVELS):
        current_cells += [f"XI{k} 0 0 VDD RBLI{k} 0 gamet_cell",
                          f"VSNI{k} xi{k}.sn 0 {level}",
                          f"VAI{k} rbl_sweep RBLI{k} 0"]
        dc_vectors.append(f"i(vai{k})")
    top = round(vdd + 0.1, 3)
    text = fill("cell.sp", dict(common,
                                RWL_EDGE=f"{40e-9 + timing['rwl_edge']:.4e}",
                                THRESHOLD_CELLS="\n".join(threshold_cells),
                                CURRENT_CELLS="\n".join(current_cells),
                                TRAN_VECTORS=" ".join(tran_vectors),
                                DC_VECTORS=" ".join(dc_vectors),
                                RBL_TOP=top, RBL_STEP=round(top / 20, 4)))
    run_deck("cell", text, folder)

    record = measure.read_record(folder / "cell_tran.dat")
    time = measure.column(record, "time")
    one = measure.column(record, "v(xw1.sn)")
    written = measure.value_at(time, one, 28e-9)
    zero = measure.value_at(time, measure.column(record, "v(xw0.sn)"), 28e-9)
    c_sn = measure.capacitance(SINK_CHARGE_SN, measure.value_at(time, one, 29.9e-9),
                               measure.value_at(time, one, 36e-9))
    rwl_at = measure.crossing(time, measure.column(record, "v(rwlr)"), vdd / 2, 39e-9, "rise")
    sense_at = rwl_at + timing["chain_delay"]
    boosted, lines = [], []
    for k in range(len(THRESHOLD_LEVELS)):
        boosted.append(measure.value_at(time, measure.column(record, f"v(xr{k}.sn)"), sense_at))
        lines.append(measure.value_at(time, measure.column(record, f"v(rblr{k})"), sense_at))
    threshold = measure.read_threshold(THRESHOLD_LEVELS, lines, vdd / 2)

    record = measure.read_record(folder / "cell_dc.dat")
    sweep = measure.column(record, "v-sweep")
    currents = np.array([measure.column(record, f"i(vai{k})") for k in range(len(CURRENT_LEVELS))])
    return {
        "sn_one": written, "sn_zero": zero, "c_sn": c_sn, "threshold": threshold,
        "boost_before": list(THRESHOLD_LEVELS), "boost_after": boosted,
        "read_sn": list(CURRENT_LEVELS), "read_v": list(sweep), "read_current": currents,
        "threshold_lines": lines,
    }


# ---------------------------------------------------------------- spread
def run_spread(common, folder, sn_one):
    write_cells, write_vectors, leak_cells, leak_vectors = [], [], [], []
    for k in range(SPREAD_CELLS):
        write_cells += [f"RWBL{k} wbl_src WBL{k} 500",
                        f"XW{k} WWL WBL{k} RWLW VDD 0 gamet_cell"]
        write_vectors.append(f"v(xw{k}.sn)")
        leak_cells += [f"XL{k} 0 0 0 VDD 0 gamet_cell",
                       f"VSNL{k} xl{k}.sn 0 {sn_one:.4f}"]
        leak_vectors.append(f"i(vsnl{k})")
    run_deck("spread", fill("spread.sp", dict(common, WRITE_CELLS="\n".join(write_cells),
                                              LEAK_CELLS="\n".join(leak_cells),
                                              WRITE_VECTORS=" ".join(write_vectors),
                                              LEAK_VECTORS=" ".join(leak_vectors))), folder)
    record = measure.read_record(folder / "spread_leak.dat")
    leak = [measure.column(record, name)[0] for name in leak_vectors]
    record = measure.read_record(folder / "spread_write.dat")
    time = measure.column(record, "time")
    written = [measure.value_at(time, measure.column(record, name), 27.5e-9)
               for name in write_vectors]
    return measure.sample_sigma(written), measure.log_sigma(leak)


# ---------------------------------------------------------------- sense
def run_sense(common, folder, vdd, timing):
    cells, vectors = [], ["v(sae0)"]
    for k, overdrive in enumerate(SENSE_OVERDRIVES):
        level = min(max(vdd / 2 + overdrive, 0.005), vdd - 0.005)
        start = 0.0 if overdrive < 0 else vdd
        cells += [f"VIN{k} in{k} 0 {level:.4f}",
                  f"RIN{k} in{k} sw{k} 1k",
                  f"SIN{k} sw{k} rbl{k} hold 0 hold_switch",
                  f"XCOL{k} " + "0 " * 33 + f"rbl{k} VDD VDD 0 mux{k} sae{k} ref{k} out{k} VDD 0 gamet_column",
                  f"RREF{k} mid ref{k} 31k",
                  f"CREF{k} ref{k} 0 0.4p",
                  f"RSAE{k} sae_src sae{k} 100",
                  f"COUT{k} out{k} 0 20f",
                  f".ic v(out{k})={start}"]
        vectors.append(f"v(out{k})")
    run_deck("sense", fill("sense.sp", dict(common, SAE_END=f"{1e-9 + timing['sae_edge']:.4e}",
                                            SENSE_CELLS="\n".join(cells),
                                            SENSE_VECTORS=" ".join(vectors))), folder)
    record = measure.read_record(folder / "sense.dat")
    time = measure.column(record, "time")
    sae_at = measure.crossing(time, measure.column(record, "v(sae0)"), vdd / 2, 0.9e-9, "rise")
    delays = []
    for k, overdrive in enumerate(SENSE_OVERDRIVES):
        direction = "rise" if overdrive < 0 else "fall"
        out_at = measure.crossing(time, measure.column(record, f"v(out{k})"), vdd / 2,
                                  sae_at, direction)
        delays.append(out_at - sae_at)
    overdrives = [min(max(vdd / 2 + od, 0.005), vdd - 0.005) - vdd / 2 for od in SENSE_OVERDRIVES]
    return overdrives, delays


def sense_cell(k, c_rbl, extra):
    return [f"RIN{k} in{k} sw{k} 1k",
            f"SIN{k} sw{k} rbl{k} hold 0 hold_switch",
            f"CRBL{k} rbl{k} 0 {c_rbl}",
            f"XMUX{k} VDD 0 rbl{k} inp{k} VDD 0 gamet_mux_switch",
            f"RREF{k} mid ref{k} 31k",
            f"CREF{k} ref{k} 0 0.4p",
            f"RSAE{k} sae_src sae{k} 100",
            f"XSA{k} inp{k} ref{k} sae{k} out{k} VDD 0 gamet_sense_amp",
            f"COUT{k} out{k} 0 20f"] + extra


def run_offset(common, folder, vdd):
    cells, lines = [], []
    for k in range(OFFSET_SAMPLES):
        cells += sense_cell(k, "30f", [f"VDV{k} in{k} mid 0"])
        lines += [f"let lo{k} = -0.1", f"let hi{k} = 0.1"]
    lines += ["let step = 0", "let bad = 0", f"while step < {OFFSET_STEPS}"]
    for k in range(OFFSET_SAMPLES):
        lines += [f"  let mid{k} = (lo{k} + hi{k}) / 2", f"  set mid{k}s = $&mid{k}",
                  f"  alter vdv{k} dc = $mid{k}s"]
    lines += ["  tran 5p 5n", "  let tl = time[length(time)-1]", "  set tls = $&tl"]
    for k in range(OFFSET_SAMPLES):
        lines += [f"  let o{k} = v(out{k})[length(time)-1]", f"  set o{k}s = $&o{k}"]
    lines += ["  destroy", "  setplot const", "  let tl = $tls",
              "  if tl < 4.999e-9", "    echo offset bisection: transient cut short",
              "    let bad = 1", "  end"]
    for k in range(OFFSET_SAMPLES):
        lines += [f"  let o{k} = $o{k}s",
                  f"  if o{k} > {0.2 * vdd:.4f} and o{k} < {0.8 * vdd:.4f} and step < 6",
                  f"    echo offset bisection: amplifier {k} at no rail",
                  "    let bad = 1", "  end",
                  f"  if o{k} > {0.5 * vdd:.4f}", f"    let lo{k} = mid{k}", "  else",
                  f"    let hi{k} = mid{k}", "  end"]
    lines += ["  let step = step + 1", "end"]
    for k in range(OFFSET_SAMPLES):
        lines += [f"let offset{k} = (lo{k} + hi{k}) / 2",
                  f"if lo{k} < -0.0999 or hi{k} > 0.0999", "  let bad = 1", "end",
                  f"echo offset_sample{k} = $&offset{k}"]
    lines += ["echo offset_bad = $&bad"]
    output = run_deck("offset", fill("offset.sp", dict(common, OFFSET_CELLS="\n".join(cells),
                                                       BISECTION="\n".join(lines))), folder)
    names = [f"offset_sample{k}" for k in range(OFFSET_SAMPLES)] + ["offset_bad"]
    figures = measure.parse_figures(output, names)
    if figures["offset_bad"] != 0:
        raise MeasureError("offset bisection failed")
    offsets = [figures[f"offset_sample{k}"] for k in range(OFFSET_SAMPLES)]
    return offsets


# ---------------------------------------------------------------- column
def run_column(common, folder, vdd):
    others = []
    for c in range(1, 16):
        wbl = "WBLO" if c % 2 else "WBLE"
        others += [f"XO{c}R0 WWL0 {wbl} RWL0 RBL{c} 0 gamet_cell",
                   f"XO{c}R1 WWL1 {wbl} RWL1 RBL{c} 0 gamet_cell",
                   f"XOP{c} PRE_B RBL{c} VDD gamet_precharge",
                   f"CORBL{c} RBL{c} 0 8.2f"]
        if c < 4:
            others.append(f"XOM{c} SEL{c} SEL_B{c} RBL{c} MUXOUT VDD 0 gamet_mux_switch")
    wires = [f"CRWL{r} RWL{r} 0 8f\nCWWL{r} WWL{r} 0 8f" for r in range(16)]
    wires += [f"CSEL{k} SEL{k} 0 12f\nCSELB{k} SEL_B{k} 0 12f" for k in range(4)]
    run_deck("column", fill("column.sp", dict(common, OTHER_COLUMNS="\n".join(others),
                                              WIRE_LOADS="\n".join(wires))), folder)
    record = measure.read_record(folder / "column.dat")
    time = measure.column(record, "time")
    half = vdd / 2
    rwl = measure.column(record, "v(rwl0)") + measure.column(record, "v(rwl1)")
    clk = measure.column(record, "v(clk)")
    sae = measure.column(record, "v(sae)")
    dout = measure.column(record, "v(dout)")
    muxout = measure.column(record, "v(muxout)")
    accesses, chains, levels = [], [], []
    for cycle in (2, 3):
        edge = measure.crossing(time, clk, half, 20e-9 + cycle * 40e-9 - 2e-9, "rise")
        rwl_at = measure.crossing(time, rwl, half, edge, "rise")
        sae_at = measure.crossing(time, sae, half, rwl_at, "rise")
        direction = "fall" if cycle == 2 else "rise"
        dout_at = measure.crossing(time, dout, half, rwl_at, direction)
        if dout_at - edge > 20e-9:
            raise MeasureError(f"DOUT did not switch in cycle {cycle}")
        accesses.append(dout_at - rwl_at)
        chains.append(sae_at - rwl_at)
        levels.append(measure.value_at(time, muxout, sae_at))
    return {
        "access": measure.worst_access(accesses),
        "chain": max(chains),
        "zero_loss": vdd - levels[0],
        "one_level": levels[1],
    }


# ---------------------------------------------------------------- parameters
def table_function(name, kind, values, width=6):
    rows = [f"function automatic real {name}(input integer i);", "  case (i)"]
    for index, value in enumerate(values[:-1]):
        rows.append(f"    {index}: return {value:.{width}e};")
    rows.append(f"    default: return {values[-1]:.{width}e};")
    rows += ["  endcase", "endfunction"]
    return rows


def write_include(path, corner, vdd, temp, p):
    read = np.asarray(p["read_current"])
    sn_points, v_points = read.shape
    lines = [
        "// " + "-" * 75,
        f"// {path.name}  model parameters at the {corner} corner",
        "// " + "-" * 75,
        f"// Generated by model/model_bench.py from the model bench's block runs at",
        f"// {corner} ({vdd:.2f} V, {temp:g} C). Run the bench again rather than edit.",
        "",
        "// " + "-" * 16 + " corner",
        f"localparam real VDD_V            = {vdd:.4f};",
        f"localparam real TEMP_C           = {temp:.1f};",
        "",
        "// " + "-" * 16 + " cell",
        f"localparam real SN_ONE_V         = {p['sn_one']:.5f};",
        f"localparam real SN_ONE_SIGMA_V   = {p['sn_one_sigma']:.5f};",
        f"localparam real SN_ZERO_V        = {p['sn_zero']:.5f};",
        f"localparam real C_SN_F           = {p['c_sn']:.5e};",
        f"localparam real LEAK_REF_V       = {p['leak_ref_v']:.4f};",
        f"localparam real LEAK_REF_A       = {p['leak_ref_a']:.5e};",
        f"localparam real LEAK_SLOPE_V     = {p['leak_slope_v']:.5f};",
        f"localparam real LEAK_SIGMA_LN    = {p['leak_sigma_ln']:.5f};",
        f"localparam real READ_THRESHOLD_V = {p['threshold']:.5f};",
        "",
        "// " + "-" * 16 + " column",
        f"localparam real C_RBL_F          = {p['c_rbl']:.5e};",
        f"localparam real ZERO_LOSS_V      = {p['zero_loss']:.5f};",
        f"localparam real RWL_DELAY_S      = {p['rwl_delay']:.5e};",
        f"localparam real CHAIN_DELAY_S    = {p['chain_delay']:.5e};",
        f"localparam real OFFSET_MEAN_V    = {p['offset_mean']:.5e};",
        f"localparam real OFFSET_SIGMA_V   = {p['offset_sigma']:.5e};",
        f"localparam real REF_TAU_S        = {p['ref_tau']:.5e};",
        "",
        "// " + "-" * 16 + " boost, SN before the read and at the sense instant",
        f"localparam integer BOOST_POINTS = {len(p['boost_before'])};",
    ]
    lines += table_function("boost_before", "v", p["boost_before"])
    lines += table_function("boost_after", "v", p["boost_after"])
    lines += ["", "// " + "-" * 16 + " read current, boosted SN by RBL",
              f"localparam integer READ_SN_POINTS = {sn_points};",
              f"localparam integer READ_V_POINTS  = {v_points};"]
    lines += table_function("read_sn", "v", p["read_sn"])
    lines += table_function("read_v", "v", p["read_v"])
    lines += ["function automatic real read_current_at(input integer i, input integer j);",
              f"  case ({v_points} * i + j)"]
    flat = read.reshape(-1)
    for index, value in enumerate(flat[:-1]):
        lines.append(f"    {index}: return {max(value, 0.0):.5e};")
    lines += [f"    default: return {max(flat[-1], 0.0):.5e};", "  endcase", "endfunction"]
    lines += ["", "// " + "-" * 16 + " decision time, INP - INN - offset",
              f"localparam integer DECIDE_POINTS = {len(p['decide_overdrive'])};"]
    lines += table_function("decide_overdrive", "v", p["decide_overdrive"])
    lines += table_function("decide_delay", "s", p["decide_delay"])
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- model run
MODEL_FIGURES = ["march_errors", "access_ns", "retention_us", "margin_mv",
                 "margin_zero_mv", "margin_one_mv", "code_spread", "code_low", "code_high"]


def run_model(folder, dies):
    sources = [MODEL / "gamet_array.sv", MODEL / "gamet_trim_search.sv",
               MODEL / "gamet_model_tb.sv"]
    binary = folder / "model.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-DGAMET_CORNER_PARAMS", "-I", str(folder), "-I", str(MODEL),
         f"-Ptb.DIES={dies}", "-o", str(binary)] + [str(source) for source in sources],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed:\n" + compile_run.stderr)
    run = subprocess.run(["vvp", "-n", str(binary), f"+outdir={folder}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "model: error" in run.stdout:
        raise BenchError("the model run failed:\n" + run.stdout[-2000:] + run.stderr[-2000:])
    return measure.parse_figures(run.stdout, MODEL_FIGURES)


# ---------------------------------------------------------------- main
def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--typical-from", type=pathlib.Path)
    parser.add_argument("--refresh-from", type=pathlib.Path)
    args = parser.parse_args(argv)
    if args.typical_from or args.refresh_from:
        try:
            if args.typical_from:
                copy_include(args.typical_from, "tt", "1.80 V, 27 C",
                             MODEL / "gamet_params_tt.svh")
            if args.refresh_from:
                copy_include(args.refresh_from, "sf", "1.62 V, 70 C",
                             MODEL / "gamet_params_sf.svh")
        except (BenchError, OSError) as failure:
            print(f"model: {failure}", file=sys.stderr)
            return 1
        return 0
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        temp = float(env["SIGNOFF_TEMP"])
        common = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
                  "OUT": str(folder), "VDD": f"{vdd:.4f}"}

        timing = run_chain(common, folder, vdd)
        c_rbl = run_rbl(common, folder)
        levels, leak = run_leakage(common, folder)
        cell = run_cell(common, folder, vdd, c_rbl, timing)
        leak_ref_v, leak_ref_a, leak_slope_v = measure.leakage_fit(
            levels, leak, cell["threshold"] - 0.1, min(cell["sn_one"] + 0.1, 1.6))
        sn_sigma, leak_sigma = run_spread(common, folder, cell["sn_one"])
        timing["ref_tau"] = run_reference(common, folder, vdd)
        overdrives, delays = run_sense(common, folder, vdd, timing)
        offsets = run_offset(common, folder, vdd)
        column = run_column(common, folder, vdd)

        params = dict(cell, c_rbl=c_rbl, sn_one_sigma=sn_sigma, leak_sigma_ln=leak_sigma,
                      leak_ref_v=leak_ref_v, leak_ref_a=leak_ref_a, leak_slope_v=leak_slope_v,
                      zero_loss=column["zero_loss"], rwl_delay=timing["rwl_delay"],
                      chain_delay=timing["chain_delay"], ref_tau=timing["ref_tau"],
                      offset_mean=float(np.mean(offsets)),
                      offset_sigma=measure.sample_sigma(offsets),
                      decide_overdrive=overdrives, decide_delay=delays)
        write_include(folder / "gamet_params_corner.svh", env["SIGNOFF_CORNER"], vdd, temp, params)
        write_leakage_csv(folder / "leakage.csv", levels, leak)

        figures = run_model(folder, DIES)
        error = measure.access_error_pct(figures["access_ns"] * 1e-9, column["access"])
    except (BenchError, MeasureError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    report = [
        ("access_error_pct", error, ".2f"),
        ("access_ns", figures["access_ns"], ".3f"),
        ("column_access_ns", column["access"] * 1e9, ".3f"),
        ("retention_us", figures["retention_us"], ".1f"),
        ("margin_mv", figures["margin_mv"], ".1f"),
        ("margin_zero_mv", figures["margin_zero_mv"], ".1f"),
        ("margin_one_mv", figures["margin_one_mv"], ".1f"),
        ("code_spread", figures["code_spread"], ".0f"),
        ("code_low", figures["code_low"], ".0f"),
        ("code_high", figures["code_high"], ".0f"),
        ("march_errors", figures["march_errors"], ".0f"),
        ("chain_ns", timing["chain_delay"] * 1e9, ".3f"),
        ("column_chain_ns", column["chain"] * 1e9, ".3f"),
        ("c_rbl_ff", c_rbl * 1e15, ".2f"),
        ("c_sn_ff", params["c_sn"] * 1e15, ".2f"),
        ("sn_written_v", params["sn_one"], ".4f"),
        ("sn_written_sigma_mv", sn_sigma * 1e3, ".2f"),
        ("read_threshold_v", params["threshold"], ".4f"),
        ("leakage_pa", abs(float(np.interp(params["sn_one"], levels, leak))) * 1e12, ".3f"),
        ("leakage_sigma_ln", leak_sigma, ".3f"),
        ("offset_mean_mv", params["offset_mean"] * 1e3, ".2f"),
        ("offset_sigma_mv", params["offset_sigma"] * 1e3, ".2f"),
        ("ref_tau_ns", timing["ref_tau"] * 1e9, ".2f"),
        ("zero_loss_mv", column["zero_loss"] * 1e3, ".1f"),
        ("column_one_level_mv", column["one_level"] * 1e3, ".2f"),
    ]
    for name, value, form in report:
        print(f"{name} = {value:{form}}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 0


def copy_include(folder, corner, conditions, path):
    text = (folder / "gamet_params_corner.svh").read_text()
    if f"at the {corner} corner" not in text or f"// {corner} ({conditions})" not in text:
        raise BenchError(f"{folder} is not a run at {corner}, {conditions}")
    path.write_text(text.replace("gamet_params_corner.svh", path.name, 1))


def write_leakage_csv(path, levels, leak):
    with open(path, "w") as handle:
        handle.write("sn_v,leakage_a\n")
        for level, current in zip(levels, leak):
            handle.write(f"{level:.4f},{abs(current):.5e}\n")


if __name__ == "__main__":
    sys.exit(main())
