* ==========================================================================
* bias.sp  Cascoded bias mirror for the OTAs and CMFBs
* ==========================================================================

* ibias        10 uA from outside flows in
* ota1 ota2    sink 10 uA each from the OTA bias diodes
* cmfb1 cmfb2  sink 14 and 13.5 uA from the CMFB replica diodes
.subckt bias ibias ota1 ota2 cmfb1 cmfb2 vdd vss

* --------------------------------------------------------------------------
* Input diode
* --------------------------------------------------------------------------

* 2.5 uA/um at L = 2 um for mirror accuracy
XMN0   ibias ibias vss  vss sg13_lv_nmos w=4u   l=2u

* --------------------------------------------------------------------------
* Cascode level
* --------------------------------------------------------------------------

XMN5   pb    ibias vss  vss sg13_lv_nmos w=2u   l=2u
XMP0   pb    pb    vdd  vdd sg13_lv_pmos w=4u   l=1u
XMP1   ncas  pb    vdd  vdd sg13_lv_pmos w=4u   l=1u
* 12 uA/um at L = 2 um: one cascode Vgs above a 0.2 V output drain
XMNC   ncas  ncas  vss  vss sg13_lv_nmos w=0.4u l=2u

* --------------------------------------------------------------------------
* Outputs
* --------------------------------------------------------------------------

* All four outputs have the same cascode and drain levels, so the ratio of
* OTA to replica current holds at every corner.
XMO1   s1    ibias vss  vss sg13_lv_nmos w=4u   l=2u
XMC1   ota1  ncas  s1   vss sg13_lv_nmos w=4u   l=0.5u
XMO2   s2    ibias vss  vss sg13_lv_nmos w=4u   l=2u
XMC2   ota2  ncas  s2   vss sg13_lv_nmos w=4u   l=0.5u
* replica currents trimmed on the schematic so that each output common mode
* sits on vcm with a zero residue at the typical corner
XMO3   s3    ibias vss  vss sg13_lv_nmos w=5.6u l=2u
XMC3   cmfb1 ncas  s3   vss sg13_lv_nmos w=5.6u l=0.5u
XMO4   s4    ibias vss  vss sg13_lv_nmos w=5.4u l=2u
XMC4   cmfb2 ncas  s4   vss sg13_lv_nmos w=5.4u l=0.5u

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Xw1    ota1  vss  cparasitic c=20f
Xw2    ota2  vss  cparasitic c=20f
Xw3    cmfb1 vss  cparasitic c=20f
Xw4    cmfb2 vss  cparasitic c=20f
Xw5    ibias vss  cparasitic c=20f
.ends bias
