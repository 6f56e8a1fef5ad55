.. ==========================================================================
.. design_review.rst  Findings against the plan and their coverage
.. ==========================================================================

Design review
=============

The architecture plan was reviewed before design work started, and a second
set of cases came later. R13 to R18 come from a review of the work after
the first landing, R19 was found by the alternating residue bench, R20
by the converter bench's slope row and R21 by the reset test of the
synthesised netlist. The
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
     - Stage 2 has Cs2 = 1.03 Cf2 (gain 2.03). The SAR's top-plate
       parasitic shrinks its LSB, which adds to the span.
     - Converter bench, row ``code_span`` of at least 1030 (1064.50 at tt,
       1059.50 at ss_cold, 1066.25 at ff_hot, extracted stage-1 core, 4 um
       SAR switch). Model code-density run: no missing code and a lowest
       DNL of -0.35, -0.33 and -0.80 LSB at tt, ss_cold and ff_hot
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
     - Ladder units of at most 150 ohm, the cal mux built of bootstrapped
       switches, 4 tracking cycles in each 14-cycle calibration frame, and
       the mux set 6 cycles before tracking starts.
     - Converter bench at every corner prints the calibration level at
       stage 1's input for each of the eight frames (``cal_level*_mv``) and
       the largest difference within a pair (``cal_level_step_uv``): 13.2
       uV at ss_cold, 1.00 uV at tt and 0.22 uV at ff_hot, against 4.5 mV in
       the failing case.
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
     - The converter bench becomes a command bench with the model.
     - Not yet built; the four weight rows stand in ``signoff/pending``.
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
     - The SAR's sampling switch was cut from 16 um to 4 um. Bottom-plate
       sampling with boosted bottom switches, which removes the parasitic's
       share at every corner in the ``sar`` bench, is the next step (note
       "Bottom-plate sampling in the SAR, tried and set aside").
     - Converter bench, row ``converter_slope``: 1.0570, 1.0502 and 1.0592
       at tt, ss_cold and ff_hot, missed and listed in ``signoff/pending``;
       ``sar`` bench at every corner.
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
