.. ==========================================================================
.. cm-offset.rst  Output common mode off by up to 24 mV
.. ==========================================================================

Output common mode off by up to 24 mV
=====================================

The kit's NMOS has a gm/gds of only 20 to 30, so mirror ratios moved with
drain voltage and the output common mode sat up to 24 mV from vcm across the
corners. Control moved to PMOS devices, the loads were cascoded with matched
drain levels and the tail and bias diodes went to L = 2 um, which cut the
spread to 8 mV before the replica currents were trimmed.
