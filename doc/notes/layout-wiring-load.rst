.. ==========================================================================
.. layout-wiring-load.rst  Wiring load of the first core drawing
.. ==========================================================================

Wiring load of the first core drawing
=====================================

The first complete drawing ran every Metal3 track across the whole core to
one spine field on the right. Extraction found 8.4 pF of wiring, with 250 to
270 fF on each summing node against the 15 fF that the schematic estimates,
and 300 fF on each first-stage output of OTA1. The rows are now centred and
drawn in mirror order, each signal net's spine stands in the field on its
own side, tracks end at their outermost stub, and the reset switches sit
next to the array. Supplies, phases and bias have a spine in both fields, so
that both fields are crossed alike. After that change the total was
6.1 pF, each summing node had 157 to 158 fF, and the summing nodes, outputs
and bottom plates of the two halves agreed within 10 %.
