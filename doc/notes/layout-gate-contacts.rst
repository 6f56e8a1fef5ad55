.. ==========================================================================
.. layout-gate-contacts.rst  Implant errors at open gate ends
.. ==========================================================================

Implant errors at open gate ends
================================

The first drawing of OTA1 asked the kit's transistor generator for a gate
contact at the bottom end only, to keep the upper end free for the strip
wiring. The open poly end then sat next to the guard ring's tap, and the
KLayout deck reported 93 pSD.i and 74 pSD.j errors on every such device.
Every transistor now has contacts at both gate ends, and the generator's own
vias are turned off, so the core places its own narrow vias. On the 0.5 um
devices of the bootstrapped switch the strip vias sit 35 nm above the strip
centre, which keeps the Metal2 spacing to the gate via below.
