* ==========================================================================
* ota1.sp  Stage-1 two-stage Miller OTA
* ==========================================================================

* inp inn    gates of the PMOS input pair, common mode 0.30 V
* outp outn  outputs, common mode 0.60 V, outp follows inp
* cmc        common-mode control from cmfb_sc, gates of the output PMOS loads
* bias       input diode, the bias block sinks 10 uA from it
* eq         high while the stage tracks: first-stage outputs equalised
.subckt ota1 inp inn outp outn cmc bias eq vdd vss

* --------------------------------------------------------------------------
* Bias
* --------------------------------------------------------------------------

* 6 um fingers at L = 2 um: the tail works from 0.28 V (ss_cold) to 0.7 V
* (ff_hot) across, and the long channel keeps its current ratio
XMB    bias bias vdd  vdd sg13_lv_pmos w=12u  l=2u  ng=2
XMBC   vc2  bias vdd  vdd sg13_lv_pmos w=6u   l=2u
* 10 uA/um at L = 2 um puts vc2 one cascode Vgs above a 0.15-0.25 V drain
XMVC   vc2  vc2  vss  vss sg13_lv_nmos w=0.5u l=2u

* --------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------

* 120 uA tail, 12 times the bias diode
XMT    tail bias vdd  vdd sg13_lv_pmos w=144u l=2u   ng=24
* 0.4 uA/um: weak inversion at the 0.30 V input common mode, Vsg 0.52 V
* at ss_cold leaves 0.26 V across the tail
XM1    o1a  inp  tail vdd sg13_lv_pmos w=150u l=0.3u ng=15
XM2    o1b  inn  tail vdd sg13_lv_pmos w=150u l=0.3u ng=15
* 5 uA/um at L = 1 um: low gm against the input pair for noise
XMLa   la   w    vss  vss sg13_lv_nmos w=12u  l=1u   ng=2
XMLb   lb   w    vss  vss sg13_lv_nmos w=12u  l=1u   ng=2
* cascodes keep la/lb at the drain level of the w diode below
XMLCa  o1a  vc2  la   vss sg13_lv_nmos w=15u  l=0.3u ng=2
XMLCb  o1b  vc2  lb   vss sg13_lv_nmos w=15u  l=0.3u ng=2

* --------------------------------------------------------------------------
* First-stage common mode
* --------------------------------------------------------------------------

* Replicas of the drivers sense the o1 common mode and set the load current
* through the w diode, so the first stage needs no second CMFB input.
* 1.5 um at L = 0.5 um: 1/13 of a driver
XMXa   dx   o1a  vss  vss sg13_lv_nmos w=1.5u l=0.5u
XMXb   dx   o1b  vss  vss sg13_lv_nmos w=1.5u l=0.5u
XMKx   y    vc2  dx   vss sg13_lv_nmos w=5u   l=0.3u
* L = 1 um mirror, 1:1
XMPY   y    y    vdd  vdd sg13_lv_pmos w=8u   l=1u
XMPW   w    y    vdd  vdd sg13_lv_pmos w=8u   l=1u
* w diode: one third of a load, cascoded like the loads
XMNWC  w    vc2  lw   vss sg13_lv_nmos w=5u   l=0.3u
XMNW   lw   w    vss  vss sg13_lv_nmos w=4u   l=1u

* --------------------------------------------------------------------------
* First-stage equaliser
* --------------------------------------------------------------------------

* Shorts o1a to o1b while the stage tracks. Without it the first stage rests
* where the last hold left it, and the input pair's gate-drain capacitance
* carries that state into the sampled charge. L = 0.5 um for its lower
* threshold: 0.7 kohm at ss_cold with o1 near 0.5 V, which settles the 2.5 pF
* Miller capacitors to 0.1 % in the 20 ns track with the outputs shorted.
XME    o1a  eq   o1b  vss sg13_lv_nmos w=12u  l=0.5u

* --------------------------------------------------------------------------
* Second stage
* --------------------------------------------------------------------------

* 5.5 uA/um at L = 0.5 um: gm 1.3 mS, and its Vgs puts o1 near 0.4 V
XMDa   da   o1a  vss  vss sg13_lv_nmos w=20u  l=0.5u ng=20
XMDb   db   o1b  vss  vss sg13_lv_nmos w=20u  l=0.5u ng=20
* cascodes hold da/db at 0.15 to 0.24 V, so outputs reach 0.30 V
XMKa   outp vc2  da   vss sg13_lv_nmos w=40u  l=0.3u ng=10
XMKb   outn vc2  db   vss sg13_lv_nmos w=40u  l=0.3u ng=10
* 1.1 uA/um at L = 0.7 um: saturated with 0.18 V across at ss_cold
XMPa   outp cmc  vdd  vdd sg13_lv_pmos w=100u l=0.7u ng=20
XMPb   outn cmc  vdd  vdd sg13_lv_pmos w=100u l=0.7u ng=20

* --------------------------------------------------------------------------
* Compensation
* --------------------------------------------------------------------------

* 2.5 pF Miller capacitors, sized for noise; 3 squares of rppd move the zero
XRa    o1a  za   vss  rppd w=1u l=3u
XRb    o1b  zb   vss  rppd w=1u l=3u
XCa    za   outp cap_cmim w=40.8u l=40.8u
XCb    zb   outn cap_cmim w=40.8u l=40.8u

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

Xw1    outp vss  cparasitic c=10f
Xw2    outn vss  cparasitic c=10f
Xw3    o1a  vss  cparasitic c=5f
Xw4    o1b  vss  cparasitic c=5f
Xw5    tail vss  cparasitic c=5f
Xw6    cmc  vss  cparasitic c=5f
.ends ota1
