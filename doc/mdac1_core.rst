.. ==========================================================================
.. mdac1_core.rst  Drawn stage-1 core
.. ==========================================================================

Drawn stage-1 core
==================

1 Design
--------

``mdac1_core`` is the drawn part of stage 1: OTA1 with its switched-capacitor
CMFB, the cap_cmim sampling and feedback array, the eight bootstrapped
sampling and feedback switches, the top-plate reset switches and the sub-DAC
switches. ``mdac1`` keeps the cal mux, sub-ADC1, the phase drivers and the
sub-DAC gate drivers around it. The schematic is ``cells/mdac1_core.sp``,
and ``make layout`` draws ``build/layout/mdac1_core.gds`` with
``layout/mdac1_core.tcl`` in Magic from the kit's device generators.

2 Pins
------

The core has the pins below. Both sides of OTA1's outputs and of its
common-mode control have pins of their own, which ``mdac1`` joins, so that a
testbench can break OTA1's loop or the CM loop on the extracted core.

.. list-table::
   :header-rows: 1

   * - Pin
     - Description
   * - inp, inn
     - sampled input from the cal mux
   * - trk, trkb, hld, hldb, rst
     - track, hold and top-plate reset phases from the drivers in ``mdac1``
   * - gapu, gapd, gbpu, gbpd, ganu, gand, gbnu, gbnd
     - sub-DAC switch gates, p and n side, halves a and b, up and down
   * - outp, outn
     - OTA1 outputs, the residue
   * - sensep, sensen
     - feedback switches and CMFB sense, joined to outp, outn in ``mdac1``
   * - cmc_out, cmc_in
     - CMFB control output and OTA1 output-load gates, joined in ``mdac1``
   * - obias, cmref
     - OTA1 bias diode and CMFB replica from the bias block
   * - vcm, vrefp, vrefn
     - common mode and references
   * - vdd, vss
     - supply and ground, vss also the substrate

3 Layout
--------

.. image:: mdac1_core.png
   :width: 400

Devices sit in rows, from the bottom: four rows of bootstrapped switches
with their boost capacitors, the sub-DAC switches, the CMFB with its
capacitors, OTA1's Miller capacitors and devices, its input pair, the reset
switches and the array. Every terminal leaves its device on a Metal2 stub
(Metal4 below a capacitor) into the channel under or over its row, each net
has one Metal3 track in a channel, and each track ends on the net's Metal4
spine in the left or right field. Rows are centred and drawn in mirror
order, and devices left of the centre are wired as mirror images.

The sampling and feedback array is made of 20 um units in four columns and
two rows inside a ring of 16 dummies tied to vss. Each Cf takes two
diagonal corners of the inner block, so both share its centre, and each
single Cs half of one side is point-symmetric to the same half of the other
side. OTA1's input pair is drawn as twelve fingers of 12.5 um per device
(fifteen of 10 um in the schematic) in six two-finger units, placed as a
two-row checkerboard with one common centroid.
