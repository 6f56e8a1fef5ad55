.. ==========================================================================
.. converter-runtime.rst  Converter bench ran past its time
.. ==========================================================================

Converter bench ran past its time
=================================

1 Failure
---------

The converter bench took 78 to 81 minutes a corner, and a clean-clone CI
run took 96.6 minutes of wall time and 398.6 CPU-minutes against the 30
minutes aimed at. The residue bench had no time-out of its own and ran past
signoff's default of 30 minutes on a busy machine, which failed CI. Device
loading takes 92 % of the converter's time (1,201 MOS and 104 MIM devices
at the top level), so the cost follows the number of Newton iterations.

2 Truncation tolerance
----------------------

ngspice prints "Reducing trtol to 1 for xspice 'A' devices" whenever a
circuit holds XSPICE devices, so the d_cosim controller and its bridges cut
the truncation-error tolerance from 7 to 1 for the whole circuit. ngspice 45
accepts ``option xtrtol=7``, which keeps 7. On the first 0.4 us of the
converter at tt, run side by side on one machine, the default took 11,594
accepted timepoints, 53,306 iterations and 524 s, and xtrtol = 7 took
6,133 timepoints, 30,364 iterations and 277 s. A whole tt run with xtrtol = 7
gave the same 12 codes and the same four weights as a run at the default.

The same comparison was run at ff_hot and ss_cold on the committed circuit
at reltol 3e-4, one whole run at ngspice's default against one with
xtrtol = 7. The table gives ngspice's counts.

.. list-table::
   :header-rows: 1

   * - Corner
     - trtol
     - Accepted timepoints
     - Iterations
     - Analysis (s)
     - Codes and weights
   * - ff_hot
     - 1 (default)
     - 77,689
     - 364,774
     - 4,210
     - 
   * - ff_hot
     - 7
     - 39,392
     - 198,750
     - 2,205
     - the same 12 raw results and four weights
   * - ss_cold
     - 1 (default)
     - 80,707
     - 401,416
     - 4,719
     - 
   * - ss_cold
     - 7
     - 39,300
     - 211,883
     - 2,328
     - five of 12 raw results one SAR code apart, w1 1.5 LSB and w2 0.5 to
       0.75 LSB lower

At ff_hot the two settings agree exactly. At ss_cold they differ by a code
in five conversions and the weights move with them (w1_hi and w1_lo 268.75
at the default against 267.25 and 267.50, w2 136.75 and 136.50 against
136.00), and the largest distance from the line is 0.86 LSB at the default
against 1.20 LSB. Both meet the linearity rows, so xtrtol = 7 is kept, and
the difference is the size of the error that it brings at ss_cold.

3 Relative tolerance
--------------------

The block benches run at reltol = 1e-4, which the kit's MOS models needed in
some of them. A deck can set its own reltol after xtrtol. Each row
below is one whole run of the converter bench on the committed circuit with
xtrtol = 7, counted by ngspice's ``rusage all``. Seven other simulations
shared the eight cores during every run, so the seconds are upper bounds.

.. list-table::
   :header-rows: 1

   * - reltol
     - Corner
     - Accepted timepoints
     - Iterations
     - Analysis (s)
     - dc_error_lsb
     - w1_hi / w1_lo / w2_hi / w2_lo (LSB)
   * - 1e-4
     - tt
     - 58,859
     - 297,787
     - 3,586
     - 0.87
     - 270.25 / 270.25 / 137.25 / 137.50
   * - 3e-4
     - tt
     - 39,212
     - 201,287
     - 2,207
     - 0.73
     - 270.25 / 270.25 / 137.25 / 137.50
   * - 3e-4
     - ss_cold
     - 39,300
     - 211,883
     - 2,328
     - 1.20
     - 267.25 / 267.50 / 136.00 / 136.00
   * - 1e-4
     - ff_hot
     - 58,988
     - 293,008
     - 3,321
     - 0.59
     - 271.50 / 271.50 / 138.00 / 138.00
   * - 3e-4
     - ff_hot
     - 39,392
     - 198,750
     - 2,205
     - 0.59
     - 271.50 / 271.50 / 138.00 / 138.00
   * - 1e-3
     - tt
     - stopped at 1.66 us
     - 
     - 
     - 
     - "timestep too small"
   * - 1e-3
     - ss_cold
     - 25,634
     - 140,461
     - 1,726
     - 0.90
     - 269.50 / 269.00 / 136.75 / 136.75
   * - 1e-3
     - ff_hot
     - 26,145
     - 128,018
     - 1,607
     - 2.64
     - 278.25 / 276.75 / 138.00 / 142.75

At tt, 3e-4 gave the same four weights as 1e-4 and the same raw SAR result
in 11 of the 12 conversions. The twelfth (the third level) came out one SAR
code higher, so the largest distance from the line moved from 0.87 to 0.73
LSB. At ff_hot, 3e-4 and 1e-4 gave the same twelve results and weights.
At 1e-3 the run stopped at tt, and at ff_hot its weights moved by up to
4.75 LSB against those at 3e-4, so 1e-3 is too coarse for this deck.

3e-4 is not robust either. Of nine whole runs at 3e-4, two stopped with
"timestep too small": the second mismatch sample at tt at 1.29 us, and the
converter with the extracted stage-1 core at ss_cold at 2.59 us. The deck
therefore stays at 1e-4, and the run time it costs is accepted. In a 0.5 us
slice at tt, 1e-3 took 6.5 times fewer iterations than 1e-4 (6,270 against
41,073), but over the whole run only 2.1 times fewer, because calibration
and conversion hold many more edges than the supply ramp.

4 Sequence before calibration
-----------------------------

Reset is released at 100 ns, when the supplies have ramped, instead of 300
ns. Calibration still waits 64 cycles after reset, because stage 2's common
mode takes up to 419 ns to settle at the locked corners and 519 ns at the
ff_cold crossing, counted from the supply at 90 % (``startup``). A 48-cycle
wait would start calibration at about 590 ns, before that settling ends, so
the wait is kept. ``cal_done`` rises at 2175 ns.

5 Result
--------

On the schematic core the converter bench took 55 to 60 minutes a corner
at reltol 1e-4 with seven other runs on the machine (3,321 to 3,586 s of analysis), against the
25-minute target, which is missed and listed in ``signoff/pending``. CI runs
both configurations side by side, so the bench's time-out is 110 minutes,
and every other bench has its own.


6 Extracted core
----------------

With the stage-1 core extracted from its layout (wiring capacitance only)
and the SAR's 4 um sampling switch, one run of the converter bench a corner
at reltol 1e-4 and xtrtol = 7 counted 60,410 accepted timepoints and 4,415 s
of analysis at tt, 61,629 and 4,701 s at ss_cold, and 60,228 and 4,341 s at
ff_hot, with two to five other simulations on the machine. That is about
25 % more analysis time than the schematic core's 3,586 s at tt for 3 %
more timepoints: the extra time goes into loading the extracted core's
devices rather than into more steps. The bench stays above its 25-minute target.
