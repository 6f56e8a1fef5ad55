.. ==========================================================================
.. lvs-wire-loads.rst  LVS refused the estimated wire loads
.. ==========================================================================

LVS refused the estimated wire loads
====================================

The schematics of the core, OTA1, the CMFB and the bootstrapped switch carry
estimated wire loads as instances of the kit's cparasitic subcircuit, which
the schematic benches need. LVS treats them as ideal elements and refuses
the schematic, so the core matched only with those lines removed by hand.

``make layout`` now writes copies of the four schematics under
``build/lvs/`` with every cparasitic instance removed, and the core's
configuration compares the layout with those copies. Devices are untouched,
so the schematic benches and LVS still see the same circuit.
