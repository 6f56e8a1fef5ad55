.. ==========================================================================
.. cosim-traps.rst  Co-simulation traps met in ngspice
.. ==========================================================================

Co-simulation traps met in ngspice
==================================

Three traps of d_cosim with Icarus stopped or slowed the transistor runs.

1. A 49-bit output vector hung the run, because the Icarus link holds one
   32-bit word per port. The wrapper splits its outputs over two ports of 25
   and 24 bits, listed MSB first in declaration order.
2. d_cosim adds 1 ns to every output by default. Its model sets
   ``delay=50p``.
3. A transient whose stop time fell on a clock edge never ended (20 ns ran
   past 500 s where 20.3 ns took 13 s). The converter and residue benches
   stop 0.3 ns away from any edge.
