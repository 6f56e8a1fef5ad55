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

The same comparison at ss_cold and ff_hot, on the committed circuit at
reltol 3e-4, is in section 4.

3 Relative tolerance
--------------------

The block benches run at reltol = 1e-4, which the kit's MOS models needed in
some of them. The converter deck sets its own reltol after xtrtol. Each row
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
4.75 LSB against those at 3e-4, so 1e-3 is too coarse for this deck. The
converter deck runs at 3e-4, which takes a third fewer iterations than
1e-4. In a 0.5 us slice at tt, 1e-3 took 6.5 times fewer iterations than
1e-4 (6,270 against 41,073), but over the whole run only 2.1 times fewer,
because calibration and conversion hold many more edges than the supply
ramp.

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

The converter bench now takes 36.9 to 38.9 minutes a corner with seven other
runs on the machine, against the 25-minute target, which is missed and
listed in ``signoff/pending``. CI runs both configurations side by side, so
the bench's time-out is 100 minutes, and every other bench has its own.
