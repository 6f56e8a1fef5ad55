.. ==========================================================================
.. converter-linearity.rst  Converter missed its DC linearity rows
.. ==========================================================================

Converter missed its DC linearity rows
======================================

1 Failure
---------

The first whole-converter runs calibrated and converted, but the twelve DC
levels lay up to 4.30 LSB from their line at tt against 2 LSB, and up to
8.93 LSB at ss_cold against 3 LSB. The errors scattered from level to level
rather than shifting whole segments. The stage-2 weights measured at the
two ends differed by 5.0 LSB at tt and 12.75 LSB at ss_cold (w2_hi against
w2_lo), while the stage-1 residue lay within 0.32 mV of its segment lines
and the SAR alone within 0.37 LSB of its line.

2 Cause
-------

A tt run that also saved stage 2's summing nodes, bottom plates and OTA2's
internal nodes traced the error to charge that entered stage 2's summing
node between its sample and the end of its hold other than through the
capacitor array. It followed OTA2's first-stage differential output at the
sampling instant, which the previous hold had left anywhere within about
+-130 mV, because OTA2 had no feedback while its stage tracked. A scratch
run that moved the SAR's track window inside stage 2's hold gave the same
codes, so the SAR's kick on OTA2 was ruled out. The mechanism and its fix
are in doc/notes/stage-memory.rst. At ss_cold a second cause was found in
stage 1, whose top plates were still settling from the input step when they
were sampled (doc/notes/residue-ramp.rst).

3 Attempts
----------

Each attempt below is a whole run of the ``converter`` bench. The figure is
``dc_error_lsb``, the largest distance of the twelve codes from their line.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - first landing
     - 4.30
     - 8.93
     - 2.10
   * - 1
     - OTA2 first stage equalised while stage 2 tracks
     - 0.48
     - not run
     - not run
   * - 2
     - attempt 1, OTA1 equalised and its outputs shorted while stage 1
       tracks, top-plate reset of stage 1 widened from 2 to 10 um
     - 0.87
     - 1.20
     - 0.59

Attempt 2 is the committed circuit, run at reltol 1e-4 at tt and ff_hot and
at 3e-4 at ss_cold (doc/notes/converter-runtime.rst). Both linearity rows are met at every corner. The
weights now agree at both ends (w2_hi 137.25 and w2_lo 137.50 LSB, w1_hi
and w1_lo both 270.25 LSB at tt).

4 Slope
-------

The fitted line has a slope of 1.066 codes per ideal LSB at tt, 1.053 at
ss_cold and 1.072 at ff_hot (attempt 2), against the project's row of 1.00
to 1.02. Two factors set it. Stage 2's gain surplus (Cs2 = 1.03 Cf2) gives
1.015, and the SAR's top-plate parasitics shrink its LSB. With the input
sampled on the top plates, each DAC step reaches the comparator divided by
the array plus its parasitic, while the sampled input is not, so the SAR
resolves about 4.5 % more codes a volt (``sar``, tt). Most of the parasitic
is the junction capacitance of the two 16 um bootstrapped sampling switches
and the comparator's input pair.

The slope and the code span of the design review pull against each other.
The span is 255 plus the four weights, and every weight scales with stage
2's gain, so a smaller Cs2 lowers both. Scaling the weights by f gives a
slope of 1.072 f at ff_hot and a span of 255 + 806.75 f at ss_cold. The
slope row needs f of at most 0.952 and the span of R1 needs f of at least
0.961, so no trim of Cs2 meets both at every corner. Only a back end whose
parasitic scales its DAC steps and its sampled input alike, such as
bottom-plate sampling into the SAR array, removes the 4.5 % without
touching the span's margin. That change reaches the SAR, its switch drivers
and its sequencing, and it is not made. The row stands in
``signoff/pending`` with its figures.

One attempt on the slope is recorded, the analysis above, which shows that
no trim of Cs2 meets both rows. No circuit change to the SAR has been run
yet, so the row is not shown out of reach and stays pending as missed.
