.. ==========================================================================
.. cm2-startup.rst  Stage-2 common mode started too slowly at ss_cold
.. ==========================================================================

Stage-2 common mode started too slowly at ss_cold
=================================================

The refresh capacitors of the stage-2 CMFB could not recharge within its
20 ns hold, because the transmission gates on the cmc side were slow near
0.55 V and charge dumps disturbed the replica node; start-up took 519 to
1119 ns. The replica current was tripled with 0.94 pF of decoupling, the
cmc-side switches became 4 um NMOS devices, and the output-side gates were
widened and opened two inverter delays later. Start-up is now 219 to 419 ns.
