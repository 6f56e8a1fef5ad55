* ==========================================================================
* comparator.sp  StrongARM comparator, two input pairs, SR latch
* ==========================================================================
.subckt comparator inp inn refp refn clk outp outn vdd vss

* tails, one per pair
* 8 um: 1 mV decided in 1.4 ns at ss_cold
Xt1    s1   clk  vss  vss  sg13_lv_nmos w=8u  l=0.13u
Xt2    s2   clk  vss  vss  sg13_lv_nmos w=8u  l=0.13u

* input pairs
* 6 x 0.3 um: Vth 0.37 V at ss_cold for the 0.6 V common mode, 2.9 mV Vth
* sigma per device (about 5.8 mV input-referred for all four), and a third
* of the gate charge, so of the kickback on the taps, of 12 x 0.5 um
Xi1    xn   inp  s1   vss  sg13_lv_nmos w=6u  l=0.3u ng=2
Xi2    xp   inn  s1   vss  sg13_lv_nmos w=6u  l=0.3u ng=2
Xr1    xp   refp s2   vss  sg13_lv_nmos w=6u  l=0.3u ng=2
Xr2    xn   refn s2   vss  sg13_lv_nmos w=6u  l=0.3u ng=2

* cross-coupled latch
* 0.13 um: highest NMOS Vth, which lengthens the integration phase
Xln    on   op   xn   vss  sg13_lv_nmos w=2u  l=0.13u
Xlp    op   on   xp   vss  sg13_lv_nmos w=2u  l=0.13u
Xpn    on   op   vdd  vdd  sg13_lv_pmos w=2u  l=0.13u
Xpp    op   on   vdd  vdd  sg13_lv_pmos w=2u  l=0.13u

* reset
* 2 um on xn and xp: recharges the integration capacitors in 2 ns at ss_cold
Xron   on   clk  vdd  vdd  sg13_lv_pmos w=1u  l=0.13u
Xrop   op   clk  vdd  vdd  sg13_lv_pmos w=1u  l=0.13u
Xrxn   xn   clk  vdd  vdd  sg13_lv_pmos w=2u  l=0.13u
Xrxp   xp   clk  vdd  vdd  sg13_lv_pmos w=2u  l=0.13u

* output buffers and SR latch
* The inverters give the latch nodes a load that does not depend on the
* held state. NAND gates straight on on and op made 1 mV decisions follow
* the previous decision.
Xbn    onb  on   vdd  vss sg13g2_inv_1
Xbp    opb  op   vdd  vss sg13g2_inv_1
Xsrp   outp opb  outn vdd vss sg13g2_nor2_1
Xsrn   outn onb  outp vdd vss sg13g2_nor2_1

* integration capacitors
* 9 x 9 um (0.12 pF): noise estimate 270 uV at tt, 370 uV at ff_hot
Xcxn   xn   vss  cap_cmim w=9u l=9u
Xcxp   xp   vss  cap_cmim w=9u l=9u

* wire loads
Xwon   on   vss  cparasitic c=2f
Xwop   op   vss  cparasitic c=2f
Xwxn   xn   vss  cparasitic c=2f
Xwxp   xp   vss  cparasitic c=2f

.ends comparator
