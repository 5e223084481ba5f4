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

The table below gives every figure of the locked rows as the benches printed
it. All figures come from schematic (transistor-level) runs with estimated
wire loads. Nothing is extracted yet, and the model does not exist yet.
The figures were printed by one whole `signoff run signoff/gamet.toml` on
this machine (8 cores, 39 minutes for all benches). Read rows hold three
fixed-seed dies at each corner, the offset row 30. Every figure is from a
schematic run.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| march_typical, march (errors of 84 words) | 0 | 0 | 0 | **20** | 0 | 0 | schematic, march bench |
| read_margin, worst die (mV) | at least 60 | 813 | 715 | 887 | 723 | 717 | schematic, read bench |
| read_access, worst die (ns) | at most 10 | 4.28 | 6.44 | 3.26 | 5.68 | 5.32 | schematic, read bench |
| trim_balance, worst die (LSB) | at most 2 | 0.31 | 0.30 | 0.38 | 0.30 | 0.31 | schematic, read bench |
| sense_offset, sigma of 30 (mV) | at most 8 | 4.55 | 3.75 | 6.43 | 4.53 | 3.80 | schematic, offset bench |
| retention, errors at 10 us | 0 | | | 0 (1.62 V, 70 C) | | | schematic, retention bench |
| read_energy (pJ) | at most 6 | **7.41** | | | | | schematic, energy bench |
| retention_100us, stretch | 0 | | | 0 (1.62 V, 70 C) | | | schematic, retention bench |
| standby_current, stretch (uA) | at most 5 | | | **6.71** | | | schematic, standby bench |

Figures in bold miss their limit and stand in signoff/pending, with the model
access, the trim logic's bench and flow, and every part not yet built. The
extracted column does not exist yet, so the margin and access rows are held
on the schematic with estimated wire loads only.

The benches also print the figures below, from the same run at tt.

| Figure | Value | Source |
|---|---|---|
| VPP during writes, tt (V) | 2.08 to 2.19 | march bench |
| VPP during writes, ss / ff / sf / fs (V) | 2.08 to 2.20 / 2.03 to 2.08 / 1.87 to 2.05 / 2.00 to 2.12 | march bench |
| Largest read-drive gate voltage, tt / ff (V) | 1.82 / 1.99 | march bench, columns 0 and 1 of group 0 |
| Stored 0 loss at sense, worst die at tt (LSB) | 0.04 | read bench |
| Stored 1 residue at sense, worst die at tt (LSB) | 0.00 | read bench |
| Written SN of a 1 at ff, 1.62 V, 70 C (V) | 1.206, 1.157 after 100 us | retention bench |
| CPU time of the march, one corner (CPU-minutes) | 13 | march bench |
| CPU time of the read bench, one die (CPU-minutes) | 14 | read bench |
| CPU time of one offset sample (CPU-seconds) | about 2 | offset bench |
| CPU time of retention, energy and standby (CPU-seconds) | 174, 66, 38 | their benches |
| CPU time of one macro cycle at tt (CPU-seconds) | about 6 | march less energy, over their 113 extra cycles |

The whole run costs about 290 CPU-minutes, over the 200 CPU-minute budget of
the plan, so CI needs more than its limit on a two-core machine. The read
bench takes most of it.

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
| gamet_reference | TRIM3..0 STBY REF VDD VSS | 32-unit res_high_po string of 62 kohm, 16:1 tap tree, MIM capacitor |
| gamet_row_decoder | CLK WE RE STBY A3..0 CS1..0 WWL0..15 RWL0..15 PRE_B SAE SEL0..3 SEL_B0..3 WEN WRITE AWAKE VPP VDD VSS | input registers, 2+2 predecode, RWL drivers, VPP level-shifted WWL drivers, SAE chain, column decode |
| gamet_vpp | WRITE AWAKE VPP VDD VSS | VPP bootstrap with its MIM capacitor, level-shifted precharge switch and diode clamp |
| gamet_input_flop | D CLK Q VDD VSS | rising-edge input register |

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
