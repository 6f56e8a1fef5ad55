.. ==========================================================================
.. comparator-memory.rst  Comparator followed its previous decision
.. ==========================================================================

Comparator followed its previous decision at 1 mV
=================================================

The NAND SR latch loaded the StrongARM latch nodes differently according to
the state it held, so a 1 mV input followed the previous decision. Inverters
now buffer the latch nodes into a NOR SR latch, which loads both sides
alike. Seen in the ``comparator`` bench.
