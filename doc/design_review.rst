.. ---------------------------------------------------------------------------
.. design_review.rst  findings of the plan review and their cover
.. ---------------------------------------------------------------------------

=====================
GAMET design review
=====================

1. Findings
===========

The plan was reviewed before any circuit was designed, by readers who had
only the specification, the locked limits and the plan. Each finding below
holds a failing case, its severity, the fix now in the design and the bench
or run of this project that covers it. A cover marked "not yet covered"
names the part of the work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A string of VDD/30 steps and full swing clip both trim searches at
       code 8, half an LSB above mid rail. Ripple, kickback and precharge
       tail all fall on the stored 0, so the balance reaches 2.3 LSB at ss.
     - high
     - The reference string divides VDD/4 to 3VDD/4 into 16 steps of VDD/32,
       so code 8 is exactly VDD/2. The trim code is ceil((h0 + l1)/2).
       Balance is taken at the trimmed code without ripple.
     - read bench, ``balance_lsb`` (trim_balance row), with the stored-0
       loss and stored-1 residue printed beside it
   * - R2
     - A VPP that follows VDD writes SN near 1.8 V at ff, and a boost ratio
       of 0.6 then puts 2.6 to 3.0 V on the read-drive gate.
     - high
     - VPP is bootstrapped at each write and clamped near 2.05 V. The gated
       diode is sized for a boost ratio near 0.3. WWL drivers are
       thick-oxide level shifters.
     - march bench, ``vpp_write_min_v``, ``vpp_write_max_v`` and ``sn_max``
       (largest read-drive gate voltage, columns 0 and 1 of group 0)
   * - R3
     - Unselected WWL drivers on VPP with inputs on VDD leak from VPP during
       the write, and so does a precharge switch gated at VDD.
     - high
     - Every WWL driver is a VDD-to-VPP level shifter, and the VPP precharge
       switch is driven at VPP level.
     - march bench (VPP printed during writes), retention bench
       (``sn_written_v``)
   * - R4
     - A 120 kohm string with 1 pF settles in 70 to 90 ns, so the first reads
       after standby and every trim step see a moving REF.
     - high
     - A 62 kohm string with a time constant under 10 ns at tt, two cycles
       of wake-up time, and one idle cycle after each trim code change.
     - march bench (starts from a VDD ramp and leaves standby), read bench
       (trim logic in the loop)
   * - R5
     - A large StrongARM input pair kicks a 30 fF stored-0 bit line down by
       about 0.19 V at SAE.
     - high
     - The input pair keeps its channels formed through reset, so it draws
       no charge from INP when SAE rises. This replaces the kick-cancelling
       dummy of the plan, whose timing could not be matched.
     - offset bench (sense input fed through its mux switch from a 30 fF
       bit line), read bench (``zero_loss_lsb``, 0.04 LSB at tt)
   * - R6
     - Eight ripple phases as eight transients put the read bench at 7 to
       12 CPU-minutes a die and CI past its limit on two cores.
     - high
     - One transient per die with a ripple whose phase steps at each
       precharge, the trim once per die.
     - every bench prints ``cpu_s``; the totals are in the README
   * - R7
     - The plan swapped the corner names fs and sf.
     - medium
     - fs is taken at 1.62 V and 0 C, sf at 1.62 V and 70 C.
     - the locked corners
   * - R8
     - In a checkerboard both neighbours of a stored-0 RBL fall by 1.5 V
       before the sense and couple about 0.29 V into it.
     - medium
     - RBLs are shielded by WBL or VSS in the cell. The wire estimate keeps
       the residual coupling to each neighbour.
     - read bench with checkerboard neighbours on the estimated wire loads;
       the drawn column's extraction is not yet covered (column layout)
   * - R9
     - At ff, 1.62 V and 70 C the written 1 starts near 1.25 V, not 1.6 V.
     - medium
     - Leakage budgets of 0.2 nA and 20 pA; the written level is taken from
       simulation.
     - retention bench, ``sn_written_v``
   * - R10
     - A dead 1 column misreads at every code, so search B returns 15 and
       no flag is raised. A dead 0 column does the same at code 0.
     - medium
     - The trim logic reads both words once at the final code and raises a
       fail flag on any misread.
     - not yet covered in CI: the trim logic's self-checking bench (trim
       bench) will hold the dead-column and inverted-window cases

2. Second reading
=================

A second reading of the plan worked three more cases through it. All three
held for the plan and are fixed in the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The decoder had no input registers. A CPU that changes WE, A or DIN
       0.5 ns after the rising edge cuts a write short or sends it to the
       wrong row, while WWL must stay high until 20 ns.
     - high
     - A, CS, WE, RE and STBY are registered at the rising edge of CLK in
       the row decoder, and DIN in each write driver, so they hold for the
       whole cycle.
     - every bench launches its inputs 0.5 ns after the rising edge; the
       march writes rows back to back
   * - S2
     - In a checkerboard every word reads 0000 or 1111, so a decoder that
       merges rows 0 and 8, ignores CS[1] or swaps DOUT bits still passes.
     - high
     - After the checkerboard the march writes word (A, CS) = (A + CS) mod
       16 in every row, reads CS 0 of every row and all four words of row 5.
     - march bench (84 reads, at every corner)
   * - S3
     - An unsigned margin gives a misread a passing figure (1.11 V against a
       REF of 0.81 V reads 0 but scores 280 mV).
     - high
     - The margin is INP - INN for a stored 0 and INN - INP for a stored 1,
       less the same die's offset. Any wrong DOUT in the ripple reads
       withholds the read bench's figures.
     - read bench (sequencer miss flag)
