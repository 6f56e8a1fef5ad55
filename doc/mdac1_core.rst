.. ==========================================================================
.. mdac1_core.rst  Drawn stage-1 core
.. ==========================================================================

Drawn stage-1 core
==================

1 Design
--------

``mdac1_core`` is the drawn part of stage 1. It holds OTA1 with its
first-stage equaliser, the switched-capacitor CMFB, the cap_cmim sampling
and feedback array, the six bootstrapped sampling switches, the two
bootstrapped feedback switches, the bootstrapped output short, the two
top-plate reset switches and the eight sub-DAC switches. ``mdac1`` keeps the
cal mux, sub-ADC1, the phase drivers and the sub-DAC gate drivers around it.
The schematic is ``cells/mdac1_core.sp``, and ``make layout`` draws
``build/layout/mdac1_core.gds`` with ``layout/mdac1_core.tcl`` in Magic from
the kit's device generators. Every device inside the core has the size that
the schematic gives it.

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
     - OTA1 outputs and the output short, the residue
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

Devices sit in rows. From the bottom, these are four rows of sampling and
feedback switches with their boost capacitors, the sub-DAC switches, the
CMFB with its capacitors, the output short with its boost capacitor, OTA1's
Miller capacitors and devices, its input pair, the reset switches and the
array. Every terminal leaves its device on a Metal2 stub (Metal4 below a
capacitor) into the channel under or over its row. Each net has one Metal3
track in a channel, and each track ends on the net's Metal4 spine in the
left or right field. Rows and lines of capacitors are centred and drawn in
mirror order, and devices left of the centre are wired as mirror images.

The sampling and feedback array is made of 20 um units in four columns and
two rows inside a ring of 16 dummies tied to vss. Each Cf takes two
diagonal corners of the inner block, so both share its centre, and each
single Cs half of one side is point-symmetric to the same half of the other
side. OTA1's input pair is drawn as twelve fingers of 12.5 um per device
(fifteen of 10 um in the schematic) in six two-finger units, placed as a
two-row checkerboard with one common centroid.

The first-stage equaliser stands at the centre of OTA1's NMOS row as three
fingers of 4 um, so o1a and o1b each take two of its strips. The output
short is the only switch on its row, centred under the Miller capacitors.
Each reset switch is two fingers of 5 um beside the array.

4 Verification
--------------

The core's own configuration, ``signoff/mdac1_core.toml``, runs the kit's
KLayout DRC deck, LVS against the schematic and the residue testbench on
the extracted core at tt, ss_cold and ff_hot. The schematics carry estimated
wire loads for the schematic benches, and LVS refuses those, so
``make layout`` also writes copies without them under ``build/lvs/``, which
LVS compares with the layout. The residue testbench takes the core from its
extracted netlist and every other block from its schematic.

The drawing gives the results below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck
     - 0 errors
   * - LVS
     - match
   * - Area
     - 275.8 x 630.1 um (0.174 mm2)
   * - Extracted wiring capacitance
     - 7.10 pF

Extraction gives the capacitance below on the nets of the differential
path, each summed over every coupling of the net.

.. list-table::
   :header-rows: 1

   * - Net, p side
     - fF
     - Net, n side
     - fF
   * - gp
     - 147.6
     - gn
     - 174.0
   * - outp
     - 216.3
     - outn
     - 215.1
   * - xota_o1a
     - 165.2
     - xota_o1b
     - 161.4
   * - bap
     - 164.4
     - ban
     - 172.2
   * - bbp
     - 116.0
     - bbn
     - 114.9
   * - bfp
     - 145.6
     - bfn
     - 144.5
   * - sensep
     - 144.8
     - sensen
     - 142.1

The summing nodes differ by 26 fF. The n side couples more to vdd, vrefn
and the input pair's tail, where its tracks lie next to theirs in the
channels around the input pair and the reset switches. This is 1 % of the
2.4 pF on each summing node, and it changes the gain of the two halves, not
their linearity.

The residue testbench was run by ``signoff sim`` on the extracted core, one
corner at a time, on a machine shared with six other simulations. The table
gives the largest deviation of the residue from its line in a sub-DAC
segment, against the limit of 2 mV, and the cost of each run as ngspice
counts it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Deviation (mV)
     - Accepted timepoints
     - Iterations
     - ngspice time (s)
   * - tt
     - 0.0097
     - 20,818
     - 102,461
     - 1,641
   * - ss_cold
     - 0.1402
     - 20,960
     - 107,731
     - 1,490
   * - ff_hot
     - 0.0115
     - 20,733
     - 97,726
     - 1,365

The row is met at every corner. The worst deviation is at ss_cold, in the
middle segment, where the level taken after +0.5 V and the one taken after
-0.5 V differ by 0.25 mV.

5 Loops on the extracted core
-----------------------------

``signoff/millrace.toml`` gives the core its layout key, so the
``stability`` and ``startup`` benches there take it from its extracted
netlist, and each run's log names only bias, OTA2, the stage-2 CMFB and the
standard cells as schematics. The stability bench holds the core in hold
with the sub-DAC at d1lo high and d1hi low, and breaks OTA1's loop between
outp/outn and sensep/sensen with a series source and a shunt current on each
side. It breaks the CMFB alone a second time between cmc_out and cmc_in.
The summing nodes, cmc and the boosted gates of the two feedback switches
float at DC, so 1 GH chokes give them the levels that charge gives them in
the circuit. The startup bench joins the pins as ``mdac1`` does and samples
vcm on both sides.

The table gives each figure on the extracted core next to the figure of
the earlier bench, which built stage 1 from the schematic OTA, CMFB and
discrete capacitors without its switches. Each comes from one
``signoff sim`` run a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - OTA1 phase margin in hold, extracted (deg)
     - 60
     - 65.8
     - 70.6
     - 62.1
   * - OTA1 phase margin in hold, schematic (deg)
     - 60
     - 69.7
     - 73.2
     - 66.4
   * - OTA1 loop crossover, extracted (MHz)
     -
     - 27.4
     - 28.5
     - 27.3
   * - CM loop phase margin at the outputs, extracted (deg)
     - 45
     - 110.7
     - 111.4
     - 110.8
   * - CM loop phase margin at the outputs, schematic (deg)
     - 45
     - 109.0
     - 110.1
     - 108.5
   * - CMFB phase margin at cmc, extracted (deg)
     -
     - 106.2
     - 106.9
     - 105.7
   * - CM start-up, extracted (ns)
     - 500
     - 279
     - 379
     - 279
   * - CM start-up, schematic (ns)
     - 500
     - 279
     - 279
     - 279
   * - Output common mode at the last sample, extracted (mV)
     -
     - 2.6
     - 8.2
     - -1.7
   * - Output common mode at the last sample, schematic (mV)
     -
     - 0.3
     - 4.7
     - -2.8

Every row is met at every corner. OTA1 loses 3 to 4 deg of phase margin on
the layout, and ff_hot keeps 2.1 deg above the limit. The start-up figure
moves in steps of one 100 ns frame. At ss_cold the output common mode rests
8.2 mV from vcm on the extracted core, against 4.7 mV on the schematic
bench, so it enters the 10 mV window one frame later.

Two more runs at ff_hot place the loss of phase margin. The same bench
with the core's schematic gives 66.8 deg at a crossover of 30.4 MHz, so the
switches that the bench now keeps in the loop cost nothing, and the drawn
wiring, about 215 fF on each output against the 30 fF estimated, takes the
4.7 deg. The chokes put the feedback switches' gates 0.85 vdd above their
input. At 0.81 vdd, the low end of what the switch reaches, the margin is
62.07 deg against 62.10 deg.
