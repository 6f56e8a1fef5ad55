* ==========================================================================
* cmfb_sc.sp  Switched-capacitor common-mode feedback
* ==========================================================================

* outp outn  OTA outputs sensed
* cmc        control output to the OTA output loads
* vcm        wanted output common mode, 0.60 V
* bias       replica diode of the OTA output load, the bias block sinks 6 uA
* ph1 ph2    track and hold phases of the stage, non-overlapping, active high
.subckt cmfb_sc outp outn cmc vcm bias ph1 ph2 vdd vss

* --------------------------------------------------------------------------
* Replica of the OTA output load
* --------------------------------------------------------------------------

* one 5 um finger of the OTA load at about its own 1.2 uA/um gives the cmc
* that the OTA needs at vcm
XMR    bias bias vdd  vdd sg13_lv_pmos w=5u l=0.7u
* holds the replica level while the refresh capacitors are reconnected
XCR    vdd  bias cap_cmim w=25u l=25u

* --------------------------------------------------------------------------
* Phase complements
* --------------------------------------------------------------------------

XI1    ph1b ph1  vdd  vss sg13g2_inv_1
XI2    ph2b ph2  vdd  vss sg13g2_inv_1

* --------------------------------------------------------------------------
* Capacitors
* --------------------------------------------------------------------------

* sense 0.25 pF, refresh 0.75 pF: a refresh removes three quarters of the error
XCCp   cmc  outp cap_cmim w=12.9u l=12.9u
XCCn   cmc  outn cap_cmim w=12.9u l=12.9u
XCSp   yp   xp   cap_cmim w=22.4u l=22.4u
XCSn   yn   xn   cap_cmim w=22.4u l=22.4u

* --------------------------------------------------------------------------
* Switches
* --------------------------------------------------------------------------

* Every switch sits between 0.5 and 0.9 V, so each is a transmission gate
* with L = 0.3 um (NMOS Vth 0.38 V at ss_cold).

* track: refresh capacitors across output and cmc
XN1p   xp   ph1  outp vss sg13_lv_nmos w=3u l=0.3u
XP1p   xp   ph1b outp vdd sg13_lv_pmos w=6u l=0.3u
XN1n   xn   ph1  outn vss sg13_lv_nmos w=3u l=0.3u
XP1n   xn   ph1b outn vdd sg13_lv_pmos w=6u l=0.3u
XN2p   yp   ph1  cmc  vss sg13_lv_nmos w=3u l=0.3u
XP2p   yp   ph1b cmc  vdd sg13_lv_pmos w=6u l=0.3u
XN2n   yn   ph1  cmc  vss sg13_lv_nmos w=3u l=0.3u
XP2n   yn   ph1b cmc  vdd sg13_lv_pmos w=6u l=0.3u

* hold: refresh capacitors to vcm and the replica level
XN3p   xp   ph2  vcm  vss sg13_lv_nmos w=3u l=0.3u
XP3p   xp   ph2b vcm  vdd sg13_lv_pmos w=6u l=0.3u
XN3n   xn   ph2  vcm  vss sg13_lv_nmos w=3u l=0.3u
XP3n   xn   ph2b vcm  vdd sg13_lv_pmos w=6u l=0.3u
XN4p   yp   ph2  bias vss sg13_lv_nmos w=3u l=0.3u
XP4p   yp   ph2b bias vdd sg13_lv_pmos w=6u l=0.3u
XN4n   yn   ph2  bias vss sg13_lv_nmos w=3u l=0.3u
XP4n   yn   ph2b bias vdd sg13_lv_pmos w=6u l=0.3u

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Xw1    cmc  vss  cparasitic c=5f
Xw2    bias vss  cparasitic c=5f
.ends cmfb_sc
