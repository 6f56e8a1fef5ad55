.. ==========================================================================
.. design_review.rst  Findings against the plan and their coverage
.. ==========================================================================

Design review
=============

The architecture plan was reviewed before design work started, and a second
set of cases came later. R13 to R18 come from a review of the work after
the first landing, R19 was found by the alternating residue bench, R20
by the converter bench's slope row and R21 by the reset test of the
synthesised netlist. R22 to R27 and R29 to R35 come from a review of the
landings that drew the stage-1 core and built the model, and R28 was found
by the ``switch`` bench's rail run on the bottom-plate SAR. The
table below holds every finding: the case that
fails, its severity, the fix taken and the test or run that covers it. A run
named here is a bench of ``signoff/millrace.toml`` unless stated otherwise,
and "not yet run" means that the part it guards is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Finite OTA gain and settling make the four weights sum to about 764,
       so the code span is about 1019 and codes 0 to 2 and 1021 to 1023 are
       never produced.
     - blocks missing-code row
     - Stage 2 has Cs2 = 1.061 Cf2 (gain 2.061), more than the plan's 1.03
       because the SAR samples 249 of its 255 units (R24).
     - Converter bench, row ``code_span`` of at least 1030 (1039.00 at tt,
       1035.00 at ss_cold, 1041.25 at ff_hot, extracted stage-1 core).
       Model code-density run: no missing code and a lowest DNL of
       -0.45, -0.35 and -0.57 LSB at tt, ss_cold and ff_hot
       (``model``).
   * - R2
     - Weights taken from whole SAR codes are off by up to 1 LSB, which
       costs SNDR margin and the weight rows at random.
     - costs margin
     - Calibration frames make two more SAR decisions of 1/2 and 1/4 LSB
       from series MIM units; weights are kept in quarter LSB and only the
       output is rounded.
     - Converter bench prints the four weights with their fractions
       (at tt: w1_hi 270.25, w1_lo 270.25, w2_hi 137.25, w2_lo 137.50 LSB);
       the controller testbench checks the correction arithmetic with
       known weights. Model SNDR with the weights in quarter LSB: 60.46,
       58.40 and 58.79 dB at tt, ss_cold and ff_hot (``model``).
   * - R3
     - With 375 ohm ladder units a calibration tap charges 2.65 pF with a
       4.5 ns time constant, so the two conversions of a pair sample levels
       4.5 mV apart.
     - blocks weight rows
     - The cal mux built of bootstrapped switches, 4 tracking cycles in
       each 14-cycle calibration frame, and the mux set 6 cycles before
       tracking starts. The ladder's units were first 135 ohm and are now
       about 410 ohm, to cut its drop on the references (R24): the taps
       then settle with about 4.3 ns, 9 time constants in the 40 ns of
       tracking.
     - Converter bench at every corner prints the calibration level at
       stage 1's input for each of the eight frames (``cal_level*_mv``) and
       the largest difference within a pair (``cal_level_step_uv``):
       69.3 uV at ss_cold, 14.4 uV at tt and 16.7 uV at ff_hot,
       against a tenth of an LSB (117 uV) and 4.5 mV in the failing case.
   * - R4
     - At ss_cold a transmission gate at vcm hardly conducts, delaying the
       sample by 3 to 7 ns against the sub-ADC.
     - blocks sampling
     - Headroom rules of the plan, section 3: bootstrapped switches on
       every mid-rail path, split code 0, SAR between vrefp and vrefn,
       top plates reset to vrefn where an NMOS has full drive, comparators
       with a second input pair, L of 0.3 um or more where headroom is short.
     - ``switch`` bench (Ron over 0.3 to 0.9 V) and ``comparator`` bench
       (decision time at 0.6 V common mode), both at ss_cold (Ron at most 85.6 ohm and flat within plus and minus 8.7 % at ss_cold; a 1 mV decision in 1.37 ns at ss_cold).
   * - R5
     - A CMFB refreshed once per conversion from uncharged capacitors needs
       about 1.2 us to settle.
     - may fail start-up rows
     - Phases run during reset and the CMFB is sized to settle in 500 ns.
     - ``startup`` bench at every corner on the extracted stage-1 core
       (cm1_settle_ns at most 379 and cm2_settle_ns at most 419); the
       converter bench starts from a supply ramp.
   * - R6
     - Zero-delay Verilog models of the delay cells remove every
       non-overlap gap in co-simulation.
     - breaks sampling order
     - The controller gives the sequence only; the gap generator runs at
       transistor level from ``cells/phase_gen.sp``, which holds the cells of
       ``rtl/phase_gap.sv``.
     - ``phases`` bench prints the smallest gap (388 ps at ff_hot, 442 ps at tt, 542.5 ps at ss_cold; the converter bench prints min_gap_ps too); the tcltest
       ``phase_cells`` compares the cells and nets of both views.
   * - R7
     - The first SAR decision has 3.7 ns against a 4 ns settling budget.
     - minor
     - Each SAR bit settles in 2 ns; the first decision keeps 3.5 ns after
       the gaps.
     - Converter bench prints ``sar_first_ns``, the time from the SAR's
       sampling switch opening to its first decision: 4.41 ns at ss_cold,
       4.60 ns at tt and 4.67 ns at ff_hot, against the 4 ns budget. The
       settling of the DAC itself within that time is not printed.
   * - R8
     - Forced codes switch the sub-DAC earlier than live codes, so the
       stage-2 weight is about 0.13 LSB off.
     - minor
     - Every sub-DAC switches 2 ns after its strobe through one latch and
       gate, for forced and live codes alike.
     - ``phases`` bench prints the DAC delay (1.66 ns at ff_hot to 2.81 ns
       at ss_cold). ``residue2`` compares stage 2's output for a live and a
       forced code at one input: 0.3 uV apart at tt
       (``live_minus_forced_mv``), against 0.13 LSB (0.6 mV at stage 2's
       output) in the failing case.
   * - R9
     - A stage-1 residue error at the full 2 mV allows about 52 dB of
       SNDR.
     - costs margin
     - The residue is designed to 0.5 mV.
     - ``residue`` bench: 0.004 mV at tt, 0.035 mV at ss_cold and 0.005
       mV at ff_hot, within the 0.5 mV design target at every corner.
       Model SNDR with the stage fits of the ``residue`` deck: 58.40 dB
       or more at every corner (``model``).
   * - R10
     - The converter bench may not fit its time.
     - costs CI margin
     - KLU for transients, one thread, a timed 0.5 us slice, minutes set
       from that timing.
     - Run times in the datasheet, section 7, and
       doc/notes/converter-runtime.rst. See R13.
   * - R11
     - A rail input puts the boosted gate near 2.5 V and the discharge
       device near 1.6 V.
     - minor, reliability
     - A protection device gated by the top plate leads the cascoded gate
       discharge path, and the gate is precharged from vdd at turn-on, so
       the bottom plate stays near vss.
     - ``switch`` bench at every corner with the input at 0 V and at vdd
       (still open: the largest pair is 1.37 V at ff_hot, 1.16 V at ss_cold
       and 1.27 V at tt, at clock and input edges for at most 0.56 ns, where
       the clock line itself reaches 1.35, 1.13 and 1.25 V. The boosted gate
       and top plate reach 2.40 V to the substrate at ff_hot, and only an
       isolated p-well would lower the NMOS part).
   * - R12
     - A sub-ADC comparator that resolves after the sub-DAC has switched
       changes its output, and a register reading it later adds a weight
       that the sub-DAC never subtracted.
     - fails about one conversion in 10,000
     - Each decision is captured once, in a latch of the gap generator that
       closes when the sub-DAC is enabled; the sub-DAC and the controller
       both read that latch.
     - ``phases`` bench with a late decision (a comparator output that changes 5 ns after the strobe leaves the latched code unchanged at every corner; a change just after the latch closes (2.3 ns) was not simulated).
   * - R13
     - At 1,310 s a simulated microsecond the converter bench takes 78.6
       minutes a corner, and with the residue bench in two configurations
       and the model's block decks, signoff/ comes to about 440 CPU-minutes.
     - blocks CI
     - xtrtol = 7 in the converter deck, reset released at
       100 ns, 16 residue levels instead of 31, a time-out on every bench.
     - Converter bench: 55 to 60 minutes a corner at reltol 1e-4 with seven
       other runs on eight cores on the schematic core, and 72 to 78 minutes
       on the extracted core with two to five, against the 25-minute
       target, so the target is missed and listed in ``signoff/pending``; reltol 3e-4 took
       37 to 39 minutes but stopped on a too-small timestep in two runs of
       nine. CPU-minutes of every bench
       in the datasheet, section 7.
   * - R14
     - Once OTA1 is drawn, a fault patched into ``cells/ota1.sp`` no longer
       changes what the benches simulate, and the faults check fails.
     - blocks the faults check
     - The circuit fault shortens OTA2's zero resistor, which stays a
       schematic; the drawn core gets a layout fault of its own.
     - Faults check of ``signoff run``: ``ota2_zero_resistor`` moves
       ``ota2_phase_margin`` to 55.5 deg at ff_hot, and the layout fault
       ``array_unit_on_sampling_net`` fails the core's LVS.
   * - R15
     - A bench cannot cut a net inside a flat extraction, so OTA1's loop
       could not be broken on the drawn core.
     - blocks the stability row on layout
     - The core has separate pins for OTA1's outputs and for the feedback
       and CMFB side, and for the CMFB output and OTA1's cmc input, joined
       in ``mdac1``.
     - Stability bench on the extracted core at every corner: OTA1's
       phase margin at least 62.1 deg and the CM loop's 110.7 deg
       (doc/mdac1_core.rst).
   * - R16
     - The converter bench is a plain deck, so it cannot run the model's
       block decks on the netlists that signoff simulates.
     - blocks the agreement rows
     - The converter bench is a command bench (``measure/converter_bench.tcl``)
       that builds its decks from signoff's corner header and cell
       netlists, runs the transistor deck and, beside it, the model's own
       decks and calibration, and prints each weight's difference.
     - Rows ``weight_stage1_high`` to ``weight_stage2_low`` at every corner:
       +0.25 to -0.50 LSB (converter bench, one ``signoff sim`` run a
       corner).
   * - R17
     - A change to the bootstrapped switch after drawing means drawing the
       core again.
     - costs a session
     - The switch's overstress fix landed before its devices were drawn.
     - LVS of the core in ``signoff/mdac1_core.toml``: the drawing of the
       settled switch matches, and the layout fault (an array unit joined to
       the sampling net) fails it.
   * - R18
     - While stage 2 tracked, OTA2's first stage rested where the previous
       hold left it (up to +-134 mV), and its input pair's gate-drain
       capacitance carried that into the sampled charge: +-13 mV at stage
       2's output and unequal stage-2 weights.
     - blocks the converter's linearity
     - Each OTA's first stage is equalised while its stage tracks, and stage
       1 shorts its outputs as stage 2 does (doc/notes/stage-memory.rst).
     - ``residue2`` at tt: memory 0.002 mV (29.85 mV before), +1 and -1
       steps 2.5 uV apart (8.2 mV before). Converter bench: 0.87, 1.20 and
       0.59 LSB at tt, ss_cold and ff_hot (4.30, 8.93 and 2.10 before).
   * - R19
     - At ss_cold the input step at the start of tracking kicked stage 1's
       top plates by about 0.2 V, and the 2 um reset switches left 21 to 27
       mV of it at the sample: 64.5 mV of residue deviation against 2 mV.
     - blocks the residue row
     - Reset switches 10 um wide in two fingers (doc/notes/residue-ramp.rst).
     - ``residue`` bench with alternating levels: 0.035 mV at ss_cold, with
       0.065 mV of memory.
   * - R20
     - The SAR samples on its top plates, so its DAC steps reach the
       comparator divided by the array plus the top plates' parasitic while
       the input is not: the converter's slope was 1.063 to 1.076 codes per
       ideal LSB, and it moved over the corners with the parasitic.
     - fails the project's slope row
     - The SAR samples on its bottom plates through switches with boosted
       gates, so the input and every DAC step see the binary array alone
       (note "Bottom-plate sampling in the SAR"). See R24.
     - Converter bench, row ``converter_slope`` (R24); ``sar`` bench at
       every corner and crossing: 0.9818, 0.9745 and 0.9818 of 256 codes
       over +-0.6 V at tt, ss_cold and ff_hot, against 0.973 for 249 of
       255 units and 1.0338 to 1.0365 with top-plate sampling.
   * - R21
     - The cycle counter has no reset. In four-state simulation of the
       synthesised netlist its unknown start never resolves, so every
       output stays unknown (60,106 unknown output bits in the ``reset``
       bench's netlist run).
     - simulation only
     - None in this release: silicon starts the counter at some count and
       the sequence wraps within one frame. The netlist run is repeated with
       the counter given a count at the first edge.
     - ``reset`` bench: 0 unknown outputs in 1,393 cycles on the RTL
       (row ``reset_unknowns``) and in 1,394 on the netlist given a
       power-up count; the plain netlist figure is printed beside them.
   * - R22
     - Once the core's layout key was in ``signoff/millrace.toml``, its
       residue row and the core's own ``residue_extracted`` row ran the
       same deck on the same extraction at the same corners, 23 to 25
       minutes a corner each.
     - costs CI time
     - The row stands only in the core's configuration. The ``residue``
       bench stays in ``signoff/millrace.toml`` for ``signoff sim``, and
       ``signoff run`` leaves it out there, since no row reads it.
     - Row ``residue_extracted`` of ``signoff/mdac1_core.toml`` at every
       corner; CI's log lists the millrace ``residue`` bench as not run.
   * - R23
     - The model takes its stage fits from the residue deck, whose ladder
       drew 5.8 mV off the references, and its SAR LSB from the ``sar``
       deck without a ladder, so its weights lay 1.75 to 2.75 LSB below the
       transistors' at ss_cold.
     - fails the agreement rows
     - The model takes both stage fits and the SAR from one deck of its
       own, ``model_chain``: the converter's top cell with its ladder on
       the 10 ohm references, OTA2 driving the SAR and the controller
       co-simulated, ten levels, no correction factor (note "The model's
       weights lay below the transistors'"). The SAR's LSB comes from its
       codes; a fit on its top plates put the weights up to 2.25 LSB low,
       for a reason not found.
     - Converter bench, rows ``weight_stage1_high`` to
       ``weight_stage2_low``: model less transistors +0.25 to -0.50 LSB at
       tt, ss_cold and ff_hot.
   * - R24
     - At a slope of 1.057 codes per ideal LSB the output reached code 1023
       at +0.566 V at tt, 5.6 % inside full scale. The top plates'
       parasitic, the comparator's kickback at its first clock edge and
       the ladder's drop on the references each raised the SAR's codes a
       volt. Normalising the gain digitally would lose end codes.
     - fails the project's slope row
     - Bottom-plate sampling in the SAR with boosted bottom switches, the
       plates of b2 and b1 on vcm while the others track (249 of 255
       units), Cs2 = 1.061 Cf2, and ladder units three times as long
       (note "Converter missed its DC linearity rows", section 4).
     - Converter bench, rows ``converter_slope`` (1.0128, 1.0072
       and 1.0145 at tt, ss_cold and ff_hot) and ``code_span``; the
       bench prints the usable full scale read from the fitted line,
       -0.592 to +0.590 V at worst (ff_hot) (datasheet, section 4).
   * - R25
     - A co-simulated controller writes ctrl.vcd into its working folder,
       and the model bench's three ``sar`` decks all wrote one file in the
       project's root, so decks side by side would read a mixed dump.
     - wrong record and power
     - Every ngspice process of the converter and model benches runs in a
       folder of its own under the bench's run folder
       (``measure/model_run.tcl``). The converter's post reads the dump of
       its transistor folder, checks that it holds twelve conversions after
       calibration, and that its last conversion lies within one frame of
       the deck's stop time.
     - Converter bench at every corner (raw record and controller power
       from the transistor folder's dump); ``model`` bench.
   * - R26
     - A circuit fault judged by a model row would rerun the model bench at
       every corner after the converter, about 110 minutes of wall time.
     - blocks CI
     - No fault is planted on a model row, and the second circuit fault has
       left ``signoff/pending``. That the model's figures follow the
       circuit is shown by a scratch run at a review instead: with both
       halves of stage 2's feedback capacitor at one unit instead of two
       (``cells/mdac2.sp``), the model bench at tt fitted a stage-2 gain of
       3.04 instead of 2.026 and gave 25.8 dB, an INL of 26.1 LSB and 16
       missing codes, against 60.46 dB, 0.27 LSB and none ("millrace-adc design review
       of the architecture plan", R26). That scratch run was not repeated on the model's
       new chain deck.
     - The design review's scratch run.
   * - R27
     - The run-time table gave ngspice's analysis time, which is elapsed
       time, as CPU time, and Magic's extraction holds every finger as its
       own device (470 MOS in the core against 194 in its schematic).
     - wrong figures
     - The datasheet's run-time table says that its figures are wall
       times, with ngspice's accepted timepoints beside them, and the README
       gives a clean-clone CI run's wall time and CPU time (user and system
       time of ``.ci/run`` and its children). An extraction that merges
       fingers was not attempted.
     - Datasheet, section 7; README, running it.
   * - R28
     - The switches of b2 and b1 took vcm but shared the input's boosted
       gate, which rises to about vdd above the input: with the input at
       vdd they held 1.76 V gate to source for the whole sampling phase at
       ff_hot (1.79 V peak, 1.81 V at the ff_cold crossing), over the kit's
       1.65 V rating.
     - reliability
     - A third bootstrap_gate follows vcm and drives those four switches
       alone (note "SAR bottom switches on vcm over the oxide rating").
     - ``switch`` bench, rail run (``gate_vcm_oxide_v``): 1.13, 1.03 and
       1.21 V at tt, ss_cold and ff_hot, and every crossing in
       doc/crossings.rst.
   * - R29
     - Each weight is measured once, so a power-up's SNDR is one draw of the
       weights' measurement noise. With 1,000 fixed-seed draws a corner on
       the model, the review put 2, 3 and 18 power-ups below 56 dB at tt,
       ss_cold and ff_hot ("millrace-adc design review of the architecture
       plan", R29).
     - fails the model rows on some power-ups
     - Not yet built. Each forced-code measurement is to be averaged over N
       conversions, with the weights kept finer than a quarter LSB. The
       model rows are judged on the worst over the converter bench's
       fixed-seed noise draws.
     - Not yet run. The converter bench prints no model figures yet, and
       the four model rows stand in ``signoff/pending``, the SNDR row
       missed as built (note "The model's SNDR fell below 56 dB on some
       power-ups").
   * - R30
     - Behind stage 1 (``residue2``, ss_cold) stage 2's common mode stays
       within 10 mV of vcm only from about 720 ns. The startup bench drives
       stage 2 alone.
     - start-up at power-up
     - Cause not yet found.
     - Not yet run on the chain (``chain_cm2_settling`` in
       ``signoff/pending``).
   * - R31
     - OTA1 keeps 62.0 deg of phase margin at ff_hot on the extracted core
       against 60 deg, because the drawn wiring loads each output with about
       215 fF. Stage 2 and the SAR still carry wire estimates that the drawn
       core showed 7 to 10 times low.
     - margins at risk
     - Not yet built. Stage 2's core and the SAR array are to be drawn, and
       OTA1 compensated for at least 65 deg on the extraction.
     - ``stability`` at every corner on the extracted stage-1 core; not yet
       run at the crossings on the extracted cores.
   * - R32
     - An input held at its level before the supplies drives about 1 mA
       into the unpowered switches' junctions and pulls the ladder's inner
       nodes to 0.25 V. The benches ramp their inputs with the supplies, so
       no run shows a driven input at power-up.
     - power sequencing
     - Not yet built. A power-up and a power-down with the input at both
       rails, and the injected current, are to be given in the datasheet.
     - Not yet run.
   * - R33
     - Drawing stage 2 would leave the fault ``ota2_zero_resistor`` editing
       a schematic that no bench reads. Two more drawn cores bring
       ``residue2`` and ``sar`` into CI. A merged-finger extraction could
       drop OTA1's output load, and a logic bench without the model's noise
       passes a truncated mean.
     - blocks the faults check and CI
     - Not yet built. Stage 2 and the SAR array are not drawn, and no
       merged-finger extraction or averaging exists.
     - Not yet run.
   * - R34
     - A power-down could stop the clock mid-frame and resume on an
       unsettled chain, weights written back would be overwritten by the
       calibration at every release of ``rst_n``, and the kit's clock-gate
       cells are dont_use.
     - wrong codes after a power-down
     - Not yet built. The converter has no power-down mode.
     - Not yet run.
   * - R35
     - At tt a coherent -1 dBFS sine of 31 cycles in 64 frames through the
       transistors after calibration gave 58.05 dB, against 59.26 dB from
       the model with its noise off and the same weights. 14 of 64 codes
       differed by one ("millrace-adc design review of the architecture
       plan", R35).
     - model fidelity
     - Not yet built. Transistor sines near Nyquist and at a low frequency
       are to be compared code by code with the model.
     - Not yet run.
