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

With the committed circuit of attempt 2 the fitted line had a slope of
1.066 codes per ideal LSB at tt, 1.053 at ss_cold and 1.072 at ff_hot,
against the project's row of 1.00 to 1.02. Two factors set it. Stage 2's
gain surplus (Cs2 = 1.03 Cf2) gives 1.015, and the SAR's top-plate
parasitics shrink its LSB. With the input sampled on the top plates, each
DAC step reaches the comparator divided by the array plus its parasitic,
while the sampled input is not, so the SAR resolved 3.7 to 4.6 % more codes
a volt than 256 codes over +-0.6 V (``sar``, all three corners). The
parasitic is the junction and overlap capacitance of the two bootstrapped
sampling switches, the comparator's input pair and the wiring.

The slope and the code span of the design review pull against each other.
The span is 255 plus the four weights, and every weight scales with stage
2's gain, so a smaller Cs2 lowers both. Scaling the weights by f gives a
slope of 1.072 f at ff_hot and a span of 255 + 806.75 f at ss_cold. The
slope row needs f of at most 0.952 and the span of R1 needs f of at least
0.961, so no trim of Cs2 meets both at every corner while the SAR's
parasitic spreads the slope over the corners.

Each attempt on the slope is recorded below with its figure. Slope and span
come from the ``converter`` bench on the extracted stage-1 core at reltol
1e-4 unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Slope tt / ss_cold / ff_hot
     - Code span, lowest
   * - 1
     - analysis above: no trim of Cs2 meets the slope and the span
     - 1.066 / 1.053 / 1.072 (schematic core, ss_cold at 3e-4)
     - 1061.75 (ss_cold)
   * - 2
     - bottom-plate sampling into the SAR array through transmission
       gates (note "Bottom-plate sampling in the SAR")
     - 1.0276 / not run / 1.0276
     - 1041.50 (tt)
   * - 3
     - the SAR's sampling switch cut from 16 um to 4 um (sar_switch)
     - 1.0570 / 1.0502 / 1.0592
     - 1059.50 (ss_cold)
   * - 4
     - bottom-plate sampling with boosted bottom switches, no trim
     - 1.0276 / 1.0218 / 1.0289
     - 1037.75 (ss_cold)
   * - 5
     - attempt 4 with Cs2 2.5 % larger and the plates of b2 and b1 left
       out of the SAR's sample
     - 1.0156 / stopped / 1.0204
     - 1036.25 (tt)
   * - 6
     - attempt 5 with the plates of b2 and b1 on vcm while tracking, ladder
       units three times longer, inputs ramped with the supplies
     - 1.0093 / 1.0036 / 1.0129
     - 1031.50 (ss_cold)
   * - 7
     - attempt 6 with Cs2 0.45 % larger (trim 3.44 um)
     - stopped / 1.0072 / 1.0145
     - 1035.00 (ss_cold)
   * - 8
     - attempt 7 with a boosted gate of their own for the plates on vcm,
       and the deck's steps held to 0.5 ns
     - 1.0128 / 1.0072 / 1.0145
     - 1035.00 (ss_cold)

Attempt 2 removes the SAR's share and the spread between corners; its
transmission gates did not track at ss_cold, and the version with boosted
bottom switches that does track there has only been run in the ``sar``
bench. With it and a trim of Cs2 by about 0.75 % the slope would come near
1.020 with a span near 1036, so the row does not look out of reach, and it
stays pending as missed. Attempt 3 is the committed circuit: the 4 um switch still settles the
array in its 20 ns of tracking, lowers the slope by 1.0 to 1.7 % against
the CI run before it (1.063 to 1.076), and also brought the DC error to
0.42 to 0.45 LSB and the smallest gap at the switches' gates to 420.6 ps
(ff_hot). In the ``sar`` bench the 4 um switch gives 1.0338, 1.0247 and
1.0365 at tt, ss_cold and ff_hot, against 1.0447, 1.0365 and 1.0459 with
16 um, on the scale of the note on bottom-plate sampling.

Attempt 4 tracks at every corner in the converter as well, with a DC error
of 0.40, 0.47 and 0.62 LSB, an offset within 0.50 LSB, a code span of
1041.25, 1037.75 and 1043.00, and smallest gaps at the switches' gates of
522.3, 721.5 and 415.3 ps at tt, ss_cold and ff_hot (one ``signoff sim``
run of ``converter`` a corner, extracted core, reltol 1e-4; 60,912
accepted timepoints and 4,353 s of analysis at ff_hot). The spread of the
slope over the corners fell to 0.7 %, against 0.9 % in attempt 3.

Its figures settle the trim. In every run so far the span less 255 has
been 0.996 to 0.998 of 768 times the slope, so a trim that scales every
weight and the slope by the same factor f (the SAR's codes per volt) keeps
the span at 255 + 782.75 f at ss_cold and the slope at 1.0289 f at ff_hot.
The span of R1 needs f of at least 0.9901 and the slope row f of at most
0.9913, a window of 0.12 %, which the quarter-LSB steps of the weights and
the run-to-run spread of a code would eat. A trim of Cs2 alone is worse,
because w2 follows Cs2 while the slope follows only half of it.

The window widens when Cs2 grows and the SAR's codes per volt fall. A 2.5 %
larger Cs2 raises the slope by about 1.25 % and the span less 255 by about
1.67 %, and leaving the bottom plates of b2 and b1 (6 of the 255 sampling
units) out of the sample lowers both by 2.35 % (f = 249/255), without
moving the DAC steps, because those plates sit at their bits' levels while
the others track. The prediction is a slope of 1.010 to 1.017 and a span of
at least 1032 at the three corners, with about 0.27 % of margin on each
row.

Attempt 5 came out as predicted at tt, with a slope of 1.0156 and a span
of 1036.25, but at ff_hot the slope was 1.0204, just above the row, with a
span of 1038.75, and at ss_cold the run stopped at 2.62 us with "timestep
too small" (one ``signoff sim`` run of ``converter`` a corner, not
committed). The DC error was 0.38 and 0.52 LSB. The offset moved to -3.66
LSB at tt and -3.33 LSB at ff_hot, against the +-4 LSB of its row: the
plates of b2 and b1 sat at their bits' levels while the others tracked, so
they no longer balance the midscale charge of the sampling plates (about 3
LSB). Held at vcm while tracking, they would carry the same charge as a
sampling plate at zero input, which removes that offset. The ``sar`` bench
gave 0.9818, 0.9745 and 0.9818 on the scale above (249/255 of attempt 4),
with every code within 0.49 codes of its line, and the ``stability`` and
``startup`` benches gave the committed circuit's figures. The next attempt
holds b2 and b1 at vcm, moves the slope down by a further 0.2 % and needs
the stop at ss_cold mended.

The first part of it has run in the ``sar`` bench only: with the two
plates' switches taking vcm instead of the input while the others track,
the SAR's own offset fell from -3.60 codes to -0.60 codes at tt and ff_hot
and from -3.54 to -0.54 codes at ss_cold, with the same 0.9818, 0.9745 and
0.9818 and every code within 0.49 codes of its line (one run a corner, not
committed). The converter has not been run with it.

The reference that the SAR and both sub-DACs see sets the last share of the
slope. The ladder drew about 275 uA through the package's 10 ohm on each
reference, so vrefp - vrefn was 5.8 mV (about 1 %) low on chip, and every
DAC step shrank with it while the input did not. A lower reference scales
the slope but not the span, because the weights are DAC steps counted in
SAR steps, which both follow the reference. With w1 and w2 written out,

    span - 255 = 2 (Vref / LSB) (1/2 + Cs2 / (Cs2 + Cf2) / G1) x slope

where Vref is the reference on chip, LSB is 1.2 V / 1024 and G1 is stage
1's gain. At 0.594 V and Cs2 = 1.03 Cf2 this gives 764 codes a unit of
slope, against 765 to 766 measured in attempt 4. The span row then needs a
slope of at least 775 / 764 = 1.014 at ss_cold, where the slope is lowest,
which leaves almost nothing under 1.02 at ff_hot. The ratio grows with the
reference on chip and, more slowly, with Cs2. Ladder units three times as
long (about 410 ohm) draw about 92 uA and leave vrefp - vrefn within
1.8 mV of 0.6 V (``thresholds``: 0.5982 V at tt), which lowers the slope by
about 0.65 % without moving the span, and bring the ladder's power to 50 to
60 uW, inside its budget. Their calibration taps settle stage 1's 2.6 pF
with a time constant of about 4.3 ns, so the 40 ns of tracking leave about
9 time constants, and the converter's largest change of a calibration
level within a pair grew from 16.7 uV to 68.1 uV at ss_cold, against
117 uV.

Attempt 6 held the plates of b2 and b1 on vcm and added the ladder and the
ramped inputs of the note "Operating point reached only by fallback". It
met the slope at every corner for the first time, with both linearity rows:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Slope (codes per ideal LSB)
     - 1.0093
     - 1.0036
     - 1.0129
   * - Code span
     - 1036.00
     - 1031.50
     - 1039.25
   * - Offset (LSB)
     - -0.50
     - -0.58
     - -0.25
   * - DC linearity (LSB)
     - 0.44
     - 0.87
     - 0.67
   * - Accepted timepoints
     - 60,691
     - 62,011
     - 60,964

The run at ss_cold went through to its end. Attempt 5's stop there was not
reproduced and its cause was not isolated: attempt 6 changed the SAR, the
ladder and the operating point at once. The span at ss_cold kept only 1.5
codes over its row, against 0.71 % of margin on the slope at ff_hot, and
three mismatch seeds of an earlier circuit moved the span by up to 4.75
codes. Attempt 7 raises Cs2 by 0.45 %, which moves the slope by about
0.23 % and the span less 255 by about 0.31 %, to put about 0.5 % of margin
on both.

Attempt 7 gave a slope of 1.0072 and a span of 1035.00 at ss_cold and
1.0145 and 1041.25 at ff_hot, as predicted, but its run at tt stopped at
790.6 ns on a too-small timestep. Run again by hand, the same deck stopped
at the same instant with the same 13,792 accepted timepoints, so the stop
is deterministic. A record of every node from 700 ns placed it in the SAR
comparator's regeneration, with both latch nodes falling at about 2.5 V/ns
and steps of 65 ps, and no event of the controller within 0.5 ns. The same
deck ran through that instant with steps held to 0.5 ns (or to 0.25 ns, or
with the truncation tolerance left at 1), while the circuit of attempt 6,
with a Cs2 smaller by 0.45 %, had run through at every corner with 1 ns.
The stop is therefore one of step control, not of the circuit, and the
converter deck now holds its steps to 0.5 ns, which cost about 2.6 % more
timepoints (62,295 at tt against 60,691 in attempt 6). Attempt 5's stop at
ss_cold was not run again.

The ``switch`` bench then showed that the switches of the plates on vcm,
which shared the input's boosted gate, held up to 1.79 V across their
oxide with the input at vdd (note "SAR bottom switches on vcm over the
oxide rating"). They now have a boosted gate of their own that follows
vcm. Attempt 8 carries both changes and is the committed circuit. It gave
the figures below, one ``signoff sim`` run of ``converter`` a corner on the
extracted stage-1 core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Slope (codes per ideal LSB)
     - 1.0128
     - 1.0072
     - 1.0145
   * - Code span
     - 1039.00
     - 1035.00
     - 1041.25
   * - Offset (LSB)
     - -0.33
     - -0.74
     - -0.17
   * - DC linearity (LSB)
     - 0.65
     - 0.66
     - 0.68
   * - Usable full scale, from the fitted line (V)
     - -0.593 to +0.591
     - -0.595 to +0.595
     - -0.592 to +0.590
   * - Accepted timepoints
     - 62,295
     - 62,918
     - 62,453

The slope keeps 0.54 % of margin under 1.02 at ff_hot and the span 0.49 %
over 1030 at ss_cold. The output now clips within 1.7 % of the
specification's full scale at every corner, against 5.6 % before.

