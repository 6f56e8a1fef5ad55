.. ==========================================================================
.. switch-pedestal.rst  Bootstrapped switch pedestal followed the input
.. ==========================================================================

Bootstrapped switch pedestal followed the input
===============================================

The device that holds node mid was gated by the boosted gate and drew
current from the input at turn-off, so the pedestal on 1.2 pF ranged from
-4.7 to -17 mV with the input. It is now gated by clk, and a weak reset
holds the bottom plate of the boost capacitor, which brought the pedestal
within -6 to -13.5 mV over the corners.
