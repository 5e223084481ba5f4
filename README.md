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
a reference at mid rail.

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
   |  VPP WWL drivers,    |      | gamet_cell x 16 rows x 16 columns    |
   |  VPP bootstrap and   |      +---+--------+--------+--------+-------+
   |  clamp, PRE_B, SAE,  |        RBL0     RBL1     RBL2     RBL3  (per group)
   |  SEL[3:0]            |      gamet_precharge x16 (PRE_B)
   +---+------+------+----+      gamet_mux_switch x16 ----> INP of the group
       |      |      +-- SEL, SEL_B                            |
       |      +------- SAE ------------------------> gamet_sense_amp x4 --> DOUT[3:0]
     PRE_B                                                     ^ INN
   TRIM[3:0], STBY --> gamet_reference (res_high_po string, tap tree, MIM) --> REF
```

## 2. Sources

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a leaf block: cell, precharge, mux switch, sense amplifier, write driver, reference, row decoder, input register |
| macro/ | gamet_bitline, gamet_column, gamet_group and gamet_macro, with the estimated wire loads |
| rtl/ | gamet_trim.sv, the test-mode trim controller |
| tb/ | gamet_read_seq.sv, the read testbench's sequencer that runs the trim controller inside ngspice |
| benches/ | ngspice decks (march, read, offset, retention, energy, standby) and their Python stimulus and checks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the project's own Python |
| doc/ | design review table and design notes |

## 3. Results

The table below gives every figure of the locked rows as the benches printed
it. All figures come from schematic (transistor-level) runs with estimated
wire loads; nothing is extracted yet, and the model does not exist yet.
RESULTS_TABLE

## 4. Verification

The project's sign-off is the `signoff` command, which is installed on the
machine and is a tool the project needs. It runs the benches at the locked
corners and holds each figure to the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints.

The test command is:

```
make test
```

It runs the pytest tests of the project's Python, then `signoff run
signoff/gamet.toml` whole, then prints signoff/pending. `make sim` runs the
march of the whole macro at the typical corner alone. `.ci/run` installs the
Python packages and calls `make test`. The tools it needs from the machine
are ngspice 45 with d_cosim, Icarus Verilog 13, GNU make, Python 3 and
`signoff`, with the SKY130 kit under $PDK_ROOT.
