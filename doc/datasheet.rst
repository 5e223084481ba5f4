.. ---------------------------------------------------------------------------
.. datasheet.rst  GAMET macro datasheet
.. ---------------------------------------------------------------------------

=======================================
GAMET 16 x 16 gain-cell eDRAM macro
=======================================

1. Description
==============

GAMET is a 256-bit gain-cell eDRAM hard macro for SKY130 microcontrollers.
It writes a whole 16-bit row and reads a 4-bit word in each 40 ns cycle
(25 MHz), and it runs from the CPU core's own 1.62 to 1.98 V rail at 0 to
70 C. Each bit is a 3T1D gated-diode cell of four nfet_01v8 devices: a
1 um long write device, a read-drive device whose gate is the storage node
SN, a read-select device and a gated diode on the read word line that lifts
a stored 1 when the row is read.

The write word line runs from VPP, which is bootstrapped above VDD in every
write and regulated near 2.05 V against a bandgap, so a stored 1 starts
above the gated diode's threshold at every corner while no cell device sees
more than 2.15 V. The read bit line swings nearly fully and is sensed by a
StrongARM amplifier against a reference at mid rail, so the 100 mV of supply
ripple that the core puts on VDD costs at most half of it. The reference is
a res_high_po string with a 4-bit tap selector. A test-mode controller
(gamet_trim) sets its code on the tester from two binary searches. A
refresh sequencer (gamet_refresh, section 11) beside the macro rewrites
one row every 16 us, in normal use and in standby, so that no stored 1
decays below its read threshold.

2. Block diagram
================

The macro holds four column groups. Group g holds columns 4g to 4g+3 and
drives DOUT[g], and CS selects column 4g+CS in every group, so word (A, CS)
holds bit g = cell(A, 4g+CS).

::

     CLK WE RE STBY A[3:0] CS[1:0]              DIN[15:0]
              |                                     |
   +----------v-----------+  WEN ----------> gamet_write_driver x16
   | gamet_row_decoder    |                        | WBL[15:0]
   |  input latches,      |  WWL[15:0] RWL[15:0]   |
   |  predecode, RWL and  |======+=================+====================+
   |  VPP WWL drivers,    |      | 16 x 16 gamet_cell                   |
   |  PRE_B, SAE, SEL     |      | column 4g: gamet_column (drawn)      |
   +--+---+------+----+---+      +---+--------+--------+--------+-------+
      |   |      |    |             RBL0     RBL1     RBL2     RBL3  (per group)
      |   |      |    +-- VPP <-- gamet_vpp (bootstrap, regulator)
      |   |      +-- SEL, SEL_B --> mux switches --> MUXOUT of the group
      |   +------- SAE -----------> gamet_sense_amp x4 --> DOUT[3:0]
    PRE_B                                                     ^ INN
   TRIM[3:0], SLEEP --> gamet_reference (res_high_po string, tap tree, MIM) --> REF

3. Pins
=======

The macro's pins are listed below. Inputs are CMOS levels of VDD.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V, the columns and sense amplifiers
   * - VDD_DEC, VDD_VPP, VDD_WRITE, VDD_REF
     - supply
     - decoder, VPP generator, write drivers and reference, joined to VDD
       on the chip's rail
   * - VSS
     - supply
     - ground
   * - CLK
     - input
     - 25 MHz clock, 50% duty. The low phase precharges and the high phase
       accesses.
   * - WE, RE
     - input
     - write or read in this cycle. A write wins when both are high.
   * - STBY
     - input
     - standby. The reference is off, no word line fires and the bit lines
       stay precharged.
   * - A[3:0]
     - input
     - row address
   * - CS[1:0]
     - input
     - column select within each group
   * - DIN[15:0]
     - input
     - row write data, bit c to column c
   * - TRIM[3:0]
     - input
     - reference code, from gamet_trim in test mode or from a fuse register
   * - DOUT[3:0]
     - output
     - read data, held until the next read's sense

4. Operation
============

4.1 Read and write
------------------

A, CS, WE, RE and DIN are taken at the rising edge of CLK and hold for the
whole cycle, so they may change again 0.5 ns after that edge. STBY has its
own timing, given in section 4.3. In a read the bit lines are released when
CLK rises, the addressed read word line rises, and the sense amplifiers fire
after a replica delay. DOUT holds its value from the sense until the next
read. In a write the selected WWL rises to VPP and the 16 write drivers put
DIN on the write bit lines. WWL falls when CLK falls, and the write bit
lines return to 0 V after it.

4.2 Reference and trim code
---------------------------

The reference string divides VDD/4 to 3VDD/4 into 16 steps, and
REF = VDD/4 + TRIM x VDD/32, so code 8 gives exactly VDD/2. One LSB is
50.6, 56.3 and 61.9 mV at 1.62, 1.80 and 1.98 V. A read is valid from the
second rising edge after TRIM changes.

4.3 Standby
-----------

STBY acts when CLK falls after it rises, because its latch is open while
CLK is low. A read or write completes when STBY rises after the rising
edge that takes it, and the macro enters standby when CLK falls in that
cycle. A read or write taken at a rising edge at which STBY is already
high is not done: a read leaves DOUT unchanged and a write leaves the row
unwritten. In standby the reference is off and VPP returns to VDD. The
decoder's clock is held in standby, so CLK may keep running. CLK may also
stop, and it must stop low: with CLK low the STBY latch is transparent and
STBY acts when it changes, while CLK stopped high holds the macro in its
state until CLK falls. The reference leaves standby as soon as STBY falls.
The first read or write may be taken at the second rising edge after the
edge that takes STBY low (two idle cycles, the wake-up time).

5. Timing
=========

The decoder takes A, CS, WE, RE and STBY in latches that close at the
rising edge of CLK, and each write driver takes DIN in a flip-flop clocked
through the DIN clock gate. The table gives the stated timing, which the
project rows input_setup, input_hold and clk_to_dout check at ss and ff.
Times are from the rising edge of CLK at 50%, with 200 ps edges through
100 ohm on every pin.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 12 26

   * - Parameter
     - Stated
     - ss
     - ff
     - Source
   * - Cycle
     - 40 ns
     -
     -
     - 50% duty
   * - Input setup before CLK rises
     - 1.0 ns
     - 0.422 ns
     - 0.234 ns
     - input timing bench, worst input
   * - Input hold after CLK rises
     - 0.5 ns
     - 0.234 ns
     - 0.125 ns
     - input timing bench, worst input
   * - CLK rises to DOUT valid
     - 12 ns
     - 9.63 ns
     - 4.79 ns
     - read bench, worst of three dies
   * - CLK rises to DOUT leaving the old word
     -
     - 7.46 ns
     - 4.08 ns
     - read bench, earliest of three dies
   * - Read access, RWL 50% to DOUT 50%
     - 10 ns limit
     - 8.48 ns
     - 4.22 ns
     - read_access row, section 7
   * - Wake-up time after STBY falls
     - two cycles
     -
     -
     - first access at the second edge after the one that takes STBY low
   * - Read after a TRIM change
     - two cycles
     -
     -
     - first read taken at the second edge after TRIM changes
   * - CLK level while stopped in standby
     - low
     -
     -
     - section 4.3

The stated setup and hold are the worst measured figures, 0.422 ns and
0.234 ns at ss, rounded up to 1.0 ns and 0.5 ns. The stated CLK-to-DOUT is
the architecture's 1.5 ns to RWL and 10 ns of access, rounded up to 12 ns,
which is 2.37 ns over the slowest die measured. The benches themselves
launch every input 0.5 ns after the edge and judge DOUT at 19 ns, which
the stated figures allow. The flows' SDCs take the stated values (section
10), with the minimum DOUT delay at zero.

The input timing bench runs the row decoder, the DIN clock gate and one
write driver on transistors. Column 0 has its 16 cells on its write bit
line and on every word line, and the other 15 columns are the cells'
charges and the wire. For each input it moves the launch between 1 ns
before and 1 ns after the edge and bisects, to a bracket under 20 ps, for
the launch at which the edge first does something other than it does with
the input launched 1 ns early (setup) or late (hold). The edge does
something else when another word line exceeds 10% of VDD, the selected
line reaches 50% more than 10% later or is below 90% of its level 1 ns
before CLK falls, the SEL lines differ while the line is up, WBL0 is more
than 10% of VDD away 1 ns before CLK falls, or a cell of column 0 stores a
level more than 5% of VDD away. The run with the early or late launch must
itself do what the pins ask, or the bench fails. Each input is moved both
ways. A and CS move between two reads, WE and RE between an access and an
idle cycle, STBY between a read and standby, and DIN between writes of 0
and 1. A is taken both in reads and in writes. The table gives the worst
direction of each input. A negative setup means the input may arrive that
long after the edge, and a negative hold that it may change that long
before it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Input
     - Setup, ss (ns)
     - Setup, ff (ns)
     - Hold, ss (ns)
     - Hold, ff (ns)
   * - A3 to A0
     - 0.312
     - 0.094
     - 0.141
     - 0.063
   * - CS1, CS0
     - 0.297
     - 0.078
     - 0.141
     - 0.063
   * - WE
     - 0.312
     - 0.078
     - 0.141
     - 0.063
   * - RE
     - 0.312
     - 0.094
     - 0.141
     - 0.078
   * - STBY
     - 0.422
     - 0.234
     - -0.063
     - -0.063
   * - DIN15 to DIN0
     - -0.156
     - -0.078
     - 0.234
     - 0.125

DIN is taken later than the other inputs because its flip-flops are
clocked through the DIN clock gate. VPP is held at 1.90 V, the floor of
its boost, or at VDD where that is higher, because the VPP generator is
left out of the bench. The figures are from the input timing and read
benches at ss (1.62 V, 0 C) and ff (1.98 V, 70 C) in the CI run of commit
55744d5 (252 simulations a corner, 319 and 348 CPU-seconds at ss and ff),
without mismatch in the input timing bench and with the read bench's
three mismatch dies. A search ends within 16 ps of the boundary, so
several figures share one value, and a run with the step halved moved no
figure by more than one such step (design notes, note 13.1).

6. Trim procedure
=================

The reference is trimmed once on the tester, with gamet_trim driving A, CS,
RE and TRIM of the macro. The code found is then held in a fuse register
that drives TRIM.

1. Power up with STBY high, then take STBY low and wait two idle cycles.
2. Write row 0 with the checkerboard (DIN = 0xAAAA), so that word (0, 0)
   stores 0000 and word (0, 1) stores 1111.
3. Give gamet_trim a one-cycle start pulse. It runs search A on word
   (0, 0) for h0, the highest code that still reads 0000, then search B on
   word (0, 1) for l1, the lowest code that reads 1111. Each search takes
   four trials of three cycles, and each trial idles one cycle after its
   code change.
4. The controller sets TRIM to ceil((h0 + l1)/2), reads both words once at
   that code and raises fail on any misread. done rises 30 cycles after
   start. A start given during a search begins a new trim.
5. Read high_zero (h0), low_one (l1), trim and fail, and blow trim into
   the fuse register.

A good die reads back h0 = 15, l1 = 0, code 8 and fail low. At the default
sense timing the stored-1 bit line is far below REF at code 0 and the
stored-0 line far above it at code 15 when the amplifiers fire, so neither
search misreads and every good die trims to mid rail. The pass criterion is
therefore fail low with code 8. A die that returns any other code has a
read path that does not reach full swing and is rejected. In the CI run of
commit 55744d5 every die of the read bench (three a corner, transistors)
and every one of the model's 1,000 dies at every corner trimmed to h0 = 15,
l1 = 0 and code 8. The stored-1 line is within 3 LSB of VSS 0.70 to 1.23 ns
after RWL, while SAE fires 2.87 to 5.38 ns after it, which is why both
searches run to the ends of the code range.

7. Electrical characteristics
=============================

The table gives every binding and stretch row of the specification, the
model's agreement and the standby-entry row at each corner, from the CI run
of commit 55744d5 (``.ci/run``, ``signoff run`` of the macro's and the
drawn column's configurations). The corners are tt (1.80 V, 27 C), ss (1.62
V, 0 C, high R and C), ff (1.98 V, 70 C, low R and C), sf (1.62 V, 70 C)
and fs (1.62 V, 0 C). Read rows take the worst of three fixed-seed mismatch
dies, the offset row the sigma of 30. Source "extracted" means the drawn
column's extracted netlist in column 4g of every group with the other
columns as schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 8 8 20

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Source
   * - Checkerboard march, errors of 64 words
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Read margin after trim under ripple, worst die (mV)
     - at least 60
     - 807
     - 741
     - 837
     - 727
     - 741
     - extracted
   * - Read access, RWL to DOUT, worst die (ns)
     - at most 10
     - 5.65
     - 8.48
     - 4.22
     - 7.53
     - 6.96
     - extracted
   * - Trim balance of the 0 and 1 margins (LSB)
     - at most 2
     - 0.99
     - 1.06
     - 0.89
     - 0.95
     - 0.97
     - extracted and schematic
   * - Sense offset sigma before trim, 30 dies (mV)
     - at most 8
     - 3.96
     - 3.51
     - 5.50
     - 3.86
     - 3.64
     - schematic
   * - Stored 1 read 10 us after writing, errors
     - 0
     - 
     - 
     - 0
     - 
     - 
     - extracted
   * - Read energy per 40 ns cycle, checkerboard row, same word every
       cycle (pJ)
     - at most 6
     - 5.84
     - 
     - 
     - 
     - 
     - extracted
   * - Column margin, drawn column alone (mV)
     - at least 60
     - 803
     - 734
     - 843
     - 719
     - 734
     - extracted
   * - Model access against the column (%)
     - at most 15
     - 0.69
     - 0.75
     - 0.97
     - 1.11
     - 0.70
     - model and extracted
   * - Write and read with STBY rising after their edge, errors of 4 reads
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Stored 1 read 100 us after writing, errors (stretch)
     - 0
     - 
     - 
     - 0
     - 
     - 
     - extracted
   * - Standby current, higher of CLK stopped and running (uA, stretch)
     - at most 5
     - 
     - 
     - 2.31
     - 
     - 
     - schematic

Retention runs at ff with 1.62 V and 70 C, and read energy at tt, as the
specification states them. Every source that is marked extracted holds
the drawn column's extracted netlist in column 4g of every group. The
stored 1 of the trim balance is read on column 4g+1, a schematic column.
The sense offset is that of the amplifier alone with its mux switch and a
30 fF bit line. The drawn column's amplifier trips 45 to 122 mV below REF
over the corners and dies of the column bench, and every margin above is
taken less the same die's offset, so it includes that shift.

8. Retention, energy and standby
================================

A stored 1 is written with WWL at VPP and then holds with WWL low and
WBL at 0 V. The retention bench writes ones to row 0 with 1.62 V and 70 C,
stops CLK and reads the row after 10 us and after 100 us. It runs at ff,
the specification's retention corner, and at sf, where the model's worst
cell keeps its 1 for the shortest time and which sets the refresh interval
(section 11). The table gives its figures and those of the model, from the
CI run of commit 55744d5.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, 1.62 V and 70 C
     - ff
     - sf
     - Source
   * - SN after the write, WWL low (V)
     - 1.322
     - 1.323
     - retention bench, schematic cell
   * - SN after 10 us and 100 us (V)
     - 1.316, 1.270
     - 1.315, 1.245
     - retention bench
   * - Reads after 10 us and 100 us, errors
     - 0, 0
     - 0, 0
     - retention bench, extracted column
   * - Worst cell of 1,000 dies, time to the read threshold (us)
     - 922.9
     - 536.7
     - model
   * - Read threshold of SN at the worst cell (V)
     - 0.516
     - 0.476
     - model bench, transistors

The retention bench keeps ngspice's default gmin, which adds about 1 pA
per volt of leakage at the storage node (design notes, note 9.1), so its
decay errs on the safe side.

Read energy is the integral of the supply current over one 40 ns read
cycle of a checkerboard row at tt, with the same word read in every cycle,
reference included, from the energy bench. Each stored 1 of the row
discharges its read bit line and a new address adds the decoder's
switching, so a row with more 1s than a checkerboard, or a checkerboard
row read at a new address in every cycle, takes more than the
specification's 6 pJ. The energy bench runs neither of these cases. The
share of each supply pin in its cycle is given below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Consumer
     - Energy (pJ)
   * - Row decoder, SAE chain, column decode, CLK
     - 1.29
   * - Reference string
     - 1.05
   * - Columns, bit lines, precharge, sense amplifiers
     - 3.13
   * - VPP generator
     - 0.36
   * - Write drivers and DIN clock gate
     - 0.02
   * - Total
     - 5.84

Standby current is taken at ff (1.98 V, 70 C) with DOUT holding 0000, the
state whose output latches leak more, first with CLK stopped low and then
with CLK running at 25 MHz. The decoder's clock is held in standby, so the
running clock adds only 0.54 uA. Section 11.6 gives the standby current
with refresh.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Supply pin (uA)
     - CLK stopped
     - CLK running
   * - VDD_DEC, decoder
     - 0.04
     - 0.29
   * - VDD_WRITE, write drivers
     - 0.14
     - 0.47
   * - VDD_VPP, VPP generator
     - 0.24
     - 0.23
   * - VDD_REF, reference
     - 0.02
     - 0.00
   * - VDD, columns
     - 1.34
     - 1.33
   * - Total
     - 1.78
     - 2.31

9. Model
========

The real-number model (model/) holds the cell's retention decay, the read
margin of both data under ripple, the access time from RWL to DOUT and the
trim searches, with the equations of the architecture's sections 5.3 and
5.4. Its parameters come from block runs on transistors at the same corner
in the model bench: the cell's read current over SN and RBL, its leakage
over SN with WWL low and WBL at 0 V, the written level and its spread with
WWL at the 1.90 V VPP floor, C_SN, the gated diode's boost, C_RBL and the
access of the extracted drawn column behind the decoder, the SAE chain
delay, the reference's time constant, and the sense amplifier's decision
time and offset. Each run carries 1,000 fixed-seed mismatch dies of 256
cells, each cell with its own leakage and written level, runs the march
over the whole array and the trim on every die in Icarus, and compares its
access time with the extracted column's. The table gives its figures from
the CI run of commit 55744d5, each at its corner's own supply and
temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Access, RWL to DOUT, model (ns)
     - 4.922
     - 7.319
     - 3.738
     - 6.495
     - 5.979
   * - Access, extracted column (ns)
     - 4.956
     - 7.374
     - 3.775
     - 6.568
     - 6.021
   * - Access error (%)
     - 0.69
     - 0.75
     - 0.97
     - 1.11
     - 0.70
   * - Worst margin under ripple, 1,000 dies (mV)
     - 777.2
     - 692.1
     - 853.8
     - 695.6
     - 692.1
   * - Trimmed code, every die
     - 8
     - 8
     - 8
     - 8
     - 8
   * - March errors of 64 words
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Retention of the worst cell (us)
     - 12846
     - 112772
     - 928
     - 537
     - 244251
   * - Written SN, WWL at 1.90 V (V)
     - 1.142
     - 1.096
     - 1.197
     - 1.211
     - 1.079
   * - SAE chain delay (ns)
     - 4.031
     - 5.726
     - 3.122
     - 5.345
     - 4.649
   * - C_SN, C_RBL (fF)
     - 5.58, 85.6
     - 5.41, 86.7
     - 5.67, 84.2
     - 5.65, 84.2
     - 5.32, 86.8
   * - Sense offset, mean and sigma of 8 (mV)
     - -57.1, 3.06
     - -53.2, 2.47
     - -66.2, 4.00
     - -52.1, 2.94
     - -54.0, 2.40
   * - REF time constant (ns)
     - 6.86
     - 10.90
     - 5.32
     - 7.42
     - 8.74

The model's worst margin is taken over 1,000 dies at the corner's own
supply, against three dies in the read bench, and puts the low half of the
ripple on every stored 0. At ff with 1.62 V and 70 C,
the conditions of the retention row, the model gives a retention of
922.9 us for its worst cell (the model_retention row, at least 100 us), an
access error of 0.85% and a worst margin of 691.0 mV. The model's offset
comes from eight fixed-seed amplifiers a corner, not from the 30 of the
offset row. Section 11.1 gives its retention at every corner with 1.62 V
and 70 C, from which the refresh interval is set.

10. Trim logic
==============

gamet_trim (rtl/) is synthesised and routed through the kit's stock
OpenROAD flow on sky130hd at a 40 ns clock (flow/). The trim bench runs it
in Icarus against the model's array on 24 fixed-seed dies with full and
partial swings, a typical die, a dead 0 column, a dead 1 column, an
inverted window, lines 0.01 LSB from a threshold that a read taken too
soon after a code change would misjudge, and a start pulsed again in each
search. The reset test counts every output bit that is unknown after
reset. Their figures are below, from the CI run of commit 55744d5.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Row
   * - Trim bench failures, 31 cases
     - 0
     - trim_bench
   * - Unknown outputs after reset
     - 0
     - trim_reset
   * - Routed DRC violations
     - 0
     - trim_routed
   * - Worst slack at ss_100C_1v60, 5% derate (ns)
     - 0.835 (hold), setup 21.89
     - trim_slack_slow
   * - Worst slack at ff_n40C_1v95, 5% derate (ns)
     - 0.124 (hold), setup 26.08
     - trim_slack_fast
   * - Standard cells, taps and repair buffers included
     - 287
     - 
   * - Core area (um2)
     - 5507
     - 

The SDC constrains A, CS, RE and TRIM with the macro's stated setup
(1.0 ns) and hold (0.5 ns), and DOUT with its stated CLK-to-DOUT (12 ns),
from section 5. Start, rst_n and the status outputs get 30% of the period,
and the status outputs the macro's hold. The flow's own LVS and a KLayout
DRC of its GDS were not run. In use, gamet_trim runs inside the control top
gamet_ctrl, whose own flow run is described in section 11.7.

11. Refresh sequencer
=====================

gamet_ctrl (rtl/gamet_ctrl.sv) drives every control pin of the macro. It
joins the refresh sequencer gamet_refresh, the trim logic gamet_trim and
the test-mode select, so that each pin has one driver. The sequencer keeps
every stored 1 readable without the CPU's help, while the CPU uses the
macro and while it is in standby. It refreshes one row at a time in a
burst that reads the row's four words and writes the row back, and no CPU
access can fall inside a burst.

11.1 Refresh interval
---------------------

One row falls due every N = 400 cycles (16 us at 25 MHz), so each row is
refreshed every 16N = 6,400 cycles. A due burst waits at most for four
CPU requests (WAIT_LIMIT) and one cycle with READY low, so outside test
mode the time between two refreshes of one row never exceeds 16N + W =
6,404 cycles, 256.2 us, but for a wake-up or a test burst ahead of it. In
test mode a due burst also waits for the trim, about 35 cycles.
N comes from the shortest retention of the model over the five process
corners at the retention row's 1.62 V and 70 C, the worst cell of 1,000
dies at each, with k = T_ret / 256.2 us at least 2.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure, 1.62 V and 70 C
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Retention of the worst cell of 1,000 dies (us)
     - 1364.7
     - 1813.2
     - 922.9
     - 536.7
     - 3322.3
   * - Read threshold of SN (V)
     - 0.535
     - 0.555
     - 0.516
     - 0.476
     - 0.589
   * - Leakage of SN at its written level, cell without mismatch (pA)
     - 1.10
     - 0.79
     - 1.69
     - 3.19
     - 0.41

sf binds: its write device leaks most and its read threshold is the
lowest, so T_ret = 536.7 us and k = 2.10. The specification's retention
corner, ff, gives 922.9 us. The figures are from ``signoff sim`` runs of
the model bench at each corner with ``--at vdd=1.62 --at temp=70`` on
commit a4af16d, whose circuits are those of commit 55744d5 (model). The CI
run of commit 55744d5 gave the same 922.9 us at ff and 536.7 us at sf. The transistor retention bench holds a stored 1
at sf for 100 us with no error (retention_sf row, section 8).

11.2 Bursts and their cost
--------------------------

A burst reads words 0 to 3 of its row in four cycles, idles one cycle
while the last word is sensed, and writes the 16 bits back to the row in
the next. READY is low from the edge that starts the burst until the edge
after the write-back is put on the pins, six cycles, so the CPU loses at
most six cycles in every 400, 1.5% of the macro's cycles. A due burst takes
the first cycle that the CPU leaves idle. A CPU that keeps the macro busy
has four more requests taken, then READY falls for one cycle and the burst
starts at the next edge.

In standby a due row wakes the macro: the sequencer clears STBY, waits the
two-cycle wake-up time, runs the burst and raises STBY again one cycle after
the write-back's cycle, so the write-back is boosted and complete. STBY is
low for nine cycles a burst. Between bursts only the sequencer's 4-bit
prescaler and its clock gates' enable latches see CLK, and the row interval
is counted on the prescaler's divided clock.

11.3 CPU port
-------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 58

   * - Port
     - Dir
     - Function
   * - clk, rst_n
     - in
     - CLK of the macro, asynchronous reset
   * - cpu_we, cpu_re, cpu_a[3:0], cpu_cs[1:0], cpu_din[15:0]
     - in
     - the CPU's request, held until the edge that takes it
   * - cpu_stby
     - in
     - standby request
   * - ready
     - out
     - high when a request will be taken at the next edge; low while a
       burst or a wake-up holds the macro and in standby
   * - cpu_dout[3:0]
     - out
     - the word of the CPU's last read, held until its next read
   * - refresh_en
     - in
     - interval refresh on; low stops the bursts of the row counter
   * - refresh_row[3:0], refresh_now
     - in
     - test input: the rise of refresh_now makes refresh_row due at once,
       whether refresh_en is high or low
   * - test_mode, trim_start
     - in
     - test mode gives the pins to gamet_trim once a burst in progress has
       ended; a start waits for the pins
   * - trim_busy, trim_done, trim_fail, trim_high_zero[3:0], trim_low_one[3:0]
     - out
     - the trim logic's status (section 6)
   * - WE, RE, A[3:0], CS[1:0], DIN[15:0], STBY, TRIM[3:0]
     - out
     - to the macro's pins, one driver each
   * - DOUT[3:0]
     - in
     - from the macro

A CPU request is taken at the first rising edge at which READY is high, and
it reaches the macro's pins at the next edge. The word of a read taken at
edge k is in cpu_dout after edge k + 2, and a burst in the cycles around it
never replaces it. The CPU asks for standby by holding cpu_stby high: STBY
rises after the first edge at which no access is taken, one cycle after the
last access's cycle, and READY stays low until cpu_stby falls and the
wake-up time has passed. The macro's pins come from flip-flops on CLK
through the test-mode select, and the control top's flow constrains them
and DOUT's arrival with the stated setup, hold and CLK-to-DOUT of
section 5.

11.4 Retention testing
----------------------

With refresh_en low the row counter makes no row due, so a tester can
write the array, wait and read it back to measure retention. A rise of
refresh_now makes refresh_row due at once, also in standby and with
refresh_en low, which runs one burst on a chosen row without waiting for
the counter. The transistor refresh bench uses it (section 11.5), and the
refresh_rtl bench runs with refresh_en low as well, where the array loses
its data (the refresh_can_fail row).

11.5 Benches
------------

The refresh_rtl bench runs gamet_ctrl in Icarus against the model's array
at sf, 1.62 V and 70 C, with each cell's own leakage and written level
drawn per die. Each of 8 fixed-seed dies runs 80,000 cycles (12.5
refresh periods of the whole array) of seeded random CPU traffic with
reads, writes, idle runs, standby periods, refresh_now pulses (half of
them followed by back-to-back reads, so that the burst must take the
macro from a busy CPU) and test-mode sessions. A session writes the
checkerboard to row 0 and takes test mode either right after that write
or a few cycles after a refresh_now pulse, while the burst is in progress,
pulses trim_start before the trim logic has the pins, waits for the trim,
leaves test mode and reads at once. It counts as a failure every
read that returns other than the data last written, every cell whose SN
falls below its read threshold, every CPU request lost or done twice,
every CPU DOUT that a burst replaced, every burst that starts in standby
without its wake-up time, every access in standby, every STBY rise in
the cycle of an access, and every row not written back within 16N + W
cycles of its last refresh, plus the 16 cycles that a wake-up or a test
burst ahead of it may take and the cycles of any test session it met,
every trim that does not end with code 8, h0 = 15, l1 = 0 and fail low,
and every cycle in which READY is high while the trim logic is busy. Two
more dies run the same traffic with refresh_en low. The reset test counts
every output of gamet_ctrl that is unknown after reset.

The refresh bench runs the macro on transistors at ff and at sf with
1.62 V and 70 C, with gamet_ctrl and a scripted CPU in Icarus through
d_cosim. The CPU writes row 5, CLK stops low for 100 us, refresh_now makes
row 5 due, the sequencer's burst reads and writes back the row, and the
CPU reads it. The standby refresh bench runs at every corner with CLK
running at 25 MHz: the CPU writes row 5, reads word 3 and enters standby,
refresh_now makes the row due in standby, the sequencer wakes the macro,
runs the burst and returns to standby, and the CPU reads the row after it
leaves standby.

.. list-table::
   :header-rows: 1
   :widths: 52 28 20

   * - Figure
     - Value
     - Row
   * - refresh_rtl: failures, 8 dies of 80,000 cycles
     - 0
     - refresh_bench
   * - refresh_rtl: unknown outputs after reset
     - 0
     - refresh_reset
   * - refresh_rtl with refresh_en low: cells and reads lost, 2 dies
     - 3230
     - refresh_can_fail
   * - refresh_rtl: bursts, of them from standby and from refresh_now
     - 1720, 826, 128
     -
   * - refresh_rtl: bursts that took the macro from a busy CPU
     - 106
     -
   * - refresh_rtl: CPU reads, writes, standby periods, test sessions
     - 29520, 757, 694, 46
     -
   * - refresh_rtl: longest time between two refreshes of a row (cycles)
     - 6431, test sessions included
     -
   * - refresh at ff and sf: wrong bits of row 5
     - 0, 0
     - refresh_errors
   * - refresh at ff and sf: SN lost in 100 us, least and most (mV)
     - 44.4 to 51.4, 67.3 to 77.8
     -
   * - refresh at ff and sf: written-back SN over the fresh write (mV)
     - 15.7, 10.9
     - refresh_restore, at most 20
   * - refresh_stby, every corner: wrong bits of row 5
     - 0
     - refresh_stby_errors
   * - refresh_stby: STBY falling to the burst's first RWL (ns)
     - 119.0 to 119.5
     -
   * - refresh_stby: write-back's edge to STBY rising, to AWAKE falling (ns)
     - 41.6, 60.4 to 60.9
     -
   * - refresh_stby: written-back SN over the fresh write (mV)
     - 26.9 to 32.2
     -

11.6 Standby current with and without refresh
---------------------------------------------

Without refresh, the standby bench gives the macro's standby current at ff
(1.98 V, 70 C): 1.78 uA with CLK stopped and 2.31 uA with CLK running
(section 8, the standby_current row). With refresh, the refresh_stby bench
at ff measures the macro's idle standby current with CLK running in the
six cycles before the burst and in the six before the CPU leaves standby,
and the supply charge of the burst's window, from the edge after which
STBY falls to eight cycles after the edge after which it rises. One row
interval of 400 cycles holds one window and 383 idle cycles. The control
top's standby power comes from its flow (section 11.7).

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Figure at ff, 1.98 V and 70 C
     - Value
     - Source
   * - Macro, CLK stopped, no refresh (uA)
     - 1.78
     - standby bench
   * - Macro, CLK running, no refresh (uA)
     - 2.31
     - standby bench
   * - Macro, idle with CLK running, before and after the burst (uA)
     - 2.35, 2.34
     - refresh_stby bench
   * - Burst window from standby, 17 cycles (pC, pJ)
     - 35.0, 69.3
     - refresh_stby bench
   * - Macro, average with one burst every 400 cycles (uA)
     - 4.44
     - refresh_stby bench
   * - Control top in standby, ff_n40C_1v95 (uW, uA at 1.95 V)
     - 24.3, 12.5
     - refresh_flow
   * - Macro and control top with refresh (uA)
     - 16.9
     - standby_refresh row, at most 5: not met

The macro's average with refresh is 2.18, 1.85, 1.97 and 1.92 uA at tt,
ss, sf and fs. The standby current with refresh is over the 5 uA of its
row, mostly through the control top, and the row stays on the pending
list with its best figure after four recorded attempts (design notes,
notes 5.10 and 11.4). Of the control top's 24.3 uW, 12.3 uW is in its
flip-flops and latches (6.3 uW in the prescaler's four flip-flops) and
10.0 uW in its clock tree (8.7 uW in the three root buffers on the
free-running CLK), as note 11.4 of the design notes gives. The flow's
fast library is at -40 C, where the control top leaks 8 nW. With the
kit's ff_100C_1v95 library and the same activity (the flow's power script
run once in OpenSTA with that library, outside CI) it draws 35.4 uW, of
which 10.0 uW is leakage, so at 70 C its standby power lies between the
two.

11.7 Control top in the stock flow
----------------------------------

The refresh_flow bench runs the kit's stock OpenROAD flow on gamet_ctrl
(flow/refresh_flow.py) for sky130hd at a 40 ns clock, with the Verilog
read by Yosys's built-in read_slang. Its SDC (flow/gamet_ctrl.sdc)
constrains the macro's pins with the stated setup, hold and CLK-to-DOUT of
section 5. It
then simulates the routed netlist with the cells' functional models over
two row intervals of standby in Icarus, and reads the power report of
OpenSTA at the fast library with that window's switching activity (a VCD,
with all 2564 pins annotated).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Row
   * - Routed DRC violations
     - 0
     - refresh_routed
   * - Worst slack at ss_100C_1v60, 5% derate (ns)
     - 0.642 (hold), setup 4.16
     - refresh_slack_slow
   * - Worst slack at ff_n40C_1v95, 5% derate (ns)
     - 0.164 (hold), setup 6.68
     - refresh_slack_fast
   * - Standard cells, taps and repair buffers included
     - 1038
     -
   * - Core area (um2)
     - 18,956
     -
   * - Standby power at ff_n40C_1v95 (uW)
     - 24.3
     -

The flow's own LVS and a KLayout DRC of its GDS were not run.

The refresh_rtl figures are from a ``signoff sim`` run of the bench on
commit 0af809b (54.6 CPU-seconds), whose Icarus runs are fixed-seed. With
its planted faults applied by hand to a copy, the bench counted 26,792
failures for a write-back to the next row and 27 for pins handed to the
trim logic before the burst ends. The other figures of this section but
those of section 11.1 are from the CI run of commit 55744d5: the
refresh_flow bench, the refresh bench at ff and sf with 1.62 V and 70 C,
and the refresh_stby bench at every corner at the corner's own supply and
temperature. The refresh and
refresh_stby benches simulate the macro on transistors from the
schematic, with the drawn column extracted in column 4g of every group,
and gamet_ctrl in Icarus through d_cosim.

12. Area
========

Area is reported only. The drawn column, with 16 cells, the
precharge, one mux switch and the sense amplifier, measures 22.15 x
97.36 um (2156.4 um2, reported by signoff from the layout). Four columns
share one sense amplifier in 22.84 um, so the array with its sense
amplifiers takes about 8,900 um2. The blocks that are not drawn are
estimated from their netlists by doc/area_estimate.py, which scales each
block's transistor area by the drawn column's own packing (10.3 times its
transistor area) and adds resistors, MIM capacitors and bipolars at their
drawn size with spacing. It gives the figures below, a rough estimate that
no layout has checked.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Block
     - Estimated area (um2)
   * - Array and sense amplifiers, from the drawn column
     - 8,895
   * - Row decoder with VPP word-line drivers
     - 14,604
   * - VPP generator
     - 6,121
   * - Reference
     - 9,521
   * - 16 write drivers
     - 4,000
   * - DIN clock gate
     - 234
   * - Macro
     - 43,374

The trim controller takes 5,507 um2 of core in the stock flow on its own,
and the control top with it and the refresh sequencer 18,956 um2 (1,038
cells), outside the macro.

13. Curves
==========

The curves below are made by committed scripts from the benches' own
outputs of the CI run of commit 55744d5.

.. figure:: gamet_margin_phases.png

   Worst read margin, less the die's offset, of each datum at each of the
   eight ripple phases and each corner, over the three dies of the read
   bench (extracted column, doc/plot_margin.py).

.. figure:: model_retention.png

   SN of the model's worst cell of 1,000 dies after a written 1 at ff,
   1.62 V and 70 C, with the read threshold (model, doc/plot_model.py).

.. figure:: model_trim.png

   h0, l1 and the trimmed code over the model's 1,000 dies at ff, 1.62 V
   and 70 C (model, doc/plot_model.py).

.. figure:: gamet_column_layout.png

   The drawn column, 22.15 x 97.36 um (layout, doc/plot_layout.py).
