.. ==========================================================================
.. layout-wiring-load.rst  Wiring load of the first core drawing
.. ==========================================================================

Wiring load of the first core drawing
=====================================

The first complete drawing ran every Metal3 track across the whole core to
one spine field on the right. Extraction found 8.4 pF of wiring, with 250 to
270 fF on each summing node against the 15 fF that the schematic estimates,
and 300 fF on each first-stage output of OTA1. The rows are now centred, each
net's spine stands in the field on the side of most of its stubs, tracks end
at their outermost stub, and the reset switches sit next to the array. That
halved the total to 5.5 pF and brought the summing nodes to 127 to 143 fF.
