.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==================
GAMET design notes
==================

Each note records a failure met while the macro was designed, its cause and
the fix that is now in the sources. Notes are kept after the fix.

1. Benches and simulation
=========================

1.1 Whole-macro transient at 43 CPU-seconds a cycle
---------------------------------------------------

The first march run took 7 CPU-minutes for ten cycles. The transient was
called with a 20 ps print step and no maximum step, and ngspice then caps
its internal step at the print step. The benches now give a maximum step of
0.5 ns (20 ns while the clock is stopped in the retention bench), which
brought one cycle of the whole macro to about 4 CPU-seconds at tt.

1.2 Read sequencer hangs d_cosim
--------------------------------

The read bench stood still at t = 0. The sequencer drove all its outputs
through one 65-bit port, and d_cosim with Icarus hangs once an output port
is wider than 32 bits and the Verilog has timed events. The outputs are now
split into two 32-bit ports (pins and offset codes), STBY and the standby
source are held by the deck, and the reset is taken at the first CLK edge
instead of a timed pulse.

1.3 Ripple levels flipped at their own edges
--------------------------------------------

The first ripple generator decided the level at each edge from a floating
modulo of the time, which rounded either way exactly on an edge, and the
phases of some reads came out inverted. The unit tests caught it. The
generator now counts the read window in whole 2.5 ns steps.

1.4 Read figures taken from the wrong reads
-------------------------------------------

On one die of the first read run the margin came out at -965 mV and the
balance at 8 LSB, while every DOUT was right. The deck found each read by
counting SAE rises from the start, and that die's operating point left one
edge fewer, so every figure came from the read before. The deck now finds
each read by its cycle, from the first SAE and RWL rise after that cycle's
edge, and withholds its figures when a read has none.

1.5 Planted fault stopped its bench
-----------------------------------

The first planted fault put the sense amplifier's input pair at minimum
width and length. The amplifier then no longer reached a rail within the
offset bench's window, the bench printed no figure, and a crash is no catch.
The fault now leaves the pair at minimum length only. The bench still
resolves, and the offset sigma rises to 8.3, 8.1 and 12.4 mV at tt, ss and
ff against 8 mV.

1.6 Latch left undecided by the trapezoidal rule
------------------------------------------------

At ff (1.98 V, 70 C) the march read 20 of its 84 words wrong, every one a
0000 word read as 1111. With a step cap of 0.5 ns the trapezoidal rule rang
through the regeneration of the sense latch (SAE between 1.90 and 2.10 V,
the latch nodes near 1.1 V for 1.5 ns), and the same deck stopped at
1.12 us instead of 4.98 us read the same word right. Every bench that
senses now integrates with ``method=gear``. The march at ff then read all
84 words (0 errors, 1462 CPU-seconds with the first-cut VPP generator).

1.7 Read energy inflated by the trapezoidal rule
------------------------------------------------

The first cut's 7.41 pJ read cycle at tt came from the same integration.
The energy bench's transient gave the figures below, all from the same
netlist at tt (schematic column, first-cut decoder and write drivers).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Integration
     - Step cap (ns)
     - Read energy (pJ)
   * - trapezoidal
     - 0.5
     - 7.47
   * - trapezoidal
     - 0.1
     - 5.96
   * - gear
     - 0.5
     - 5.82
   * - gear
     - 0.1
     - 5.83

The trapezoidal rule's current rings from point to point at a coarse step,
and the integral of the supply current picked it up. The gear figures
agree within 0.2%, so the first cut already met the 6 pJ row, and the
energy fixes below are measured against 5.82 pJ.

1.8 Supply-pin sources slowed every macro transient
---------------------------------------------------

To read each block's share of the supply current, the periphery blocks got
their own supply pins, first joined to VDD through 0 V sources. The standby
bench at ff then took more than 14 CPU-minutes against 57 CPU-seconds
before, and the energy bench 433 against 68 (the latter partly from gear).
The pins now join VDD through 1 mohm resistors, whose current a bench saves
as ``@rpin_dec[i]``, and the standby bench takes 72 CPU-seconds with gear.
Because each node's current sum converges to the absolute tolerance, the
resistor's current equals the block's own current to about 1 pA.

1.9 Read bench cost after its reduction
---------------------------------------

Replacing columns 4g+2 and 4g+3 by their loads took the read bench from 14
to 13.6 CPU-minutes a die at tt with the trapezoidal rule, far less than
the plan expected, and gear brings it to 16.4. A run with the step cap
raised from 0.5 to 1 ns took 16.0 CPU-minutes and moved no figure by more
than 0.01%, so the cost is set by the step control on the fast edges, not
by the cap. The read and march benches therefore run with
``reltol=2e-3 vntol=1e-5 abstol=1e-10``. On the read bench at tt this took
the die from 981 to 700 CPU-seconds, and moved the margin from 857.67 to
857.75 mV, the access from 4.710 to 4.713 ns, the balance from 0.2718 to
0.2713 LSB and the offset from 16.09 to 15.98 mV. The retention, standby
and energy benches keep the default tolerances, because their figures are
currents of a few nA to a few uA.

1.10 CI cost, and a misread at a 1 ns step cap
----------------------------------------------

The whole CI run took 62 minutes (366 CPU-minutes) on 8 cores against 35,
with 21 CPU-minutes for the march at each corner and 14 to 16 for each die
of the read bench. Three changes bring it down.

The trim controller now sets the next trial's code at the edge at which it
judges the last one, instead of in a state of its own. A trial still has
one idle cycle between the code change and the cycle of its read, so REF
has the same 86 ns to settle, and the search takes 3 cycles a trial
instead of 4. An Icarus comparison of the two controllers over every pair
of passing ranges (h0 and l1 from 0 to 15), with a macro model that uses
the code set one edge before the read, gave the same h0, l1, final code and
fail flag in all 256 cases, in 28 cycles instead of 36. The read bench is
then 67 cycles long instead of 76.

The march keeps the checkerboard (88 cycles) at every corner, and the
address test, whose words differ by row and column and catch a merged row,
a merged column and swapped DOUT bits, becomes a bench of its own (40
cycles) that runs at tt only. Decoding and DOUT order are wiring, which no
corner moves, and the checkerboard at every corner still writes and reads
every cell.

The macro decks add ``bypass=1``, which skips the evaluation of a device
whose terminal voltages have not moved. The runs below, with the mismatch
left out, compare it on the read bench at tt before the trim change.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Read bench at tt, one die
     - CPU-seconds
     - margin_mv
     - access_ns
     - balance_lsb
   * - as before
     - 563
     - 815.41
     - 5.101
     - 0.664
   * - ``bypass=1``
     - 476
     - 815.27
     - 5.097
     - 0.685
   * - ``bypass=1``, step cap 1 ns
     - 444
     - 815.61
     - 5.117
     - 0.682

A 1 ns step cap looked safe on the read bench, but the march at tt then
misread 4 of its 64 words, a stored 0 read as 1111 after a change of column.
At cycle 31, MUXOUT of group 0 sat at 1.80 V and REF at 0.92 V when SAE rose,
and DOUT0 still rose to VDD. The same deck without ``bypass=1`` misread 3
words, and with the 0.5 ns cap it read all 64 words with and without
``bypass=1`` (501 and 605 CPU-seconds). The latch's regeneration is not
resolved at a 1 ns cap even with gear, so every deck that senses keeps the
0.5 ns cap, and ``bypass=1`` stays.

With these changes the whole CI run on a fresh clone of commit 5291b42 took
25.4 minutes (183 CPU-minutes) on 8 cores, with 500 to 513 CPU-seconds for
the march at each corner and about 396 for each die of the read bench.
The CI run of commit 1f71b42, with the boost delay of note 4.7, took
33.6 minutes while a step-halving run of the march shared the machine for
its first 23 minutes. The run of commit ab54f49 (the same circuits and
benches, and a trim controller that is cycle-exact with it in Icarus) had
the machine to itself and took 34.5 minutes, 223 CPU-minutes of benches,
with 564 to 583 CPU-seconds for the march at each corner and about 560 for
each read die. Benches whose circuits did not change since 5291b42 took 45
to 50% more CPU time than in that run (sense_range 29 and 42 CPU-seconds
over its five corners, the column bench 25 and 37 per die), so most of the
rise is the machine's. The vpp bench doubled (524 to 1124 CPU-seconds over
five corners), more than that, with its added write and delay. The run is
inside 35 minutes with little to spare, and the next additions to CI need
the time taken back.

1.11 A comparison taken as a file redirection
---------------------------------------------

The read bench's first sum of the trim result used ``>`` inside a ``let``
line. ngspice's control language takes ``>`` on a command line as an output
redirection, so the line wrote a file named after the rest of the
expression and gave an empty value, which a small deck in a scratch folder
showed before the read bench was run. The sums now use ``gt``, and ``if``
lines, which ngspice parses as expressions, keep ``>``.

1.12 CI cost with the refresh sequencer
--------------------------------------

The CI run of commit 0e29f8d, the first with the refresh benches and the
input timing bench, took 43.5 minutes (2608 s) on 8 cores, over the 40
minutes that it must keep: signoff's spec check of the macro 2349 s, its
fault check 143 s and the drawn column's configuration about 117 s. The
runs printed 16,070 CPU-seconds in all (the offset samples, about 400
more, print none): read 6762 over 15 runs, march 2444, refresh_stby 2001,
refresh 860, input_timing 833, vpp 792, model 609, stby_entry 494,
retention 461, address 252, refresh_flow 170, energy 116, trim_flow 102,
standby 100 and refresh_rtl 50. The run folders showed that signoff
started the benches of the locked rows first and then those of the
project's rows in the order of the rows, so the refresh and input timing
benches, 6 to 7 CPU-minutes a run, started 26 to 33 minutes into the run
and held the last minutes on a few cores. A list schedule of the printed
CPU times on 8 cores gives 2384 s in that order, against the 2349 s
measured.

Three changes were made.

1. The rows of the refresh benches and of the input timing bench come
   first among the project's rows. The same schedule gives 2141 s.
2. The vpp bench uses KLU, as the benches of the whole macro do. A ``signoff
   sim`` of the vpp bench at tt took 106 CPU-seconds against 170 in the CI
   run, and every row's figure agreed to the printed digits (vpp_peak
   2.087844 V, wwl_peak 2.09011 V, vpp_floor 2.03009 V, vpp_overshoot
   35.274 mV, vpp_after_write 87.9628 mV, vpp_wake 35.037 ns) but
   vpp_startup, 48.0049 against 48.0043 ns.
3. The drawn column's configuration runs on two cores beside the macro's
   (the Makefile's signoff target), and its output is printed after the
   macro's.

Three other cuts were tried in single ``signoff sim`` runs and not taken.
``bypass=1`` in the refresh bench took 310 against 433 CPU-seconds at sf,
but its restore figure rose from 10.93 to 20.04 mV, over the row's 20 mV.
A standby refresh script with 5 fewer standby cycles (2.02 instead of
2.22 us) took 17% less CPU time, but its idle windows then lay closer to
the standby entry and to the burst, and the idle current rose by 1.1% at
ff and by 6.6% at sf. KLU in the offset bench took 1.6 times longer at tt
and moved the sigma of its 30 samples from 3.96 to 4.10 mV.

The CI run of commit 55744d5, with the three changes, took 36.5 minutes
(2188 s): the macro's spec check 2052 s and its fault check 131 s, with the
drawn column's configuration beside them on two cores (its spec check
213 s and its fault check 238 s). Every figure was that of the run of
commit 0e29f8d, but for vpp_startup and vpp_wake, which moved by at most
1.7 ps.

The CI run of commit 0ff6f98, which added the refresh bench's test-mode
sessions and a fifth planted fault (note 11.5), took 41.3 minutes
(2478 s), over the 40 minutes. Its spec check took 2206 s: the benches
printed 15,899 CPU-seconds against 14,661 in the run of commit 55744d5 on
the same circuits (read 6824 against 6142, refresh_stby 2004 against
1764), so the machine ran about 8% slower. Its fault check took 267 s
against 131 s. signoff ran each of the five faults with one core (``-j
1``) where it had given each of four faults two, and the sense-amplifier
fault reruns the offset bench's 150 samples, which took 267 s on one core.
The CI time is not within its limit on that commit. The next cuts to
measure are the fifth fault's place in the fault check and the offset
bench's cost, which sets the fault check's length.

2. Reference
============

2.1 Tap tree too slow with its bodies on the rails
--------------------------------------------------

With the tree's NMOS bodies on VSS and PMOS bodies on VDD, a switch near mid
rail sat at about 170 kohm at ss and REF settled with a time constant of
175 ns. Each switch's body is now tied to the string tap at the low end
(NMOS) or the high end (PMOS) of its input range, which brought the switch
to about 17 kohm. The layout must then place the NMOS in isolated p-wells
inside a deep n-well, and this junction is not in the schematic.

2.2 MIM capacitor of 0.4 pF breaks the time constant
----------------------------------------------------

With 0.4 pF on REF the time constant came out at 12 to 24 ns, because the
tree's own junctions add about 0.12 pF on REF and 0.2 pF inside. The MIM
capacitor is now 0.17 pF. The worst time constant is 9.3 ns at tt and
10.5 ns at ss (code 10), which still settles to 0.1 LSB in about 50 ns,
inside the two-cycle wake-up time. The ss figure misses the 10 ns budget.

3. Sense amplifier
==================

3.1 Kick-cancelling dummy abandoned
-----------------------------------

A dummy on INP driven from SAE cancelled the charge to within 1 to 2 fC, but
its timing could not match both a stored 0 and a mid-rail input: INP still
swung by 150 mV through the mux switch and the offset sigma reached 12.9 mV.
The input pair now keeps its channels formed through reset (drains held at
0 V while SAE is low), so the charge on INP is the same before and after the
decision. The stored-0 kick on INP is +27 mV at tt and returns, and the four
amplifiers move REF by at most 24 mV (ff).

3.2 Systematic offset through the mux switch
--------------------------------------------

With INP fed from a floating 30 fF bit line through the mux switch, the
offset bench measures a mean of about -55 mV at tt, because the pair's
transient current flows through the transmission gate, which is weakest at
mid rail. The spread (4.6 mV sigma at tt) meets its row, and the read bench
subtracts each die's own offset, measured the same way, from the margin.

3.3 No decision at low trim codes
---------------------------------

An nfet input pair cannot resolve a stored 1 when REF is near the NMOS
threshold. At ss the amplifier takes 2.5 ns at code 6 and gives no decision
within 5 ns at code 4 and below. The trim search still converges because a
slow decision reads as a miss at that code, but search B cannot return a
code below about 5. A complementary input pair is the fix if the trim range
must reach code 0.

3.4 Preamplifier for the low codes
----------------------------------

To close note 3.3, a pfet pair (XMP1, XMP2, 2 um by 0.5 um, tail XMPT)
charges DP and DQ while SAE is high, and DP and DQ pull the far side of the
nfet pair's integration nodes down through XMQ1 and XMQ2. Near REF = VDD/4
a stored 1 leaves both nfet inputs almost off, and the pfet pair then makes
the decision. Its long channels keep it weak near mid rail, where the nfet
pair sets the offset. The sense_range bench sweeps the 16 codes and both
data in one deck: the slowest decision is 0.55 ns at tt with no wrong one,
and 0.41 to 0.81 ns at the crossings (section 7). The offset sigma of 30
dies is 3.96, 3.51, 5.50, 3.86 and 3.65 mV at tt, ss, ff, sf and fs on the
offset bench (CI run of commit ba85ca0). The
first planted fault (input pair at minimum length) still takes the sigma
to 10.6 mV at ff.

3.5 Sizing, range and offset of the preamplifier
------------------------------------------------

The preamplifier of note 3.4 is sized as follows. A pfet pair (pfet_01v8,
2/0.5 um) with a 1/0.15 um tail switch on SAEB charges DP from INP and DQ
from INN, both held at 0 V while SAE is low. Two nfets of 2/0.15 um with
their gates on DP and DQ pull down YI and XI, so the lower input wins the
same latch side as it does through the nfet pair. For a stored 1 at code 0
and ss the nfet pair has at most 0.4 V of gate drive, while the pfet pair
sees 1.62 V on the INP side against 1.22 V on the REF side. The nfet pair
with its formed-channel reset, the switches, the latch, the output stage and
the ports are unchanged, and the amplifier has 34 devices.

A low-threshold nfet pair (nfet_01v8_lvt, 8/0.45 um) was ruled out, because
at ss and 0 C it conducts 0.1 uA at the 0.405 V of code 0. A pfet pair of
0.15 um length drew about 20 uA near mid rail at fs and raised the offset
sigma there to 5.15 mV, so the pair is 0.5 um long and stays weak near mid
rail, where the nfet pair sets the offset.

The range bench feeds the amplifier as the offset bench does, presets OUT to
the wrong level and sweeps the 16 codes for both data, a stored 0 at 1 LSB
below VDD and a stored 1 at 0.5 LSB above 0 V. Its figures are below, with
those of the first-cut amplifier on the same bench (a run counts as
undecided when OUT has not crossed VDD/2 5.3 ns after SAE).

.. list-table::
   :header-rows: 1
   :widths: 10 16 16 16 10 32

   * - Corner
     - Slowest, all codes (ns)
     - Slowest, codes 4 to 12 (ns)
     - Stored-0 kick (LSB)
     - Wrong
     - First cut
   * - tt
     - 0.550
     - 0.525
     - 0.24
     - 0
     - codes 0 to 3 undecided, code 4 2.17 ns
   * - ss
     - 0.814
     - 0.797
     - 0.17
     - 0
     - codes 0 to 5 undecided, code 6 2.74 ns
   * - ff
     - 0.409
     - 0.374
     - 0.28
     - 0
     - code 0 undecided, code 1 4.85 ns
   * - sf
     - 0.718
     - 0.687
     - 0.22
     - 0
     - codes 0 to 3 undecided, code 4 2.84 ns
   * - fs
     - 0.675
     - 0.660
     - 0.21
     - 0
     - codes 0 to 5 undecided, code 6 2.61 ns

At every corner the slowest decision is a stored 1 at code 0. One run of the
bench takes about 6.5 CPU-seconds. With the maximum step halved from 5 to
2.5 ps at tt the slowest decision moved from 0.54971 to 0.54979 ns, the
slowest at codes 4 to 12 from 0.52501 to 0.52513 ns and the kick from 0.2387
to 0.2383 LSB, with no wrong decision in either run (12.1 CPU-seconds).

The offset bench gave the sigma below over its 30 fixed-seed samples, for
the first cut and for the amplifier with its preamplifier.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - First cut (mV)
     - With preamplifier (mV)
   * - tt
     - 4.56
     - 3.96
   * - ss
     - 3.75
     - 3.51
   * - ff
     - 6.45
     - 5.50
   * - sf
     - 4.52
     - 3.86
   * - fs
     - 3.80
     - 3.65

The ff figure stays above the 5 mV target. The planted fault of note 1.5 now
gives 7.85, 8.07 and 10.6 mV at tt, ss and ff, so it still misses the row at
ss and ff but no longer at tt.

3.6 Smaller sense devices raised the offset
-------------------------------------------

The amplifier takes 0.33 pJ a read cycle as a schematic (stored 0 at code 8,
OUT unchanged, tt) and 0.64 pJ with the drawn column's wiring on SAEB
(31 fF), A (30 fF), B (31 fF), SAED (17 fF) and its smaller nets added as
capacitors, against 0.15 pJ each in the energy budget. The smaller versions
below were tried with 30 samples of the offset bench, and none is kept. The
first four were made from the amplifier with a 4 um preamplifier tail.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Change
     - Energy (fJ)
     - Sigma at tt (mV)
     - Sigma at ff (mV)
   * - switches 1/0.15 um, SAED buffer at a third
     - 252
     - 8.67
     - 3 of 30 dies past -100 mV
   * - as above, latch PMOS 3 um, output stage halved
     - 223
     - 11.5
     - 3 of 30 dies past -100 mV
   * - as above, latch NMOS 3/0.4 um
     - 177
     - 20.5
     - 4 of 30 dies past -100 mV
   * - SAED buffer and output stage halved
     - 302
     - 4.07
     - 7.18
   * - preamplifier tail 1 um (kept)
     - 330
     - 3.96
     - 5.50

The switches, the SAED buffer and the latch therefore keep their sizes.

4. Row decoder
==============

4.1 VPP precharge switch locked up
----------------------------------

In the first bootstrap the precharge switch's gate was pulled up by VPP
alone, and after a dip VPP stayed at 0.8 V with the switch off. Its gate is
now pulled down from the VDD side, so the switch turns on whenever VPP falls.

4.2 WWL output stage fought itself
----------------------------------

When a row was released, the output PMOS stayed on while the pull-down came
on, and VPP was pulled down. A thick-oxide PMOS driven from the VDD-level
select now turns the output PMOS off at once.

4.3 Clamp leakage drained VPP
-----------------------------

With the diode clamp on through the whole write, its current pulled VPP down
by about 70 mV. The clamp is now enabled only for about 3 ns at the start of
the boost, after which VPP floats.

4.4 VPP outside its window away from 1.8 V
------------------------------------------

The diode clamp has a soft knee and follows the thick-oxide thresholds. At
tt VPP lies at 2.04 V from 5 ns into the write, but it overshoots to 2.21 V
for 1 to 3 ns after the boost, sits at 1.91 to 2.01 V at 1.62 V and at 2.17
to 2.32 V at 1.98 V. At ff and 1.98 V a thin-oxide gate net sees 2.08 V on
fast edges. Holding 2.0 to 2.15 V at every corner needs a limiter with
feedback instead of a diode stack. The march bench prints VPP at every
corner so that the next cut is judged on it.

4.5 WWL rise slow at ss
-----------------------

WWL reaches 50% of VPP 2.6 ns after CLK at ss against a 2 ns budget, because
the write path waits for the delayed clock and then for the level shifter.

4.6 Regulated VPP generator
---------------------------

The first cut's diode clamp let WWL reach 2.44 V at ff in the boost's
first nanoseconds. The generator now regulates the boost itself. A bandgap
reference (PNP 1:8, res_high_po, 0.5 uA a branch, off in standby, with a
start-up kick that stops once the core carries current) gives REF near
1.2 V. While a write is on, a capacitive divider gives 0.59 of VPP, and an
error amplifier compares it with the buffered reference and drives the
bottom plate of the 600 fF MIM bootstrap capacitor, so VPP rises to its
regulated level and no further. Between writes the amplifier's output is
parked near the driver's threshold, so the first nanosecond of the boost
neither stalls at 1.62 V nor overshoots at 1.98 V.

The vpp bench holds the generator alone with the 16 row drivers, the
written rows' cells and the gate load of the others, from a 100 ns VDD
ramp, through writes, reads and a standby period. The CI run of commit
5291b42 gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - VPP peak (V)
     - 2.076
     - 2.078
     - 2.081
     - 2.048
     - 2.080
   * - WWL peak (V)
     - 2.073
     - 2.086
     - 2.075
     - 2.057
     - 2.085
   * - Lowest VPP in the write pulses (V)
     - 2.038
     - 1.948
     - 2.047
     - 1.950
     - 1.938
   * - Step overshoot (mV)
     - 13.4
     - 13.3
     - 4.8
     - 13.3
     - 22.3
   * - Start-up from the ramp (ns)
     - 47.7
     - 77.1
     - 40.0
     - 58.2
     - 58.2
   * - Wake-up from standby (ns)
     - 35.1
     - 45.2
     - 40.1
     - 51.6
     - 37.0
   * - Current while awake (uA)
     - 4.93
     - 4.10
     - 6.54
     - 5.38
     - 4.61
   * - Current in standby (uA)
     - 0.020
     - 0.020
     - 0.172
     - 0.023
     - 0.027

The march of the same run gave VPP and WWL peaks of 2.05 to 2.09 V over the
whole macro at every corner, and a largest gate-oxide voltage of 2.091 V.
The start-up at ss, 77.1 ns against its 80 ns row, has little margin. The
vpp_sweep bench at fs, 0 C and 1.62 V gave a written SN, 10 ns after WWL
falls, of 0.990, 1.032, 1.074, 1.117 and 1.159 V at a VPP of 1.80, 1.85,
1.90, 1.95 and 2.00 V, so the 1.90 V floor writes 1.07 V there. At ss,
0 C and 1.62 V the same sweep (``signoff sim signoff/gamet.toml vpp_sweep
--corner ss --samples 0`` on commit f5c694a, schematic cell) gave 1.007,
1.050, 1.092, 1.135 and 1.177 V at the same levels, so fs is the corner
that sets the floor, and 1.90 V writes at least 1.07 V at both. With the maximum step halved, the vpp bench moved its
peaks by under 1% at ss and ff (2.078 to 2.060 V and 2.081 to 2.073 V),
in runs made before the generator was placed on the current decoder.
The vpp bench was not run at the crossings.

4.7 Boosted write in the cycle that leaves standby
--------------------------------------------------

The vpp bench's waveforms at tt (commit f5c694a) show the bandgap overshoot
to 1.72 V about 15 ns after AWAKE rises and settle to 1.21 V within 35 ns.
The regulator aims VPP at a fixed multiple of that reference, so a write
during the overshoot is boosted too far. AWAKE rises when CLK falls in the
cycle that clears STBY, 20 ns before that cycle's write would start.
Copies of the vpp bench with AWAKE moved up to the first write gave these
peaks of VPP.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Write start after AWAKE
     - tt
     - ss
   * - 0 ns
     - 2.742 V
     - 2.078 V
   * - 10 ns
     - 2.652 V
     - 2.298 V
   * - 20 ns
     - 2.514 V
     - 2.078 V
   * - 40 ns
     - 2.076 V
     - 2.078 V

The wake-up time keeps reads and writes out of that cycle, but a single
slip in the CPU's standby exit would then put 2.7 V on the cells' gate
oxide. The generator now holds the boost off until an RC delay from AWAKE
(a 200 um res_high_po and a 13 x 13 um MIM capacitor, reset at once in
standby) has run out, so a write in the wake cycle runs with WWL at VDD.
The vpp bench writes row 14 20 ns after its second AWAKE rise, and the
whole-run peaks include that write. On commit fa1b73b the delay was 48.0,
61.1, 37.5, 43.3 and 57.0 ns at tt, ss, ff, sf and fs, and 58.2, 39.6,
64.3 and 36.1 ns at the four crossings, against 100 ns from AWAKE to the
first write that the wake-up time allows. The write in the wake cycle
peaked at 1.81, 1.63, 2.04, 1.62 and 1.62 V at the five corners. The
highest, 2.127 V, came at ss devices with low passives, 1.62 V and 0 C,
where the delay is shortest and the bandgap slow, 23 mV under the 2.15 V
limit. Every vpp row still met at every corner and crossing. The
waveforms of the vpp bench at tt on commit ab54f49, from 810 to 1000 ns,
were plotted and read. The write in the wake cycle takes WWL14 to 1.82 V
while VPP stays on VDD, the delay ends 48 ns after AWAKE, and the two
boosted writes that follow reach 2.076 V with no spike at either edge.

4.8 Standby entry cut the access in its cycle
---------------------------------------------

AWAKE was NOR of the STBY pin and the latched STBY, so STBY's fall acted
at the clock while its rise acted at once. A write whose cycle saw STBY
rise 0.5 ns after the edge ended before WWL was up, and the VPP boost was
reset with it. The stby_entry bench writes row 3 with STBY rising in the
next cycle, leaves standby, reads words (3, 0) and (3, 1) with STBY rising
again after the second read, and reads words (3, 2) and (3, 3) after a
second wake-up. On a scratch copy with the earlier decoder and macro it
read words (3, 0) and (3, 2) as 0000 instead of 1111 at tt, with the
written SN at 0.134 V, WWL3 at 1.53 V and VPP at 1.78 to 1.80 V in the
write.

The STBY latch now has a clock of its own, two inverters from the CLK pin,
and is open while CLK is low, so STBY acts at the clock in both directions.
AWAKE is the latched STBY inverted, and changes only while CLK is low.
The reference's standby input (SLEEP) is the AND of the STBY pin and the
latched STBY, so REF stays up through a read in the cycle in which STBY
rises and starts to recover as soon as the pin falls. With the latched
STBY alone, REF started 20 ns later and was still 0.5 LSB low at the first
read after the wake-up time at ss. With the change, the bench read every
word right at ss and ff (``signoff sim`` on commit 2c8f14f), with the
written SN at 1.216 and 1.332 V and VPP at 1.988 to 2.072 V and 2.048 to
2.064 V in the write. The stby_entry row now holds it at every corner.
The waveforms of the bench at ss, with SLEEP taken from both, were plotted
and read over the whole run. AWAKE stays high until CLK falls in both
cycles in which STBY rises, the write boosts VPP and WWL3 to 2.07 V, and
REF is 13.6 mV (0.27 LSB) under its settled 0.810 V at the first edge
after each wake-up. In that first read REF dips a further 22 mV for about
3 ns after the edge, which the later reads do not show. Its cause was not
looked for.
CLK may stop low in standby. The latch is then transparent, and STBY acts
as soon as it changes. CLK stopped high holds STBY out until CLK falls.

4.9 Decoder clock running in standby
------------------------------------

The standby bench stopped CLK, but in standby ENB stayed high, so the
decoder's clock buffer, its latch enables and the precharge clock gate
switched on every CLK edge. The bench now holds standby for 400 ns with
CLK stopped low and then for 12 cycles with CLK running at 25 MHz, and
averages whole cycles in each window. On a scratch copy with the earlier
decoder the current at ff was 3.50 uA stopped and 5.06 uA running, 1.26 uA
more in the decoder alone (``signoff sim`` at ff). The decoder's clock
buffer is now a NAND of CLK and AWAKE, so CK stays low in standby and the
latch enables stand still. Only the STBY latch's two clock inverters and
the DIN clock gate's local phases still switch. The same run on commit
0ac36c5 gave 3.13 uA stopped and 3.74 uA running (decoder 1.17 and
1.50 uA, write drivers 0.83 and 1.16 uA), with DOUT resting at 1111 (note
4.11). The standby_current stretch row takes the higher of the two.

4.10 Column bench word line at the VPP floor
--------------------------------------------

The column bench drove WWL at 2.0 V, above the 1.94 V that the vpp bench
measures at ss and fs. It now drives 1.90 V, the floor of the vpp_floor
row. The worst column margin of three dies stayed at 734 mV at ss and fs
(734.45 and 734.49 mV, ``signoff sim`` on commit 0c11766), because the
stored 1 still pulls its line to about 0.5 mV before SAE.

4.11 Standby current set by an undecided DOUT
---------------------------------------------

The CI run of commit 5da8941 gave 4.21 uA of standby current at ff with
CLK running, where the same bench had given 3.74 uA on commit 0ac36c5.
The standby bench read no word, so the four output latches of the sense
amplifiers held whatever the operating point left them. Their DOUT started
at 0.897 V, half way, and resolved to 1111 with one netlist of the
reference's standby gate and to 0000 with the other. Two runs of the bench
at ff that differed only in that gate, with DOUT recorded, gave 3.74 uA
with DOUT at 1111 and 4.21 uA with DOUT at 0000 (columns 0.91 and 1.34 uA),
so the output latches leak about 0.1 uA more each when they hold 0. The
bench now reads word (0, 0) before standby, which leaves DOUT at 0000, and
its post script checks that read. STBY rises in the cycle after it, so the
read also shows that an access in that cycle completes. On commit 0a7daf7
it gave 3.59 uA stopped and 4.21 uA running at ff.

4.12 VPP below VDD after every write
------------------------------------

When a write ended, the bootstrap capacitor's bottom plate was pulled to VSS
at once (BRS followed ON's fall), while the precharge switch was still off.
VPP fell 0.39 V below VDD at tt (vpp bench, schematic, at tt) and about
0.45 V at ff, and the switch's source at VDD forward-biased into its well at
VPP. The vpp bench now prints VPP's lowest level and its largest drop below
VDD from CLK's fall to the next edge after every write, and the
vpp_after_write row holds the drop within 200 mV at every corner.

Four changes were tried on a 110 ns cut of the vpp bench (schematic, tt,
ss and ff) before the whole bench.

1. The plate's pull-down waits for PGN, the switch's own turn-on, and is
   made weak (0.42/0.5 um) so that the switch keeps up. The drop fell only
   to 0.21 V at tt and 0.25 V at ff. Current probes on every branch at VPP
   showed no branch big enough: once the plate floats, VPP and the plate
   form an island of about 150 fF to ground, and PG's 2 V fall couples it
   down through the switch's gate.
2. A 300 fF capacitor from the plate to VSS anchors the island. The drop
   was 107 mV at tt but 201 mV at ff, and the slower plate driver broke the
   vpp_floor row at ss (1.831 V) and the overshoot row (68.6 mV).
3. The regulation loop and its plate driver stay on until PGN shows the
   switch on (ONL), with a fixed 250 fF from VPP to VSS. The drop was 82 to
   174 mV at the five corners, but the boost at 4 ns after CLK fell to
   1.746 V at fs and 1.756 V at ss, under vpp_floor.
4. As 3, with the VPP capacitor (450 fF) switched to VSS only between
   writes, through an NMOS gated by SD1, so that the boost does not charge
   it, a wider NOR for ONL, and the bootstrap capacitor raised from 600 to
   730 fF for the boost at ss and fs. This is the design.

With change 4 the vpp bench (schematic, one run at each corner, 1.62 V at
ss and sf, 1.98 V at ff) gives a largest drop after a write of 101, 73,
175, 79 and 75 mV at tt, ss, ff, sf and fs, a write floor of 2.030, 1.923,
2.038, 1.959 and 1.921 V, and a peak of 2.099 V at most. The overshoot
rose from 13.5 to 35.2 mV at tt (38.0 mV at fs), within the 60 mV row.

5. Macro
========

5.1 Stored 0 read as 1 at ff in the march
-----------------------------------------

At ff (1.98 V, 70 C) the march reads 20 of its 84 words wrong, while tt, ss,
sf and fs read all 84 right. Every miss is a word that should read 0000 and
reads 1111 in all four groups at once, most of them right after a word of
ones in the same row, and DOUT pulses high for about 2 ns before it settles
low in the reads that pass. A fault common to the four groups is therefore
likely (the sense-enable timing, the sense amplifier's output stage racing
its latch, or a word line that fires in a second row), not a cell. The
cause was the integration, not the circuit (note 1.6), and the march at ff
reads all 84 words with the gear method.

5.2 Read energy over its limit
------------------------------

The energy bench measures 7.41 pJ for one read cycle of a checkerboard row
at tt, against 6 pJ (first attempt). The reference string takes 2.08 pJ of
it by design. The row decoder's own run with capacitor loads took 1.20 pC a
read cycle (2.2 pJ), against a budget of 0.6 pJ, and the 16 DIN registers in
the write drivers are clocked in every cycle, an estimated 0.9 pJ that a read
does not need. These shares are estimates from block runs, not a measured
breakdown of the macro. The 7.41 pJ itself was mostly an integration error
(note 1.7): with the gear method the same netlist takes 5.82 pJ.

The energy bench now reads each periphery block's supply pin. With the
sense amplifier's preamplifier and the drawn column simulated from its
extraction, the read cycle takes 7.37 pJ at tt, against 5.90 pJ with the
same netlists but the schematic column. The shares are given below, from
the same transient.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Block
     - Extracted column (pJ)
     - Schematic column (pJ)
   * - row decoder (pin VDD_DEC)
     - 1.55
     - 1.28
   * - VPP generator (VDD_VPP)
     - 0.00
     - 0.00
   * - write drivers (VDD_WRITE)
     - 0.34
     - 0.34
   * - reference (VDD_REF)
     - 2.08
     - 2.08
   * - columns: cells, precharge, mux, sense amplifiers (VDD)
     - 3.40
     - 2.20
   * - total
     - 7.37
     - 5.90

The drawn sense amplifier's wiring, spread over a 22 um wide periphery,
adds 1.2 pJ in the four columns, and the decoder pays 0.26 pJ more to drive
the extracted column's word and control lines. The clock gate on the DIN
registers and the decoder's savings (a latch-based clock gate, and input
latches in place of the input registers) were drafted but are not in the
macro yet. The DIN registers can save at most the write drivers' 0.34 pJ,
so the decoder's savings alone cannot close the remaining 1.4 pJ, and the
row also needs a tighter sense-amplifier layout. The row stays open in
signoff/pending. Attempts recorded so far: the first cut (7.41 pJ, an
integration error) and this one (7.37 pJ on the extracted column).

5.3 Standby current over the stretch row
----------------------------------------

In standby at ff and 70 C the macro draws 6.71 uA against the 5 uA stretch
row. The sense amplifiers leak about 0.27 uA each there, and the registers
and gates use 0.15 um PMOS devices, which leak about 32 nA/um at ff and 70 C.
The standby bench now reads each supply pin in the same transient, which
gives the breakdown below at ff and 70 C (commit 06dce7d, first-cut sense
amplifier, drawn column extracted).

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Block
     - Current (uA)
   * - row decoder
     - 3.57
   * - write drivers
     - 1.93
   * - VPP generator
     - 0.12
   * - reference
     - 0.00
   * - columns (cells, precharge, mux, sense amplifiers)
     - 0.89
   * - total
     - 6.52

The decoder and the write drivers take 84% of it, in their registers and
static gates, which stay powered in standby. Longer channels on the PMOS
devices that are off in standby (the output stage of each write driver,
whose WBL is held at 0 V, and the register keepers) cost nothing in the
read path, and are the next fix. They were not made in this cut.

5.4 Read energy after the DIN clock gate and the decoder latches
----------------------------------------------------------------

The 16 DIN registers now load only in write cycles. One gamet_clock_gate
drives their clock. It holds the WE pin in a latch that is open while CLK is
low and passes CLK through a NAND gate with the latched enable, so it needs
no registered WE (review finding R18).

The nine input registers of the row decoder are now latches that are open
while CLK is low and ENB is high and close at the rising edge. They share
one pair of enable lines and hold with a 2 um long keeper that is not
clocked. The address is therefore decoded during the precharge phase, the
delayed clock is gone, and ENB is CK and AWAKE. Because the latches open
only once ENB is high, READ and WRITE fall before a new address reaches the
predecode. The precharge clock now waits for the replica word line to fall
(SD1 high) instead of the delayed clock, so the precharge starts after RWL
has fallen rather than 0.16 to 0.26 ns before it, and no precharge current
flows through the stored-1 cells. The SAE chain has two long-channel
inverters (4 and 11 um NMOS) in place of four of 4 um, the gate of the
second being the load that sets the delay, and the gates that READ drives
are smaller.

The energy bench gave the shares below for the read cycle at tt, before and
after these changes, with the schematic column and with the drawn column.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Supply pin
     - Schematic, before (pJ)
     - Schematic, after (pJ)
     - Drawn, before (pJ)
     - Drawn, after (pJ)
   * - VDD_DEC (row decoder)
     - 1.284
     - 0.953
     - 1.546
     - 1.200
   * - VDD_VPP
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - VDD_WRITE (clock gate, write drivers)
     - 0.340
     - 0.017
     - 0.340
     - 0.017
   * - VDD_REF (reference)
     - 2.083
     - 2.083
     - 2.083
     - 2.083
   * - VDD (columns)
     - 2.196
     - 1.958
     - 3.400
     - 3.143
   * - read_pj
     - 5.903
     - 5.011
     - 7.368
     - 6.443

The decoder's own share fell by 0.33 to 0.35 pJ, and the later precharge
saved 0.24 to 0.26 pJ on the columns, 0.57 to 0.60 pJ in all. With the drawn
column the read cycle takes 6.44 pJ, so the read_energy row is missed
(second attempt). The drawn column adds 1.43 pJ to the schematic macro,
1.19 pJ of it on the columns' supply and 0.25 pJ on the decoder's, mostly
through the sense amplifier's wiring (note 3.6) and 13.9 fF of SAE wiring in
each column. The energy bench takes 101 CPU-seconds at tt with the drawn column.
With the maximum step halved from 0.5 to 0.25 ns it took 116 CPU-seconds and
moved read_pj from 6.4435 to 6.4744 pJ (0.48%), the decoder's share from
1.1999 to 1.2128 pJ (1.1%), the columns' from 3.1430 to 3.1611 pJ (0.57%)
and the write pin's from 0.016948 to 0.016963 pJ. The VPP pin's share of
about 0.44 fJ moved by 2.2%.

5.5 Decoder timing after the latches
------------------------------------

The decoder's timing was compared before and after the changes of note 5.4
in a testbench of the decoder alone, with capacitors for its loads (RWL
68 fF, WWL 88 fF, PRE_B 52 fF, SAE 85 fF) and VPP from a 2.05 V source. The
figures below are from that testbench, not from the macro.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - RWL 50% to SAE 50%, before (ns)
     - 3.634
     - 5.151
     - 2.841
     - 4.792
     - 4.170
   * - RWL 50% to SAE 50%, after (ns)
     - 3.654
     - 5.251
     - 2.805
     - 4.813
     - 4.248
   * - CLK 50% to RWL 50%, before (ns)
     - 0.850
     - 1.258
     - 0.655
     - 1.069
     - 1.042
   * - CLK 50% to RWL 50%, after (ns)
     - 0.610
     - 0.924
     - 0.460
     - 0.763
     - 0.740
   * - PRE_B at 90% ahead of RWL at 0.3 V, before (ps)
     - 425
     - 672
     - 320
     - 551
     - 560
   * - PRE_B at 90% ahead of RWL at 0.3 V, after (ps)
     - 224
     - 373
     - 156
     - 282
     - 298
   * - PRE_B fall after RWL fall, before (ns)
     - -0.192
     - -0.245
     - -0.165
     - -0.211
     - -0.203
   * - PRE_B fall after RWL fall, after (ns)
     - 0.307
     - 0.538
     - 0.227
     - 0.338
     - 0.446

The chain delay stays within 2% of the first cut at every corner. The word
lines rise 0.19 to 0.33 ns sooner because the delayed clock is gone, so the
precharge is off earlier than RWL reaches 0.3 V by a smaller margin than
before. A wider clock buffer and wider precharge clock gates brought that
margin at ff from 107 to 156 ps. A write's WWL reaches 50% of VPP 1.55 ns
after CLK at ss, against 1.89 ns for the first cut in the same testbench
(note 4.5 gives 2.6 ns in the macro). The read bench at ss, on one die
without mismatch and before the widening, finished its trim with no misread
and gave a margin of 742.7 mV, an access of 7.755 ns and a balance of
0.647 LSB (676 CPU-seconds).

5.6 Hold at the clock gate and the decoder latches
--------------------------------------------------

The pins change 0.5 ns after the rising edge, through 100 ohm with 200 ps
edges. In a testbench of the clock gate with the 16 write drivers, a read, a
write, a read and a write with new DIN at every edge, DIN launched 0.1 ns
after the edge was still stored right at every corner, and DIN launched at
the edge was stored wrong at all corners but ff. The gated clock follows CLK
by 104 ps at ff, 131 ps at tt, 156 ps at fs, 157 ps at sf and 180 ps at ss.
In the decoder testbench of note 5.5, with writes and reads alternating over
rows 0, 5, 10 and 15, pins launched 0.1 ns after the edge and pins launched
at the edge both selected the right rows with no other word line above 1 mV
at ss and ff. Before the clock buffer was widened, pins launched at the edge
selected no row at ss. The march, which writes in cycles 7 and 87 right
after cycles without WE, reads all 84 words at tt and ss with these changes
(0 errors, 1128 and 1134 CPU-seconds on a loaded machine).

5.7 Reference string at twice the resistance
--------------------------------------------

After the changes of note 5.4 the read cycle still took 6.44 pJ with the
drawn column, and the string alone 2.08 pJ of it (29 uA for 40 ns). Each of
the 32 units is now 0.69 by 7.1 um of res_high_po (3.9 kohm, 125 kohm for
the string), which halves the string's share. Its Thevenin resistance at
mid tap rises from 15.6 to 31 kohm. The time constant of REF is set by the
string, the tap tree (about 17 kohm) and 0.3 pF, so by that estimate it
grows by about 45%, to some 15 ns at ss. REF has 86 ns from a trim code
change to the sense instant of that code's read, more than five such time
constants. The column, offset and range benches feed REF through 36, 31 and
31 kohm to match.

The energy bench gave the shares below at tt with the drawn column, after
note 5.4 and after this change (together with the longer pull-ups of note
5.8, which add 0.03 pJ in the decoder).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Supply pin
     - Note 5.4 (pJ)
     - This note (pJ)
   * - VDD_DEC (row decoder)
     - 1.200
     - 1.233
   * - VDD_VPP
     - 0.000
     - 0.000
   * - VDD_WRITE (clock gate, write drivers)
     - 0.017
     - 0.016
   * - VDD_REF (reference)
     - 2.083
     - 1.045
   * - VDD (columns)
     - 3.143
     - 3.154
   * - read_pj
     - 6.443
     - 5.449

The row is met at 5.45 pJ, against 6 pJ, on this third attempt. With the
regulated VPP generator of note 4.6, whose reference and amplifier draw
4.9 uA while awake, the CI run of commit 5291b42 gave 5.82 pJ (VDD_VPP
0.35 pJ). The goal of 5 pJ is not reached. The drawn sense amplifier's wiring (note 3.6) is the
next place to look.

5.8 Standby leakage of the long pull-ups
----------------------------------------

The standby bench gave 6.06 uA at ff and 70 C after note 5.4 (decoder
3.33 uA, write drivers 1.68 uA, VPP generator 0.12 uA, reference 0.01 uA,
columns 0.91 uA). Most of it flowed through PMOS pull-ups whose outputs
rest at 0 V in standby: the 16 RWL drivers (4 um each), the 16 write
selects, the predecode inverters and the output stage of each write driver
(2 um), all 0.15 um long. At ff, 70 C and 1.98 V a 0.15 um pfet_01v8 leaks
32 nA/um and a 0.18 um one 0.67 nA/um, while its drive at ss, 1.62 V and
0 C falls to 0.76 times. These pull-ups are now 0.18 um long and 30% wider,
which keeps their drive at ss and adds 0.03 pJ to the read cycle. The
standby bench then gave 3.01 uA (decoder 1.13 uA, write drivers 0.83 uA,
VPP generator 0.12 uA, reference 0.01 uA, columns 0.91 uA), so the stretch
row is met on the schematic.

5.9 Trim balance of redrawn dies
--------------------------------

The CI run of commit 5da8941 gave a worst trim balance of 1.15 to 1.31 LSB
over the corners (1.25 LSB at tt), where the run of commit ab54f49 had
given 1.00 to 1.15 LSB. The read bench at tt without mismatch gave
1.066 LSB on commit 5da8941 against 1.057 LSB on commit 4690cd2,
so the circuit's own balance did not move. The dies of a corner are drawn
with fixed seeds over the devices in netlist order, and the decoder gained
its STBY clock inverters, the clock NAND and the SLEEP gate, so each device
after them takes another draw and the three dies are new ones. That is the
likely cause, and it was not traced device by device. The largest balance,
1.31 LSB at ss, keeps 0.69 LSB to the 2 LSB limit.

5.10 Standby leakage before refresh
-----------------------------------

With refresh, a burst from standby every 16 us adds about 1.3 uA to the
standby current at ff (design review, R33), and the macro drew 3.64 uA
with CLK stopped and 4.25 uA with CLK running (standby bench at ff on the
VPP generator of note 4.12), so the sum would have passed the stretch
row's 5 uA. Block decks of one write driver and of the decoder in their
standby state at ff, 1.98 V and 70 C gave 55.6 nA per driver, all but 2 nA
of it in the DIN register, and 1.23 uA for the decoder. Their channels
were 0.15 um long, where an off PMOS leaks about 32 nA/um. At 0.18 um the
same decks gave 1.75 nA per driver and 41 nA for the decoder. Every channel
of the decoder and of the DIN register is now 0.18 um long. No device was
removed and the word-line and bit-line drivers still hold WWL, RWL and WBL
low in standby.

The standby bench at ff then gave 1.78 uA stopped and 2.31 uA running
(decoder 0.04 and 0.29 uA, write drivers 0.14 and 0.47 uA, columns 1.34 uA).
The slower gates cost read access: the read bench at ss gave 8.48 ns at
most against 7.83 ns before, within the 10 ns row, with SAE 5.19 to 5.38 ns
after RWL, and a margin of 740.6 mV. The march at ff read all 64 words.
The columns' 1.34 uA, in the drawn sense amplifiers, is left as it is.

6. Drawn column
===============

The read column gamet_column is drawn by layout/gamet_column.tcl in Magic.
Each transistor is a cell made by the kit's generator (one cell for each
size), and ``make layout`` writes build/layout/gamet_column.gds. The 16
cells are stacked above the periphery, row 0 nearest to it. The precharge,
the mux switch and the sense amplifier are drawn from the devices of the
schematic through a floorplan table in the script, so a resized device
needs no edit there.

6.1 Floorplan
-------------

The column is built from the parts below.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Part
     - Size (um)
     - Content
   * - Bit cell
     - 5.71 x 2.76
     - write device, gated diode, read drive, read select and a substrate
       tap
   * - Array
     - 5.71 x 44.16
     - 16 bit cells, one a row, all in the same orientation
   * - Periphery
     - 22.15 x 53.20
     - precharge and mux switch within the column's width (rows 0 and 1),
       then the sense amplifier (rows 2 to 6)
   * - Column
     - 22.15 x 97.36
     - bounding box, 2156.4 um2

The periphery is about as wide as the column group (4 x 5.71 = 22.84 um)
that shares one sense amplifier in the macro. Only the array abuts its
neighbours.

The ports are labelled on metal in the top cell, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Ports
     - Layer
     - Label
   * - WWL0 to WWL15, RWL0 to RWL15
     - metal 1
     - left edge of each row
   * - WBL, RBL
     - metal 2
     - top of the array
   * - PRE_B, SEL, SEL_B, MUXOUT, SAE, REF, DOUT, VDD, VSS
     - metal 2
     - left edge of the port's first periphery track

6.2 Bit cell and RBL shields
----------------------------

WWL and RWL cross each cell in metal 1 from edge to edge. WBL, RBL and two
VSS lines run down the whole array in metal 2, 0.26 um wide, at the places
given below (from the column's left edge).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Line
     - x (um)
     - Joined to
   * - WBL
     - 0.295
     - write device drain
   * - VSS
     - 3.155
     - read drive source
   * - RBL
     - 4.82
     - read select drain
   * - VSS
     - 5.41
     - the cell's substrate tap

RBL thus has a VSS line on each side within the column's pitch, and the
lines of the next column lie beyond them. Both VSS lines join a metal 2
VSS strap under the array. In the periphery RBL drops to metal 3 between
two VSS metal 3 lines, and its metal 2 tracks run between supply tracks, as
do those of MUXOUT and REF. The coupling of RBL to anything outside the
column therefore passes its shields, and what remains is in the extraction.

6.3 Sense amplifier and periphery
---------------------------------

Each periphery row holds one polarity and turns its gate contacts towards a
band of metal 2 tracks on one side and its diffusions towards a band on the
other. Each contact runs straight to its track in metal 1, and a net that
reaches several bands joins on a vertical metal 3 line placed near its
contacts. Rows 0 and 1 have a tap at their left end, and the rows of the
sense amplifier one at each end. The rows are the following.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 66

   * - Row
     - Polarity
     - Gates
     - Devices
   * - 0
     - PMOS
     - up
     - precharge, mux switch PMOS
   * - 1
     - NMOS
     - down
     - mux switch NMOS
   * - 2
     - NMOS
     - up
     - input pair XM1 and XM2, XMZ1 and XMZ2, SAE buffer NMOS
   * - 3
     - NMOS
     - down
     - switches XMS1 and XMS2, latch XM3 and XM4, output stage and keeper
       NMOS
   * - 4
     - NMOS
     - up
     - preamplifier outputs XMQ1 and XMQ2, their resets XMDP and XMDQ
   * - 5
     - PMOS
     - down
     - preamplifier pair XMP1 and XMP2 with dummies, its tail XMPT, output
       stage and keeper PMOS
   * - 6
     - PMOS
     - up
     - SAE buffer PMOS, reset XMR1 and XMR2, latch XM5 and XM6, XMPU and
       XMPA

The input pair is one strip of ten fingers of 2 um by 0.45 um in the order
dummy, XM1, XM1, XM2, XM2, XM2, XM2, XM1, XM1, dummy, so the two devices
share one centroid and the shared VSS source. A dummy finger has its gate
and both ends on the net of the diffusion beside it (here VSS), and LVS
drops it. The other matched and fingered devices are drawn as shown below.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Devices
     - Schematic w / l (um)
     - Drawn
   * - XM3, XM4
     - 6 / 0.4
     - one strip of four 1.5 um fingers each, side by side in the same
       orientation
   * - XM5, XM6
     - 6 / 0.15
     - two 3 um fingers each, in the order XM5, XM6, XM6, XM5
   * - XMPA, XMPU
     - 4 / 0.15
     - two 2 um fingers each, in the order XMPA, XMPU, XMPU, XMPA
   * - XMS1, XMS2
     - 2.2 / 0.5
     - one finger each, side by side
   * - XMB2P, XMB2N
     - 6 / 0.15, 3 / 0.15
     - three 2 um fingers, two 1.5 um fingers

The generator staggers the gate contacts of neighbouring fingers below a
length of 0.26 um, so shorter devices are drawn as separate single fingers.
LVS merges parallel fingers, and the schematic keeps each device as one
finger of its whole width. Its ad, as, pd and ps therefore describe one wide
finger, while the extracted netlist holds the drawn junctions.

When the sense amplifier changes, only the floorplan table is edited. The
script stops with a message when a schematic device is missing from the
table, when a strip mixes sizes or models, or when neighbouring fingers
share no net.

6.4 Sign-off and extraction
---------------------------

The drawn column was checked with the commands below, which judge it as CI
does. The extraction is of capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Check
     - Command
     - Result
   * - DRC
     - ``signoff run signoff/column.toml --only drc,lvs``
     - no violation in the kit's KLayout deck and in Magic's full rules
   * - LVS
     - same run
     - 94 devices and 43 ports match
   * - Extraction
     - ``signoff extract signoff/column.toml gamet_column``
     - build/extracted/gamet_column.spice, 192.1 fF of wiring

The extracted wiring capacitance of the two read nets is given below. The
junctions of the devices on them are in the models and not included.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - RBL
     - 18.0
     - VSS 10.95, word lines 2.38, VDD 1.79, cell X nodes 1.67, MUXOUT 0.90
   * - MUXOUT
     - 7.6
     - VSS 4.84, RBL 0.90, VDD 0.85, REF 0.45

``make layout`` takes 0.8 CPU-seconds, the extraction 1.7 and the DRC and
LVS run 7.1.

6.5 Via pads broke the track spacing
------------------------------------

In the first periphery the metal 1 to metal 2 vias on the tracks had pads
0.32 um long across 0.30 um tracks at a 0.44 um pitch, and both decks found
the metal 2 spacing broken (592 markers in Magic, 150 in KLayout). The
metal 2 pad of each via now runs along its track.

6.6 RBL and MUXOUT coupled in the periphery
-------------------------------------------

The first clean periphery put 25.0 fF of wiring on RBL, 5.8 fF of it to
MUXOUT, and 21.8 fF on MUXOUT, 2.9 fF of it to REF. The tracks of the three
nets lay side by side across the whole width, and MUXOUT ran down past two
rows of the sense amplifier to the input pair in the last row. Their tracks
now lie between supply tracks, the input pair's row sits right under the mux
switch, and each metal 3 line is placed near the contacts of its net. RBL came down to 18.0 fF and MUXOUT to
7.6 fF, with 0.90 fF between them and 0.45 fF from MUXOUT to REF.

6.7 Script errors left a stale layout
-------------------------------------

Magic exits with status 0 after an error in its script. The script now
deletes the old GDS first and runs itself under catch, so that an error
exits with status 1 and ``make layout`` fails.

6.8 Preamplifier widened the periphery past its group
------------------------------------------------------

The sense amplifier's pfet preamplifier (note 3.4) added seven devices. In
one PMOS row with the latch, the output stage and the SAE buffer, the
periphery grew to 27.80 um, past the 22.84 um of the four columns that share
the amplifier. The preamplifier pair, its tail and the output-stage PMOS
devices now take a PMOS row of their own, which brings the column to
22.15 x 97.36 um. DRC and LVS pass on the new layout.

6.9 Offset of the drawn amplifier outside the bench ranges
----------------------------------------------------------

With the preamplifier, the extracted column's sense amplifier has a
systematic offset of -69 mV at tt and -122 mV at ff (fixed-seed dies,
column bench), against -55 and -63 mV for the schematic amplifier on its
30 fF line in the offset bench. The column bench's bisection range of
+-100 mV then failed at ff, and its 10 ns trial window left slow decisions
near the trip point at ss undecided. The column bench now bisects over
+-200 mV in 13 steps with a 15 ns trial, and the read bench forces its
offset codes in steps of 2 mV (+-256 mV) instead of 1 mV. Both benches
subtract each die's own offset from its margin, so the offset costs margin
but no read.

7. Crossings
============

``make crossings`` runs each block's shortest bench and the march at four
crossings of the specified ranges that lie beyond the locked corners, with
benches/crossings.toml and benches/crossings_column.toml: slow devices cold
at the high supply (ss, 1.98 V, 0 C, passives high), fast devices hot at the
low supply (ff, 1.62 V, 70 C, passives low), and passives against
transistors (ff devices with high passives at 1.98 V and 70 C, ss devices
with low passives at 1.62 V and 0 C). One die each, without mismatch.

7.1 Sense amplifier and drawn column
------------------------------------

These runs used commit ee0727e (sense amplifier with its preamplifier,
drawn column, first-cut VPP generator and decoder). Every one of them met
its row.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Crossing
     - column (extracted): margin, access, offset
     - sense_range: slowest decision, errors
     - offset bench: offset of the die
   * - ss_cold_high
     - 886 mV, 4.80 ns, -77.8 mV
     - 0.51 ns, 0
     - -58.9 mV
   * - ff_hot_low
     - 727 mV, 5.44 ns, -58.4 mV
     - 0.60 ns, 0
     - -55.5 mV
   * - ff_rc_high
     - 848 mV, 3.79 ns, -116.5 mV
     - 0.41 ns, 0
     - -66.8 mV
   * - ss_rc_low
     - 736 mV, 7.69 ns, -44.8 mV
     - 0.81 ns, 0
     - -53.9 mV

7.2 Whole macro, VPP generator and standby
------------------------------------------

``make crossings`` was rerun on commit f5c694a, whose circuits are those of
the CI run of note 1.10, with the march and the vpp and standby benches
added to the list. The march and vpp runs were repeated on commit fa1b73b,
after the boost delay of note 4.7. The column, sense_range, offset and
standby figures below are from f5c694a, and standby was not rerun with the
delay. Every row met at every crossing. The table below gives the
schematic figures of one die each (the column's are extracted).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ff_rc_high
     - ss_rc_low
   * - march errors of 64
     - 0
     - 0
     - 0
     - 0
   * - march VPP, WWL, oxide peak (V)
     - 2.090, 2.096, 2.095
     - 2.073, 2.074, 2.075
     - 2.098, 2.109, 2.108
     - 2.085, 2.086, 2.087
   * - column margin, access, offset
     - 888 mV, 4.80 ns, -77.8 mV
     - 725 mV, 5.43 ns, -58.3 mV
     - 849 mV, 3.78 ns, -116.4 mV
     - 740 mV, 7.68 ns, -44.5 mV
   * - sense_range slowest decision, wrong
     - 0.51 ns, 0
     - 0.60 ns, 0
     - 0.41 ns, 0
     - 0.81 ns, 0
   * - offset bench (mV)
     - -58.9
     - -55.4
     - -66.8
     - -53.9
   * - standby current (uA)
     - 0.067
     - 1.51
     - 3.53
     - 0.023
   * - VPP peak, WWL peak, floor (V)
     - 2.099, 2.102, 2.040
     - 2.065, 2.067, 1.956
     - 2.100, 2.096, 2.044
     - 2.127, 2.118, 2.011
   * - VPP overshoot (mV), start-up and wake-up (ns)
     - 31.3, 40.6, 42.7
     - 23.2, 43.6, 29.6
     - 0.60, 56.3, 57.9
     - 40.7, 54.7, 43.5
   * - boost delay (ns), wake-cycle write peak (V)
     - 58.2, 1.99
     - 39.6, 1.62
     - 64.3, 1.99
     - 36.1, 2.127
   * - VPP generator current awake, in standby (uA)
     - 4.16, 0.019
     - 6.29, 0.106
     - 5.03, 0.207
     - 5.40, 0.016

The highest VPP, 2.127 V, is the write in the wake cycle at ss devices with
low passives (note 4.7). The highest WWL peak of the march, 2.109 V, comes
at ff devices with high passives and 1.98 V. The lowest floor, 1.956 V at
ff devices, 1.62 V and 70 C, is 56 mV over its 1.90 V row. Signoff first
took the 0.43 mV overshoot at ff devices with high passives for a figure
printed in the wrong unit, so the vpp bench lists it as printed.

7.3 Standby entry and the running clock in standby
---------------------------------------------------

After the STBY latch of note 4.8 and the held decoder clock of note 4.9,
the stby_entry bench ran at the four crossings and the standby bench at
ff_hot_low (``make crossings`` targets, commit 2c8f14f). Every word read
back right, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ff_rc_high
     - ss_rc_low
   * - stby_entry errors of 4
     - 0
     - 0
     - 0
     - 0
   * - written SN, WWL peak (V)
     - 1.237, 2.091
     - 1.313, 2.077
     - 1.351, 2.112
     - 1.206, 2.083
   * - VPP in the write (V)
     - 2.045 to 2.067
     - 2.035 to 2.076
     - 2.065 to 2.091
     - 2.007 to 2.081
   * - standby, CLK stopped and running (uA)
     -
     - 1.57, 1.96
     -
     -

The march was not rerun at the crossings after the decoder change.

8. Step halving
===============

``make step-check`` writes a copy of each bench with its maximum step
halved (benches/step_check.py), simulates both at one corner without
mismatch and compares every figure. A figure passes when it moves by less
than 2% of the larger of its value and one unit of its scale (1 LSB, 10 mV,
1 ns, 1 pJ), and a count when it does not move. The runs below used
commit ee0727e. Every figure passed.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Bench
     - Figure: normal, halved
     - Largest move
   * - read at tt
     - margin 815.511, 815.511 mV; access 4.914, 4.912 ns; balance 0.5403,
       0.5413 LSB
     - 0.10% (balance)
   * - column at tt
     - margin 809.04, 809.01 mV; access 5.041, 5.051 ns; offset -66.19,
       -66.19 mV
     - 0.29% of 1 LSB (stored-0 loss)
   * - offset at tt
     - offset -58.13, -58.13 mV
     - 0.00%
   * - sense_range at tt
     - slowest decision 0.5497, 0.5498 ns; wrong 0, 0
     - 0.04% (kick)

The march, energy, retention and standby benches were not rerun with their
step halved on this netlist. Their step was checked the other way on the
read bench, where a cap of 1 ns instead of 0.5 ns moved no figure by more
than 0.01% (note 1.9), and on the energy bench, where gear at 0.1 ns and
0.5 ns agreed within 0.2% (note 1.7).

The table above is from the netlist before the decoder latches, the DIN
clock gate, the reference string of note 5.7, the long pull-ups of note 5.8,
the shorter trim search and the regulated VPP generator. ``make step-check``
was then rerun on commit 4690cd2, whose circuits and benches are those of
the CI run of note 1.10. It gave the comparisons below.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Run
     - Figures, as configured and halved
     - Largest move
   * - address at tt
     - errors 0, 0; reads 20, 20
     - 0
   * - column at tt
     - margin 808.66, 808.75 mV; access 5.037, 5.047 ns; offset -66.09,
       -66.09 mV
     - 0.29% of 1 LSB (stored-0 loss)
   * - energy at tt
     - read_pj 5.819, 5.822; decoder 1.231, 1.227; columns 3.171, 3.178;
       VPP 0.3545, 0.3545
     - 0.33% (decoder)
   * - offset at tt
     - offset -58.08, -58.08 mV
     - 0.00%
   * - sense_range at tt
     - slowest decision 0.5497, 0.5498 ns; wrong 0, 0
     - 0.04% (kick)
   * - standby at ff
     - 3.4755, 3.4759 uA
     - 0.04% (reference share)
   * - retention at ff, 1.62 V, 70 C
     - written SN 1.3186, 1.3186 V; after 10 us 1.3134, 1.3134 V; after
       100 us 1.2672, 1.2672 V; errors 0, 0
     - 0.00%, read from the two run logs
   * - march at tt
     - errors 0, 0 of 64; VPP peak 2.0784, 2.0831 V; WWL peak 2.0861,
       2.0881 V; oxide 2.0853, 2.0873 V
     - 0.42% (VPP in the write pulses)
   * - march at ff
     - errors 0, 0 of 64; VPP peak 2.0779, 2.0784 V; WWL peak 2.0901,
       2.0851 V; oxide 2.0892, 2.0842 V
     - 0.24% (WWL peak)
   * - read at tt
     - margin 813.86, 814.01 mV; access 5.092, 5.096 ns; balance 1.0570,
       1.0872 LSB
     - 2.78% (balance), missed

The read bench's balance moved by 2.78% (0.03 LSB) with its step halved,
over the 2% of the check, and stays a listed miss. The balance is the
difference of two margins near 0.9 V, so 0.03 LSB is 1.7 mV between them.
The same deck with a quarter of the step (0.125 ns, run by hand from the
halved run's folder on commit f5c694a) gave a balance of 1.1041 LSB, a
margin of 813.73 mV and an access of 5.096 ns. The balance thus rises by
0.030 and then 0.017 LSB as the step halves, which points to a converged
value near 1.13 LSB at tt, about 0.07 LSB above the figure at the
configured step. CI's balance figures therefore read low by about that
much, against a limit of 2 LSB. The margin and the access stay within
0.02% and 0.08%. The waveforms of that run for cycles 49 to 52 (SAE, RWL0,
RWL1, PRE_B, REF, MUXOUT and DOUT of groups 0 and 1) were plotted and
read. At each sense instant MUXOUT has moved by under 1 mV in the
nanosecond before it, a stored 1 has pulled MUXOUT to within 1 mV of 0 V,
and REF stays between 0.860 and 0.924 V with the ripple on it.

Two faults of benches/step_check.py left retention and vpp out of the run
on 4690cd2. The compare step looked for a folder named after the corner
alone, while a run with conditions has them in its folder name, and the
halved configuration was cut at its first [[fault]] table, which dropped
the vpp entries after it. A third fault was found in this rerun. Lines
printed by a measure (``vpp_peak_v = 2.0759 at= 920 ns``) were not read
as figures. All three are mended, with tests, and ``make step-check`` was
rerun on commit f5c694a, whose circuits are those of the CI run. Every
figure of the table above came out the same to the digits shown,
retention was compared by the target (0.00%), and vpp at tt gave the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Run
     - Figures, as configured and halved
     - Largest move
   * - vpp at tt
     - VPP peak 2.0759, 2.0760 V; WWL peak 2.0731, 2.0746 V; floor
       2.0375, 2.0373 V; start-up 47.68, 47.70 ns; wake-up 35.05,
       35.05 ns; current 4.932, 4.932 uA; overshoot 13.44, 12.61 mV
     - 6.18% (overshoot), missed

The overshoot is the peak of VPP in a write pulse less its level at the
pulse's end, so it rests on a peak about a nanosecond wide. At a quarter of
the configured step (12.5 ps, by hand) it was 12.33 mV, so it converges
near 12.2 mV, against a row of 60 mV, and stays a listed miss of the check.

After the boost delay of note 4.7, the vpp bench at tt was halved once more
on commit fa1b73b. Its VPP peak moved from 2.0764 to 2.0761 V, the WWL peak
from 2.0764 to 2.0784 V, the boost delay from 48.00 to 48.00 ns, the
wake-cycle write from 1.8053 to 1.8060 V and the start-up and wake-up by
0.02%. The overshoot moved from 13.54 to 12.88 mV (4.90%), again a listed
miss. The march at tt, halved on the same commit, read all 64 words both
times, and its VPP peak moved from 2.0834 to 2.0839 V, its WWL peak from
2.0884 to 2.0873 V and its largest oxide voltage from 2.0877 to 2.0869 V,
0.34% at most (VPP in the write pulses). The march at ff, address, column,
energy, offset, read, retention, sense_range and standby were not halved
again after the boost delay. The change lies in the VPP generator alone,
which the column, offset and sense_range benches do not hold.

``make crossings`` was rerun after them (note 7.2).

The benches that the standby-entry fix added or changed were halved once.
stby_entry at ss and standby at ff ran on commit 35f3838, before SLEEP took
the STBY pin as well as the latch (note 4.8), and column at tt, with WWL at
1.90 V, on commit 2c8f14f. Every figure passed, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Run
     - Figures, as configured and halved
     - Largest move
   * - stby_entry at ss
     - errors 0, 0 of 4; written SN 1.2145, 1.2105 V; VPP in the write
       1.9844 to 2.0676, 1.9723 to 2.0563 V; WWL peak 2.0732, 2.0734 V
     - 0.61% (lowest VPP in the write)
   * - standby at ff
     - stopped 3.1256, 3.1268 uA; running 3.7428, 3.7428 uA
     - 0.09% of 1 uA (reference share)
   * - standby at ff, with the read of note 4.11 (commit 0a7daf7)
     - stopped 3.5937, 3.5949 uA; running 4.2077, 4.2077 uA; errors 0, 0
     - 0.09% of 1 uA (reference share)
   * - column at tt
     - margin 808.66, 808.75 mV; access 5.041, 5.047 ns; offset -66.09,
       -66.09 mV
     - 0.29% of 1 LSB (stored-0 loss)

9. Model
========

9.1 Gmin leakage in the retention bench
---------------------------------------

The model's leakage deck sweeps SN of one cell with WWL low and WBL at
0 V. With ngspice's default gmin it read 2.9 pA at 1.2 V on SN at ff,
1.62 V and 70 C, against 1.71 pA with gmin lowered, because the default
puts about 1 pA per volt across the write device's junctions. The deck now
lowers gmin and says so. The retention bench keeps the default, so about
40% of its decay of 0.51 mV/us is the simulator's and not the cell's. Its
figures err on the safe side, and the bench was left as it is.

9.2 Sense offset without mismatch
---------------------------------

The first model took the sense amplifier's offset as a spread about zero,
and its margins came out about 55 mV higher than the transistors'. The
amplifier trips some 55 mV below REF without any mismatch (-52 to -66 mV
over the corners in the model bench's eight samples, -54.0 to -55.8 mV in
three samples of the offset bench at tt), the systematic offset of review
row R24. The model now carries the mean and the spread separately, and its
decision-time table starts 150 mV from REF on either side, because at ff
and 1.98 V an input 80 mV below REF still read as above it.

9.3 Findings of the model's block runs
--------------------------------------

Two findings of the model's block runs were not mended. The column
bench's replica of the SAE chain is four inverters of 4 um NMOS length,
while the decoder's chain is two inverters with NMOS lengths of 4 and
11 um, so the column bench's sense instant need not match the macro's. The
reference's time constant for a step from code 4 to 12 with four sense
amplifiers on REF is 10.9 ns at ss, over the 10 ns of the architecture
(section 4), as note 2.2 found at code 10.

9.4 Step halving of the model bench
-----------------------------------

The model bench writes its decks from templates in model/decks, so
``make step-check`` cannot halve them. The templates were halved by hand
in a scratch copy of commit a21aaf8 with the step-check's own deck
function, and the bench was run at tt there and, as configured, on commit
c749ed4, whose decks and circuits are the same. With the cell deck at half
its step (10 ps), ngspice stopped at the deck's last time point with a
time step too small on the source that holds SN at 2.2 V in the
read-current cells. It did the same with the stop moved from 50 to 50.1 ns
and with 1 ohm in series with that source, so the cell deck's step was not
checked and stays a listed miss. With every other deck halved and the cell
deck as configured, the figures moved as below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - As configured
     - Halved
   * - model access (ns)
     - 4.444
     - 4.457 (0.29%)
   * - extracted column access (ns)
     - 4.478
     - 4.486 (0.18%)
   * - access error (%)
     - 0.77
     - 0.67
   * - retention (us)
     - 12553
     - 12563 (0.08%)
   * - worst margin (mV)
     - 777.5
     - 777.5 (0.00%)
   * - code spread, march errors
     - 0, 0
     - 0, 0

10. Trim logic
==============

10.1 Start ignored during a search
----------------------------------

The trim bench's restart cases pulse start again in the middle of search A
and of search B. The controller took start only in IDLE, so the first run
carried on and done rose 22 and 10 cycles after the second pulse, where a
whole trim takes 30. The bench counted one failure in each case. A start
in any state now begins a whole new trim, and a single start runs as
before. The read bench's sequencer, which pulses start once, is unchanged.

11. Refresh sequencer
=====================

11.1 STBY raised in the cycle of an access
------------------------------------------

The first run of the refresh bench counted 171 to 194 STBY rises a die
inside the cycle of an access that the macro had taken at the edge before.
A burst from standby set STBY again at the edge at which the macro takes
the write-back, which is the case of review finding R26, and a CPU that
asked for standby right after a read or a write got STBY at the edge that
took its access. The macro latches STBY at the edge, so the model lost no
data, but the architecture (section 9.1) has STBY rise only after the
write-back's cycle. The burst now returns to OPEN after its write-back, and
OPEN enters standby only at an edge where WE and RE are low, so STBY rises
one cycle after the last access's cycle.

11.2 CPU's DOUT lost at standby entry
-------------------------------------

The same run counted 35 to 50 CPU reads a die whose cpu_dout was wrong
when the CPU sampled it, and each of them changed later (replaced). A CPU
that read and then asked for standby at once sent the sequencer to SLEEP
at the edge after the read, where its clock stops, so cpu_dout was loaded
only at the next wake-up. The fix of note 11.1 keeps the sequencer awake
for the edge that loads cpu_dout.

11.3 Unknown count from known signals
-------------------------------------

The refresh bench first counted unknown pins while every pin was 0 or 1.
Icarus 13 can return 1 from ``$isunknown`` of a concatenation of known
bits, as a module of a few lines shows. The bench now tests each bit
against 0 and 1.

11.4 Control top's standby power
--------------------------------

The first routed control top drew 152 uW in standby at the fast library
(ff_n40C_1v95), from a run of its routed netlist over two row intervals of
standby. The clock tree took 91 uW and the 47 flip-flops on the
free-running clock 56 uW: the 32 of the trim logic, 13 of the sequencer's
always-on part and the 2 test-mode flags. Three changes were made, each
measured by the refresh_flow bench.

1. The trim logic and the test-mode flags are clocked through a gate that
   is open only in test mode or while a start waits, and the test input's
   and the due flags' registers through a gate that is open only while a
   row is due or refresh_now is high. Only the 4-bit prescaler and the four
   gates' enable latches see every edge. The top fell to 80.8 uW, of which
   the clock tree's root buffers and the delay buffers that balanced it
   against the gated trees took 62 uW.
2. The clock tree is built from clkbuf_1 to clkbuf_4 with a clkbuf_2 root
   and no dummy loads or delay-buffer derate: 41.5 uW, with 14.1 uW still
   in delay buffers.
3. No insertion delay is balanced between the free-running and the gated
   trees, so hold is repaired on the data paths instead, where little
   switches in standby: 24.3 uW (12.3 uW in flip-flops and latches, 10.0 uW
   in the clock tree), with both library corners still closing (hold slack
   0.642 ns slow and 0.164 ns fast).

The prescaler's four flip-flops (6.3 uW) and the three root buffers (8.7 uW)
are what remains. At 1.95 V the 24.3 uW are about 12.5 uA, well over the
5 uA of the standby row on their own.

11.5 Test-mode hand-over without a bench case
---------------------------------------------

The refresh bench held test_mode low, so the hand-over of the macro's pins
to the trim logic was never run, although a burst that test mode meets
must end before the trim takes the pins. A copy of gamet_ctrl that gave
the pins to the trim logic as soon as test mode rose passed the bench with
no failure. The bench now runs test-mode sessions on every die: one takes
test mode right after a CPU write, the other a few cycles after a
refresh_now pulse, while its burst is in progress. Each pulses trim_start
before the trim logic has the pins, checks the trim's result (code 8,
h0 = 15, l1 = 0, fail low) and READY low while the trim is busy, and reads
right after test mode ends. The same copy then failed 27 times (bursts cut
off), and it is a planted fault of the sign-off configuration.

The first run of the new sessions counted one late refresh on one die: a
row that had waited for a session was written back in the burst that
followed it, before the session's own read was taken, where the bench
added the session's cycles to the rows' limits. The bench now adds them
to every row that was not restored since the session began, from the
start of the session. A die whose new traffic met no busy CPU with a row
due counted as unexercised, so half the refresh_now pulses are now
followed by a run of back-to-back reads.

12. Refresh sequencer on transistors
====================================

The refresh and refresh_stby benches run gamet_ctrl with a scripted CPU
in Icarus through d_cosim (tb/gamet_cosim.sv) and drive the macro's pins
from it.

12.1 Idle standby current set by an undecided DOUT
--------------------------------------------------

The first run of refresh_stby at ff gave 4.30 uA of idle standby current
with CLK running in the six cycles before the burst and 4.08 uA in the six
after it. The CPU script read no word before standby, so before the burst
the sense amplifiers' output latches held what the operating point left,
and after it they held the burst's last word, 1100. The script now writes
row 5 with a pattern whose word 3 is 0000 and reads that word before it
enters standby, so DOUT holds 0000 in both windows, the state that leaks
more at ff (note 4.11). The two windows then gave 4.352 and 4.343 uA.

12.2 Write-back above the fresh write
-------------------------------------

Every stored 1 that the burst writes back ends above the level of its
first write, by 13.7 to 15.4 mV at ff (1.62 V, 70 C), 9.1 to 10.8 mV at
sf and 27 to 32 mV in the standby bench at the five corners. The first
write starts from SN at 0 V, which the operating point leaves, and the
write-back from the decayed 1 near 1.25 V, which points to a write that
has not settled when its 20 ns WWL pulse ends. No bench has isolated that
cause. The restore row takes the difference either way, so this rise
counts against its 20 mV limit.

12.3 Return to standby judged from WWL
--------------------------------------

The first refresh_stby run at ss withheld its figures. The bench required
STBY to rise after WWL5 reached 50% in the write-back, and at ss the pin
crossed 50% 23 ps before WWL5 did, both about 1.6 ns after the edge. The
write-back was whole (WWL5 peaked at 2.063 V against 2.066 V in the first
write, and every row bit read back right), because the decoder takes STBY
only while CLK is low and AWAKE fell 19 ns later, after CLK. The bench now
judges the return from the write-back's edge: STBY must rise after that
edge and AWAKE must stay high for the first 15 ns of the write-back.

12.4 CPU time of the standby refresh bench
------------------------------------------

The refresh_stby bench takes 476 to 520 CPU-seconds a corner with
ngspice's default tolerances, on a shared machine with six to eight
ngspice runs at once.
With the march's tolerances (reltol=2e-3, vntol=1e-5, abstol=1e-10 and
bypass=1) it took 302 CPU-seconds at ff and 272 at sf, but the idle
standby current moved from 4.352 to 4.403 uA at ff and from 0.453 to
0.490 uA at sf (8%), and the written-back SN at sf by up to 10 mV. The
bench keeps the default tolerances, as the standby bench does.

The whole CI run with the refresh benches was estimated at 43 to 45
minutes, over the 40 minutes that it must keep, so ``bypass=1`` alone was
tried, with the default tolerances otherwise. Both decks were run by
``signoff sim`` at ff and sf on the circuits of commit a4af16d, at the same
time on the 8-core machine, with four other ngspice runs beside them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at ff; at sf
     - Default
     - bypass=1
   * - Idle standby current before the burst (uA)
     - 2.3356; 0.4500
     - 2.3507 (+0.65%); 0.4649 (+3.3%)
   * - Burst charge (pC)
     - 34.979; 24.374
     - 34.990; 24.382
   * - Macro's average with refresh (uA)
     - 4.4226; 1.9543
     - 4.4376 (+0.34%); 1.9689 (+0.75%)
   * - Restore, written-back SN over the fresh write (mV)
     - 31.655; 32.249
     - 31.307; 32.181
   * - Errors
     - 0; 0
     - 0; 0
   * - CPU-seconds
     - 446; 435
     - 387; 350

The standby_refresh row moved from 16.898 to 16.913 uA at ff (0.09%), and
every move errs towards a higher current. The bench now runs with
``bypass=1``.

12.5 Step halving
-----------------

Both benches were run once more with their maximum step halved
(``make step-check`` on the decks of commit ea9f581, which simulate the
same circuit and stimulus as now and judged the return to standby as note
12.3 describes). Every figure passed.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Bench
     - Figure: normal, halved
     - Largest move
   * - refresh at sf (20 and 10 ns)
     - errors 0, 0; restore 10.759, 10.760 mV; decay 67.302, 67.302 mV
     - 0.01% (restore)
   * - refresh_stby at ff (0.5 and 0.25 ns)
     - errors 0, 0; idle 4.352, 4.359 uA; burst 68.68, 68.69 pJ; average
       with refresh 6.345, 6.352 uA; restore 31.57, 31.61 mV
     - 0.35% (idle after the burst)

13. Input timing
================

13.1 CPU time of the input timing bench
---------------------------------------

The input timing bench took 982 and 974 CPU-seconds at ss and ff (252
simulations a corner) with ngspice's default tolerances and ``method=gear``.
With the whole CI run estimated over its 40 minutes, the bench was run at
ff with the march's solver settings (``klu``, reltol=2e-3, vntol=1e-5,
abstol=1e-10, bypass=1), and once more with those settings and its maximum
step halved from 0.1 to 0.05 ns in a scratch copy of the bench. Each run
was a ``signoff sim`` of the input timing bench at ff on the circuits of
commit a4af16d, on the 8-core machine with five to seven other runs beside
it. The table gives every figure that differs between the runs, in ns.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure at ff (ns)
     - Default, 0.1 ns cap
     - March settings, 0.1 ns cap
     - March settings, 0.05 ns cap
   * - setup of STBY, the bench's setup_ns
     - 0.219
     - 0.234
     - 0.219
   * - setup of RE
     - 0.094
     - 0.094
     - 0.078
   * - hold of RE
     - 0.063
     - 0.078
     - 0.063
   * - setup of DIN
     - -0.094
     - -0.078
     - -0.078
   * - CPU-seconds
     - 974
     - 359
     - 504

Every other figure (setup and hold of A, CS and WE, hold of STBY and DIN,
the bench's hold_ns of 0.125 ns) is the same in all three runs. Each move
is one step of the bisection, which stops within 16 ps of the boundary, so
the runs agree to the bench's own resolution, and the halved step moves no
figure by more than that either. The bench now runs with the march's
settings. The stated setup and hold (1.0 and 0.5 ns) keep more than
0.5 ns and 0.25 ns to every figure.
