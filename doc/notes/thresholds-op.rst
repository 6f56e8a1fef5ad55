.. ==========================================================================
.. thresholds-op.rst  Threshold bench operating point failed
.. ==========================================================================

Threshold bench operating point failed
======================================

With the top plates floating at t = 0, gmin and source stepping both failed
and ngspice fell back to a slow transient operating point. The bench now
starts with the top-plate reset on. KLU gave "timestep too small" at
ss_cold in this bench, so it uses the default solver, which is also faster
at this size.
