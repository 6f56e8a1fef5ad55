* ==========================================================================
* phase_gen.sp  Non-overlapping phase generator and decision latches
* ==========================================================================

.subckt phase_gen clk seq1 seq2 seq3 sar_en force1 f1hi f1lo force2 f2hi f2lo
+ c1hi c1lo c2hi c2lo
+ s1_rst s1_trk s1_hold s1_cmp s1_dac d1hi d1lo
+ s2_rst s2_trk s2_hold s2_cmp s2_dac d2hi d2lo
+ sar_trk sar_clk vdd vss

* --------------------------------------------------------------------------
* Stage 1 delay taps
* --------------------------------------------------------------------------

* sd3 + sd1 per gap: 0.39 ns at ff_hot, sd3 alone would leave 0.31 ns
xdly1_1a s1_d1a seq1   vdd vss sg13g2_dlygate4sd3_1
xdly1_1b s1_d1  s1_d1a vdd vss sg13g2_dlygate4sd1_1
xdly1_2a s1_d2a s1_d1  vdd vss sg13g2_dlygate4sd3_1
* sd2: s1_hold falls through one NMOS, faster than s2_trk through an and2
xdly1_2b s1_d2  s1_d2a vdd vss sg13g2_dlygate4sd2_1
xdly1_3a s1_d3a s1_d2  vdd vss sg13g2_dlygate4sd3_1
xdly1_3b s1_d3  s1_d3a vdd vss sg13g2_dlygate4sd1_1
* sd3 + sd1: s1_dac 2.0 ns after s1_cmp at tt
xdly1_4  s1_d4  s1_d3  vdd vss sg13g2_dlygate4sd3_1
xdly1_5  s1_d5  s1_d4  vdd vss sg13g2_dlygate4sd1_1

* --------------------------------------------------------------------------
* Stage 1 phases
* --------------------------------------------------------------------------

* _1 drive: each phase feeds about 25 fF of switch drivers and wire
xrst1  s1_rst  seq1  s1_d3 vdd vss sg13g2_and2_1
xtrk1  s1_trk  s1_d1 s1_d3 vdd vss sg13g2_and2_1
xhold1 s1_hold s1_d2       vdd vss sg13g2_inv_1
xcmp1  s1_cmp  s1_rst      vdd vss sg13g2_inv_1
xdac1  s1_dac  s1_d2 s1_d5 vdd vss sg13g2_nor2_1

* --------------------------------------------------------------------------
* Stage 2 delay taps
* --------------------------------------------------------------------------

xdly2_1a s2_d1a seq2   vdd vss sg13g2_dlygate4sd3_1
xdly2_1b s2_d1  s2_d1a vdd vss sg13g2_dlygate4sd1_1
xdly2_2a s2_d2a s2_d1  vdd vss sg13g2_dlygate4sd3_1
xdly2_2b s2_d2  s2_d2a vdd vss sg13g2_dlygate4sd1_1
* sd3 + sd3 + sd2: s2_dac 1.9 ns after s2_cmp at tt
xdly2_3  s2_d3  s2_d2  vdd vss sg13g2_dlygate4sd3_1
xdly2_4  s2_d4  s2_d3  vdd vss sg13g2_dlygate4sd3_1
xdly2_5  s2_d5  s2_d4  vdd vss sg13g2_dlygate4sd2_1

* --------------------------------------------------------------------------
* Stage 2 phases
* --------------------------------------------------------------------------

xrst2  s2_rst  seq2  s2_d2 vdd vss sg13g2_and2_1
xtrk2  s2_trk  s2_d1 s2_d2 vdd vss sg13g2_and2_1
xhold2 s2_hold s2_d1 s2_d2 vdd vss sg13g2_nor2_1
xcmp2  s2_cmp  s2_rst      vdd vss sg13g2_inv_1
xdac2  s2_dac  s2_d1 s2_d5 vdd vss sg13g2_nor2_1

* --------------------------------------------------------------------------
* SAR phases
* --------------------------------------------------------------------------

* clk on the NOR keeps sar_clk low while sar_en settles after the edge
xsartrk sar_trk seq3          vdd vss sg13g2_buf_1
xsarenb sar_enb sar_en        vdd vss sg13g2_inv_1
xsarclk sar_clk clk   sar_enb vdd vss sg13g2_nor2_1

* --------------------------------------------------------------------------
* Decision latches
* --------------------------------------------------------------------------

* _1 drive: each decision feeds two sub-DAC gates and the controller
xtie   tie_hi                    vdd vss sg13g2_tiehi
xmux1h m1hi   c1hi f1hi   force1 vdd vss sg13g2_mux2_1
xmux1l m1lo   c1lo f1lo   force1 vdd vss sg13g2_mux2_1
xlat1h d1hi   m1hi s1_dac tie_hi vdd vss sg13g2_dllrq_1
xlat1l d1lo   m1lo s1_dac tie_hi vdd vss sg13g2_dllrq_1
xmux2h m2hi   c2hi f2hi   force2 vdd vss sg13g2_mux2_1
xmux2l m2lo   c2lo f2lo   force2 vdd vss sg13g2_mux2_1
xlat2h d2hi   m2hi s2_dac tie_hi vdd vss sg13g2_dllrq_1
xlat2l d2lo   m2lo s2_dac tie_hi vdd vss sg13g2_dllrq_1

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------

xw1 s1_d2  vss cparasitic c=2f
xw2 s1_d3  vss cparasitic c=2f
xw3 s2_d1  vss cparasitic c=2f
xw4 s2_d2  vss cparasitic c=2f
xw5 s1_dac vss cparasitic c=3f
xw6 s2_dac vss cparasitic c=3f

.ends phase_gen
