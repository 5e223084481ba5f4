# GAMET

GAMET is a 16 x 16 gain-cell eDRAM hard macro for SKY130 microcontrollers.
Each bit is a 3T1D gated-diode cell built from four nfet_01v8 devices. A write
stores a whole 16-bit row, a read returns a 4-bit word on a 25 MHz (40 ns)
cycle, and the macro runs from the CPU core's own noisy 1.62 to 1.98 V rail
at 0 to 70 C. The read reference is a trimmed resistor string, and the main
figure of the macro is its read margin while supply ripple is on VDD.

The write word line runs from VPP, a node that is bootstrapped above VDD at
each write and regulated near 2.05 V whatever the supply, so the stored 1
starts above the gated diode's threshold and the diode lifts it further when
the read word line rises. The read bit line is sensed near full swing against
a reference at mid rail. Column 4g of each group is drawn in Magic from the
kit's device generators, and every bench that places it simulates its
extracted netlist. A refresh sequencer beside the macro keeps every stored 1
readable without the CPU's help, in normal use and in standby.

## 1. Block diagram

The macro holds four column groups. Group g holds columns 4g to 4g+3 and
drives DOUT[g], and CS selects column 4g+CS in every group.

```
     CLK WE RE STBY A[3:0] CS[1:0]              DIN[15:0]
              |                                     |
   +----------v-----------+  WEN ----------> gamet_write_driver x16
   | gamet_row_decoder    |                        | WBL[15:0]
   |  input latches,      |  WWL[15:0] RWL[15:0]   |
   |  predecode, RWL and  |======+=================+====================+
   |  VPP WWL drivers,    |      | column 4g: gamet_column (drawn)      |
   |  PRE_B, SAE, SEL     |      | columns 4g+1..4g+3: gamet_bitline    |
   +--+---+------+----+---+      +---+--------+--------+--------+-------+
      |   |      |    |             RBL0     RBL1     RBL2     RBL3  (per group)
      |   |      |    +-- VPP <-- gamet_vpp (bootstrap, regulator)
      |   |      +-- SEL, SEL_B --> mux switches --> MUXOUT of the group
      |   +------- SAE -----------> gamet_sense_amp x4 (one in each drawn column) --> DOUT[3:0]
    PRE_B                                                     ^ INN
   TRIM[3:0], SLEEP --> gamet_reference (res_high_po string, tap tree, MIM) --> REF
```

## 2. Results

The tables below give every row at every corner as the benches printed it
in the whole `signoff run` of `.ci/run` on a fresh clone of commit 55744d5
(8 cores). The drawn column's configuration ended SIGNOFF PASS. The
macro's ended SIGNOFF OPEN, with one row failing, standby_refresh, which
signoff/pending lists as unmet after three recorded attempts with its best
figure (section 2.2). Read rows hold three fixed-seed dies at each corner,
the offset row 30. The margin and access rows run on the extracted drawn
column (column 4g of every group) with the other 15 columns as schematics
with estimated wire loads. Every other transistor row is from the
schematic, with the drawn column extracted wherever the bench places it.
Signoff's own table prints "met on the schematic" for the rows of the
macro's configuration, which is of kind models. The model rows come from
the real-number model, whose parameters the model bench takes from block
runs at the same corner. The logic rows come from Icarus and from the
stock OpenROAD flow. The refresh_rtl bench gained test-mode sessions after
that run, and its rows are also given from a ``signoff sim`` run of the
bench on commit 0af809b (datasheet, section 11.5).

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| march_typical, march (errors of 64 words) | 0 | 0 | 0 | 0 | 0 | 0 | march bench, extracted column |
| read_margin, worst die (mV) | at least 60 | 807 | 741 | 837 | 727 | 741 | read bench, extracted column |
| read_access, worst die (ns) | at most 10 | 5.65 | 8.48 | 4.22 | 7.53 | 6.96 | read bench, extracted column |
| trim_balance, worst die (LSB) | at most 2 | 0.99 | 1.06 | 0.89 | 0.95 | 0.97 | read bench, column 4g extracted, 4g+1 schematic |
| sense_offset, sigma of 30 (mV) | at most 8 | 3.96 | 3.51 | 5.50 | 3.86 | 3.64 | offset bench, schematic |
| retention, errors at 10 us | 0 | | | 0 (1.62 V, 70 C) | | | retention bench |
| read_energy (pJ) | at most 6 | 5.84 | | | | | energy bench, extracted column |
| model_access, error (%) | at most 15 | 0.69 | 0.75 | 0.97 | 1.11 | 0.70 | model bench, model against the extracted column |
| trim_bench, failures | 0 | 0 | | | | | trim_rtl bench, RTL on the model's array |
| trim_reset, unknown outputs | 0 | 0 | | | | | trim_rtl bench, Icarus |
| trim_routed, DRC violations | 0 | 0 | | | | | trim_flow, routed sky130hd |
| trim_slack_slow, 5% derate (ns) | at least 0 | 0.835 | | | | | trim_flow, ss_100C_1v60 |
| trim_slack_fast, 5% derate (ns) | at least 0 | 0.124 | | | | | trim_flow, ff_n40C_1v95 |
| refresh_bench, failures | 0 | 0 | | | | | refresh_rtl bench, control top on the model's array at sf (and in the run of commit 0af809b, with test-mode sessions) |
| refresh_reset, unknown outputs | 0 | 0 | | | | | refresh_rtl bench, Icarus |
| refresh_routed, DRC violations | 0 | 0 | | | | | refresh_flow, routed sky130hd |
| refresh_slack_slow, 5% derate (ns) | at least 0 | 0.642 | | | | | refresh_flow, ss_100C_1v60 |
| refresh_slack_fast, 5% derate (ns) | at least 0 | 0.164 | | | | | refresh_flow, ff_n40C_1v95 |
| retention_100us, stretch | 0 | | | 0 (1.62 V, 70 C) | | | retention bench |
| standby_current, stretch (uA) | at most 5 | | | 2.31 | | | standby bench, higher of CLK stopped and running |

Every locked row is met, and so are both stretch rows. Since the CI run of
commit d7c6176 the decoder and the DIN registers moved to 0.18 um channels
(design notes, note 5.10) and the VPP precharge switch is sequenced ahead
of the bootstrap capacitor's bottom plate (note 4.12). Standby current fell
from 4.21 to 2.31 uA, the access rose by 0.4 to 0.8 ns with the slower
decoder and SAE chain, and the trim balance fell from 1.15 to 1.31 LSB to
0.86 to 1.06 LSB.

The drawn column's own configuration, signoff/column.toml, holds the row
below on the extracted column alone, from the same CI run, with WWL driven
at 1.90 V, the floor of the vpp_floor row.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| column_margin, worst die (mV) | at least 60 | 803 | 734 | 843 | 719 | 734 | column bench, extracted |

### 2.1 The project's own rows

The project's own rows, from the same run, are below.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| stby_entry, write and read with STBY rising after their edge (errors of 4 reads) | 0 | 0 | 0 | 0 | 0 | 0 | stby_entry bench, extracted column |
| retention_sf, errors at 10 and 100 us | 0 | | | | 0 (1.62 V, 70 C) | | retention bench |
| model_retention, worst cell of 1,000 dies (us) | at least 100 | | | 922.9 (1.62 V, 70 C) | | | model bench, model |
| sense_range, slowest decision over codes 0 to 15 and both data (ns) | at most 4 | 0.55 | 0.81 | 0.41 | 0.72 | 0.67 | sense_range bench, schematic |
| sense_range_errors | 0 | 0 | 0 | 0 | 0 | 0 | sense_range bench, schematic |
| address (errors of 20 words) | 0 | 0 | | | | | address bench, extracted column |
| vpp_peak (V) | at most 2.15 | 2.088 | 2.067 | 2.099 | 2.049 | 2.086 | vpp bench, schematic |
| wwl_peak (V) | at most 2.15 | 2.090 | 2.068 | 2.102 | 2.050 | 2.088 | vpp bench, schematic |
| vpp_floor (V) | at least 1.90 | 2.030 | 1.921 | 2.036 | 1.959 | 1.920 | vpp bench, schematic |
| vpp_overshoot (mV) | at most 60 | 35.3 | 28.8 | 34.5 | 28.4 | 38.4 | vpp bench, schematic |
| vpp_startup (ns) | at most 80 | 48.0 | 77.2 | 39.9 | 58.3 | 58.2 | vpp bench, schematic |
| vpp_after_write, VPP below VDD after a write (mV) | at most 200 | 88.0 | 73.4 | 168.9 | 78.5 | 75.1 | vpp bench, schematic |
| vpp_wake (ns) | at most 80 | 35.0 | 45.2 | 40.4 | 51.6 | 37.0 | vpp bench, schematic |
| refresh_can_fail, cells and reads lost with refresh off | at least 1 | 3230 | | | | | refresh_rtl bench, control top on the model's array at sf, run of commit 0af809b |
| input_setup, worst input (ns) | at most 1.0 | | 0.422 | 0.234 | | | input timing bench, schematic |
| input_hold, worst input (ns) | at most 0.5 | | 0.234 | 0.125 | | | input timing bench, schematic |
| clk_to_dout, worst die (ns) | at most 12 | | 9.63 | 4.79 | | | read bench, extracted column |
| refresh_errors, row read back after 100 us and a burst | 0 | | | 0 (1.62 V, 70 C) | 0 (1.62 V, 70 C) | | refresh bench, schematic, control top in d_cosim |
| refresh_restore, written-back SN over a fresh write (mV) | at most 20 | | | 15.7 (1.62 V, 70 C) | 10.9 (1.62 V, 70 C) | | refresh bench |
| refresh_stby_errors, row refreshed from standby | 0 | 0 | 0 | 0 | 0 | 0 | refresh_stby bench, schematic, control top in d_cosim |
| standby_refresh, average standby current with refresh (uA) | at most 5 | | | 16.9, unmet | | | refresh_stby bench and refresh_flow |

### 2.2 Open: standby current with refresh

standby_refresh is the one row not met. With a burst from standby every
400 cycles the macro averages 4.44 uA at ff (1.98 V, 70 C): 2.35 uA of
idle standby current with CLK running and 35.0 pC in a burst window of
17 cycles.
The control top's standby power from its flow at the fast library
(ff_n40C_1v95) is 24.3 uW, 12.5 uA at 1.95 V, and the sum is 16.9 uA
against 5 uA. Four recorded attempts brought it there: the decoder's and
the DIN registers' 0.18 um channels (design notes, note 5.10, 3.64 to
1.78 uA of macro standby current with CLK stopped), and three changes to
the control top's clocks (note 11.4, 152 to 24.3 uW). What remains of the
control top's power is its prescaler's four flip-flops and three clock
root buffers on the free-running CLK, and the control top alone is over
5 uA at this library corner, so the row stays on the pending list with
its best figure.

### 2.3 Further figures

The read bench prints each die's trim result and its sense timing. Every
die at every corner trimmed to h0 = 15, l1 = 0 and code 8. The table gives
the time from RWL 50% until the stored-1 bit line is within 3 LSB of VSS,
against the time from RWL 50% to SAE 50%, over the three dies.

| Figure (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| stored 1 within 3 LSB of VSS | 0.84 to 0.90 | 1.13 to 1.23 | 0.70 to 0.75 | 0.96 to 1.01 | 1.05 to 1.15 |
| SAE after RWL | 3.68 to 3.80 | 5.19 to 5.38 | 2.87 to 2.95 | 4.84 to 5.04 | 4.18 to 4.34 |

The march prints the figures below over the whole macro, and the vpp bench
the last two, from the same run.

| Figure | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|
| VPP peak over the whole run (V) | 2.091 | 2.065 | 2.102 | 2.058 | 2.101 | march bench |
| WWL peak over the whole run (V) | 2.093 | 2.066 | 2.102 | 2.059 | 2.101 | march bench |
| Largest gate-oxide voltage of the cells (V) | 2.093 | 2.066 | 2.102 | 2.059 | 2.101 | march bench, columns 1 and 2 of group 0 |
| Lowest VPP inside the write pulses (V) | 2.024 | 1.994 | 2.046 | 1.997 | 2.027 | march bench |
| VPP peak of a write in the wake cycle (V) | 1.81 | 1.62 | 2.05 | 1.62 | 1.62 | vpp bench |
| VPP reference within 1% after AWAKE (ns) | 35.0 | 45.2 | 40.4 | 51.6 | 37.0 | vpp bench |

The VPP generator's reference is a bandgap near 1.2 V. While awake it
draws 4.1 to 6.6 uA (5.0 uA at tt, 0.36 pJ of the read cycle) and 0.02 to
0.24 uA in standby. The boost stays off for 37 to 61 ns after AWAKE rises,
so a write in the cycle that clears STBY runs unboosted at every corner but
ff and never meets the bandgap's start-up overshoot. Reads and writes must
still wait for the wake-up time of two cycles.

Read energy is the integral of the supply current over one 40 ns read
cycle of a checkerboard row at tt, with the same word read in every cycle,
reference included. Each stored 1 of the row discharges its read bit line
and a new address adds the decoder's switching, so a row with more 1s than
a checkerboard, or a checkerboard row read at a new address in every
cycle, takes more than the specification's 6 pJ. The energy bench runs
neither of these cases. Its 5.84 pJ divides into the decoder (1.29 pJ), the
reference (1.05 pJ), the write drivers (0.02 pJ), the VPP generator
(0.36 pJ) and the columns with their sense amplifiers (3.13 pJ), from the
supply pins of the same transient.

| Consumer | Plan budget (pJ) | Measured (pJ) |
|---|---|---|
| Row decoder, SAE chain, column decode, CLK | 0.60 | 1.29 |
| Reference string | 2.03 | 1.05 |
| Columns: bit lines, RWL loads, precharge, sense amplifiers | 1.78 | 3.13 |
| Write drivers and DIN clock gate | | 0.02 |
| VPP generator | | 0.36 |
| Total | 4.41, limit 6 | 5.84 |

The standby bench reads word (0, 0) before standby, so DOUT rests at 0000,
the state whose output latches leak more, and then holds standby with CLK
stopped low and with CLK running at 25 MHz. The decoder's clock is held in
standby, so the running clock costs only the STBY latch's clock and the
DIN clock gate's local phases. Its figures at ff are below.

| Supply pin (uA) | CLK stopped | CLK running |
|---|---|---|
| VDD_DEC, decoder | 0.04 | 0.29 |
| VDD_WRITE, write drivers and DIN clock gate | 0.14 | 0.47 |
| VDD_VPP, VPP generator | 0.24 | 0.23 |
| VDD_REF, reference | 0.02 | 0.00 |
| VDD, columns and sense amplifiers | 1.34 | 1.33 |
| Total | 1.78 | 2.31 |

The model's own figures, from the same run, are in the datasheet
(doc/datasheet.rst, section 9). Its access time lies within 1.2% of the
extracted column's at every corner, its worst cell of 1,000 dies keeps a
stored 1 for 922.9 us at ff, 1.62 V and 70 C and for 536.7 us at sf, the
corner that sets the refresh interval, and every one of its dies trims to
code 8 at every corner.

### 2.4 Cost

The CPU time of one run is given below, as the benches printed it in that
CI run with all eight cores busy.

| Bench | CPU time of one run |
|---|---|
| march, whole macro, one corner | 477 to 510 CPU-seconds |
| read, one die | 365 to 460 CPU-seconds |
| address, tt | 246 CPU-seconds |
| refresh, ff or sf | 374 and 384 CPU-seconds |
| refresh_stby, one corner | 346 to 366 CPU-seconds |
| input_timing, ss or ff | 319 and 348 CPU-seconds (252 simulations) |
| vpp, one corner | 98 to 117 CPU-seconds |
| stby_entry, one corner | 84 to 109 CPU-seconds |
| model, one corner | 86 to 107 CPU-seconds |
| retention at ff and at sf | 240 and 226 CPU-seconds |
| trim_flow | 101 CPU-seconds, 84 s of wall time |
| refresh_flow | 166 CPU-seconds, 136 s of wall time |
| refresh_rtl | 53 CPU-seconds (55 in a run of commit 0af809b, with test-mode sessions) |
| energy, standby | 115 and 93 CPU-seconds |

The whole CI run of commit 55744d5 took 36.5 minutes (2188 s) on 8 cores,
with nothing else running: signoff's spec check of the macro took 2052 s
and its fault check 131 s, with the drawn column's configuration on two
cores beside them. The CI run of commit 0ff6f98, with the refresh bench's
test-mode sessions and their planted fault, took 41.3 minutes (2478 s),
over the 40 minutes that it must keep: its spec check took 2206 s, with
the benches' CPU times 8% above those of the run before on the same
circuits, and its fault check 267 s, because signoff ran the five planted
faults on one core each instead of four on two, and the offset fault's
150 samples then took 267 s alone (design notes, note 1.12). The CI run
of commit 0e29f8d, the first with the refresh benches, took 43.5 minutes
before the rows were reordered and the vpp bench moved to KLU.

## 3. Blocks

Each leaf block is one SPICE subcircuit in cells/, and the levels above are
netlists in macro/. The table lists the leaf blocks and their ports.

| Block | Ports | Content |
|---|---|---|
| gamet_cell | WWL WBL RWL RBL VSS | write device (1 um long), read drive, read select, gated diode |
| gamet_precharge | PRE_B RBL VDD | one PMOS |
| gamet_mux_switch | SEL SEL_B RBL MUXOUT VDD VSS | one transmission gate |
| gamet_sense_amp | INP INN SAE OUT VDD VSS | StrongARM with formed-channel nfet input pair, pfet preamplifier for the low reference codes, output latch |
| gamet_column | WWL0..15 RWL0..15 WBL RBL PRE_B SEL SEL_B MUXOUT SAE REF DOUT VDD VSS | the drawn column: 16 cells, precharge, one mux switch, the sense amplifier |
| gamet_write_driver | DIN CLK WEN WBL VDD VSS | DIN register, gate with WEN, inverter output |
| gamet_reference | TRIM3..0 STBY REF VDD VSS | 32-unit res_high_po string of 125 kohm, 16:1 tap tree, MIM capacitor, off while the decoder's SLEEP is high |
| gamet_row_decoder | CLK WE RE STBY A3..0 CS1..0 WWL0..15 RWL0..15 PRE_B SAE SEL0..3 SEL_B0..3 WEN WRITE AWAKE SLEEP VPP VDD VSS | input latches open while CLK is low, STBY latch on its own clock, clock held in standby, 2+2 predecode, RWL drivers, VPP level-shifted WWL drivers, SAE chain, column decode |
| gamet_vpp | WRITE AWAKE VPP VDD VSS | VPP bootstrap with its MIM capacitor and level-shifted precharge switch, regulated against a bandgap reference through a capacitive divider and an error amplifier on the bottom plate, boost held off for a delay after AWAKE |
| gamet_input_flop | D CLK Q VDD VSS | rising-edge input register |
| gamet_clock_gate | CLK EN GCLK VDD VSS | clock of the 16 DIN registers, WE held in a latch open while CLK is low |

A, CS, WE and RE are registered in the row decoder and DIN in each write
driver at the rising edge of CLK, so these inputs may change 0.5 ns after
that edge and the access holds for the whole cycle. STBY acts when CLK falls
after it rises, because its latch is open while CLK is low. A read or write
completes when STBY rises after the rising edge that takes it, and the macro
enters standby when CLK falls in that cycle. A read or write taken at a
rising edge at which STBY is already high is not done: a read leaves DOUT
unchanged and a write leaves the row unwritten. The decoder's clock is held
in standby, so CLK may run or stop there. It must stop low, because CLK
stopped high holds STBY out until it falls. The first access after standby
may come at the second rising edge after the edge that takes STBY low.

The macro gamet_macro has one supply pin for each periphery block (VDD_DEC,
VDD_VPP, VDD_WRITE, VDD_REF) beside VDD, which feeds the columns. They are
joined on the chip's rail. The benches join them through 1 mohm, whose
currents give each block's share of the energy and of the standby current.

The macro's control pins are driven by the control top gamet_ctrl (rtl/),
which joins the refresh sequencer gamet_refresh, the trim logic gamet_trim
and the test-mode select, so that each pin has one driver. The sequencer
refreshes one row every 400 cycles (16 us) with a burst of four reads and a
write-back that no CPU access can split, holds READY low while a burst or a
wake-up holds the macro, and wakes the macro from standby for a due row.
The interval comes from the model's shortest retention over the five
corners at 1.62 V and 70 C, 536.7 us at sf, with a factor of 2.10 to the
longest gap between two refreshes of a row (datasheet, section 11).

The drawn column measures 22.15 x 97.36 um (2156.4 um2, reported by the
sign-off from the layout). Its periphery fits the 22.84 um of the four
columns that share the sense amplifier. doc/gamet_column_layout.png shows
it, made by doc/plot_layout.py from the GDS that `make layout` writes.

## 4. Sources

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a leaf block |
| macro/ | gamet_bitline (a schematic column with its estimated wire loads), gamet_outer and gamet_outer_load (columns 4g+2 and 4g+3, whole or as the loads they present), gamet_group and gamet_macro |
| layout/ | gamet_column.tcl, the Magic script that draws the column |
| rtl/ | gamet_trim.sv, the test-mode trim controller; gamet_refresh.sv, the refresh sequencer; gamet_ctrl.sv, the control top that joins them with the test-mode select and drives the macro's pins |
| model/ | the real-number SystemVerilog model (array, retention, margin, access, trim searches) and the model bench's Python |
| flow/ | the OpenROAD flow configurations, SDCs and flow scripts of the trim controller and of the control top, and ctrl_standby.inc, the control top's standby power that refresh_flow.py writes from its flow |
| tb/ | gamet_read_seq.sv, the read testbench's sequencer that runs the trim controller inside ngspice; gamet_cosim.sv, the scripted CPU with the control top that the refresh benches run inside ngspice; the self-checking benches and reset tests of the trim controller and the refresh sequencer; gamet_ctrl_standby.sv, the standby window that the control top's flow takes its activity from |
| benches/ | ngspice decks (march, address, read, column, offset, sense_range, retention, energy, standby, stby_entry, vpp, vpp_sweep, refresh, refresh_stby, and input_launch, the template of the input timing bench), the shared macro instance and its d_cosim pins, the crossing configurations, the Python stimulus, read check, step-halving check and standby-with-refresh total, and the runners of the trim, refresh and input timing benches |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| tests/ | pytest tests of the project's own Python, their cases and the planted faults |
| doc/ | datasheet, design review table, design notes, the plots and the scripts that make them |

## 5. Verification

The project's sign-off is the `signoff` command, which is installed on the
machine and is a tool the project needs. It runs the benches at the locked
corners and holds each figure to the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints.

The test command is:

```
make test
```

It runs the pytest tests of the project's Python, draws the column, runs
`signoff run` whole on signoff/gamet.toml (the macro, kind models) and on
signoff/column.toml (the drawn column, kind analog, with DRC, LVS and its
own row), and then prints signoff/pending. `.ci/run` installs the Python
packages and calls `make test`. The tools it needs from the machine are
ngspice 45 with d_cosim, Icarus Verilog 13, Magic, GNU make, Python 3,
`signoff`, and Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under
$FLOW_HOME for the flows of the trim controller and the control top, with
the SKY130 kit under $PDK_ROOT. The drawn column's configuration runs on two
cores beside the macro's, and its output is printed after the macro's.

Two make targets run outside CI, and their results are recorded in the
design notes:

| Target | Runs |
|---|---|
| `make step-check` | each bench once more with its maximum step halved, and compares the figures (at most 2% of the figure or of one unit of its scale, and no count by one) |
| `make crossings` | each block's shortest bench and the march at four crossings beyond the locked corners (benches/crossings.toml) |

`make sim` runs the march of the whole macro at the typical corner alone,
`make layout` draws the column, and `make trim-flow` and `make
refresh-flow` run the flow scripts of the trim controller and of the
control top on their own. The model bench's decks are written
from templates in model/decks, which `make step-check` does not halve, and
their step halving is recorded by hand in the design notes (note 9.4).

The datasheet's plots are made from the run folders of a whole
`signoff run` by `python3 doc/plot_margin.py build/signoff/gamet/spec` and
`python3 doc/plot_model.py build/signoff/gamet/spec/model/ff_temp_70_vdd_1.62
doc`, which need matplotlib, and its area estimate by
`python3 doc/area_estimate.py`.
