.. ==========================================================================
.. residue-ramp.rst  Residue bench hid the memory of the stages
.. ==========================================================================

Residue bench hid the memory of the stages
==========================================

The ``residue`` bench stepped its 31 levels as a ramp, so every level
followed a neighbour 33 mV away. A residue that depends on the previous
conversion then looks like a small, smooth gain error, and the line fit
takes most of it out. The bench now takes 16 levels alternately from both
ends of the range, with level 0 measured once after -0.5 V and once after
+0.5 V (``memory_mv``). The stage-2 bench ``residue2`` uses the same kind
of order.

With the new order the stage-1 residue lies 0.93 mV from its segment lines
at tt (0.32 mV with the ramp), and level 0 moves by 1.90 mV between its two
neighbours. At ss_cold the deviation is 64.5 mV against the 2 mV row, and
the error follows the size of the input step, from 8 mV after a 0.12 V
step to 155 mV after a 0.83 V step. Saved waveforms of the first three
levels at ss_cold show the cause. The sampled input settles within 1 mV,
but the step at the start of tracking kicks the summing nodes by about
0.2 V, and the 2 um reset switches bring them back to vrefn with a time
constant near 7 ns. At the end of the 20 ns of tracking gp and gn still
lie 21 to 27 mV apart, and that difference is sampled. This failure is not
fixed yet.
