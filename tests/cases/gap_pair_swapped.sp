* ==========================================================================
* gap_pair_swapped.sp  Fixture with two nets of one gate swapped
* ==========================================================================

.subckt gap_pair seq code rst trk hold decision vdd vss
xdly1  tap1 seq  vdd vss sg13g2_dlygate4sd3_1
xdly2  tap2 tap1 vdd vss sg13g2_dlygate4sd3_1
xrst0  rst  seq  tap2 vdd vss sg13g2_and2_1
xtrk0  trk  tap2 tap1 vdd vss sg13g2_and2_1
xhold0 hold tap1 tap2 vdd vss sg13g2_nor2_1
xtie   tie_hi vdd vss sg13g2_tiehi
xlatch decision code hold
+ tie_hi vdd vss sg13g2_dllrq_1
xw1    tap2 vss cparasitic c=2f
.ends gap_pair
