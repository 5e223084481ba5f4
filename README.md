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
extracted netlist.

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
in the whole `signoff run` of `.ci/run` on a fresh clone of commit d7c6176
(8 cores). Both configurations ended SIGNOFF PASS, and signoff/pending is
empty. Read rows hold three fixed-seed dies at each corner, the offset row
30. The margin and access rows run on the extracted drawn column (column
4g of every group) with the other 15 columns as schematics with estimated
wire loads. Every other transistor row is from the schematic, with the
drawn column extracted wherever the bench places it. Signoff's own table
prints "met on the schematic" for the rows of the macro's configuration,
which is of kind models. The model rows come from the real-number model,
whose parameters the model bench takes from block runs at the same corner.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| march_typical, march (errors of 64 words) | 0 | 0 | 0 | 0 | 0 | 0 | march bench, extracted column |
| read_margin, worst die (mV) | at least 60 | 800 | 734 | 833 | 721 | 734 | read bench, extracted column |
| read_access, worst die (ns) | at most 10 | 5.10 | 7.83 | 3.80 | 6.77 | 6.37 | read bench, extracted column |
| trim_balance, worst die (LSB) | at most 2 | 1.25 | 1.31 | 1.15 | 1.22 | 1.23 | read bench, column 4g extracted, 4g+1 schematic |
| sense_offset, sigma of 30 (mV) | at most 8 | 3.96 | 3.51 | 5.50 | 3.86 | 3.64 | offset bench, schematic |
| retention, errors at 10 us | 0 | | | 0 (1.62 V, 70 C) | | | retention bench |
| read_energy (pJ) | at most 6 | 5.83 | | | | | energy bench, extracted column |
| model_access, error (%) | at most 15 | 0.77 | 0.39 | 0.74 | 0.79 | 0.30 | model bench, model against the extracted column |
| trim_bench, failures | 0 | 0 | | | | | trim_rtl bench, RTL on the model's array |
| trim_reset, unknown outputs | 0 | 0 | | | | | trim_rtl bench, Icarus |
| trim_routed, DRC violations | 0 | 0 | | | | | trim_flow, routed sky130hd |
| trim_slack_slow, 5% derate (ns) | at least 0 | 0.808 | | | | | trim_flow, ss_100C_1v60 |
| trim_slack_fast, 5% derate (ns) | at least 0 | 0.126 | | | | | trim_flow, ff_n40C_1v95 |
| retention_100us, stretch | 0 | | | 0 (1.62 V, 70 C) | | | retention bench |
| standby_current, stretch (uA) | at most 5 | | | 4.21 | | | standby bench, higher of CLK stopped and running |

Every locked row is met, and so are both stretch rows. The trim balance
rose from 1.00 to 1.15 LSB at the corners of the run of commit ab54f49 to
1.15 to 1.31 LSB here. The die without mismatch is unchanged at tt (1.066
against 1.057 LSB), and the decoder gained devices, which changes which
mismatch draw each device of the netlist takes, so the three dies are not
the earlier ones (design notes, note 5.9).

The drawn column's own configuration, signoff/column.toml, holds the row
below on the extracted column alone, from the same CI run, with WWL driven
at 1.90 V, the floor of the vpp_floor row.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| column_margin, worst die (mV) | at least 60 | 803 | 734 | 843 | 719 | 734 | column bench, extracted |

The project's own rows, from the same run, are below.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| stby_entry, errors of 4 reads | 0 | 0 | 0 | 0 | 0 | 0 | stby_entry bench, extracted column |
| model_retention, worst cell of 1,000 dies (us) | at least 100 | | | 903 (1.62 V, 70 C) | | | model bench, model |
| sense_range, slowest decision over codes 0 to 15 and both data (ns) | at most 4 | 0.55 | 0.81 | 0.41 | 0.72 | 0.67 | sense_range bench, schematic |
| sense_range_errors | 0 | 0 | 0 | 0 | 0 | 0 | sense_range bench, schematic |
| address (errors of 20 words) | 0 | 0 | | | | | address bench, extracted column |
| vpp_peak (V) | at most 2.15 | 2.076 | 2.078 | 2.081 | 2.050 | 2.082 | vpp bench, schematic |
| wwl_peak (V) | at most 2.15 | 2.076 | 2.085 | 2.075 | 2.060 | 2.089 | vpp bench, schematic |
| vpp_floor (V) | at least 1.90 | 2.037 | 1.943 | 2.047 | 1.954 | 1.940 | vpp bench, schematic |
| vpp_overshoot (mV) | at most 60 | 13.5 | 13.7 | 4.7 | 13.3 | 22.9 | vpp bench, schematic |
| vpp_startup (ns) | at most 80 | 47.7 | 77.1 | 40.0 | 58.2 | 58.2 | vpp bench, schematic |
| vpp_wake (ns) | at most 80 | 35.0 | 45.2 | 39.3 | 51.7 | 37.0 | vpp bench, schematic |

The read bench prints each die's trim result and its sense timing. Every
die at every corner trimmed to h0 = 15, l1 = 0 and code 8. The table gives
the time from RWL 50% until the stored-1 bit line is within 3 LSB of VSS,
against the time from RWL 50% to SAE 50%, over the three dies.

| Figure (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| stored 1 within 3 LSB of VSS | 0.82 to 0.91 | 1.12 to 1.24 | 0.69 to 0.76 | 0.96 to 1.01 | 1.04 to 1.18 |
| SAE after RWL | 3.23 to 3.34 | 4.57 to 4.76 | 2.51 to 2.58 | 4.16 to 4.32 | 3.64 to 3.80 |

The march prints the figures below over the whole macro, and the vpp bench
the last two, from the same run.

| Figure | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|
| VPP peak over the whole run (V) | 2.081 | 2.070 | 2.079 | 2.056 | 2.089 | march bench |
| WWL peak over the whole run (V) | 2.083 | 2.070 | 2.092 | 2.057 | 2.090 | march bench |
| Largest gate-oxide voltage of the cells (V) | 2.083 | 2.070 | 2.091 | 2.057 | 2.090 | march bench, columns 1 and 2 of group 0 |
| Lowest VPP inside the write pulses (V) | 2.034 | 2.006 | 2.041 | 2.012 | 2.037 | march bench |
| VPP peak of a write in the wake cycle (V) | 1.81 | 1.63 | 2.04 | 1.62 | 1.62 | vpp bench |
| VPP reference within 1% after AWAKE (ns) | 35.0 | 45.2 | 39.3 | 51.7 | 37.0 | vpp bench |

The VPP generator's reference is a bandgap near 1.2 V. While awake it
draws 4.1 to 6.5 uA (4.9 uA at tt, 0.35 pJ of the read cycle) and 0.02 to
0.19 uA in standby. The boost stays off for 37 to 61 ns after AWAKE rises,
so a write in the cycle that clears STBY runs unboosted and never meets
the bandgap's start-up overshoot. Reads and writes must still wait for the
wake-up time of two cycles.

The read energy of 5.83 pJ at tt divides into the decoder (1.25 pJ), the
reference (1.05 pJ), the write drivers (0.02 pJ), the VPP generator
(0.35 pJ) and the columns with their sense amplifiers (3.16 pJ), from the
supply pins of the same transient.

| Consumer | Plan budget (pJ) | Measured (pJ) |
|---|---|---|
| Row decoder, SAE chain, column decode, CLK | 0.60 | 1.25 |
| Reference string | 2.03 | 1.05 |
| Columns: bit lines, RWL loads, precharge, sense amplifiers | 1.78 | 3.16 |
| Write drivers and DIN clock gate | | 0.02 |
| VPP generator | | 0.35 |
| Total | 4.41, limit 6 | 5.83 |

The standby bench reads word (0, 0) before standby, so DOUT rests at 0000,
the state whose output latches leak more, and then holds standby with CLK
stopped low and with CLK running at 25 MHz. The decoder's clock is held in
standby, so the running clock costs only the STBY latch's clock and the
DIN clock gate's local phases. Its figures at ff are below.

| Supply pin (uA) | CLK stopped | CLK running |
|---|---|---|
| VDD_DEC, decoder | 1.21 | 1.54 |
| VDD_WRITE, write drivers and DIN clock gate | 0.83 | 1.16 |
| VDD_VPP, VPP generator | 0.19 | 0.18 |
| VDD_REF, reference | 0.02 | 0.00 |
| VDD, columns and sense amplifiers | 1.34 | 1.33 |
| Total | 3.59 | 4.21 |

The model's own figures, from the same run, are in the datasheet
(doc/datasheet.rst, section 9). Its access time lies within 0.8% of the
extracted column's at every corner, its worst cell of 1,000 dies keeps a
stored 1 for 903 us at ff, 1.62 V and 70 C, and every one of its dies trims
to code 8 at every corner.

The CPU time of one run is given below, as the benches printed it in that
CI run with all eight cores busy.

| Bench | CPU time of one run |
|---|---|
| march, whole macro, one corner | 531 to 569 CPU-seconds |
| read, one die | 338 to 515 CPU-seconds |
| address, tt | 189 CPU-seconds |
| vpp, one corner | 96 to 113 CPU-seconds |
| stby_entry, one corner | 66 to 72 CPU-seconds |
| model, one corner | 88 to 96 CPU-seconds |
| trim_flow | 111 CPU-seconds, 88 s of wall time |
| energy, retention, standby | 78, 197 and 75 CPU-seconds |

The whole CI run took 29.8 minutes on 8 cores, with nothing else running,
inside the 35 minutes of the plan (signoff's spec check 1501 s, its fault
check 168 s). The run before it, of commit 5da8941, took 32.8 minutes with
the same figures but for the standby current (design notes, note 4.11).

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

A, CS, WE, RE and STBY are registered in the row decoder and DIN in each
write driver at the rising edge of CLK, so the inputs may change 0.5 ns after
that edge and the access holds for the whole cycle. STBY acts at the clock
in both directions, so a read or write in the cycle in which STBY rises
completes, and the macro enters standby when CLK falls. The decoder's clock
is held in standby, so CLK may run or stop there. It must stop low, because
CLK stopped high holds STBY out until it falls. The first access after
standby may come at the second rising edge after the edge that takes STBY
low.

The macro gamet_macro has one supply pin for each periphery block (VDD_DEC,
VDD_VPP, VDD_WRITE, VDD_REF) beside VDD, which feeds the columns. They are
joined on the chip's rail. The benches join them through 1 mohm, whose
currents give each block's share of the energy and of the standby current.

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
| rtl/ | gamet_trim.sv, the test-mode trim controller |
| model/ | the real-number SystemVerilog model (array, retention, margin, access, trim searches) and the model bench's Python |
| flow/ | the trim controller's OpenROAD flow configuration, SDC and flow script |
| tb/ | gamet_read_seq.sv, the read testbench's sequencer that runs the trim controller inside ngspice, and the trim controller's self-checking bench and reset test |
| benches/ | ngspice decks (march, address, read, column, offset, sense_range, retention, energy, standby, stby_entry, vpp, vpp_sweep), the shared macro instance, the crossing configurations, the Python stimulus, read check and step-halving check, and the trim bench's runner |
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
$FLOW_HOME for the trim controller's flow, with the SKY130 kit under
$PDK_ROOT.

Two make targets run outside CI, and their results are recorded in the
design notes:

| Target | Runs |
|---|---|
| `make step-check` | each bench once more with its maximum step halved, and compares the figures (at most 2% of the figure or of one unit of its scale, and no count by one) |
| `make crossings` | each block's shortest bench and the march at four crossings beyond the locked corners (benches/crossings.toml) |

`make sim` runs the march of the whole macro at the typical corner alone,
`make layout` draws the column and `make trim-flow` runs the trim
controller's flow script on its own. The model bench's decks are written
from templates in model/decks, which `make step-check` does not halve, and
their step halving is recorded by hand in the design notes (note 9.4).

The datasheet's plots are made from the run folders of a whole
`signoff run` by `python3 doc/plot_margin.py build/signoff/gamet/spec` and
`python3 doc/plot_model.py build/signoff/gamet/spec/model/ff_temp_70_vdd_1.62
doc`, which need matplotlib, and its area estimate by
`python3 doc/area_estimate.py`.
