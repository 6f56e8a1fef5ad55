.. ==========================================================================
.. gap-one-cell.rst  One delay cell per gap was too short
.. ==========================================================================

One delay cell per gap was too short
====================================

A single sg13g2_dlygate4sd3_1 gives 0.31 ns at ff_hot (0.37 ns at tt and
0.49 ns at ss_cold), below the 300 ps gap with any margin for the gates
after it. Each gap now takes an sd3 and an sd1 cell in series, which gives
the 388 ps smallest gap at ff_hot in the ``phases`` bench.
