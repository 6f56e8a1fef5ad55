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

The ``reset`` bench now runs that test on the netlist of ``make synth``
with the kit's cell models as well. From an unknown start the counter never
resolves there, because its next-state gates pass X where the RTL's ``if``
loads zero, so all 49 outputs stay unknown (60,106 unknown output bits
in 1,393 checked cycles). Given one count at the first edge (``+powerup``), as a
powered-up flop has one, the netlist gives no unknown output in 1,394
cycles and calibrates twice. A reset on the counter, or a load that does
not depend on its own value, would let four-state simulation pass without
help. It is not added in this release, because the sequence must keep
running while ``rst_n`` is low and the converter's runs rest on the
present sequencer.

