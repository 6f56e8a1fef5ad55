.. ==========================================================================
.. stage-memory.rst  OTA first stages carried the last hold into the sample
.. ==========================================================================

OTA first stages carried the last hold into the sample
======================================================

While a stage tracked, its OTA had no feedback. Stage 2 shorted its outputs
and held its summing nodes at vrefn, and stage 1 left its outputs free, so
the first stage of each OTA rested where the previous hold had left it
(o1a - o1b of about +-130 mV in stage 2). That voltage sat across the gate-
drain capacitance of the 150 um input pair when the top-plate reset opened,
and the next hold moved the charge onto the feedback capacitor. In stage 2
it gave up to 13 mV at the output and unequal weights (w2_hi 133.00 against
w2_lo 138.00 LSB at tt), which set the converter's DC error of 4.30 LSB at
tt and 8.93 LSB at ss_cold. The stage-1 residue bench, once its levels
alternated between the ends of the range, showed 1.90 mV of memory at the
stage-1 output at tt (``residue``, level 0 after -0.5 V and after +0.5 V)
and 0.93 mV of deviation, which its old monotonic ramp had hidden.

Each OTA now has an NMOS of L = 0.5 um between o1a and o1b, driven by its
stage's track phase, and stage 1 shorts its outputs while tracking as stage
2 already did. The first stage is therefore balanced when the summing node
is sampled, whatever the previous residue was. The equaliser opens after the
top-plate reset, so its own charge lands on a floating summing node only as
common mode.

With OTA2 repaired alone, the converter at tt came to 0.48 LSB with w2_hi
136.50 and w2_lo 137.00 LSB (``converter``, tt). With both repaired, the
stage-1 memory fell to 0.65 mV with a 4 um equaliser and to 0.48 mV with a
12 um one, and the deviation to 0.20 mV (``residue``, tt); the 12 um device
was kept.
