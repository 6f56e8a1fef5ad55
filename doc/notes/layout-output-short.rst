.. ==========================================================================
.. layout-output-short.rst  Output spines along the sub-DAC gate spines
.. ==========================================================================

Output spines along the sub-DAC gate spines
===========================================

The output short across OTA1's outputs was first drawn on its own row below
the four rows of sampling switches. Both output spines then ran the full
height of the core beside the spines of the sub-DAC gates, and extraction
gave 47 fF from outp to gapu against none to its mirror, and 17 fF from
outn to ganu. The sub-DAC gates switch at the start of every hold, so that
coupling would kick the outputs by a code-dependent amount.

The short and its boost capacitor now sit directly under the Miller
capacitors, and the outputs couple to no sub-DAC gate.
