.. ==========================================================================
.. crossings.rst  Block figures at the corner crossings
.. ==========================================================================

Corner crossings
================

The three locked corners pair each MOS corner with one temperature, one
supply and one passive corner. The crossings below break those pairings
within the ranges of the specification, and each block's shortest bench runs
once at each of them. They are outside CI and run with ``make crossings``.


1 Crossings
-----------

The five crossings are listed below. The first three keep the passives that
their MOS corner has in the locked set, and the last two put each MOS corner
against the other extreme of R and C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - vdd, vddd (V)
     - Temperature (°C)
     - R and C
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - ss_bcs
     - ss
     - 1.20
     - 27
     - bcs
   * - ff_wcs
     - ff
     - 1.20
     - 27
     - wcs

The references stay at vrefp = 0.90 V, vrefn = 0.30 V and vcm = 0.60 V, as
in the locked corners.


2 Runs
------

``benches/crossings.toml`` defines the crossings with the leaf cells and
the block benches of ``signoff/millrace.toml``, and includes nothing locked.
``benches/crossings.tcl`` runs ``signoff sim`` of every bench at every
crossing, two runs at a time, and collects the printed figures into
``crossings.csv`` in its output folder (``build/crossings`` by default). A
figure that a run did not print shows there as missing. Every run is on the
schematic with estimated wire loads, and the threshold bench runs without
mismatch.

The figures in section 3 come from one such run of the sources as they
stood before the OTAs' first-stage equalisers and the wider stage-1 reset
switches were added. The ``ota`` and ``startup`` benches simulate the
changed OTAs and were not run again at the crossings; at the locked corners
the equalisers moved OTA1's gain by less than 0.1 dB and left the start-up
times unchanged.
Every run finished and printed every figure, so no block stopped working at
a crossing. The run times below, in seconds of wall time, were taken while
about ten other simulations shared the machine's eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - ``switch``
     - 13
     - 11
     - 14
     - 10
     - 13
   * - ``comparator``
     - 7
     - 6
     - 5
     - 5
     - 6
   * - ``ota``
     - 109
     - 101
     - 115
     - 107
     - 98
   * - ``phases``
     - 147
     - 185
     - 233
     - 220
     - 207
   * - ``stability``
     - 14
     - 12
     - 19
     - 21
     - 16
   * - ``startup``
     - 73
     - 78
     - 77
     - 79
     - 89
   * - ``thresholds``
     - 46
     - 53
     - 43
     - 52
     - 51


3 Figures
---------

The table gives every figure against the block budget of the design plan,
or against the specification's row where one exists (marked "row"). A value
that misses its bound is followed by "missed".

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 11

   * - Figure
     - Bound
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - Switch Ron, worst over 0.3 to 0.9 V (ohm)
     - 100
     - 85.9
     - 70.9
     - 44.2
     - 66.2
     - 52.9
   * - Switch Ron spread, (max - min) / mean (%)
     - 20
     - 12.5
     - 19.5
     - 11.1
     - 11.9
     - 14.9
   * - Switch largest gate-oxide voltage, rail inputs (V)
     - vdd
     - 1.14 missed
     - 1.13 missed
     - 1.39 missed
     - 1.27 missed
     - 1.27 missed
   * - Switch largest drain-source voltage, rail inputs (V)
     - vdd
     - 1.11 missed
     - 1.12 missed
     - 1.37 missed
     - 1.24 missed
     - 1.24 missed
   * - Clock line peak at the switch (V)
     - none
     - 1.12
     - 1.12
     - 1.37
     - 1.25
     - 1.24
   * - Switch boosted gate and top plate to substrate (V)
     - none
     - 2.02
     - 1.98
     - 2.43
     - 2.22
     - 2.23
   * - Switch power (uW)
     - 50
     - 1.4
     - 1.6
     - 2.3
     - 1.7
     - 2.0
   * - Comparator decision time, 1 mV (ns)
     - 1.5
     - 1.15
     - 0.58
     - 0.47
     - 0.95
     - 0.56
   * - Comparator wrong decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Comparator noise, estimate from .noise (uV rms)
     - 300
     - 297
     - 364 missed
     - 243
     - 269
     - 282
   * - Comparator power (uW)
     - 25
     - 42.4 missed
     - 38.5 missed
     - 54.6 missed
     - 44.1 missed
     - 53.3 missed
   * - OTA1 open-loop gain, lowest over the swing (dB)
     - 66
     - 61.1 missed
     - 60.7 missed
     - 72.7
     - 70.0
     - 69.8
   * - OTA2 open-loop gain, lowest over the swing (dB)
     - 60
     - 61.1
     - 61.0
     - 72.9
     - 69.8
     - 69.9
   * - OTA1 settling to 0.05 % (ns)
     - 70
     - 50.1
     - 30.0
     - 33.0
     - 36.9
     - 36.8
   * - OTA2 settling to 0.2 % (ns)
     - 17
     - 11.8
     - 13.5
     - 10.7
     - 12.6
     - 11.3
   * - OTA1 / OTA2 power (uW)
     - 500 / 700
     - 421 / 516
     - 454 / 543
     - 500.1 missed / 600
     - 447 / 550
     - 485 / 579
   * - OTA1 / OTA2 output common mode in the OTA bench (mV from vcm)
     - 10
     - 7.6 / -14.7 missed
     - -0.2 / -11.3 missed
     - 12.9 missed / 4.5
     - 21.6 missed / -2.2
     - 14.2 missed / -2.7
   * - Smallest non-overlap gap (ps)
     - 300
     - 656
     - 505
     - 309
     - 497
     - 398
   * - Sub-DAC delay after the strobe, larger stage (ns)
     - 2
     - 3.16 missed
     - 2.19 missed
     - 1.36
     - 2.40 missed
     - 1.74
   * - Order, latch and SAR clock errors, missing edges
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - OTA1 / OTA2 phase margin in hold (deg)
     - 60 (row)
     - 69.3 / 73.8
     - 67.2 / 70.2
     - 70.2 / 73.4
     - 66.6 / 70.9
     - 73.3 / 77.0
   * - CM loop phase margin, stage 1 / 2 (deg)
     - 45 (row)
     - 109.8 / 109.1
     - 109.8 / 110.6
     - 108.7 / 109.3
     - 108.7 / 109.1
     - 109.5 / 108.9
   * - CM start-up, stage 1 / 2 (ns)
     - 500 (row)
     - 279 / 219
     - 279 / 319
     - 379 / 519 missed
     - 279 / 319
     - 279 / 419
   * - Output common mode after start-up, stage 1 / 2 (mV from vcm)
     - 10
     - -6.2 / -8.6
     - -9.4 / -7.4
     - 4.4 / 5.0
     - 2.2 / -0.7
     - -4.5 / -3.3
   * - Sub-ADC1 threshold error without mismatch, high / low (mV)
     - 50
     - -6.2 / 6.2
     - -2.8 / 2.8
     - -3.8 / 3.8
     - -9.9 / 9.9
     - -2.4 / 2.4
   * - Ladder power (uW)
     - 150
     - 151 missed
     - 180 missed
     - 180 missed
     - 180 missed
     - 152 missed

The vdd bound of the switch is 1.08 V at ss_hot and ff_hot_low, 1.32 V at
ff_cold and 1.20 V at ss_bcs and ff_wcs.


4 Misses
--------

Two bounds that the locked corners meet are missed at a crossing, one of
them a specification row. Stage 2's common mode takes 519 ns to settle at
ff_cold against the 500 ns of the start-up row, one conversion later than
the slowest locked corner (419 ns). OTA1's open-loop gain falls to 61.1 dB
at ss_hot and 60.7 dB at ff_hot_low against its 66 dB budget, while the
locked corners give at least 66.8 dB. Heat and the low supply together take
the gain down, and neither does it alone (67.0 dB at ff_hot, 66.8 dB at
ss_cold). OTA2 keeps at least 61.0 dB there, 1 dB above its own budget. The
stage-1 residue and the converter's linearity were not run at these
crossings, so the effect of the lower gain on them is not known.

The other misses are misses at the locked corners too. The comparator draws
38 to 55 uW against 25 uW, and its noise estimate at ff_hot_low (364 uV) is
over 300 uV as at ff_hot (371 uV). The ladder draws 151 to 180 uW against
150 uW, as at every locked corner. The sub-DAC delay exceeds 2 ns at ss_hot
(3.16 ns), ff_hot_low and ss_bcs, as it does at tt (2.05 ns) and ss_cold
(2.81 ns). OTA1 draws 500.1 uW at ff_cold, just over its 500 uW, and 560 uW
at ff_hot. The output common mode in the OTA bench lies 11 to 22 mV from vcm
at several crossings, and 18.2 mV (OTA1, tt) and 16.2 mV (OTA2, ss_cold) at
the locked corners, while the start-up bench settles both stages within 10
mV at every crossing. The bootstrapped switch exceeds vdd by 51 to 72 mV at
clock and input edges, as at the locked corners
(doc/notes/switch-overstress.rst).

Four figures that are met lie close to their bounds: the comparator noise at
ss_hot (297 uV), the smallest gap at ff_cold (309 ps), the switch's Ron
spread at ff_hot_low (19.5 %) and OTA2's gain at ss_hot and ff_hot_low
(61.1 and 61.0 dB).
