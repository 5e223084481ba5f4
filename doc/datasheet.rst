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
(gamet_trim) sets its code on the tester from two binary searches.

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

A, CS, WE, RE, STBY and DIN are taken at the rising edge of CLK and hold for
the whole cycle, so they may change again 0.5 ns after that edge. In a read
the bit lines are released when CLK rises, the addressed read word line
rises, and the sense amplifiers fire after a replica delay. DOUT holds its
value from the sense until the next read. In a write the selected WWL rises
to VPP and the 16 write drivers put DIN on the write bit lines. WWL falls
when CLK falls, and the write bit lines return to 0 V after it.

4.2 Reference and trim code
---------------------------

The reference string divides VDD/4 to 3VDD/4 into 16 steps, and
REF = VDD/4 + TRIM x VDD/32, so code 8 gives exactly VDD/2. One LSB is
50.6, 56.3 and 61.9 mV at 1.62, 1.80 and 1.98 V. A read is valid from the
second rising edge after TRIM changes.

4.3 Standby
-----------

STBY is taken at the clock like every other input. A read or write in the
cycle in which STBY rises completes. The macro enters standby when CLK
falls in that cycle, the reference turns off and VPP returns to VDD. The
decoder's clock is held in standby, so CLK may keep running. CLK may also
stop, and it must stop low: with CLK low the STBY latch is transparent and
STBY acts when it changes, while CLK stopped high holds the macro in its
state until CLK falls. The reference leaves standby as soon as STBY falls.
The first read or write may be taken at the second rising edge after the
edge that takes STBY low (two idle cycles, the wake-up time).

5. Timing
=========

The following limits hold at every corner in the benches. Times are from
the rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Parameter
     - Value
     - Note
   * - Cycle
     - 40 ns
     - 50% duty, 200 ps edges through 100 ohm in the benches
   * - Input hold after CLK rises
     - 0.5 ns
     - every bench changes its inputs 0.5 ns after the edge
   * - Input setup before CLK rises
     - 39.5 ns
     - as simulated; a shorter setup was not characterised
   * - Read access, RWL 50% to DOUT 50%
     - @@access_worst@@ ns at most
     - read_access row, section 7
   * - DOUT valid after CLK rises
     - 19 ns
     - every read of every bench is judged at this instant
   * - Wake-up time after STBY falls
     - two cycles
     - first access at the second edge after the one that takes STBY low
   * - Read after a TRIM change
     - two cycles
     - first read taken at the second edge after TRIM changes
   * - CLK level while stopped in standby
     - low
     - section 4.3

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
read path that does not reach full swing and is rejected. @@trim_evidence@@

7. Electrical characteristics
=============================

The table gives every binding row of the specification at each corner
from the CI run of commit @@commit@@ (``.ci/run``, ``signoff run`` of the
macro's and the drawn column's configurations). The corners are tt
(1.80 V, 27 C), ss (1.62 V, 0 C, high R and C), ff (1.98 V, 70 C, low R
and C), sf (1.62 V, 70 C) and fs (1.62 V, 0 C). Read rows take the worst
of three fixed-seed mismatch dies, the offset row the sigma of 30. Source
"extracted" means the drawn column's extracted netlist in column 4g of
every group with the other columns as schematics with estimated wire
loads.

@@rows_table@@

8. Retention, energy and standby
================================

@@retention_energy_standby@@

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
the CI run of commit @@commit@@.

@@model_table@@

10. Trim logic
==============

gamet_trim (rtl/) is synthesised and routed through the kit's stock
OpenROAD flow on sky130hd at a 40 ns clock (flow/). The trim bench runs it
in Icarus against the model's array on 24 fixed-seed dies with full and
partial swings, a typical die, a dead 0 column, a dead 1 column, an
inverted window, lines 0.01 LSB from a threshold that a read taken too
soon after a code change would misjudge, and a start pulsed again in each
search. The reset test counts every output bit that is unknown after
reset. Their figures are below, from the CI run of commit @@commit@@.

@@flow_table@@

11. Area
========

Area is reported only. @@area@@

12. Curves
==========

@@curves@@
