.. ==========================================================================
.. model-reference.rst  The model's weights lay below the transistors'
.. ==========================================================================

The model's weights lay below the transistors'
==============================================

Failure
-------

The model took its stage fits from its copy of the ``residue`` deck, which
carries the ladder on the package's 10 ohm references, and its SAR LSB from
the ``sar`` deck, which has no ladder and feeds the SAR from an ideal 50 ohm
source. Its weights lay below the converter's: 0.25 to 0.50 LSB at tt,
0.25 to 1.00 LSB at ss_cold and ff_hot on the circuit with the bottom-plate
SAR (separate ``model`` and ``converter`` runs, one ``signoff sim`` run a
corner), and 1.75 to 2.75 LSB on the circuit before it, against the 2 LSB
of the agreement rows.

Cause
-----

The model mixed two references. Its stage fits saw the reference with the
ladder's drop, its SAR LSB saw it without, and the SAR deck's ideal source
did not load the SAR's array as OTA2 does. The weights are the stages'
sub-DAC steps counted in SAR LSBs, so every error in the SAR's LSB goes
into all four weights, twice over into the stage-1 weights.

Fix
---

The model takes both stage fits and the SAR from one deck of its own,
``benches/model_chain.sp``: the converter's top cell with its ladder and
decoupling on the 10 ohm references, OTA2 driving the SAR, and the
controller's own phases and SAR logic in co-simulation. A short reset
across every frame boundary keeps the controller out of its calibration,
so that every frame is a normal one; the reset falls in the two cycles in
which the SAR logic idles. Ten levels give stage 1, stage 2 and the SAR
their fits at the same instants; no correction factor is applied.

The SAR's LSB comes from its codes, as before. The deck also records the
SAR's top plates before its eighth decision, and a fit of those against
the input and the array's trial code gives the LSB that this decision
sees: 4.805, 4.806 and 4.803 mV at tt, ss_cold and ff_hot, against 4.765,
4.795 and 4.764 mV from the codes, 0.8, 0.2 and 0.8 % apart. A model
fitted on the top plates put its weights 1.75 to 2.25 LSB below the
transistors' at tt and ff_hot, so the top-plate LSB is printed beside the
model's parameters (``sar_plate_lsb_mv``) but not used.

What was read of the difference, from the tt record of the chain deck:

- The top plates lie within 27 uV of their fitted plane, and the DAC's
  steps between decisions are binary to 0.02 % (289.45, 144.73 and 72.35
  mV at level 2).
- Each clock edge of the comparator scales the top-plate voltage by 0.9783
  to 0.9786 and its reset restores it, so every decision sees the same
  scale; the kick does not bend the SAR's transfer.
- The codes do not sit where the top plates before the last decision put
  them: their distance from that point spreads over 1.4 codes among the ten
  levels, so the comparator's threshold moves by up to about 0.7 LSB from
  level to level.
- Ten codes fix a line to about 0.3 % (one standard deviation of half-code
  quantisation over their 100-code span).

The cause of the difference is not found: the threshold's movement, the
code fit's quantisation, and the calibration's long frames (14 cycles,
which give stage 2 and the SAR more time than the normal frames of this
deck) were not told apart.

Runs
----

The chain deck ran once a corner by hand through the model's own deck
builder (``measure/model_run.tcl``) on the corner's header and cell
netlists with the extracted core, with the thresholds, comparator and noise
decks beside it, then the controller calibrated the model in Icarus. The
transistor weights are those of the converter bench on the same circuit
(one ``signoff sim`` run a corner, datasheet section 4). Weights in LSB,
model less transistors in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - w1_hi
     - w1_lo
     - w2_hi
     - w2_lo
   * - tt, transistors
     - 259.75
     - 258.75
     - 132.75
     - 132.75
   * - tt, model before (residue and sar decks)
     - 259.50 (-0.25)
     - 258.50 (-0.25)
     - 132.25 (-0.50)
     - 132.75 (0)
   * - tt, model from the chain deck
     - 260.00 (+0.25)
     - 259.00 (+0.25)
     - 132.75 (0)
     - 133.00 (+0.25)
   * - ss_cold, transistors
     - 258.25
     - 257.50
     - 132.00
     - 132.25
   * - ss_cold, model before
     - 257.50 (-0.75)
     - 256.50 (-1.00)
     - 131.50 (-0.50)
     - 131.75 (-0.50)
   * - ss_cold, model from the chain deck
     - 258.25 (0)
     - 257.00 (-0.50)
     - 132.00 (0)
     - 132.00 (-0.25)
   * - ff_hot, transistors
     - 260.75
     - 259.50
     - 133.00
     - 133.00
   * - ff_hot, model before
     - 259.75 (-1.00)
     - 258.75 (-0.75)
     - 132.25 (-0.75)
     - 132.75 (-0.25)
   * - ff_hot, model from the chain deck
     - 260.25 (-0.50)
     - 259.25 (-0.25)
     - 132.75 (-0.25)
     - 133.00 (0)

The same chain-deck runs gave a stage-2 gain of 2.0568, 2.0568 and 2.0563
and sub-DAC steps of 0.6334, 0.6334 and 0.6332 V at tt, ss_cold and ff_hot.
Stage 2's points lie up to 0.54, 0.08 and 0.97 mV off its fit, against
0.006 to 0.019 mV in the residue deck, whose SAR did not convert: with the
SAR converting, its array meets stage 2 at the start of each track in the
state of the previous code. A memory term on the previous SAR input,
fitted beside the others, came out at 0.07 % (tt) and 0.12 % (ff_hot) and
moved the sub-DAC steps by at most 0.08 %, so it is left out of the model.

Not run: the node records of a converter run at ss_cold and ff_hot (stage
2's output, the top plates and the bits in the calibration frames), which
would place the remaining differences frame by frame. The converter bench
now prints the model's weights beside the transistors' at every corner
(rows ``weight_stage1_high`` to ``weight_stage2_low``).
