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
       the drawn column's extraction in every bench that places it (read
       rows, column_margin row)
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
     - trim_rtl bench (trim_bench row), with a dead 0 column, a dead 1
       column and an inverted window on the model's array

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
     - march bench (64 reads at every corner) and address bench (20 reads at tt)
   * - S3
     - An unsigned margin gives a misread a passing figure (1.11 V against a
       REF of 0.81 V reads 0 but scores 280 mV).
     - high
     - The margin is INP - INN for a stored 0 and INN - INP for a stored 1,
       less the same die's offset. Any wrong DOUT in the ripple reads
       withholds the read bench's figures.
     - read bench (sequencer miss flag)

3. Review of the first cut
==========================

The first transistor-level cut was read again, with its march rerun at ff
and the sense amplifier rerun alone with a 5 ps step, and the revised plan
was then read once more. Each finding below names its fix and its cover,
a row or a recorded run of this project, or says plainly that the fix is
not in the macro yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ff the march read word (0, 2) as 1111 with INP at 1.974 V against
       REF at 0.990 V. The trapezoidal rule at a 0.5 ns step cap rang
       through the latch's regeneration, and the same deck stopped earlier
       read it right.
     - high
     - Every bench that senses integrates with the gear method. Each
       bench's figures were rerun with the maximum step halved.
     - march row at ff; ``make step-check`` (design notes, section 1)
   * - R12
     - WWL of a written row peaked at 2.44 V at ff in the first
       nanoseconds of the boost, above the 2.15 V ceiling, and the march's
       VPP window started 4 ns after the edge.
     - high
     - The VPP generator is a leaf of its own (gamet_vpp). It regulates
       the bootstrap against a bandgap reference near 1.2 V through a
       capacitive divider and an error amplifier on the bootstrap
       capacitor's bottom plate, so it acts on the boost itself. The march
       prints the VPP and WWL peaks over the whole run and the largest
       gate-oxide voltage of the cells. The boost waits about 50 ns after
       AWAKE, because a write against the bandgap's start-up overshoot
       reached 2.74 V at tt (design notes, note 4.7).
     - vpp bench rows ``vpp_peak``, ``wwl_peak``, ``vpp_floor``,
       ``vpp_overshoot``, ``vpp_startup`` and ``vpp_wake`` at every corner;
       march figures ``vpp_peak_v``, ``wwl_peak_v``, ``oxide_max_v``
   * - R13
     - The ripple reads alternated word (0, 0) and word (0, 1), so every
       stored 1 was read through a schematic column.
     - high
     - The ripple reads alternate word (0, 0) and word (1, 0), both on the
       drawn column 4g.
     - read_margin and read_access rows on the extracted column
   * - R14
     - Read energy 7.41 pJ at tt against 6 pJ.
     - high
     - The figure was an artefact of the trapezoidal rule (design notes,
       note 1.7): 5.82 pJ with gear on the schematic column. The energy
       bench prints each block's share. With the drawn column extracted the
       cycle took 7.37 pJ. The DIN clock gate, the decoder latches and a
       reference string of twice the resistance bring it to 5.45 pJ before
       the VPP generator's own current (design notes, notes 5.4 and 5.7).
     - read_energy row; per-block shares in the design notes
   * - R15
     - The nfet input pair made no decision against REF at code 4 or below
       at ss, so search B measured the amplifier and not the cell.
     - medium
     - The sense amplifier resolves against every code within the sense
       window at every corner.
     - sense_range bench rows ``sense_range`` and ``sense_range_errors``
   * - R16
     - 290 CPU-minutes, 41 minutes on 8 cores, for the whole run.
     - medium
     - The read bench keeps the decoder, the reference and each group's
       read path with their loads and reduces columns 4g+2 and 4g+3 to the
       loads they present.
     - ``cpu_s`` of every bench; the CI total in the README (design notes,
       note 1.10)
   * - R17
     - When WWL falls, a written 0 is kicked to -0.34 V at ff and a written
       1 loses about as much.
     - low
     - No change. The written level is taken after WWL falls.
     - retention bench ``sn_written_v``
   * - R18
     - A clock gate driven by the registered WE clocks the DIN registers
       after DIN has moved, so the first write after a read stores the next
       row's data.
     - high
     - The gate's enable is the unregistered WE held by a latch that is
       transparent while CLK is low (gamet_clock_gate).
     - march at every corner (its first write follows cycles without WE);
       hold checks in the design notes, note 5.6
   * - R19
     - The write device is a source follower, so a VPP of 2.0 V writes a 1
       of only 0.82 to 0.94 V at ss and fs, 0 C and 1.62 V.
     - high
     - The regulated VPP generator holds VPP inside its window, and the
       vpp_sweep bench gives the written SN after WWL falls against VPP.
       At ss and fs, 0 C and 1.62 V, a VPP of 1.90 V writes 1.092 and
       1.074 V, which sets the floor of the vpp_floor row at 1.90 V.
     - vpp_sweep at ss and fs (design notes, note 4.6); vpp_floor row;
       march and read rows at ss and fs
   * - R20
     - With column 4g+1 reduced to a load, the trim's search B and final
       check read 0000 at every code and the fail flag rises on every die.
     - high
     - Columns 4g and 4g+1 stay whole in the read bench; only 4g+2 and
       4g+3 become loads. The RBL shields are drawn inside the column's
       pitch.
     - read rows at every corner (trim fail flag withholds the figures)
   * - R21
     - The reduced read bench keeps 30% of the devices in the decoder
       alone, and the step limit and fault reruns were not costed.
     - high
     - Each bench's CPU time is measured and printed; the budget is recast
       on 8 cores.
     - ``cpu_s`` of every bench; the CI total in the README
   * - R22
     - Gating the DIN registers alone leaves about 6.5 pJ.
     - high
     - The decoder's inputs are latches open while CLK is low, the delayed
       clock is gone and the SAE chain is shorter (decoder 1.20 pJ against
       1.55 pJ on the extracted column).
     - read_energy row; energy bench per-block figures

4. Review of the corners, the drawn column and the later work
=============================================================

The landing that closed the corners and drew the column was reviewed by
rerunning its CI on a clean clone, by rerunning the march at three
crossings, the read bench at ss and sf with dies of another seed and the
column bench with the stored-1 bit line timed against REF. Every locked
row held. The plan's later work was then read by a reviewer who had no part
in it. The findings below are about what the figures did not show. R23 to
R26 and R29 are fixed in the macro. R24, R27, R28 and R30 belong to later
work and name the part that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - At the default sense timing the stored-1 bit line sits near 0.5 mV
       when SAE fires, so both trim searches clip and every die trims to
       code 8, whatever its window.
     - medium
     - The default timing stays, because it buys the margin and the
       retention. The read bench prints each die's h0, l1 and trimmed code,
       and the time from RWL until the stored-1 line is within 3 LSB of VSS
       beside the SAE delay. The datasheet gives h0 = 15, l1 = 0 and code 8
       as a good die's result, and the final check of both words as the
       pass criterion.
     - read bench, ``high_zero``, ``low_one``, ``trim_code``,
       ``one_settle_ns`` and ``sae_delay_ns`` at every corner; the
       datasheet's tester procedure
   * - R24
     - The drawn column's amplifier trips at INP - REF of -44 to -116 mV
       over the corners, because INP comes through the mux switch from a
       floating line while INN sits on REF's capacitor.
     - medium
     - Balance the input networks with the next change of the sense
       amplifier. Today the offset costs margin and no read, because the
       stored-1 line swings fully.
     - not yet covered: the next change of the sense amplifier, with the
       column bench's offset held by a row of the project's own
   * - R25
     - The column bench drove WWL at 2.0 V, above the VPP that the vpp
       bench measures at ss and fs (1.94 V).
     - low
     - WWL is driven at 1.90 V, the floor of the vpp_floor row.
     - column_margin row (design notes, note 4.10)
   * - R26
     - STBY's rise acted at once, because AWAKE was NOR of the pin and the
       latched STBY. A write in the cycle in which STBY rose ended before
       WWL was up and lost its boost, and the stored 1s of that row read 0.
     - high
     - STBY is latched at the clock in both directions by a latch with a
       clock of its own and AWAKE comes from the latch alone, so an access
       in the cycle in which STBY rises completes. The reference leaves
       standby when the pin falls and enters it only once the latch has
       taken STBY.
     - stby_entry row at every corner, a write and a read each followed by
       STBY (design notes, note 4.8)
   * - R27
     - The stored-0 line stays above code 15, so with a partial stored-1
       swing only l1 moves and the margins part by 6 to 8 LSB.
     - high
     - trim_balance holds only while the stored-1 line is within 3 LSB of
       VSS at the sense instant, a requirement of the 2T variant and of
       every read-margin setting.
     - not yet covered: trim_balance on the 2T variant and at every
       read-margin setting
   * - R28
     - A refresh burst that writes nothing passes where the write device
       barely leaks, and waiting for the row counter costs CPU-hours.
     - high
     - A test input makes a chosen row due. The restore is shown after
       100 us at ff and sf, and section 9's benches enter the CI budget by
       measurement.
     - refresh bench at ff and sf (refresh_errors, refresh_restore) with
       refresh_now through d_cosim; refresh_stby at every corner; each
       bench's CPU time in the README
   * - R29
     - The standby bench stopped CLK, but the decoder's clock buffers and
       latch enables still switched in standby with CLK running.
     - medium
     - The decoder's clock buffer is held with CLK low while the latched
       STBY is high, and the standby bench measures both windows. The
       refresh sequencer counts the interval on a gated clock and sleeps
       between bursts.
     - standby bench, ``idd_stopped_ua`` and ``idd_running_ua``;
       standby_current takes the higher (design notes, note 4.9); the
       control top's share in the standby_refresh row (not met, pending)
   * - R30
     - A refresh burst in an idle cycle replaces the DOUT that a CPU reads
       late.
     - medium
     - gamet_refresh gives the CPU its own DOUT register.
     - refresh_rtl bench: CPU reads sampled late with a burst in between,
       counted as failures when the word changed (refresh_bench)

5. Review of the model, the trim logic and the datasheet
========================================================

The landing that built the model, the trim logic and the datasheet was
reviewed by rerunning its CI on a clean clone and by reading the model, the
trim controller, its SDC and the datasheet. The findings below are about
what the figures did not show. R31, R32 and R34 are fixed. R33's fix
halved the macro's standby current, but the row that it asks for is not
met, and it stays on the pending list with its best figure. Every cover
named below ran in the CI run of commit 55744d5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The datasheet's setup (39.5 ns), hold (0.5 ns) and DOUT valid
       (19 ns) were the benches' own launch and sample, and the trim
       controller's SDC was built on them.
     - medium
     - The input timing bench bisects the launch of A, CS, WE, RE, STBY
       and DIN on the decoder, the DIN clock gate and one write driver at
       ss and ff, and the read bench prints CLK to DOUT. The datasheet
       states 1.0 ns setup, 0.5 ns hold and 12 ns CLK to DOUT, and both
       flows' SDCs take them.
     - input_setup, input_hold (input_timing bench) and clk_to_dout (read
       bench), ss and ff; flow/gamet_trim.sdc and flow/gamet_ctrl.sdc
   * - R32
     - The refresh interval came from the specification's retention corner
       (903 us at ff), while the model's worst cell keeps its 1 for only
       525 us at sf.
     - high
     - The interval comes from the shortest of the model's retention times
       over the five corners at 1.62 V and 70 C (536.7 us at sf on the
       present circuits), with k = 2.10. The transistor retention bench
       also runs at sf.
     - ROW_INTERVAL in rtl/gamet_refresh.sv (datasheet, section 11);
       retention_sf row; refresh bench at sf
   * - R33
     - With a burst from standby every 16 us, the macro's 4.2 uA of standby
       current would pass the 5 uA stretch row.
     - medium
     - The decoder and the DIN registers use 0.18 um channels (3.64 to
       1.78 uA at ff with CLK stopped), and the control top clocks only a
       prescaler and its clock gates' latches in standby (152 to 24.3 uW).
       The average with refresh is a project row. It is still over 5 uA
       (16.9 uA at ff), and stays pending with its best figure.
     - standby_refresh row (refresh_stby bench with the flow's standby
       power); design notes 5.10 and 11.4
   * - R34
     - At the end of every write the bootstrap plate fell before the
       precharge switch was on, and VPP fell 0.42 to 0.46 V below VDD.
     - low
     - The plate and the regulation loop are held until the switch is on,
       a 450 fF capacitor holds VPP between writes only, and the bootstrap
       capacitor grew to 730 fF. VPP now stays within 73 to 169 mV of VDD
       after a write.
     - vpp_after_write row (vpp bench, every corner); design note 4.12
   * - R35
     - The documents called an access taken with STBY high done, and named
       no data or address for the read energy.
     - medium
     - They say when STBY acts and name the energy's condition.
     - stby_entry and read_energy rows, documented cases only
