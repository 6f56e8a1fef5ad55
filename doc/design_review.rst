.. ==========================================================================
.. design_review.rst  Findings against the plan and their coverage
.. ==========================================================================

Design review
=============

The architecture plan was reviewed before design work started, and a second
set of cases came later. The table below holds every finding: the case that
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
     - Converter bench prints ``code_span`` (1049.25 at tt, 1056.75 at ff_hot, 1029.50 at ss_cold). Model code-density
       run: not yet run.
   * - R2
     - Weights taken from whole SAR codes are off by up to 1 LSB, which
       costs SNDR margin and the weight rows at random.
     - costs margin
     - Calibration frames make two more SAR decisions of 1/2 and 1/4 LSB
       from series MIM units; weights are kept in quarter LSB and only the
       output is rounded.
     - Converter bench prints the four weights with their fractions
       (at tt: w1_hi 261.50, w1_lo 261.75, w2_hi 133.00, w2_lo 138.00 LSB); the controller testbench checks the correction
       arithmetic with known weights. Model SNDR: not yet run.
   * - R3
     - With 375 ohm ladder units a calibration tap charges 2.65 pF with a
       4.5 ns time constant, so the two conversions of a pair sample levels
       4.5 mV apart.
     - blocks weight rows
     - Ladder units of at most 150 ohm, the cal mux built of bootstrapped
       switches, 4 tracking cycles in each 14-cycle calibration frame, and
       the mux set 6 cycles before tracking starts.
     - Stage-1 run at ss_cold alternating forced codes at one level: not
       yet run.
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
     - ``startup`` bench at every corner (cm1_settle_ns 279 and cm2_settle_ns at most 419 at every corner); the converter bench
       starts from a supply ramp.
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
     - Converter bench at ss_cold (the SAR runs there with its real drivers and gap cells; the settling of its first bit is not printed as a figure yet).
   * - R8
     - Forced codes switch the sub-DAC earlier than live codes, so the
       stage-2 weight is about 0.13 LSB off.
     - minor
     - Every sub-DAC switches 2 ns after its strobe through one latch and
       gate, for forced and live codes alike.
     - ``phases`` bench prints the DAC delay (1.66 ns at ff_hot to 2.81 ns at ss_cold). Stage-2 run
       comparing live and forced residues: not yet run.
   * - R9
     - A stage-1 residue error at the full 2 mV allows about 52 dB of
       SNDR.
     - costs margin
     - The residue is designed to 0.5 mV.
     - ``residue`` bench (0.31 mV at ff_hot, 1.53 mV at ss_cold, so the 0.5 mV design target is missed at ss_cold while the 2 mV row is met). Model SNDR: not yet run.
   * - R10
     - The converter bench may not fit its time.
     - costs CI margin
     - KLU for transients, one thread, a timed 0.5 us slice, minutes set
       from that timing.
     - Run times in the datasheet (0.5 us slice 295 s at tt and 330 s at ss_cold; the whole bench 78 min at tt, 81 min at ss_cold and 77 min at ff_hot, so CI misses its 30-minute aim).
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
