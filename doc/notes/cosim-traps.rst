.. ==========================================================================
.. cosim-traps.rst  Co-simulation traps met in ngspice
.. ==========================================================================

Co-simulation traps met in ngspice
==================================

Four traps of d_cosim with Icarus stopped, slowed or emptied the transistor
runs.

1. A 49-bit output vector hung the run, because the Icarus link holds one
   32-bit word per port. The wrapper splits its outputs over two ports of 25
   and 24 bits, listed MSB first in declaration order.
2. d_cosim adds 1 ns to every output by default. Its model sets
   ``delay=50p``.
3. A transient whose stop time fell on a clock edge never ended (20 ns ran
   past 500 s where 20.3 ns took 13 s). The converter and residue benches
   stop 0.3 ns away from any edge.
4. ngspice lowercases a d_cosim model's ``sim_args``, quotes and all. In a
   clean-clone CI run from a folder with a capital in its name, every
   co-simulated deck of the converter and model benches looked for the
   controller's vvp file under the lowercased path, warned "mismatched
   XSPICE/co-simulator input counts: 9/0" and ran with no controller; the
   model's stage fit then failed at ss_cold and ff_hot ("code 0 holds
   fewer than two points"). The benches' deck builder
   (``measure/model_run.tcl``) now copies the co-simulated file into each
   run's own folder, the working folder of its ngspice, and names it
   there without a path. A 20 ns run of the chain and converter decks
   from a folder with capitals then linked the controller and wrote its
   activity dump.
