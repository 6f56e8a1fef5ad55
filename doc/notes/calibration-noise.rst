.. ==========================================================================
.. calibration-noise.rst  Model SNDR below 56 dB on some power-ups
.. ==========================================================================

The model's SNDR fell below 56 dB on some power-ups
===================================================

Failure
-------

On the model with the controller as built, the SNDR at -1 dBFS near
Nyquist falls below the specification's 56 dB on some power-ups, most of
them at ff_hot (design review of the architecture plan, R29). The model bench runs one
calibration a corner with the fixed seeds 101, 202 and 303 and gave 59.11 dB
at ff_hot (one ``signoff sim`` run), so it cannot show the miss.

Cause
-----

The controller measures each weight once, in quarter LSB, from forced-code
levels that carry the stages' and the SAR comparator's noise. Each power-up
therefore holds one draw of that measurement noise in its four weights, and
on some draws the weights' error takes the SNDR below 56 dB.

Fix
---

Not yet built. Each forced-code measurement is to be averaged over several
conversions, with the weights kept finer than a quarter LSB, and the
converter bench is to print the model's rows as the worst over its
fixed-seed noise draws. Until then the SNDR row stands missed in
``signoff/pending``.
