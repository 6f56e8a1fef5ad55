.. ==========================================================================
.. extracted-timestep.rst  Extracted core stops the residue testbench
.. ==========================================================================

Extracted core stops the residue testbench
==========================================

With the extracted core in place of its schematic, the residue testbench
stopped at 68 to 75 ns of the supply ramp with "timestep too small" at vrefp,
at tt. The first 90 ns of the deck ran through with a largest step of 0.1 ns
instead of 1 ns, which points at step control rather than at the circuit. The
plates of the array's dummies floated as well, and are now tied to vss
through a Metal5 ring. The remaining stop went away with 1 Tohm from every
node to ground (``rshunt=1e12`` in the core's configuration), which leaks 1
pA a volt, about 30 nV over one hold on the 2.4 pF of a summing node.

When the SAR's sampling switch became a cell of its own (sar_switch), the
same deck in the core's configuration failed at ss_cold before its first
step: the operating point at zero supplies, solved with KLU, met a singular
matrix at the inner node of a ladder resistor, and gmin and source stepping
both failed. The millrace configuration, whose netlist orders the same
devices differently, ran the same deck through. Run by hand, the deck
passed the operating point with the default sparse solver instead of KLU,
or with 100 Gohm from every node to ground instead of 1 Tohm. The core's
configuration now uses ``rshunt=1e11``, which leaks 10 pA a volt, about
0.3 uV over one hold on a summing node, and keeps KLU's speed.
