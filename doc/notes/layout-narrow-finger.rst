.. ==========================================================================
.. layout-narrow-finger.rst  Metal1 errors on the 0.3 um precharge finger
.. ==========================================================================

Metal1 errors on the 0.3 um precharge finger
============================================

The pull-down of pg in the bootstrapped switch became one finger of 0.3 um
at L = 0.6 um. The strip vias of the core are 0.29 um tall pads centred on
the strip, and on this device they came within 0.11 um of the gate contact
rows, which are as wide as the whole device at that length. The KLayout deck
reported M1.b, M1.d, V1.c and V1.c1 errors on all nine switches.

A single finger narrower than 0.4 um now takes a low Metal1 pad, 0.22 um
tall, reaching 0.25 um outward and 0.2 um inward from its strip, a gate pad
only 0.3 um wide, and its body via further up the guard ring, filled to the
ring's top side so that no notch is left. The first attempt used 0.19 um
cuts to fit the pads, and Magic wrote no cut for them, which LVS showed as
nine gates missing from trk and hld. Every cut is 0.2 um again.
