.. ==========================================================================
.. sar-bottom-plate.rst  Bottom-plate sampling in the SAR, tried and set aside
.. ==========================================================================

Bottom-plate sampling in the SAR, tried and set aside
=====================================================

1 Aim
-----

The SAR samples stage 2's output on the top plates of its array. Each DAC
step then reaches the comparator divided by the array plus the top plates'
parasitic, while the sampled input is not, so the SAR resolves more codes a
volt than its array ratio gives, and the converter's slope misses its row
(doc/notes/converter-linearity.rst, section 4). The figure below is the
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
their line. At ss_cold the input switches do not track.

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

The SAR keeps top-plate sampling. Its bottom plates would need bootstrapped
switches, like the stages' input switches, to track at ss_cold: one
bootstrap circuit per side driving the gates of eight NMOS switches, or one
per plate. That is a new cell with its own overstress check, and it adds to
a converter bench that already misses its run time, so it was not built.
The smaller top-plate parasitic is taken instead from the SAR's sampling
switch (doc/notes/converter-linearity.rst, attempt 4).
