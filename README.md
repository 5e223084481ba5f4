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
      |   |      |    +-- VPP <-- gamet_vpp (bootstrap, clamp)
      |   |      +-- SEL, SEL_B --> mux switches --> MUXOUT of the group
      |   +------- SAE -----------> gamet_sense_amp x4 (one in each drawn column) --> DOUT[3:0]
    PRE_B                                                     ^ INN
   TRIM[3:0], STBY --> gamet_reference (res_high_po string, tap tree, MIM) --> REF
```

## 2. Results

The table below gives every locked row at every corner, as the benches
printed it in the whole `signoff run` of `.ci/run` on a fresh clone of
commit ab54f49 (8 cores). Read rows hold three fixed-seed dies at each
corner, the offset row 30. The margin and access rows run on the extracted
drawn column (column 4g of every group) with the other 15 columns as
schematics with estimated wire loads. Every other row is from the
schematic, with the drawn column extracted wherever the bench places it.
Signoff's own table prints "met on the schematic" for the rows of the
macro's configuration, which is of kind models. The cells file of each of
their runs holds the extracted gamet_column (592 parasitic capacitors in
the read run of tt, die 1).

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| march_typical, march (errors of 64 words) | 0 | 0 | 0 | 0 | 0 | 0 | march bench, extracted column |
| read_margin, worst die (mV) | at least 60 | 801 | 738 | 834 | 717 | 732 | read bench, extracted column |
| read_access, worst die (ns) | at most 10 | 5.13 | 7.86 | 3.81 | 6.78 | 6.40 | read bench, extracted column |
| trim_balance, worst die (LSB) | at most 2 | 1.08 | 1.15 | 1.00 | 1.05 | 1.07 | read bench, column 4g extracted, 4g+1 schematic |
| sense_offset, sigma of 30 (mV) | at most 8 | 3.96 | 3.51 | 5.50 | 3.86 | 3.64 | offset bench, schematic |
| retention, errors at 10 us | 0 | | | 0 (1.62 V, 70 C) | | | retention bench |
| read_energy (pJ) | at most 6 | 5.83 | | | | | energy bench, extracted column |
| retention_100us, stretch | 0 | | | 0 (1.62 V, 70 C) | | | retention bench |
| standby_current, stretch (uA) | at most 5 | | | 3.50 | | | standby bench |

Every locked row is met. The model access, the trim logic's bench and flow,
and every part not yet built stand in signoff/pending.

The drawn column's own configuration, signoff/column.toml, holds the row
below on the extracted column alone, from the same CI run.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| column_margin, worst die (mV) | at least 60 | 803 | 734 | 843 | 719 | 734 | column bench, extracted |

The project's own rows, from the same run, are below.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| sense_range, slowest decision over codes 0 to 15 and both data (ns) | at most 4 | 0.55 | 0.81 | 0.41 | 0.72 | 0.67 | sense_range bench, schematic |
| sense_range_errors | 0 | 0 | 0 | 0 | 0 | 0 | sense_range bench, schematic |
| address (errors of 20 words) | 0 | 0 | | | | | address bench, extracted column |
| vpp_peak (V) | at most 2.15 | 2.076 | 2.078 | 2.081 | 2.050 | 2.082 | vpp bench, schematic |
| wwl_peak (V) | at most 2.15 | 2.076 | 2.085 | 2.075 | 2.060 | 2.089 | vpp bench, schematic |
| vpp_floor (V) | at least 1.90 | 2.037 | 1.943 | 2.047 | 1.954 | 1.940 | vpp bench, schematic |
| vpp_overshoot (mV) | at most 60 | 13.5 | 13.7 | 4.7 | 13.3 | 22.9 | vpp bench, schematic |
| vpp_startup (ns) | at most 80 | 47.7 | 77.1 | 40.1 | 58.2 | 58.2 | vpp bench, schematic |
| vpp_wake (ns) | at most 80 | 35.0 | 45.2 | 39.3 | 51.7 | 37.0 | vpp bench, schematic |

The march prints the figures below over the whole macro, and the vpp bench
the last two, from the same run.

| Figure | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|
| VPP peak over the whole run (V) | 2.083 | 2.068 | 2.082 | 2.052 | 2.088 | march bench |
| WWL peak over the whole run (V) | 2.088 | 2.069 | 2.093 | 2.053 | 2.089 | march bench |
| Largest gate-oxide voltage of the cells (V) | 2.088 | 2.069 | 2.092 | 2.053 | 2.089 | march bench, columns 1 and 2 of group 0 |
| Lowest VPP inside the write pulses (V) | 2.034 | 2.009 | 2.041 | 2.012 | 2.034 | march bench |
| Boost delay after AWAKE (ns) | 48.0 | 61.1 | 37.5 | 43.3 | 57.0 | vpp bench |
| VPP peak of a write in the wake cycle (V) | 1.81 | 1.63 | 2.04 | 1.62 | 1.62 | vpp bench |

The VPP generator's reference is a bandgap near 1.2 V. While awake it
draws 4.1 to 6.5 uA (4.9 uA at tt, 0.35 pJ of the read cycle), 0.02 to
0.19 uA in standby, and it is within 1% of its level 35 to 52 ns after
AWAKE rises (vpp bench). The boost stays off for 37 to 61 ns after AWAKE
rises, so a write in the cycle that clears STBY runs unboosted and never
meets the bandgap's start-up overshoot. Reads and writes must still wait
for the wake-up time of two cycles.

The read energy of 5.83 pJ at tt divides into the decoder (1.25 pJ), the
reference (1.05 pJ), the write drivers (0.02 pJ), the VPP generator
(0.35 pJ) and the columns with their sense amplifiers (3.17 pJ), from the
supply pins of the same transient. The standby current of 3.50 uA at ff divides into
the decoder (1.13 uA), the write drivers (0.83 uA), the VPP generator
(0.19 uA), the reference (0.01 uA) and the columns (1.34 uA).

| Consumer | Plan budget (pJ) | Measured (pJ) |
|---|---|---|
| Row decoder, SAE chain, column decode, CLK | 0.60 | 1.25 |
| Reference string | 2.03 | 1.05 |
| Columns: bit lines, RWL loads, precharge, sense amplifiers | 1.78 | 3.17 |
| Write drivers and DIN clock gate | | 0.02 |
| VPP generator | | 0.35 |
| Total | 4.41, limit 6 | 5.83 |

The CPU time of one run is given below, as the benches printed it in that
CI run with all eight cores busy.

| Bench | CPU time of one run |
|---|---|
| march, whole macro, one corner | 564 to 583 CPU-seconds |
| read, one die | 508 to 606 CPU-seconds, 560 on average |
| address, tt | 369 CPU-seconds |
| vpp, one corner | 208 to 238 CPU-seconds |
| energy, retention, standby | 140, 325 and 79 CPU-seconds |

The whole CI run took 34.5 minutes on 8 cores (223 CPU-minutes of
benches), with nothing else running, inside the 35 minutes of the plan
with little to spare. The run of commit 5291b42 took 25.4 minutes. Benches
whose circuits have not changed since then took 45 to 50% more CPU time
in this run (sense_range 29 to 42 CPU-seconds over five corners, the
column bench 25 to 37 per die), so most of the rise is the machine's
(design notes, note 1.10).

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
and `make layout` draws the column.
