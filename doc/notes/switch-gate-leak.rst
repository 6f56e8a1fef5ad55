.. ==========================================================================
.. switch-gate-leak.rst  Bootstrapped switch lost its gate while on
.. ==========================================================================

Bootstrapped switch lost its boosted gate while on
===================================================

The cascode of the gate discharge path had its gate at vdd while its source
node was held at the input, so it conducted whenever the input was below
vdd minus one threshold and drained the boosted gate during the on phase.
The cascode gate is now driven from the internal node pg, which follows the
boosted level while the switch is on. Seen in the ``switch`` bench at tt.
