.. ==========================================================================
.. sar-gate-overstress.rst  SAR bottom switches on vcm over the oxide rating
.. ==========================================================================

SAR bottom switches on vcm over the oxide rating
================================================

Each side of the SAR array has one boosted gate (bootstrap_gate) for all
eight of its bottom switches. Six of them connect the input to a plate, and
their gate rises to about vdd above that input. The switches of b2 and b1
connect their plates to vcm instead, yet they share the same gate, so their
oxide sees the input plus the boost less vcm. With the input at vdd the
gate reaches 2.36 V at ff_hot, and these four switches carry 1.76 V from
gate to source for the whole of each sampling phase, with a peak of 1.79 V
(1.81 V at the ff_cold crossing). The SG13G2 Process Specification
(sections 2.1 and 2.2) rates the thin-oxide devices at a VGS of at most
1.65 V. At tt the peak is 1.62 V, and at ff_hot the rating holds for
inputs below about 1.2 V. Seen in the ``switch`` bench, whose rail run
takes 0 V and then vdd.

A third boosted gate (``xbgm`` in sar_dac) now follows vcm and drives the
four switches on vcm alone, so they see the boost and no more. In the
``switch`` bench, whose rail run models it the same way, their oxide is
1.13, 1.03 and 1.21 V at tt, ss_cold and ff_hot, and the largest pair of
any device of the input's gate cell and its switches is 1.30, 1.18 and
1.38 V, within the rating (one ``signoff sim`` run of ``switch`` a corner).
Those pairs exceed vdd by 64 to 104 mV, as those of the stages' own
switch do. The largest drain-source pair is at the plate of b0, which its
switch throws to about -0.1 V as it opens. The bench leaves out the bit
drivers that take that plate over one buffer delay later, so that figure
is pessimistic.
