.. ==========================================================================
.. sequencer-reset.rst  Sequencer counter has no reset
.. ==========================================================================

Sequencer counter has no reset
==============================

The phases must run while rst_n is low, so the cycle counter and the
sequence registers have no reset. Silicon leaves any power-up count within
one frame, and Icarus starts the registers at 0, so the RTL outputs are
known from the second clock edge. A gate-level simulation would leave the
counter unknown until it wraps, which the reset test of the netlist must
allow for.
