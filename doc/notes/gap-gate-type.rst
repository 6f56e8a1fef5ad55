.. ==========================================================================
.. gap-gate-type.rst  A gate-type mismatch ate a gap
.. ==========================================================================

A gate-type mismatch ate a gap
==============================

Under the same 25 fF load a nor2 falls 70 to 100 ps sooner than an and2, so
the gap from s2_trk falling to s1_hold falling was only 272 ps at tt. s1_hold
is now an inverter on a tap lengthened to an sd3 and an sd2 cell, and the
gap is 388 ps at ff_hot.
