.. ==========================================================================
.. testbench-false-failures.rst  Controller testbench gave false failures
.. ==========================================================================

Controller testbench gave false failures
========================================

An inconsistent comparator pair (hi without lo) injected far from a
threshold pushed the behavioural stand-in's residue out of its range, and
the checker reported errors that the controller did not make. Such pairs
are now injected only where the residue stays in range.
