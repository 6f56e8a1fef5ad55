.. ==========================================================================
.. switch-gate-stuck.rst  Bootstrapped switch stayed on at ss_cold
.. ==========================================================================

Bootstrapped switch stayed on at ss_cold
========================================

The pull-up of node pg was the same size as the device that holds pg, so at
ss_cold it could not overturn it and the gate stayed boosted after the clock
fell. The pull-up is now 2 um wide and the holding device 0.5 um. Seen in
the ``switch`` bench at ss_cold.
