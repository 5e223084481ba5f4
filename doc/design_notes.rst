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
