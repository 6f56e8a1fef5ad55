.. ==========================================================================
.. converter-linearity.rst  Converter misses its DC linearity rows
.. ==========================================================================

Converter misses its DC linearity rows
======================================

The first whole-converter runs calibrate and convert, but the twelve DC
levels lie up to 4.30 LSB from their line at tt against 2 LSB, and up to
8.93 LSB at the worst corner against 3 LSB. The errors scatter from level
to level rather than shifting whole segments, so a wrong weight is not their
only cause.

Three runs narrow the cause. The stage-1 residue lies within 0.32 mV of its
segment lines at tt and 1.53 mV at ss_cold (``residue``). The SAR alone,
driven from a 50 ohm source, lies within 0.37 LSB of its line at tt
(``sar``). The stage-2 weights measured at the two ends differ, by 5.0 LSB at
tt and 12.75 LSB at ss_cold (w2_hi against w2_lo), while the two stage-1 weights
agree within 0.25 LSB. Stage 2 therefore
does not give the same step for +1 and -1 within its 20 ns hold. Slewing of
its class-A second stage in the first nanoseconds of hold, with the sub-DAC
switching 2 to 2.8 ns after the strobe, is the likely mechanism and is not yet
shown by a bench of its own.

The next steps are a stage-2 residue bench at the stage's real timing, then
more second-stage current or a shorter sub-DAC delay for stage 2, and a
rerun of the converter at every corner.
