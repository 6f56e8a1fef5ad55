* ==========================================================================
* millrace_adc.sp  Converter top level without its controller
* ==========================================================================

* vinp vinn            analog input
* vrefp vrefn vcm      references, decoupled here
* ibias                10 uA bias current in
* clk                  100 MHz clock
* seq1..q0             controller outputs
* d1hi d1lo d2hi d2lo  captured decisions, to the controller
* cmp                  SAR decision, to the controller
.subckt millrace_adc vinp vinn vrefp vrefn vcm ibias clk
+ seq1 seq2 seq3 sar_en force1 f1hi f1lo force2 f2hi f2lo
+ mux0 mux1 mux2 mux3 mux4 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ d1hi d1lo d2hi d2lo cmp vdda vddd vss

* --------------------------------------------------------------------------
* References and bias
* --------------------------------------------------------------------------

* 10 pF of MIM on each reference: with the 10 ohm of the package the node
* recovers from a sub-DAC step in well under a nanosecond.
xdcp vrefp vss cap_cmim w=80u l=80u
xdcn vrefn vss cap_cmim w=80u l=80u
xdcm vcm   vss cap_cmim w=80u l=80u

xlad vrefp vrefn t75p t37p t37n t75n vss ladder
xbias ibias obias1 obias2 cmref1 cmref2 vdda vss bias

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------

xclk ck clk vddd vss sg13g2_buf_2
xph ck seq1 seq2 seq3 sar_en force1 f1hi f1lo force2 f2hi f2lo
+ c1hi c1lo c2hi c2lo
+ s1_rst s1_trk s1_hold s1_cmp s1_dac d1hi d1lo
+ s2_rst s2_trk s2_hold s2_cmp s2_dac d2hi d2lo sar_trk sar_clk vddd vss phase_gen

* --------------------------------------------------------------------------
* Pipeline
* --------------------------------------------------------------------------

xst1 vinp vinn t75p t37p t37n t75n mux0 mux1 mux2 mux3 mux4
+ s1_rst s1_trk s1_hold s1_cmp s1_dac d1hi d1lo c1hi c1lo r1p r1n
+ obias1 cmref1 vcm vrefp vrefn vdda vss mdac1

xst2 r1p r1n t75p t75n s2_rst s2_trk s2_hold s2_cmp s2_dac d2hi d2lo
+ c2hi c2lo r2p r2n obias2 cmref2 vcm vrefp vrefn vdda vss mdac2

xsar r2p r2n sar_trk sar_clk q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 cmp
+ vcm vrefp vrefn vdda vss sar

.ends millrace_adc
