millrace-adc residue: stage 1 at 16 levels, stage 2 as its load
* ==========================================================================
* residue.sp  Stage-1 residue at the end of hold, per segment
* ==========================================================================

.include ../cells/mdac1.sp
.include ../cells/mdac2.sp
.include ../cells/sar.sp

* Leaf cells for a configuration that lists only the drawn core; where a
* configuration lists a cell, its own netlist replaces these.
.include ../cells/bootstrap_switch.sp
.include ../cells/sar_switch.sp
.include ../cells/bootstrap_gate.sp
.include ../cells/cmfb_sc.sp
.include ../cells/ota2.sp
.include ../cells/comparator.sp
.include ../cells/subadc.sp
.include ../cells/sar_dac.sp
.include ../cells/ladder.sp
.include ../cells/bias.sp
.include ../cells/phase_gen.sp

* --------------------------------------------------------------------------
* Supplies, references, bias
* --------------------------------------------------------------------------

vdda  vdda  0 pwl(0 0 100n {vdd})
vddd  vddd  0 pwl(0 0 100n {vddd})
vrefp refp  0 pwl(0 0 100n {vrefp})
vrefn refn  0 pwl(0 0 100n {vrefn})
vvcm  refcm 0 pwl(0 0 100n {vcm})
rrefp refp  vrefp 10
rrefn refn  vrefn 10
rvcm  refcm vcm   10
xdcp  vrefp 0 cap_cmim w=80u l=80u
xdcn  vrefn 0 cap_cmim w=80u l=80u
xdcm  vcm   0 cap_cmim w=80u l=80u
ibias 0 ibias pwl(0 0 100n 10u)

xlad  vrefp vrefn t75p t37p t37n t75n 0 ladder
xbias ibias obias1 obias2 cmref1 cmref2 vdda 0 bias

* --------------------------------------------------------------------------
* Sequence of normal frames
* --------------------------------------------------------------------------

* The controller's registers change just after each rising edge, so the
* stand-ins switch 50 ps after the edge. Frames start at 5 ns + 100 k ns.
vclk  clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk  clksrc clkin 50
xck   clk clkin vddd 0 sg13g2_buf_2
vseq1 seq1 0 pulse(0 {vddd} 5.05n 100p 100p 19.9n 100n)
vseq2 seq2 0 pulse({vddd} 0 5.05n 100p 100p 19.9n 100n)
vseq3 seq3 0 pulse(0 {vddd} 5.05n 100p 100p 19.9n 100n)
vmux0 mux0 0 pwl(0 0 100n {vddd})

xph clk seq1 seq2 seq3 0 0 0 0 0 0 0 c1hi c1lo c2hi c2lo
+ s1_rst s1_trk s1_hold s1_cmp s1_dac d1hi d1lo
+ s2_rst s2_trk s2_hold s2_cmp s2_dac d2hi d2lo sar_trk sar_clk vddd 0 phase_gen

* --------------------------------------------------------------------------
* Input
* --------------------------------------------------------------------------

* Five levels in each segment over -0.5 V to +0.5 V, stepped alternately
* from both ends of the range so that a residue which remembers its
* neighbour does not hide in a ramp. Level 0 is taken twice, after -0.5 V
* and after +0.5 V. Each level changes in the middle of the hold that
* follows its sample. The inputs ramp up with the supplies, so that the
* operating point at time zero has every node at 0 V.
vinp inpsrc 0 pwl(0 0 100n {vcm-0.250}
+ 560n {vcm-0.250} 562n {vcm+0.000}
+ 660n {vcm+0.000} 662n {vcm+0.250}
+ 760n {vcm+0.250} 762n {vcm+0.000}
+ 860n {vcm+0.000} 862n {vcm-0.210}
+ 960n {vcm-0.210} 962n {vcm+0.210}
+ 1060n {vcm+0.210} 1062n {vcm-0.170}
+ 1160n {vcm-0.170} 1162n {vcm+0.170}
+ 1260n {vcm+0.170} 1262n {vcm-0.130}
+ 1360n {vcm-0.130} 1362n {vcm+0.130}
+ 1460n {vcm+0.130} 1462n {vcm-0.090}
+ 1560n {vcm-0.090} 1562n {vcm+0.090}
+ 1660n {vcm+0.090} 1662n {vcm-0.060}
+ 1760n {vcm-0.060} 1762n {vcm+0.060}
+ 1860n {vcm+0.060} 1862n {vcm-0.030}
+ 1960n {vcm-0.030} 1962n {vcm+0.030})
vinn innsrc 0 pwl(0 0 100n {vcm+0.250}
+ 560n {vcm+0.250} 562n {vcm-0.000}
+ 660n {vcm-0.000} 662n {vcm-0.250}
+ 760n {vcm-0.250} 762n {vcm-0.000}
+ 860n {vcm-0.000} 862n {vcm+0.210}
+ 960n {vcm+0.210} 962n {vcm-0.210}
+ 1060n {vcm-0.210} 1062n {vcm+0.170}
+ 1160n {vcm+0.170} 1162n {vcm-0.170}
+ 1260n {vcm-0.170} 1262n {vcm+0.130}
+ 1360n {vcm+0.130} 1362n {vcm-0.130}
+ 1460n {vcm-0.130} 1462n {vcm+0.090}
+ 1560n {vcm+0.090} 1562n {vcm-0.090}
+ 1660n {vcm-0.090} 1662n {vcm+0.060}
+ 1760n {vcm+0.060} 1762n {vcm-0.060}
+ 1860n {vcm-0.060} 1862n {vcm+0.030}
+ 1960n {vcm+0.030} 1962n {vcm-0.030})
rinp  inpsrc vinp 100
rinn  innsrc vinn 100

* --------------------------------------------------------------------------
* Stages
* --------------------------------------------------------------------------

xst1 vinp vinn t75p t37p t37n t75n mux0 0 0 0 0
+ s1_rst s1_trk s1_hold s1_cmp s1_dac d1hi d1lo c1hi c1lo r1p r1n
+ obias1 cmref1 vcm vrefp vrefn vdda 0 mdac1

xst2 r1p r1n t75p t75n s2_rst s2_trk s2_hold s2_cmp s2_dac d2hi d2lo
+ c2hi c2lo r2p r2n obias2 cmref2 vcm vrefp vrefn vdda 0 mdac2

* SAR array as the load of stage 2
xsar r2p r2n sar_trk sar_clk 0 0 0 0 0 0 0 0 0 0 cmp vcm vrefp vrefn vdda 0 sar

.csparam vh={vddd/2}

.control
option klu
save vinp vinn r1p r1n d1hi d1lo r2p r2n d2hi d2lo t75p t37p t37n t75n
tran 1n 2125.3n
let vin_diff = v(vinp)-v(vinn)
let res_diff = v(r1p)-v(r1n)
let out_diff = v(r2p)-v(r2n)
let tap37 = v(t37p)-v(t37n)
let tap75 = v(t75p)-v(t75n)

* residue 0.5 ns before stage 2 samples it, input 1 ns before stage 1 samples
meas tran vin1 find vin_diff at=524n
meas tran res1 find res_diff at=604.5n
meas tran hi1 find v(d1hi) at=604.5n
meas tran lo1 find v(d1lo) at=604.5n
meas tran vin2 find vin_diff at=624n
meas tran res2 find res_diff at=704.5n
meas tran hi2 find v(d1hi) at=704.5n
meas tran lo2 find v(d1lo) at=704.5n
meas tran vin3 find vin_diff at=724n
meas tran res3 find res_diff at=804.5n
meas tran hi3 find v(d1hi) at=804.5n
meas tran lo3 find v(d1lo) at=804.5n
meas tran vin4 find vin_diff at=824n
meas tran res4 find res_diff at=904.5n
meas tran hi4 find v(d1hi) at=904.5n
meas tran lo4 find v(d1lo) at=904.5n
meas tran vin5 find vin_diff at=924n
meas tran res5 find res_diff at=1004.5n
meas tran hi5 find v(d1hi) at=1004.5n
meas tran lo5 find v(d1lo) at=1004.5n
meas tran vin6 find vin_diff at=1024n
meas tran res6 find res_diff at=1104.5n
meas tran hi6 find v(d1hi) at=1104.5n
meas tran lo6 find v(d1lo) at=1104.5n
meas tran vin7 find vin_diff at=1124n
meas tran res7 find res_diff at=1204.5n
meas tran hi7 find v(d1hi) at=1204.5n
meas tran lo7 find v(d1lo) at=1204.5n
meas tran vin8 find vin_diff at=1224n
meas tran res8 find res_diff at=1304.5n
meas tran hi8 find v(d1hi) at=1304.5n
meas tran lo8 find v(d1lo) at=1304.5n
meas tran vin9 find vin_diff at=1324n
meas tran res9 find res_diff at=1404.5n
meas tran hi9 find v(d1hi) at=1404.5n
meas tran lo9 find v(d1lo) at=1404.5n
meas tran vin10 find vin_diff at=1424n
meas tran res10 find res_diff at=1504.5n
meas tran hi10 find v(d1hi) at=1504.5n
meas tran lo10 find v(d1lo) at=1504.5n
meas tran vin11 find vin_diff at=1524n
meas tran res11 find res_diff at=1604.5n
meas tran hi11 find v(d1hi) at=1604.5n
meas tran lo11 find v(d1lo) at=1604.5n
meas tran vin12 find vin_diff at=1624n
meas tran res12 find res_diff at=1704.5n
meas tran hi12 find v(d1hi) at=1704.5n
meas tran lo12 find v(d1lo) at=1704.5n
meas tran vin13 find vin_diff at=1724n
meas tran res13 find res_diff at=1804.5n
meas tran hi13 find v(d1hi) at=1804.5n
meas tran lo13 find v(d1lo) at=1804.5n
meas tran vin14 find vin_diff at=1824n
meas tran res14 find res_diff at=1904.5n
meas tran hi14 find v(d1hi) at=1904.5n
meas tran lo14 find v(d1lo) at=1904.5n
meas tran vin15 find vin_diff at=1924n
meas tran res15 find res_diff at=2004.5n
meas tran hi15 find v(d1hi) at=2004.5n
meas tran lo15 find v(d1lo) at=2004.5n
meas tran vin16 find vin_diff at=2024n
meas tran res16 find res_diff at=2104.5n
meas tran hi16 find v(d1hi) at=2104.5n
meas tran lo16 find v(d1lo) at=2104.5n

* calibration levels of the cal mux, from the ladder taps
meas tran level_p75 find tap37 at=600n
meas tran level_p150 find tap75 at=600n

* stage-2 output and code 0.5 ns before the SAR samples it, for the model
meas tran out1 find out_diff at=624.5n
meas tran hitwo1 find v(d2hi) at=624.5n
meas tran lotwo1 find v(d2lo) at=624.5n
meas tran out2 find out_diff at=724.5n
meas tran hitwo2 find v(d2hi) at=724.5n
meas tran lotwo2 find v(d2lo) at=724.5n
meas tran out3 find out_diff at=824.5n
meas tran hitwo3 find v(d2hi) at=824.5n
meas tran lotwo3 find v(d2lo) at=824.5n
meas tran out4 find out_diff at=924.5n
meas tran hitwo4 find v(d2hi) at=924.5n
meas tran lotwo4 find v(d2lo) at=924.5n
meas tran out5 find out_diff at=1024.5n
meas tran hitwo5 find v(d2hi) at=1024.5n
meas tran lotwo5 find v(d2lo) at=1024.5n
meas tran out6 find out_diff at=1124.5n
meas tran hitwo6 find v(d2hi) at=1124.5n
meas tran lotwo6 find v(d2lo) at=1124.5n
meas tran out7 find out_diff at=1224.5n
meas tran hitwo7 find v(d2hi) at=1224.5n
meas tran lotwo7 find v(d2lo) at=1224.5n
meas tran out8 find out_diff at=1324.5n
meas tran hitwo8 find v(d2hi) at=1324.5n
meas tran lotwo8 find v(d2lo) at=1324.5n
meas tran out9 find out_diff at=1424.5n
meas tran hitwo9 find v(d2hi) at=1424.5n
meas tran lotwo9 find v(d2lo) at=1424.5n
meas tran out10 find out_diff at=1524.5n
meas tran hitwo10 find v(d2hi) at=1524.5n
meas tran lotwo10 find v(d2lo) at=1524.5n
meas tran out11 find out_diff at=1624.5n
meas tran hitwo11 find v(d2hi) at=1624.5n
meas tran lotwo11 find v(d2lo) at=1624.5n
meas tran out12 find out_diff at=1724.5n
meas tran hitwo12 find v(d2hi) at=1724.5n
meas tran lotwo12 find v(d2lo) at=1724.5n
meas tran out13 find out_diff at=1824.5n
meas tran hitwo13 find v(d2hi) at=1824.5n
meas tran lotwo13 find v(d2lo) at=1824.5n
meas tran out14 find out_diff at=1924.5n
meas tran hitwo14 find v(d2hi) at=1924.5n
meas tran lotwo14 find v(d2lo) at=1924.5n
meas tran out15 find out_diff at=2024.5n
meas tran hitwo15 find v(d2hi) at=2024.5n
meas tran lotwo15 find v(d2lo) at=2024.5n
meas tran out16 find out_diff at=2124.5n
meas tran hitwo16 find v(d2hi) at=2124.5n
meas tran lotwo16 find v(d2lo) at=2124.5n

* level 0 after +0.5 V minus level 0 after -0.5 V
let memory_mv = 1e3*(res4-res2)
print memory_mv
rusage all
.endc
