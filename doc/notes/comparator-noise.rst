.. ==========================================================================
.. comparator-noise.rst  Comparator noise three times the budget
.. ==========================================================================

Comparator noise estimate was three times the budget
====================================================

With bare integration nodes the estimate from ``.noise`` was 650 to 920 uV
against 300 uV. A 0.12 pF MIM capacitor on each integration node brought it
to 198 to 371 uV, at the cost of power (41 to 57 uW against 25 uW) and
speed. The ff_hot estimate still misses the budget and stays an open item.
