* ==========================================================================
* mdac1_core.sp  Drawn stage-1 core: OTA1, CMFB, array, switches
* ==========================================================================

* outp outn      OTA1 outputs
* sensep sensen  feedback switches and CMFB sense, joined to outp outn above
* cmc_out        CMFB control output, joined to cmc_in above
* cmc_in         OTA1 output-load gates
.subckt mdac1_core inp inn trk trkb hld hldb rst
+ gapu gapd gbpu gbpd ganu gand gbnu gbnd
+ outp outn sensep sensen cmc_out cmc_in obias cmref vcm vrefp vrefn vdd vss

* --------------------------------------------------------------------------
* Sampling network
* --------------------------------------------------------------------------

* Cs halves of 0.6 pF and Cf of two such units: sized for kT/C, and every
* capacitor is a whole number of one unit for the common-centroid array.
xcap  gp bap cap_cmim w=20u l=20u
xcbp  gp bbp cap_cmim w=20u l=20u
xcfp  gp bfp cap_cmim w=20u l=20u m=2
xcan  gn ban cap_cmim w=20u l=20u
xcbn  gn bbn cap_cmim w=20u l=20u
xcfn  gn bfn cap_cmim w=20u l=20u m=2

xsap inp bap trk trkb vdd vss bootstrap_switch
xsbp inp bbp trk trkb vdd vss bootstrap_switch
xsfp inp bfp trk trkb vdd vss bootstrap_switch
xsan inn ban trk trkb vdd vss bootstrap_switch
xsbn inn bbn trk trkb vdd vss bootstrap_switch
xsfn inn bfn trk trkb vdd vss bootstrap_switch

* Top plates reset to vrefn: 0.78 V of gate drive at 1.08 V. Opened first,
* so its charge injection does not depend on the input. 10 um: the input step
* at the start of tracking kicks the top plates by up to 0.2 V, and 2.5 kohm
* against their 2.8 pF left 25 mV of it at the sample at ss_cold; 0.5 kohm
* clears it within the 20 ns track.
xrtp gp rst vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2
xrtn gn rst vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2

* --------------------------------------------------------------------------
* Sub-DAC switches
* --------------------------------------------------------------------------

* 1 kohm or less at ss_cold: the half settles in well under the 80 ns hold.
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

* Top plate p drives the inverting input, so Cf on the p side closes the
* loop from outp and outp carries the p residue.
xfbp sensep bfp hld hldb vdd vss bootstrap_switch
xfbn sensen bfn hld hldb vdd vss bootstrap_switch

* Outputs shorted and the first stage equalised while tracking, so every
* hold starts from the same state whatever the previous residue was.
xsh outp outn trk trkb vdd vss bootstrap_switch

xota gn gp outp outn cmc_in obias trk vdd vss ota1
xcm  sensep sensen cmc_out vcm cmref trk hld vdd vss cmfb_sc

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

xwgp gp vss cparasitic c=15f
xwgn gn vss cparasitic c=15f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwbap bap vss cparasitic c=10f
xwbbp bbp vss cparasitic c=10f
xwbfp bfp vss cparasitic c=10f
xwban ban vss cparasitic c=10f
xwbbn bbn vss cparasitic c=10f
xwbfn bfn vss cparasitic c=10f

.ends mdac1_core
