* ==========================================================================
* mdac2.sp  Stage 2: sub-ADC and 1.5-bit MDAC with gain surplus
* ==========================================================================

* inp inn      stage-1 residue
* t75p t75n    ladder taps for the thresholds
* s2_*         phases from phase_gen
* d2hi d2lo    captured decisions, to the sub-DAC
* c2hi c2lo    sub-ADC comparator outputs, to the capture latches
* outp outn    residue, to the SAR
* obias cmref  OTA bias and CMFB reference from the bias block
.subckt mdac2 inp inn t75p t75n s2_rst s2_trk s2_hold s2_cmp s2_dac d2hi d2lo
+ c2hi c2lo outp outn obias cmref vcm vrefp vrefn vdd vss

* --------------------------------------------------------------------------
* Phase drivers
* --------------------------------------------------------------------------

xdtrk  trk   s2_trk  vdd vss sg13g2_buf_4
xdtrkb trkb  trk     vdd vss sg13g2_inv_4
xdhld  hld   s2_hold vdd vss sg13g2_buf_2
xdhldb hldb  hld     vdd vss sg13g2_inv_2
xdrst  rst   s2_rst  vdd vss sg13g2_buf_2
xdcmp  cmpck s2_cmp  vdd vss sg13g2_buf_2
xddac  dac   s2_dac  vdd vss sg13g2_buf_1
xddacb dacb  dac     vdd vss sg13g2_inv_1

* --------------------------------------------------------------------------
* Sub-ADC
* --------------------------------------------------------------------------

xadc inp inn t75p t75n cmpck c2hi c2lo vdd vss subadc

* --------------------------------------------------------------------------
* Sampling network
* --------------------------------------------------------------------------

* Half the stage-1 unit (0.3 pF), with Cf2 two units and each Cs2 half one
* unit plus an 18 fF trim. Cs2 = 1.061 Cf2 gives stage 2 a gain of 2.061.
* The surplus keeps the end codes, and it is larger than the plan's 1.03
* because the SAR samples only 249 of its 255 units.
xcap  gp bap cap_cmim w=14.14u l=14.14u
xctap gp bap cap_cmim w=3.44u l=3.44u
xcbp  gp bbp cap_cmim w=14.14u l=14.14u
xctbp gp bbp cap_cmim w=3.44u l=3.44u
xcfp  gp bfp cap_cmim w=14.14u l=14.14u m=2
xcan  gn ban cap_cmim w=14.14u l=14.14u
xctan gn ban cap_cmim w=3.44u l=3.44u
xcbn  gn bbn cap_cmim w=14.14u l=14.14u
xctbn gn bbn cap_cmim w=3.44u l=3.44u
xcfn  gn bfn cap_cmim w=14.14u l=14.14u m=2

xsap inp bap trk trkb vdd vss bootstrap_switch
xsbp inp bbp trk trkb vdd vss bootstrap_switch
xsfp inp bfp trk trkb vdd vss bootstrap_switch
xsan inn ban trk trkb vdd vss bootstrap_switch
xsbn inn bbn trk trkb vdd vss bootstrap_switch
xsfn inn bfn trk trkb vdd vss bootstrap_switch

xrtp gp rst vrefn vss sg13_lv_nmos w=1u l=0.13u
xrtn gn rst vrefn vss sg13_lv_nmos w=1u l=0.13u

* --------------------------------------------------------------------------
* Sub-DAC
* --------------------------------------------------------------------------

xlob lob d2lo vdd vss sg13g2_inv_1
xhib hib d2hi vdd vss sg13g2_inv_1

xgapu gapu dac  d2lo vdd vss sg13g2_nand2_1
xgapd gapd dacb d2lo vdd vss sg13g2_nor2_1
xgbpu gbpu dac  d2hi vdd vss sg13g2_nand2_1
xgbpd gbpd dacb d2hi vdd vss sg13g2_nor2_1
xganu ganu dac  lob  vdd vss sg13g2_nand2_1
xgand gand dacb lob  vdd vss sg13g2_nor2_1
xgbnu gbnu dac  hib  vdd vss sg13g2_nand2_1
xgbnd gbnd dacb hib  vdd vss sg13g2_nor2_1

* The stage-2 halves settle in the 17 ns left after the 2 ns DAC delay.
xuap bap gapu vrefp vrefp sg13_lv_pmos w=4u l=0.13u
xdap bap gapd vrefn vss   sg13_lv_nmos w=2u l=0.13u
xubp bbp gbpu vrefp vrefp sg13_lv_pmos w=4u l=0.13u
xdbp bbp gbpd vrefn vss   sg13_lv_nmos w=2u l=0.13u
xuan ban ganu vrefp vrefp sg13_lv_pmos w=4u l=0.13u
xdan ban gand vrefn vss   sg13_lv_nmos w=2u l=0.13u
xubn bbn gbnu vrefp vrefp sg13_lv_pmos w=4u l=0.13u
xdbn bbn gbnd vrefn vss   sg13_lv_nmos w=2u l=0.13u

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------

xfbp outp bfp hld hldb vdd vss bootstrap_switch
xfbn outn bfn hld hldb vdd vss bootstrap_switch

* Outputs shorted and the first stage equalised while tracking, so every
* hold starts from the same state and incomplete settling is a fixed gain
* error that calibration removes.
xsh outp outn trk trkb vdd vss bootstrap_switch

xota gn gp outp outn cmc obias trk vdd vss ota2
xcm  outp outn cmc vcm cmref trk hld vdd vss cmfb_sc

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

xwgp gp vss cparasitic c=10f
xwgn gn vss cparasitic c=10f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwbap bap vss cparasitic c=6f
xwbbp bbp vss cparasitic c=6f
xwbfp bfp vss cparasitic c=6f
xwban ban vss cparasitic c=6f
xwbbn bbn vss cparasitic c=6f
xwbfn bfn vss cparasitic c=6f

.ends mdac2
