.. ==========================================================================
.. ota-slew.rst  OTA settling limited by slew
.. ==========================================================================

OTA settling limited by slew
============================

The class-A second stage slewed at 15 to 19 V/us into its 2 pF Miller
capacitor, which set the settling time. Its current was raised to about
110 uA, which gives about 35 ns of settling at tt for OTA1. OTA2's phase
margin was 56 to 58 deg with the first zero resistor; 3.5 squares of rppd
and 1 pF of Cc give 70 to 78 deg.
