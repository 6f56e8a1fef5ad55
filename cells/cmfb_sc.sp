* ==========================================================================
* cmfb_sc.sp  Switched-capacitor common-mode feedback
* ==========================================================================

* outp outn  OTA outputs sensed
* cmc        control output to the OTA output loads
* vcm        wanted output common mode, 0.60 V
* bias       replica diode of the OTA output load, the bias block sinks 14 uA
* ph1 ph2    track and hold phases of the stage, non-overlapping, active high
.subckt cmfb_sc outp outn cmc vcm bias ph1 ph2 vdd vss

* --------------------------------------------------------------------------
* Replica of the OTA output load
* --------------------------------------------------------------------------

* three 5 um fingers of the OTA output load; the bias current is set so that
* this level is the cmc the OTA needs at vcm, and it also lets the replica
* recover within the 20 ns hold of stage 2
XMR    bias bias vdd  vdd sg13_lv_pmos w=15u l=0.7u ng=3
* holds the replica level while the refresh capacitors are reconnected
XCR    vdd  bias cap_cmim w=25u l=25u

* --------------------------------------------------------------------------
* Delayed phases
* --------------------------------------------------------------------------

* The output-side switches follow two inverter delays later, so the
* capacitor side next to cmc and the replica always opens first and only
* its switches inject charge onto the refresh capacitors.
XI1    p1xb ph1  vdd  vss sg13g2_inv_1
XI2    p1x  p1xb vdd  vss sg13g2_inv_1
XI3    p1xc p1x  vdd  vss sg13g2_inv_1
XI4    p2xb ph2  vdd  vss sg13g2_inv_1
XI5    p2x  p2xb vdd  vss sg13g2_inv_1
XI6    p2xc p2x  vdd  vss sg13g2_inv_1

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

* Output-side switches sit between 0.3 and 0.9 V and are transmission gates
* with L = 0.3 um (NMOS Vth 0.38 V at ss_cold). The cmc and replica levels
* are one PMOS Vsg below vdd at every corner, so NMOS switches there keep
* about 0.1 V of overdrive and inject the same charge at every corner.

* track: refresh capacitors across output and cmc
XN1p   xp   p1x  outp vss sg13_lv_nmos w=4u l=0.3u
XP1p   xp   p1xc outp vdd sg13_lv_pmos w=8u l=0.3u
XN1n   xn   p1x  outn vss sg13_lv_nmos w=4u l=0.3u
XP1n   xn   p1xc outn vdd sg13_lv_pmos w=8u l=0.3u
XN2p   yp   ph1  cmc  vss sg13_lv_nmos w=4u l=0.3u
XN2n   yn   ph1  cmc  vss sg13_lv_nmos w=4u l=0.3u

* hold: refresh capacitors to vcm and the replica level
XN3p   xp   p2x  vcm  vss sg13_lv_nmos w=4u l=0.3u
XP3p   xp   p2xc vcm  vdd sg13_lv_pmos w=8u l=0.3u
XN3n   xn   p2x  vcm  vss sg13_lv_nmos w=4u l=0.3u
XP3n   xn   p2xc vcm  vdd sg13_lv_pmos w=8u l=0.3u
XN4p   yp   ph2  bias vss sg13_lv_nmos w=4u l=0.3u
XN4n   yn   ph2  bias vss sg13_lv_nmos w=4u l=0.3u

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Xw1    cmc  vss  cparasitic c=5f
Xw2    bias vss  cparasitic c=5f
.ends cmfb_sc
