.. ==========================================================================
.. datasheet.rst  millrace-adc datasheet
.. ==========================================================================

millrace-adc datasheet
======================

1 Description
-------------

millrace-adc is a 10-bit, 10 MS/s pipelined-SAR ADC for a microcontroller's
analog input, on IHP SG13G2 with sg13_lv devices at 1.2 V. Two 1.5-bit stages
with a gain of two lead an 8-bit SAR. At every release of reset the converter
measures the weight of stage 2 and then that of stage 1 with its own back end,
and digital correction applies the measured weights, so the capacitors are
sized for kT/C noise rather than matching. Every figure below names its view
(schematic, transistors with the controller co-simulated, or RTL) and the
bench and corner that produced it. Figures are from single runs of
``signoff sim`` on the committed sources unless the row says otherwise.

2 Pins
------

The top level ``cells/millrace_adc.sp`` has the pins below; the controller
``rtl/millrace_ctrl.sv`` connects to the pins in the second group.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - in
     - input, 0.3 to 0.9 V per side around vcm, 1.2 Vpp differential full scale
   * - vrefp, vrefn, vcm
     - in
     - 0.90 V, 0.30 V and 0.60 V, decoupled on die by 10 pF of MIM each
   * - ibias
     - in
     - 10 uA into the pin
   * - clk
     - in
     - 100 MHz, 50 % duty
   * - vdda, vddd, vss
     - supply
     - 1.08 to 1.32 V analog and logic supplies, ground
   * - seq1, seq2, seq3, sar_en
     - in
     - sequence from the controller
   * - force1, f1hi, f1lo, force2, f2hi, f2lo
     - in
     - forced sub-DAC codes for calibration
   * - mux0 to mux4
     - in
     - cal mux select: input, +75 mV, -75 mV, +150 mV, -150 mV
   * - q9 to q0
     - in
     - SAR DAC bits, then the half- and quarter-LSB units
   * - d1hi, d1lo, d2hi, d2lo
     - out
     - decisions captured 2 ns after each sub-ADC strobe
   * - cmp
     - out
     - SAR comparator decision

The controller's own outputs are ``dout[9:0]``, ``dvalid``, ``cal_done`` and
``wdata[11:0]``, which shows w1_hi, w1_lo, w2_hi or w2_lo in quarter LSB for
``wsel`` = 0, 1, 2 or 3.

3 Operation
-----------

3.1 Conversion
~~~~~~~~~~~~~~

A conversion takes 10 clock cycles. Stage 1 tracks for two cycles and
amplifies for eight, stage 2 amplifies for two and tracks stage 1 for eight,
and the SAR tracks stage 2 for two cycles and then makes eight decisions at
the falling clock edges. A sample's code appears on ``dout`` with a one-cycle
``dvalid`` pulse at the second cycle of the second frame after the sample.
The output code is

    dout = clip(round(512 + (SAR - 128) + w2(D2) + w1(D1)), 0, 1023)

with w(+1) = w_hi, w(-1) = -w_lo and w(0) = 0, each weight held in quarter
LSB.

3.2 Calibration
~~~~~~~~~~~~~~~

Calibration starts at the first frame boundary 64 cycles after the release of
``rst_n`` and takes nine frames of 14 cycles. The cal mux puts a ladder level
on the stage-1 input, the stage under measurement is forced to adjacent codes
through the same latch and gate as a live decision, and the SAR adds a half-
and a quarter-LSB decision. Stage 2 is measured at +-75 mV with stage 1 held
at code 0, then stage 1 at +-150 mV with stage 2 live and corrected.
``cal_done`` rises 2175 ns after the start of a run whose reset is released
at 100 ns.

4 Performance
-------------

The table gives the whole converter's figures from the ``converter`` bench
(transistors, controller co-simulated in Icarus) at each corner, one
``signoff sim`` run a corner of the committed circuit, with the stage-1
core extracted from its layout and the deck at reltol 1e-4. The linearity
figure is the largest distance of the twelve DC levels' codes from their
fitted line after calibration. Power is that of every bench source over
eleven whole conversions plus the controller's power from OpenSTA with the
run's own activity. OpenSTA takes the controller's share on the synthesised
netlist of ``make synth``, which has no clock tree and no wiring, so the
routed controller's 41 clock buffers and its wires are not in the figure
(section 6.3). The bench (``measure/converter_bench.tcl``) runs the
transistor deck in one ngspice process and, beside it, the model's own
decks and the model's calibration in Icarus at the same corner (section
6.1), each ngspice run in a folder of its own, and prints each weight of
the model less the transistors' weight. The post checks that the
controller's activity dump holds twelve conversions after calibration and
that its last conversion lies within one frame of the run's stop time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - DC linearity (LSB)
     - 2 at tt, 3 at every corner
     - 0.65
     - 0.66
     - 0.68
   * - Power (mW)
     - 4 at tt
     - 2.33
     - 1.88
     - 2.79
   * - of which the controller, OpenSTA on the synthesised netlist (mW)
     - 
     - 0.98
     - 0.78
     - 1.19
   * - Weight w1_hi / w1_lo (LSB)
     - 
     - 259.75 / 258.75
     - 258.25 / 257.50
     - 260.75 / 259.50
   * - Weight w2_hi / w2_lo (LSB)
     - 
     - 132.75 / 132.75
     - 132.00 / 132.25
     - 133.00 / 133.00
   * - Model's weight w1_hi / w1_lo, same bench (LSB)
     - 
     - 260.00 / 259.00
     - 258.25 / 257.00
     - 260.25 / 259.25
   * - Model's weight w2_hi / w2_lo, same bench (LSB)
     - 
     - 132.75 / 133.00
     - 132.00 / 132.00
     - 132.75 / 133.00
   * - Model less transistors, w1_hi / w1_lo (LSB)
     - +-2
     - +0.25 / +0.25
     - 0.00 / -0.50
     - -0.50 / -0.25
   * - Model less transistors, w2_hi / w2_lo (LSB)
     - +-2
     - 0.00 / +0.25
     - 0.00 / -0.25
     - -0.25 / 0.00
   * - Code span, 255 plus the four weights
     - 1030 (design review)
     - 1039.00
     - 1035.00
     - 1041.25
   * - Slope of the fitted line (codes per ideal LSB)
     - 1.00 to 1.02 (project)
     - 1.0128
     - 1.0072
     - 1.0145
   * - Offset of the fitted line (LSB)
     - +-4 (project)
     - -0.33
     - -0.74
     - -0.17
   * - Usable full scale, low end (V)
     - 
     - -0.5926
     - -0.5954
     - -0.5918
   * - Usable full scale, high end (V)
     - 
     - +0.5911
     - +0.5948
     - +0.5899
   * - Smallest non-overlap gap in a normal frame (ps)
     - 300
     - 440.3
     - 540.4
     - 384.9
   * - Smallest gap at the switches' own gates (ps)
     - 300
     - 522.6
     - 723.0
     - 415.8
   * - SAR sample to first decision (ns)
     - 4 (design review)
     - 4.68
     - 4.56
     - 4.74
   * - Calibration level, largest change within a pair (uV)
     - 117 (a tenth of an LSB)
     - 14.4
     - 69.3
     - 16.7

Both linearity rows, the slope, the code span and the four weight rows are
met at every corner; no weight of the model lies more than 0.50 LSB from
the transistors' (note "The model's weights lay below the transistors'").
The usable full scale is read from the fitted line, as the differential
inputs at which it reaches codes -0.5 and 1022.5, because the twelve levels
stop at +-0.55 V. The output therefore clips within 1.7 % of the
specification's +-0.6 V at every corner, which is the gain error of 0.7 to
1.5 % that keeps every end code (design review, R1 and R24).

The slope is set by stage 2's gain surplus (Cs2 = 1.061 Cf2), by the
SAR's sampling of 249 of its 255 units on their bottom plates, and by the
reference on chip, which the ladder's 92 uA leaves 1.8 mV low through the
package's 10 ohm. The note "Converter missed its DC linearity rows"
(section 4) records each attempt on it. The controller's Liberty is the
kit's at the corner's process and supply. The kit has no library at -40 C
for the slow process or at 85 C for the fast one, so ss_cold reads the
125 C slow library and ff_hot the -40 C fast one, and only the tt power,
which the row binds, is taken at its own temperature.

``make mismatch`` runs the converter bench at tt with three fixed mismatch
seeds of the kit's models, which vary the capacitors, the OTAs and the
comparators. The table gives each seed's figures on an earlier circuit,
with top-plate sampling in the SAR and the 16 um SAR switch, and it has
not been run on the committed circuit. Seeds 1 and 3 ran at
reltol 3e-4 on the schematic core. Seed 2 stopped at 1.29 us on a too-small
timestep at 3e-4, and its deck was run again at 1e-4 with the same seed.

.. list-table::
   :header-rows: 1

   * - Seed
     - DC linearity (LSB)
     - w1_hi / w1_lo (LSB)
     - w2_hi / w2_lo (LSB)
     - Offset (LSB)
     - Slope
   * - 1
     - 0.97
     - 269.00 / 269.00
     - 136.75 / 137.75
     - -2.17
     - 1.063
   * - 2
     - 0.83
     - 269.50 / 269.50
     - 136.75 / 137.00
     - -1.25
     - 1.062
   * - 3
     - 1.17
     - 271.50 / 270.25
     - 137.75 / 137.75
     - 1.75
     - 1.068

Calibration keeps the DC error within 2 LSB with every seed. Mismatch moves
the weights by up to 1.25 LSB and the offset by up to 2.2 LSB, both of which
calibration and the fitted line absorb.

The stage-1 residue on the extracted core lies within 0.0097 mV of its
segment lines at tt, 0.1385 mV at ss_cold and 0.0118 mV at ff_hot
(``residue`` of ``signoff/mdac1_core.toml``). Stage 2 alone lies within
0.0090, 0.0247 and 0.0399 mV of its lines at tt, ss_cold and ff_hot, with
0.0032, 0.0067 and 0.0676 mV of memory against the 0.5 mV it is designed
to, and +1 and -1 steps 15, 202 and 14 uV apart (``residue2``). At
ss_cold stage 2's output common mode settles slowly in that bench, 29 mV
below vcm at its first level and within 10 mV only from about 720 ns, and
the circuit before the bottom-plate SAR put that first level 3.75 mV off
its line. The cause is not yet found, and the item stands in
``signoff/pending``.

5 Blocks
--------

The figures of each block come from its own bench at tt, ss_cold and
ff_hot, one run each of the committed circuit. The threshold errors and
the ladder's power come from the ``thresholds`` deck that the ``model``
bench runs without mismatch. The ``comparator`` and ``phases`` figures come
from runs before the SAR moved to bottom-plate sampling, which changes
neither cell.

The table gives each block's budget from the design plan and the figure that
its bench printed at tt, ss_cold and ff_hot (schematic view).

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 12 12 12

   * - Figure
     - Budget
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - Bootstrapped switch Ron, worst over 0.3 to 0.9 V (ohm)
     - 100
     - ``switch``
     - 58.0
     - 85.6
     - 52.5
   * - Ron spread over 0.3 to 0.9 V, (max - min) / mean (%)
     - 20
     - ``switch``
     - 10.0
     - 17.3
     - 14.3
   * - Largest gate-oxide voltage, rail inputs (V)
     - vdd
     - ``switch``
     - 1.27
     - 1.16
     - 1.37
   * - Largest drain-source voltage, rail inputs (V)
     - vdd
     - ``switch``
     - 1.24
     - 1.12
     - 1.36
   * - Boosted gate and top plate to substrate, rail inputs (V)
     - none
     - ``switch``
     - 2.23
     - 2.02
     - 2.40
   * - SAR boosted gate and bottom switches, largest pair, rail inputs (V)
     - vdd
     - ``switch``
     - 1.30
     - 1.18
     - 1.38
   * - SAR switches on vcm, gate oxide, rail inputs (V)
     - vdd
     - ``switch``
     - 1.13
     - 1.03
     - 1.21
   * - Comparator decision time, 1 mV at 0.6 V common mode (ns)
     - 1.5
     - ``comparator``
     - 0.72
     - 1.37
     - 0.46
   * - Comparator noise, estimate from .noise (uV rms)
     - 300
     - ``comparator``
     - 274
     - 198
     - 371
   * - Comparator power at 100 MHz (uW)
     - 25
     - ``comparator``
     - 48.7
     - 41.3
     - 56.7
   * - Sub-ADC1 threshold error without mismatch, high / low (mV)
     - 50
     - ``thresholds``
     - -7.1 / 7.1
     - -0.3 / 0.3
     - -2.6 / 2.6
   * - OTA1 open-loop gain, lowest over the swing (dB)
     - 66
     - ``ota``
     - 69.9
     - 66.8
     - 67.0
   * - OTA2 open-loop gain, lowest over the swing (dB)
     - 60
     - ``ota``
     - 69.9
     - 66.8
     - 67.1
   * - OTA1 settling to 0.05 % in the hold configuration (ns)
     - 70
     - ``ota``
     - 34.6
     - 39.5
     - 39.0
   * - OTA2 settling to 0.2 % in the hold configuration (ns)
     - 17
     - ``ota``
     - 13.4
     - 11.1
     - 13.8
   * - OTA1 / OTA2 power (uW)
     - 500 / 700
     - ``ota``
     - 460 / 569
     - 368 / 467
     - 550 / 666
   * - Ladder power (uW)
     - 150
     - ``thresholds``
     - 55.0
     - 50.6
     - 60.3
   * - Smallest non-overlap gap (ps)
     - 300
     - ``phases``
     - 442
     - 542.5
     - 388
   * - Sub-DAC delay after the strobe, larger stage (ns)
     - 2
     - ``phases``
     - 2.05
     - 2.81
     - 1.66

The comparator's power and its noise estimate at ff_hot exceed their
budgets, and so does OTA1's power at ff_hot (550 uW against 500 uW). The
bootstrapped switch exceeds vdd by up to 82 mV (ss_cold) for at most 0.56 ns
at clock and input edges, where the clock line itself overshoots vdd by up to
49 mV, and its boosted gate and top plate reach 2.40 V to the substrate at
ff_hot (doc/notes/switch-overstress.rst). The SAR's boosted gates and
bottom switches exceed vdd by up to 104 mV in the same way, and every pair
stays within the kit's 1.65 V rating (note "SAR bottom switches on vcm over
the oxide rating"). These stay open items.


6 Model and controller
----------------------

6.1 Real-number model
~~~~~~~~~~~~~~~~~~~~~

The model (``model/millrace_model.sv``) carries each stage as its gain, a
third-order term, its offset, the sub-DAC level of each code, both
comparator thresholds and its input-referred noise, and the SAR as its LSB,
its offset and its comparator noise, with fixed seeds. The ``model`` bench
(``measure/model_bench.tcl``) takes every parameter from its own decks at
the same corner (``measure/model_run.tcl``), through the corner's header
and cell netlists, with the stage-1 core extracted, one deck after the
other on one thread each:

- ``model_chain`` gives both stages and the SAR from one run: the
  converter's top cell with its ladder on the package's 10 ohm references,
  OTA2 driving the SAR and the controller's phases and SAR logic
  co-simulated, at ten levels. Stage 1 is fitted from its input to its
  residue at stage 2's sampling instant, stage 2 from that residue to its
  output before the SAR samples it, and the SAR from that output to its
  codes. The calibration levels are the ladder's taps. A reset across every
  frame boundary keeps the controller from starting its calibration (note
  "The model's weights lay below the transistors'").
- ``thresholds`` gives the trip points without mismatch, which stage 2
  shares because both stages use the same sub-ADC cell.
- ``comparator`` and ``noise`` give the SAR comparator's noise and the
  sampled and OTA noise of each stage.

The converter bench runs its own copy of the same decks and calibration
beside the transistors at each corner, and prints the difference of each
weight (section 4).

The controller (``rtl/millrace_ctrl.sv``) then runs with the model in Icarus
(``benches/model_tb.sv``): calibration at power-up, a -1 dBFS sine of 1021
cycles in 2048 samples, and a code-density sine of 131,072 samples that
overdrives both ends by 2 %. ``measure/sine_fit.tcl`` fits the sine with
four parameters (IEEE Std 1241-2001, section 4.1.4.3) and
``measure/code_density.tcl`` takes INL and DNL from the histogram.

The table gives the model's figures, one ``signoff sim`` run of ``model``
a corner on the committed circuit and benches, each with one calibration
with the fixed seeds 101, 202 and 303. The specification's model rows take
the worst over the converter bench's fixed-seed noise draws, each a
power-up calibration followed by its record. With each weight measured
once, as the controller is built, the model's SNDR falls below 56 dB on
some power-ups at ff_hot (design review, R29, and note "The model's SNDR
fell below 56 dB on some power-ups"). The SNDR row is therefore missed as
built, and the table's SNDR figures hold for the fixed seeds alone. The
INL, DNL and missing-code rows are not yet measured over the draws. The converter bench does not
print any of the four figures yet, so the four rows stand in
``signoff/pending``, and ``signoff run`` no longer simulates the ``model``
bench because no row reads it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - SNDR (dB)
     - 56 (59 stretch)
     - 59.69
     - 60.34
     - 59.11
   * - INL (LSB)
     - 1.5
     - 0.38
     - 0.32
     - 0.54
   * - Lowest DNL (LSB)
     - -1
     - -0.17
     - -0.11
     - -0.19
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
   * - Weights w1_hi / w1_lo (LSB)
     - 
     - 260.00 / 259.00
     - 258.25 / 257.00
     - 260.25 / 259.25
   * - Weights w2_hi / w2_lo (LSB)
     - 
     - 132.75 / 133.00
     - 132.00 / 132.00
     - 132.75 / 133.00
   * - Stage 1 and stage 2 gain
     - 
     - 2.0044 / 2.0568
     - 2.0032 / 2.0568
     - 2.0051 / 2.0563
   * - Largest point off the stage fits, stage 1 / stage 2 (mV)
     - 
     - 0.0069 / 0.5409
     - 0.0863 / 0.0809
     - 0.0044 / 0.9698
   * - SAR LSB from its codes / from its top plates (mV)
     - 
     - 4.7653 / 4.8046
     - 4.7950 / 4.8060
     - 4.7637 / 4.8026

The plots below come from the ``model`` run at tt in the table, drawn by
``doc/plots.tcl`` with gnuplot from that run's records (``make plots
RUN=folder``): the output spectrum of the -1 dBFS sine, the DNL and INL of
the code-density run, and the stage-1 residue of the run's ``residue``
deck on the extracted core.

.. image:: model_spectrum.png

.. image:: model_linearity.png

.. image:: stage1_residue.png

The weights are those that the controller measured with the model. The
converter bench computes the same weights from its own copy of the model's
decks beside the transistors (section 4), and they lie within 0.50 LSB of
the transistors' at every corner. All four figures moved from the model's
earlier residue and sar decks (58.06 to 58.37 dB, INL 0.55 to 0.62 LSB,
lowest DNL -0.35 to -0.57 LSB): the SAR's LSB now comes from the chain deck
with the converter's references, which raised the model's weights by 0.25
to 0.75 LSB, and the SNDR moves by about 2 dB with the weights that one
calibration happens to measure, because every weight is measured once, in
quarter LSB, from levels that carry the model's noise. These runs reach
the SNDR stretch row's 59 dB at every corner with one calibration each.
Stage 2's points lie up to 0.97 mV off its fit, against 0.02 mV in the
earlier residue deck, because
the SAR now converts and its array meets stage 2 at each track in the
state of the previous code.

6.2 Controller
~~~~~~~~~~~~~~

The ``logic`` bench runs the controller with the model, noise off, through
calibration and a sweep of 1,500 levels past both ends, with every tenth
level 10 uV either side of a stage-1 threshold, and compares each code with
the model's own transfer and the controller's correction worked out in the
testbench. It also checks the weight read-out in every frame. The ``reset``
bench checks all 49 output bits for X or Z on every cycle after reset, at
power-up, during conversion and during calibration.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - Result
   * - ``logic``
     - failures / checks
     - 0 / at least 1,000
     - 0 / 3,013
   * - ``reset``, RTL
     - unknown outputs / checks
     - 0 / at least 100
     - 0 / 1,393
   * - ``reset``, netlist of ``make synth``
     - unknown outputs / checks
     - 
     - 60,106 / 1,393
   * - ``reset``, netlist with the counter given a power-up value
     - unknown outputs / checks
     - 
     - 0 / 1,394

The cycle counter has no reset, because the sequence must keep running
while ``rst_n`` is low (note "Sequencer counter has no reset"). In four-state
simulation of the synthesised netlist its unknown start never resolves,
since the gates pass X where the RTL's ``if`` loads zero, so every output
stays unknown. Given one count at the first edge, as a powered-up flop has
one, the netlist is clean. Only the RTL figures are rows.

6.3 Controller layout
~~~~~~~~~~~~~~~~~~~~~

The controller is placed and routed by the kit's stock OpenROAD flow at 100
MHz with a 5 % derate (doc/flow.rst). One run of the ``flow`` bench gave
zero routing and antenna violations, 2.80 ns of setup and 0.19 ns of hold
slack at the slow corner and 5.04 ns and 0.066 ns at the fast corner, with
1,299 cells on a core of 47,056 um2.


7 Run times
-----------

The table gives the wall time of every bench that ``signoff run``
simulates, per corner, from one run of each while six to nine other
simulations shared the machine's eight cores. These are wall times, not CPU
times: ngspice's "Total analysis time" (``rusage all``) is elapsed time, and
the model's deck times are taken around each ngspice process. Each ngspice
run holds one thread, so its CPU time is at most its wall time. The
converter, residue and model decks carry their accepted timepoints, since
those do not move with the load. The converter and model rows were timed on
the committed circuit and benches, the others before the SAR moved to
bottom-plate sampling. The ``model`` rows were timed while ``signoff run``
still simulated that bench, which it no longer does. The fault reruns the
stability bench, so its time is taken from that bench. The CPU time of a
whole CI run is in the README.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (min)
     - ss_cold (min)
     - ff_hot (min)
     - Total (min)
     - Time-out (min)
   * - ``converter``, transistor deck, analysis time (accepted timepoints)
     - 51.0 (62,295)
     - 54.4 (62,918)
     - 50.3 (62,453)
     - 155.7
     - 110
   * - ``converter``, beside it: model's ``model_chain`` deck (accepted timepoints)
     - 25.9 (31,848)
     - 27.1 (32,099)
     - 25.1 (31,967)
     - 78.1
     - 
   * - ``converter``, beside it: ``thresholds``, ``comparator``, ``noise`` decks
     - 0.8
     - 0.9
     - 0.9
     - 2.6
     - 
   * - ``model``, ``model_chain`` deck
     - 25.4
     - 29.7
     - 28.0
     - 83.1
     - 
   * - ``model``, ``thresholds``, ``comparator`` and ``noise`` decks
     - 0.6, 0.1, 0.1
     - 0.7, 0.1, 0.1
     - 0.6, 0.1, 0.1
     - 2.5
     - 
   * - ``model`` (whole command, with Icarus, sine and code density)
     - 28.6
     - 32.9
     - 31.1
     - 92.6
     - 100
   * - ``residue`` (extracted core, ``signoff/mdac1_core.toml``), analysis time
     - 20.6
     - 20.0
     - 19.1
     - 59.7
     - 75
   * - ``thresholds``, 30 samples
     - about 24 (47 s a sample)
     - 
     - 
     - 24
     - 15 a sample
   * - ``startup`` (extracted core)
     - 7.9
     - 7.7
     - 7.5
     - 23.1
     - 30
   * - ``stability`` (extracted core)
     - 2.1
     - 2.8
     - 2.6
     - 7.5
     - 15
   * - ``noise``
     - 0.2
     - 0.2
     - 0.2
     - 0.6
     - 20
   * - ``flow`` (two cores, once)
     - 4.5
     - 
     - 
     - about 9 CPU-minutes
     - 15
   * - ``logic`` and ``reset`` (once)
     - under 0.1
     - 
     - 
     - under 0.1
     - 5
   * - fault ``ota2_zero_resistor`` (stability, extracted core, estimated)
     - 2.1
     - 2.8
     - 2.6
     - 7.5
     - 15

The converter bench's two sides run at the same time, so its wall time is
that of its transistor deck plus the post, and it holds two cores for the
first half of it. The converter bench misses its target of 25 minutes a
corner (doc/notes/converter-runtime.rst) and the model bench its 15-minute
aim and the 10 minutes it is held to, because its chain deck carries the
extracted core, both stages and the co-simulated SAR for 1.7 us. All three
stand in ``signoff/pending``. The benches that no row reads (``residue``
and ``residue2`` in ``signoff/millrace.toml``, ``switch``,
``comparator``, ``ota``, ``phases``, ``sar`` and ``demo``) are not run by
``signoff run``. At tt the residue takes the time above, and the others
21.1 (analysis time), 0.3, 0.1, 2.9, 2.6, about 10 and not timed minutes.


8 Open items
------------

Every item that is not met or not built is listed in ``signoff/pending``,
which CI prints.
