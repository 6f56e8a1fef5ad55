.. ==========================================================================
.. layout-rppd-extblock.rst  Zero-nulling resistors missing from LVS
.. ==========================================================================

Zero-nulling resistors missing from LVS
=======================================

Magic writes rppd without its implant block (EXTBlock, 111/0), so the
extraction found no resistor and OTA1's o1a and o1b were joined to za and zb.
The layout script now writes the resistors' areas to a file, and
``layout/extblock.py`` adds the block to the GDS. The resistors are drawn
without the generator's guard ring, which would lie closer to the block than
EXTB.c allows. The substrate under them is tied by the rings of the row.
