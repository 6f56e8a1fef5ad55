.. ==========================================================================
.. ota-bench-op.rst  Amplifier benches lost their operating point
.. ==========================================================================

Amplifier benches lost their operating point
============================================

With nested loops and floating capacitor nodes the operating point failed
(timestep too small, or a railed result after the transient fallback), and
a DC sweep of the open-loop gain hung for over 18 minutes at ss_cold. The
benches give the summing nodes and cmc their DC level through very large
inductors from noiseless controlled sources, which are open at every
analysed frequency, and the gain is read as the pin ratio at 100 Hz.
