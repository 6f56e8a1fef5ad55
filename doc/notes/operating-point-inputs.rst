.. ==========================================================================
.. operating-point-inputs.rst  Operating point reached only by fallback
.. ==========================================================================

Operating point reached only by fallback
========================================

1 Failure
---------

The converter and residue testbenches start from a supply ramp, but their
input sources sat at vcm -+ 0.275 V (converter) and vcm -+ 0.25 V (residue)
from time zero, while every supply and reference was still at 0 V. About
1 mA flowed from the input sources into the unpowered switches' junctions,
so vinn sat at 0.78 V against its source's 0.875 V, and the ladder's inner
nodes were pulled up to 0.08 to 0.25 V through the cal mux. The operating
point then had to be found with the circuit half on:

- the converter at ss_cold failed dynamic gmin stepping, true gmin stepping
  and source stepping, and converged only by ngspice's transient fallback,
  which can leave a node floating or a latch metastable;
- the converter at tt and ff_hot, and the residue testbench in the core's
  configuration at every corner, needed dynamic gmin stepping, after a
  singular matrix at the noise node of a kit cell's PMOS at tt.

2 Fix
-----

Both input sources now ramp from 0 V to their first level over the same
100 ns as the supplies, so every node of the circuit is at 0 V at time zero.
The first input level is sampled at 2064 ns in the converter and after
560 ns in the residue testbench, long after the ramp.

3 Runs
------

Each case below is the testbench's own netlist, written by ``signoff sim``
for its configuration and run by hand up to 1 ns with the corner's model
header (``rshunt=1e12`` for the converter, ``1e11`` for the residue, as in
their configurations). "Direct" means that ngspice printed the initial
transient solution with no gmin stepping, source stepping or singular
matrix.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Inputs
     - tt
     - ss_cold
     - ff_hot
   * - converter
     - held from time zero
     - dynamic gmin
     - transient fallback
     - dynamic gmin
   * - converter
     - ramped
     - direct
     - direct
     - direct
   * - residue
     - held from time zero
     - dynamic gmin
     - dynamic gmin
     - dynamic gmin
   * - residue
     - ramped
     - direct
     - direct
     - direct
