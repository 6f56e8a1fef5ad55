* ==========================================================================
* mdac1.sp  Stage 1: cal mux, sub-ADC, drivers and the drawn core
* ==========================================================================

* vinp vinn           converter inputs
* t75p t37p t37n t75n ladder taps
* mux0..mux4          input select: input, +75 mV, -75 mV, +150 mV, -150 mV
* s1_*                phases from phase_gen
* d1hi d1lo           captured decisions, to the sub-DAC
* c1hi c1lo           sub-ADC comparator outputs, to the capture latches
* outp outn           residue
* obias cmref         OTA bias and CMFB reference from the bias block
.subckt mdac1 vinp vinn t75p t37p t37n t75n mux0 mux1 mux2 mux3 mux4
+ s1_rst s1_trk s1_hold s1_cmp s1_dac d1hi d1lo c1hi c1lo outp outn
+ obias cmref vcm vrefp vrefn vdd vss

* --------------------------------------------------------------------------
* Phase drivers
* --------------------------------------------------------------------------

xdtrk  trk   s1_trk  vdd vss sg13g2_buf_4
xdtrkb trkb  trk     vdd vss sg13g2_inv_4
xdhld  hld   s1_hold vdd vss sg13g2_buf_2
xdhldb hldb  hld     vdd vss sg13g2_inv_2
xdrst  rst   s1_rst  vdd vss sg13g2_buf_2
xdcmp  cmpck s1_cmp  vdd vss sg13g2_buf_2
xddac  dac   s1_dac  vdd vss sg13g2_buf_1
xddacb dacb  dac     vdd vss sg13g2_inv_1

* --------------------------------------------------------------------------
* Cal mux
* --------------------------------------------------------------------------

* Each input is selected only while stage 1 tracks, so every mux switch is
* refreshed once a conversion and none holds its boosted gate for long.
xsel0  m0  mux0 trk vdd vss sg13g2_and2_1
xsel1  m1  mux1 trk vdd vss sg13g2_and2_1
xsel2  m2  mux2 trk vdd vss sg13g2_and2_1
xsel3  m3  mux3 trk vdd vss sg13g2_and2_1
xsel4  m4  mux4 trk vdd vss sg13g2_and2_1
xselb0 m0b m0 vdd vss sg13g2_inv_1
xselb1 m1b m1 vdd vss sg13g2_inv_1
xselb2 m2b m2 vdd vss sg13g2_inv_1
xselb3 m3b m3 vdd vss sg13g2_inv_1
xselb4 m4b m4 vdd vss sg13g2_inv_1

xmp0 vinp x1p m0 m0b vdd vss bootstrap_switch
xmp1 t37p x1p m1 m1b vdd vss bootstrap_switch
xmp2 t37n x1p m2 m2b vdd vss bootstrap_switch
xmp3 t75p x1p m3 m3b vdd vss bootstrap_switch
xmp4 t75n x1p m4 m4b vdd vss bootstrap_switch

xmn0 vinn x1n m0 m0b vdd vss bootstrap_switch
xmn1 t37n x1n m1 m1b vdd vss bootstrap_switch
xmn2 t37p x1n m2 m2b vdd vss bootstrap_switch
xmn3 t75n x1n m3 m3b vdd vss bootstrap_switch
xmn4 t75p x1n m4 m4b vdd vss bootstrap_switch

* mux outputs run to the sampling switches and the sub-ADC
xwxp x1p vss cparasitic c=25f
xwxn x1n vss cparasitic c=25f

* --------------------------------------------------------------------------
* Sub-ADC
* --------------------------------------------------------------------------

xadc x1p x1n t75p t75n cmpck c1hi c1lo vdd vss subadc

* --------------------------------------------------------------------------
* Sub-DAC gate drivers
* --------------------------------------------------------------------------

* Half a follows d1lo and half b follows d1hi; a set bit puts the p half at
* vrefp and the n half at vrefn, so code 0 leaves one half at each.
xlob lob d1lo vdd vss sg13g2_inv_1
xhib hib d1hi vdd vss sg13g2_inv_1

xgapu gapu dac  d1lo vdd vss sg13g2_nand2_1
xgapd gapd dacb d1lo vdd vss sg13g2_nor2_1
xgbpu gbpu dac  d1hi vdd vss sg13g2_nand2_1
xgbpd gbpd dacb d1hi vdd vss sg13g2_nor2_1
xganu ganu dac  lob  vdd vss sg13g2_nand2_1
xgand gand dacb lob  vdd vss sg13g2_nor2_1
xgbnu gbnu dac  hib  vdd vss sg13g2_nand2_1
xgbnd gbnd dacb hib  vdd vss sg13g2_nor2_1

* --------------------------------------------------------------------------
* Drawn core
* --------------------------------------------------------------------------

* The core brings out both sides of the OTA outputs and of cmc, so that a
* bench can break either loop on the extracted core. They are joined here.
xcore x1p x1n trk trkb hld hldb rst gapu gapd gbpu gbpd ganu gand gbnu gbnd
+ outp outn outp outn cmc cmc obias cmref vcm vrefp vrefn vdd vss mdac1_core

.ends mdac1
