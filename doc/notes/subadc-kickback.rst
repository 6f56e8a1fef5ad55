.. ==========================================================================
.. subadc-kickback.rst  Sub-ADC thresholds pulled toward zero by kickback
.. ==========================================================================

Sub-ADC thresholds pulled toward zero by kickback
=================================================

At the strobe the ladder taps (about 500 ohm) dipped by about 100 mV while
the inputs dipped by 15 mV, and the common-mode difference moved the trip
points of the unbalanced pairs by 23 to 25 mV toward zero at tt. Input
devices of 6 x 0.3 um (a third of the gate charge of 12 x 0.5 um) brought
this to 13 mV, and 1 pF of MIM on each threshold tap inside ``subadc`` to
7.5 mV. The 1 pF sits on taps that the cal mux also reaches. With about
500 ohm behind 4.6 pF the tap settles in 2.3 ns against 40 ns of tracking,
so it adds no memory between calibration conversions.
