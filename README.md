# GAMET

GAMET is a 16 x 16 gain-cell eDRAM hard macro for SKY130 microcontrollers.
Each bit is a 3T1D gated-diode cell built from four nfet_01v8 devices. A write
stores a whole 16-bit row, a read returns a 4-bit word on a 25 MHz (40 ns)
cycle, and the macro runs from the CPU core's own noisy 1.62 to 1.98 V rail
at 0 to 70 C. The read reference is a trimmed resistor string, and the main
figure of the macro is its read margin while supply ripple is on VDD.

The write word line runs from VPP, a node that is bootstrapped above VDD at
each write and clamped near 2.05 V whatever the supply, so the stored 1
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
   |  input registers,    |  WWL[15:0] RWL[15:0]   |
   |  predecode, RWL and  |======+=================+====================+
   |  VPP WWL drivers,    |      | column 4g: gamet_column (drawn)      |
   |  PRE_B, SAE, SEL     |      | columns 4g+1..4g+3: gamet_bitline    |
   +--+---+------+----+---+      +---+--------+--------+--------+-------+
      |   |      |    |             RBL0     RBL1     RBL2     RBL3  (per group)
      |   |      |    +-- VPP <-- gamet_vpp (bootstrap, clamp)
      |   |      +-- SEL, SEL_B --> mux switches --> MUXOUT of the group
      |   +------- SAE -----------> gamet_sense_amp x4 (one in each drawn column) --> DOUT[3:0]
    PRE_B                                                     ^ INN
   TRIM[3:0], STBY --> gamet_reference (res_high_po string, tap tree, MIM) --> REF
```

## 2. Results

The table below gives every locked row at every corner, as the benches
printed it in the whole `signoff run` of `.ci/run` on a fresh clone of
commit ba85ca0 (8 cores). Read rows hold three fixed-seed dies at each
corner, the offset row 30. The margin and access rows run on the extracted
drawn column (column 4g of every group) with the other 15 columns as
schematics with estimated wire loads. Every other row is from the
schematic, with the drawn column extracted wherever the bench places it.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| march_typical, march (errors of 84 words) | 0 | 0 | 0 | 0 | 0 | 0 | march bench, extracted column |
| read_margin, worst die (mV) | at least 60 | 807 | 735 | 835 | 725 | 740 | read bench, extracted column |
| read_access, worst die (ns) | at most 10 | 4.92 | 7.48 | 3.72 | 6.53 | 6.07 | read bench, extracted column |
| trim_balance, worst die (LSB) | at most 2 | 0.64 | 0.64 | 0.62 | 0.63 | 0.67 | read bench, column 4g extracted, 4g+1 schematic |
| sense_offset, sigma of 30 (mV) | at most 8 | 3.96 | 3.51 | 5.50 | 3.86 | 3.65 | offset bench, schematic |
| retention, errors at 10 us | 0 | | | 0 (1.62 V, 70 C) | | | retention bench |
| read_energy (pJ) | at most 6 | **7.37** | | | | | energy bench, extracted column |
| retention_100us, stretch | 0 | | | 0 (1.62 V, 70 C) | | | retention bench |
| standby_current, stretch (uA) | at most 5 | | | **6.54** | | | standby bench |

Figures in bold miss their limit. read_energy stands in signoff/pending with
the model access, the trim logic's bench and flow, and every part not yet
built (design notes, note 5.2). The standby row is a stretch row and gates
nothing.

The drawn column's own configuration, signoff/column.toml, holds the row
below on the extracted column alone, from the same CI run.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| column_margin, worst die (mV) | at least 60 | 804 | 731 | 842 | 717 | 733 | column bench, extracted |

The project's own rows of signoff/gamet.toml are the following.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| sense_range, slowest decision over codes 0 to 15 and both data (ns) | at most 4 | 0.55 | 0.81 | 0.41 | 0.72 | 0.67 | sense_range bench, schematic |
| sense_range_errors | 0 | 0 | 0 | 0 | 0 | 0 | sense_range bench, schematic |

The benches also print the figures below, from the same run.

| Figure | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|
| VPP and WWL peak over the whole run (V) | 2.35 | 2.21 | 2.45 | 2.11 | 2.16 | march bench |
| Largest gate-oxide voltage of the cells (V) | 2.36 | 2.21 | 2.45 | 2.11 | 2.16 | march bench, columns 1 and 2 of group 0 |
| Lowest VPP inside the write pulses (V) | 2.08 | 2.07 | 2.02 | 1.87 | 2.00 | march bench |

The VPP and WWL peaks pass 2.15 V at tt, ss, ff and fs, and VPP drops below 2.0 V
at sf, because the VPP generator is still the first cut's clamp. The
limiter is listed in signoff/pending.

The read energy of 7.37 pJ at tt divides into the decoder (1.55 pJ), the
reference (2.08 pJ), the write drivers (0.34 pJ), the VPP generator (under
0.01 pJ) and the columns with their sense amplifiers (3.40 pJ), from the
supply pins of the same transient. The standby current at ff divides into
the decoder (3.57 uA), the write drivers (1.93 uA), the VPP generator
(0.12 uA), the reference (under 0.01 uA) and the columns (0.91 uA). The
written SN of a 1 at ff, 1.62 V and 70 C is 1.223 V, 1.218 V after 10 us and
1.174 V after 100 us (retention bench).

The CPU time of one run is given below, as the benches printed it in that
CI run with all eight cores busy.

| Bench | CPU time of one run |
|---|---|
| march, whole macro, one corner | 20 to 23 CPU-minutes |
| read, one die | 13.5 to 16.3 CPU-minutes |
| column, one die | about 35 CPU-seconds |
| offset, one die | about 3 CPU-seconds |
| sense_range, one corner | about 8 CPU-seconds |
| energy, retention, standby | 141, 328 and 82 CPU-seconds |

The whole CI run took 62 minutes (366 CPU-minutes) on 8 cores, over the
35 minutes of the plan. The march and the read bench take most of it
(design notes, note 1.9). On a two-core machine the same run would exceed
CI's 120-minute limit.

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
| gamet_reference | TRIM3..0 STBY REF VDD VSS | 32-unit res_high_po string of 125 kohm, 16:1 tap tree, MIM capacitor |
| gamet_row_decoder | CLK WE RE STBY A3..0 CS1..0 WWL0..15 RWL0..15 PRE_B SAE SEL0..3 SEL_B0..3 WEN WRITE AWAKE VPP VDD VSS | input latches open while CLK is low, 2+2 predecode, RWL drivers, VPP level-shifted WWL drivers, SAE chain, column decode |
| gamet_vpp | WRITE AWAKE VPP VDD VSS | VPP bootstrap with its MIM capacitor and level-shifted precharge switch, regulated against a bandgap reference through a capacitive divider and an error amplifier on the bottom plate |
| gamet_input_flop | D CLK Q VDD VSS | rising-edge input register |
| gamet_clock_gate | CLK EN GCLK VDD VSS | clock of the 16 DIN registers, WE held in a latch open while CLK is low |

A, CS, WE, RE and STBY are registered in the row decoder and DIN in each
write driver at the rising edge of CLK, so the inputs may change 0.5 ns after
that edge and the access holds for the whole cycle.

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
| tb/ | gamet_read_seq.sv, the read testbench's sequencer that runs the trim controller inside ngspice |
| benches/ | ngspice decks (march, read, column, offset, sense_range, retention, energy, standby), the shared macro instance, the crossing configurations, and the Python stimulus, read check and step-halving check |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| tests/ | pytest tests of the project's own Python, their cases and the planted faults |
| doc/ | design review table, design notes, the layout picture and its script |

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
ngspice 45 with d_cosim, Icarus Verilog 13, Magic, GNU make, Python 3 and
`signoff`, with the SKY130 kit under $PDK_ROOT.

Two make targets run outside CI, and their results are recorded in the
design notes:

| Target | Runs |
|---|---|
| `make step-check` | each bench once more with its maximum step halved, and compares the figures (at most 2% of the figure or of one unit of its scale, and no count by one) |
| `make crossings` | each block's shortest bench and the march at four crossings beyond the locked corners (benches/crossings.toml) |

`make sim` runs the march of the whole macro at the typical corner alone,
and `make layout` draws the column.
