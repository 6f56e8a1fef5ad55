.. ==========================================================================
.. crossings.rst  Block figures at the corner crossings
.. ==========================================================================

Corner crossings
================

The three locked corners pair each MOS corner with one temperature, one
supply and one passive corner. The crossings below break those pairings
within the ranges of the specification, and each block bench runs once at
each of them. They are outside CI and run with ``make crossings``.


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

``benches/crossings.toml`` defines the crossings with the leaf cells and the
block benches of ``signoff/millrace.toml``, and includes nothing locked. It
gives the stage-1 core the same layout key as ``signoff/millrace.toml``, so
the ``residue``, ``stability`` and ``startup`` benches simulate the core
extracted from its layout. Every other cell is a schematic with estimated
wire loads, and the threshold bench runs without mismatch. The crossings add
1 Tohm from every node to ground (``rshunt=1e12``), as
``signoff/millrace.toml`` does. Without it, the residue testbench with its
inputs ramped up from 0 V stopped at 430 ns at ss_hot on a too-small
timestep at vrefn, after a singular matrix at the inner node of a ladder
resistor. The figures of section 3 were
taken without the shunt.

``benches/crossings.tcl`` runs ``signoff sim`` of every bench at every
crossing, two runs at a time, and collects the printed figures into
``crossings.csv`` in its output folder (``build/crossings`` by default).
Bench and crossing names after the folder narrow the run, and ``table``
rebuilds the file from an earlier run. Figures that a bench's post script
prints are read from its ``post.log``. A figure that a run did not print
shows in the file as missing.

2.1 Earlier sources
~~~~~~~~~~~~~~~~~~~

The figures in section 3 come from one run of the sources as they stood
before the OTAs' first-stage equalisers and the wider stage-1 reset switches
were added, with the stage-1 core as a schematic. The ``ota`` and
``startup`` benches simulate the changed OTAs and were not run again at the
crossings. At the locked corners the equalisers moved OTA1's gain by less
than 0.1 dB and left the start-up times unchanged. The ``stability`` and
``startup`` benches now take the extracted core at the crossings and have
not been run that way. Every run finished and printed every figure, so no
block stopped working at a crossing. The run times below, in seconds of wall
time, were taken while about ten other simulations shared the machine's
eight cores.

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

2.2 Bottom-plate SAR
~~~~~~~~~~~~~~~~~~~~

The figures in section 4 come from the sources of this release. The SAR
samples on the bottom plates of b7..b0 through NMOS switches whose gates
come from a bootstrap_gate for each side's input and one that follows vcm
for the plates of b2 and b1, and the top plates go to vcm through
sar_switch. Stage 2's Cs2 is 1.061 Cf2, the reference ladder's units are
6 um long, and the residue testbench ramps its inputs up from 0 V with the
supplies. The ``residue`` runs at the crossings are one run of
``benches/crossings.tcl``, made before the vcm gate was added to the SAR,
which the residue testbench sees only as part of stage 2's load. The
``noise``, ``switch`` and ``sar`` runs at the crossings are later runs of
``benches/crossings.tcl`` with that gate. The locked corners' figures
beside them are one ``signoff sim`` run of ``switch`` and ``noise`` a
corner, and the ``sar`` deck that the ``model`` bench runs at each
corner.

Every run finished and printed every figure. The table gives the run
times at the crossings in seconds of wall time, taken on a shared machine
whose load average stood between 4 and 13 on its eight cores. ngspice
itself counted 1,278 s (ss_hot) and 1,155 s (ff_hot_low) of analysis for
the residue.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - ``residue``
     - 1286
     - 1163
     - not run
     - not run
     - not run
   * - ``sar``
     - 657
     - 630
     - 620
     - 593
     - 563
   * - ``noise``
     - 8
     - 10
     - 8
     - 8
     - 9
   * - ``switch``
     - 22
     - 20
     - 23
     - 23
     - 21


3 Figures of the earlier sources
--------------------------------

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


4 Figures with the bottom-plate SAR
-----------------------------------

4.1 Stage-1 residue
~~~~~~~~~~~~~~~~~~~

The ``residue`` bench ran once at ss_hot and ff_hot_low, the two crossings
where OTA1's gain is lowest (section 3), on the extracted core. The table gives the largest deviation of the
residue from its line in a sub-DAC segment against the 2 mV of the
specification's row, the segment where it lies, the difference between
level 0 taken after +0.5 V and after -0.5 V, and the cost of each run as
ngspice counts it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Deviation (mV)
     - Worst segment
     - Level 0 memory (mV)
     - Accepted timepoints
     - Iterations
     - ngspice time (s)
   * - ss_hot
     - 0.1280
     - middle
     - 0.2299
     - 24,179
     - 119,784
     - 1,278
   * - ff_hot_low
     - 0.0265
     - lower
     - -0.0095
     - 22,873
     - 109,901
     - 1,155

The row is met at both crossings with a margin of more than 15 times, so
OTA1's lower gain there (61.1 and 60.7 dB in section 3) does not show in the
residue. At ss_hot the worst deviation lies in the middle segment, where the
two level-0 points differ by 0.23 mV, much as at ss_cold on the earlier
sources (0.25 mV). The locked corners were last recorded on the earlier
sources, at 0.0097 mV (tt), 0.1402 mV (ss_cold) and 0.0115 mV (ff_hot)
(Drawn stage-1 core, section 4). An earlier run of the deck with its inputs
held from time zero and without the shunt gave
0.1280 mV and 0.0262 mV.

4.2 Noise
~~~~~~~~~

The table gives the ``noise`` bench's estimate referred to the converter
input and its parts, in uV rms, at the locked corners and at the crossings. The specification's row allows 150 uV rms, and
its stretch goal 110 uV rms.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - Figure (uV rms)
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - Input-referred total (``input_uv``)
     - 122.8
     - 102.3
     - 143.2
     - 128.9
     - 143.3
     - 113.6
     - 130.2
     - 116.7
   * - Stage-1 kT/C (``ktc1_uv``)
     - 60.7
     - 51.2
     - 69.6
     - 63.6
     - 69.9
     - 56.1
     - 63.8
     - 58.0
   * - OTA1 (``ota1_uv``)
     - 72.4
     - 59.2
     - 85.9
     - 76.8
     - 85.8
     - 66.2
     - 77.7
     - 68.1
   * - Stage 2, kT/C and OTA2 (``stage2_uv``)
     - 72.2
     - 60.6
     - 83.9
     - 75.1
     - 83.9
     - 67.5
     - 76.2
     - 69.1
   * - Stage-2 kT/C (``ktc2_uv``)
     - 41.7
     - 35.1
     - 47.9
     - 43.7
     - 48.1
     - 38.6
     - 43.9
     - 39.8
   * - OTA2 (``ota2_uv``)
     - 59.0
     - 49.4
     - 68.9
     - 61.1
     - 68.7
     - 55.5
     - 62.3
     - 56.4
   * - SAR kT/C (``sar_uv``)
     - 30.6
     - 25.8
     - 35.1
     - 32.0
     - 35.1
     - 28.4
     - 32.2
     - 29.3

The row is met at every crossing. The highest figure, 143.3 uV rms at
ff_hot_low, is 0.1 uV above ff_hot, because heat and the bcs capacitors
raise the estimate while the supply hardly moves it. The stretch goal is
missed at every crossing, by 3.6 to 33.3 uV, as at tt and ff_hot.

4.3 SAR
~~~~~~~

The ``sar`` bench converts nine differential levels with the SAR back end
alone and its controller co-simulated. The first table gives the codes at
the locked corners and at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 9 9 9 9

   * - Input (mV)
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - -410
     - 41
     - 42
     - 41
     - 42
     - 41
     - 41
     - 41
     - 41
   * - -200
     - 85
     - 85
     - 85
     - 85
     - 85
     - 85
     - 85
     - 85
   * - -7.1
     - 125
     - 125
     - 125
     - 125
     - 125
     - 125
     - 125
     - 125
   * - 3.3
     - 128
     - 128
     - 128
     - 128
     - 128
     - 128
     - 128
     - 128
   * - 101.7
     - 148
     - 148
     - 148
     - 148
     - 148
     - 148
     - 148
     - 148
   * - 200
     - 169
     - 169
     - 169
     - 169
     - 169
     - 169
     - 169
     - 169
   * - 304.9
     - 191
     - 190
     - 191
     - 190
     - 191
     - 191
     - 191
     - 191
   * - 450
     - 221
     - 221
     - 221
     - 221
     - 221
     - 221
     - 221
     - 221
   * - 550
     - 242
     - 241
     - 242
     - 242
     - 242
     - 242
     - 242
     - 242

The second table gives a line fitted to the nine codes as the model bench
fits it (each code taken at the middle of its bin). The slope is in codes a
volt divided by 213.3 (256 codes over 1.2 V), whose ideal is 249/256 =
0.973, because 249 of the 255 units sample the input. The offset is the
input at which the line passes from code 127 to 128, and the last row is
the largest distance of a code from the line.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 9 9 9 9 9

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - Slope (ideal 0.973)
     - 0.982
     - 0.975
     - 0.982
     - 0.977
     - 0.982
     - 0.982
     - 0.982
     - 0.982
   * - Offset (mV)
     - 2.9
     - 2.6
     - 2.9
     - 2.4
     - 2.9
     - 2.9
     - 2.9
     - 2.9
   * - Largest distance from the line (codes)
     - 0.41
     - 0.49
     - 0.41
     - 0.57
     - 0.41
     - 0.41
     - 0.41
     - 0.41

Four of the crossings give the same nine codes as tt and ff_hot. ss_hot
differs from them by one code at -410 mV and at 304.9 mV, as ss_cold does at
those two levels and at 550 mV. The slope lies within 1 % of its ideal
everywhere, which is as close as nine whole codes can show it, and the
offset is about 0.6 of a code.

4.4 Switches
~~~~~~~~~~~~

The stages' bootstrapped switch gave the same figures at every crossing as
in section 3, to the digits given there.

The ``switch`` bench also holds one side of the SAR's bottom-plate sampling:
a bootstrap_gate on its own clock pair and supply, driving the eight NMOS
switches of sar_dac into their plates, with the top plate held on vcm. Its
input is 0 V for three conversions and then vdd. The bench prints the
largest voltage across any terminal pair of the gate cell and its switches,
with the same pairs as for the stages' switch (note "Bootstrapped switch
exceeded vdd with rail inputs"), under names that begin with ``gate_``.
``gate_vcm_oxide_v`` is the oxide of the switches whose plates take vcm. The
table gives these figures at the locked corners and at the crossings,
against vdd as the bound.

.. list-table::
   :header-rows: 1
   :widths: 26 6 8 8 8 8 8 8 8 8

   * - Figure (V)
     - Bound
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - vdd
     - 
     - 1.20
     - 1.08
     - 1.32
     - 1.08
     - 1.08
     - 1.32
     - 1.20
     - 1.20
   * - Largest gate-oxide voltage (``gate_max_oxide_v``)
     - vdd
     - 1.26 missed
     - 1.18 missed
     - 1.37 missed
     - 1.15 missed
     - 1.12 missed
     - 1.38 missed
     - 1.27 missed
     - 1.26 missed
   * - of which the switches on vcm (``gate_vcm_oxide_v``)
     - vdd
     - 1.13
     - 1.03
     - 1.21
     - 1.03
     - 0.99
     - 1.24
     - 1.13
     - 1.13
   * - Largest drain-source voltage (``gate_max_vds_v``)
     - vdd
     - 1.30 missed
     - 1.18 missed
     - 1.38 missed
     - 1.16 missed
     - 1.16 missed
     - 1.44 missed
     - 1.31 missed
     - 1.28 missed
   * - Largest PMOS diffusion to n-well (``gate_max_well_v``)
     - vdd
     - 1.24 missed
     - 1.12 missed
     - 1.37 missed
     - 1.12 missed
     - 1.12 missed
     - 1.38 missed
     - 1.24 missed
     - 1.25 missed
   * - Clock line peak at the gate cell (``gate_clock_peak_v``)
     - none
     - 1.23
     - 1.12
     - 1.35
     - 1.12
     - 1.11
     - 1.35
     - 1.24
     - 1.23
   * - Boosted gate and top plate to substrate (``gate_substrate_v``)
     - none
     - 2.22
     - 2.02
     - 2.40
     - 2.02
     - 1.98
     - 2.42
     - 2.22
     - 2.23

The switches on vcm have a boosted gate of their own, which follows vcm, so
their oxide stays below vdd everywhere. On the input's gate, as first
drawn, they carried the boosted gate against vcm for the whole sampling
phase with the input at vdd: 1.79 V at ff_hot and 1.81 V at the ff_cold
crossing, over the 1.65 V VGS that the SG13G2 Process Specification
(sections 2.1 and 2.2) allows for the thin-oxide devices (note "SAR bottom
switches on vcm over the oxide rating").

Every other pair exceeds vdd by up to 115 mV, as for the stages' switch,
and stays within that rating. The largest drain-source voltage is that of
b0's switch. Its 0.6 um device throws the one-unit plate to about -0.1 V
as it opens, and the input then rises to vdd while the switch is open. The
bench leaves out the bit drivers, which in sar_dac take every plate to
vrefn or vrefp one buffer after the switches open, so the SAR does not see
this pair. The substrate figure is the boosted gate, as for the stages'
switch.


5 Misses
--------

Two bounds that the locked corners meet are missed at a crossing, one of
them a specification row. Stage 2's common mode takes 519 ns to settle at
ff_cold against the 500 ns of the start-up row, one conversion later than
the slowest locked corner (419 ns). OTA1's open-loop gain falls to 61.1 dB
at ss_hot and 60.7 dB at ff_hot_low against its 66 dB budget, while the
locked corners give at least 66.8 dB. Heat and the low supply together take
the gain down, and neither does it alone (67.0 dB at ff_hot, 66.8 dB at
ss_cold). OTA2 keeps at least 61.0 dB there, 1 dB above its own budget. The
stage-1 residue, run later on the sources of section 4, stays within 0.13
mV of its lines at both crossings against its 2 mV row (section 4.1). The
converter's linearity was not run at the crossings.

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
clock and input edges, as at the locked corners (note "Bootstrapped switch
exceeded vdd with rail inputs").

Four figures that are met lie close to their bounds: the comparator noise at
ss_hot (297 uV), the smallest gap at ff_cold (309 ps), the switch's Ron
spread at ff_hot_low (19.5 %) and OTA2's gain at ss_hot and ff_hot_low
(61.1 and 61.0 dB).

With the bottom-plate SAR (section 4), the boosted gates and their
switches exceed vdd in every oxide, drain-source and well pair at every
corner and crossing, by up to 115 mV, as the stages' switch does, and
stay within the 1.65 V rating (section 4.4). The residue row is met at
ss_hot and ff_hot_low and the noise row at every crossing, while the noise
stretch goal of 110 uV rms is missed at every crossing, as at tt and
ff_hot. The SAR has no bound of its own here, and its codes at every
crossing lie within one code of those at the locked corners.
