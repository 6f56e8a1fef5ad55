.. ==========================================================================
.. sar-bottom-plate.rst  Bottom-plate sampling in the SAR
.. ==========================================================================

Bottom-plate sampling in the SAR
================================

1 Aim
-----

The SAR samples stage 2's output on the top plates of its array. Each DAC
step then reaches the comparator divided by the array plus the top plates'
parasitic, while the sampled input is not, so the SAR resolves more codes a
volt than its array ratio gives, and the converter's slope misses its row
(note "Converter missed its DC linearity rows", section 4). The figure below is the
slope of the nine codes of the ``sar`` bench against their differential
input, in codes per volt, divided by 213.3 (256 codes over +-0.6 V); with
the 255 sampling units of a bottom-plate array the ideal is 0.996.

.. list-table::
   :header-rows: 1

   * - SAR
     - tt
     - ss_cold
     - ff_hot
   * - top-plate sampling (committed)
     - 1.0447
     - 1.0365
     - 1.0459

The largest code of the nine off their own fitted line is 0.28 to 0.47
codes. One ``signoff sim`` run of ``sar`` a corner.

2 What was tried
----------------

The top plates were held on vcm through the bootstrapped switches while
tracking, and the bottom plates of b7..b0 were connected to the input
through transmission gates; the bit drivers reached their rails through
enable devices that were off while tracking. Sampled this way, the input's
charge and each DAC step both see the 255 binary units alone. Four faults
were met on the way, each found in a ``sar`` run:

- The sign turned: a bottom-plate sample reaches the top plate inverted,
  so each side's bottom plates must take the other side's input. The first
  run gave 0.990 to 1.016 with a negative slope.
- Two buffers of delay opened the bottom switches 0.17 ns before the top
  switches let go at ss_cold (the boosted gate falls below vcm plus a
  threshold 0.36 ns after trk), so the drivers moved the bottom plates while
  the top plates still drew charge from vcm. Four buffers fixed the order.
- In each stacked NMOS driver the upper device sits above vrefn with its
  bulk on vss. At ss_cold a 0.5 um pair took 10 ns to pull the plate of b5
  from 0.9 V to 0.3 V, while the SAR gives a bit 10 ns. Pairs four times
  as wide as the single NMOS driver fixed that.
- At ss_cold and 1.08 V neither device of a transmission gate has much
  overdrive between 0.4 and 0.8 V. With gates sized like the drivers, the
  bottom plates stayed up to 9 mV short of the input after 20 ns of
  tracking, and codes fell up to two off their line. Gates four times as
  wide made it worse (3.2 codes), for a reason that was not found.

.. list-table::
   :header-rows: 1

   * - SAR
     - tt
     - ss_cold
     - ff_hot
   * - bottom-plate sampling, drivers widened
     - 1.0017
     - 0.9974, 1.30 codes off the line
     - 1.0045

At tt and ff_hot the 4.5 % is gone and the codes lie within 0.42 codes of
their line. At ss_cold the input switches do not track. Each side's eight
transmission gates were then replaced by NMOS switches of twice the NMOS
width whose gates share one boosted gate per side (bootstrap_gate, the
stages' boost path without its main pair), so that every switch sees about
vdd of gate drive above its input:

.. list-table::
   :header-rows: 1

   * - SAR
     - tt
     - ss_cold
     - ff_hot
   * - bottom-plate sampling, boosted bottom switches
     - 1.0045
     - 0.9985
     - 1.0045

Every code lies within 0.55 codes of its line, and the spread between
corners is 0.6 %, against 0.9 % with top-plate sampling.

The whole converter with the transmission-gate version (drivers widened,
gates of the first size, the extracted stage-1 core, reltol 1e-4) gave the
figures below, one ``signoff sim`` run of ``converter`` a corner. ss_cold
was not run, since the ``sar`` bench had already failed there, and the
boosted version has not been run in the converter.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
   * - DC linearity (LSB)
     - 0.40
     - 0.40
   * - Slope (codes per ideal LSB)
     - 1.0276
     - 1.0276
   * - Offset (LSB)
     - -0.50
     - -0.50
   * - w1_hi / w1_lo (LSB)
     - 262.00 / 260.75
     - 262.25 / 261.00
   * - w2_hi / w2_lo (LSB)
     - 131.75 / 132.00
     - 132.00 / 132.00
   * - Code span
     - 1041.50
     - 1042.25
   * - Smallest gap at the switches' gates (ps)
     - 447.0
     - 364.0

The slope is the same at both corners, so the spread between corners in
the committed converter's slope came from the SAR's parasitic, not from the
stages. What is left, 2.8 %, is stage 2's gain surplus (Cs2 = 1.03 Cf2) and
stage 1's. A trim of Cs2 by 0.75 % would give a slope near 1.020 with a
code span near 1036 at these two corners, so with bottom-plate sampling
both rows look reachable. ngspice counted 60,569 and 60,592 accepted
timepoints and 4,559 and 4,506 s of analysis, against 58,859 to 58,988
timepoints for the committed circuit (note "Converter bench ran past its time").

3 Cost
------

The transmission gates and enables add 64 MOS, and the delay chain seven
kit cells, to the converter's 1,201 MOS at the top level. On the first 0.4 us of the converter bench at tt, run
side by side with the committed circuit, ngspice counted 6,543 accepted
timepoints and 33,778 iterations against 6,497 and 32,886, and 461 s of
device loading against 426 s, 8 % more before the SAR has converted
anything. The ``sar`` bench, which converts in every frame, ran about half
as long again.

4 Decision
----------

The first release kept top-plate sampling and cut the SAR's sampling switch
to 4 um instead, because the boosted version had not yet run in the whole
converter. It now samples on its bottom plates with the boosted bottom
switches at every corner. The plates of b2 and b1 take vcm instead of the
input while the others track, Cs2 is larger and the ladder draws less
current, which together bring the converter's slope into its row (note
"Converter missed its DC linearity rows", section 4, attempts 6 and 7).
With the two plates on vcm the ``sar`` bench gives 0.9818, 0.9745 and
0.9818 on the scale of section 1 at tt, ss_cold and ff_hot, with an offset
of -0.60, -0.54 and -0.60 codes and every code within 0.49 codes of its
line (one run a corner). The boosted gates' terminal voltages with rail
inputs are in doc/crossings.rst and the datasheet, section 5.
