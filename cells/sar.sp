* ==========================================================================
* sar.sp  SAR back end: array, comparator and drivers
* ==========================================================================

* inp inn   stage-2 residue
* sar_trk   sampling phase from phase_gen
* sar_clk   comparator clock from phase_gen
* q9..q0    DAC bits from the controller
* cmp       decision, to the controller
.subckt sar inp inn sar_trk sar_clk q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 cmp
+ vcm vrefp vrefn vdd vss

xdtrk  trk   sar_trk vdd vss sg13g2_buf_2
xdtrkb trkb  trk     vdd vss sg13g2_inv_2
xdclk  clk   sar_clk vdd vss sg13g2_buf_2

xdac inp inn topp topn trk trkb q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vcm vrefp vrefn vdd vss
+ sar_dac

* The second input pair has no threshold to add, so both its gates sit on vcm.
xcmp topp topn vcm vcm clk outp outn vdd vss comparator
xout cmp outp vdd vss sg13g2_buf_1

.ends sar
