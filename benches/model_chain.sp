millrace-adc model chain: both stages and the SAR converting under the controller
* ==========================================================================
* model_chain.sp  The model's transfer deck: stage 1, stage 2 and the SAR
* ==========================================================================

* The model takes both stage fits and the SAR's LSB from this one deck, so
* that all three see the converter's own references: the top cell with its
* ladder and decoupling, the package's 10 ohm on each reference, OTA2
* driving the SAR, and the controller's own phases and SAR logic. A SAR
* fed from an ideal source without the ladder saw a reference 5.8 mV wider
* than the converter's and put the model's weights about 1 % low.

.include ../cells/millrace_adc.sp
.include ../cells/mdac1.sp
.include ../cells/mdac2.sp
.include ../cells/sar.sp

* --------------------------------------------------------------------------
* Supplies, references, bias (as in the converter bench)
* --------------------------------------------------------------------------

vdda  vdda  0 pwl(0 0 100n {vdd})
vddd  vddd  0 pwl(0 0 100n {vddd})
vrefp refp  0 pwl(0 0 100n {vrefp})
vrefn refn  0 pwl(0 0 100n {vrefn})
vvcm  refcm 0 pwl(0 0 100n {vcm})
rrefp refp  vrefp 10
rrefn refn  vrefn 10
rvcm  refcm vcm   10
ibias 0 ibias pwl(0 0 100n 10u)

* --------------------------------------------------------------------------
* Clock and reset
* --------------------------------------------------------------------------

* Frames start at the rising edges 5 ns + 100 k ns. The controller would
* begin its calibration 64 cycles after reset; a reset from 0.5 ns before
* each frame's first edge to 1 ns after it restarts that wait in every
* frame, so every frame here is a normal one. The cycle counter has no
* reset, so the phases keep their timing, and the SAR logic idles in
* cycles 0 and 1, where the reset and its two-flop synchroniser fall.
vclk  clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk  clksrc clk 50
vrst  rstsrc 0 pulse(0 {vddd} 6n 100p 100p 98.3n 100n)
rrst  rstsrc rst_n 50

* --------------------------------------------------------------------------
* Input
* --------------------------------------------------------------------------

* Ten differential levels, four in each outer segment of stage 1 (0.18 to
* 0.5 V either side) and two in its middle one (0 and 60 mV), stepped
* alternately from both ends so that a stage that remembers its neighbour
* does not hide in a ramp. Their residues give stage 2 three or four points
* in each of its segments, and the SAR inputs from -0.22 to +0.25 V. Stage
* 1 samples at 25 ns + 100 k ns;
* the first level is held from the supply ramp to the sample at 625 ns, so
* that both stages' common mode has settled, and each level changes in the
* middle of the hold after its sample.
vinp inpsrc 0 pwl(0 0 100n {vcm+0.000}
+ 660n  {vcm+0.000} 662n  {vcm+0.250}
+ 760n  {vcm+0.250} 762n  {vcm-0.250}
+ 860n  {vcm-0.250} 862n  {vcm+0.200}
+ 960n  {vcm+0.200} 962n  {vcm-0.200}
+ 1060n {vcm-0.200} 1062n {vcm+0.170}
+ 1160n {vcm+0.170} 1162n {vcm-0.170}
+ 1260n {vcm-0.170} 1262n {vcm+0.090}
+ 1360n {vcm+0.090} 1362n {vcm-0.090}
+ 1460n {vcm-0.090} 1462n {vcm+0.030})
vinn innsrc 0 pwl(0 0 100n {vcm-0.000}
+ 660n  {vcm-0.000} 662n  {vcm-0.250}
+ 760n  {vcm-0.250} 762n  {vcm+0.250}
+ 860n  {vcm+0.250} 862n  {vcm-0.200}
+ 960n  {vcm-0.200} 962n  {vcm+0.200}
+ 1060n {vcm+0.200} 1062n {vcm-0.170}
+ 1160n {vcm-0.170} 1162n {vcm+0.170}
+ 1260n {vcm+0.170} 1262n {vcm-0.090}
+ 1360n {vcm-0.090} 1362n {vcm+0.090}
+ 1460n {vcm+0.090} 1462n {vcm-0.030})
rinp  inpsrc vinp 100
rinn  innsrc vinn 100

* --------------------------------------------------------------------------
* Converter
* --------------------------------------------------------------------------

xadc vinp vinn vrefp vrefn vcm ibias clk
+ seq1 seq2 seq3 sar_en force1 f1hi f1lo force2 f2hi f2lo
+ mux0 mux1 mux2 mux3 mux4 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ d1hi d1lo d2hi d2lo cmp vdda vddd 0 millrace_adc

* --------------------------------------------------------------------------
* Controller (as in the converter bench, weight select held at 0)
* --------------------------------------------------------------------------

.model tologic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p)
.model toanalog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
.model ctrl d_cosim delay=50p simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]

abin [clk rst_n cmp d1hi d1lo d2hi d2lo 0 0]
+ [lclk lrst lcmp ld1hi ld1lo ld2hi ld2lo lws0 lws1] tologic
actrl [lws1 lws0 ld2lo ld2hi ld1lo ld1hi lcmp lrst lclk]
+ [o24 o23 o22 o21 o20 o19 o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4
+ o3 o2 o1 o0
+ o48 o47 o46 o45 o44 o43 o42 o41 o40 o39 o38 o37 o36 o35 o34 o33 o32 o31 o30 o29
+ o28 o27 o26 o25] ctrl
about [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20
+ o21 o22 o23 o24]
+ [seq1 seq2 seq3 sar_en force1 f1hi f1lo force2 f2hi f2lo mux0 mux1 mux2 mux3 mux4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9] toanalog

.csparam vh={vddd/2}

.control
option klu
option xtrtol=7
save vinp vinn d1hi d1lo d2hi d2lo q9 q8 q7 q6 q5 q4 q3 q2 cmp
+ xadc.r1p xadc.r1n xadc.r2p xadc.r2n xadc.xsar.topp xadc.xsar.topn
+ xadc.t75p xadc.t37p xadc.t37n xadc.t75n xadc.sar_clk xadc.sar_trk
tran 1n 1705.3n 0 0.5n
rusage all
let vin_diff = v(vinp)-v(vinn)
let res_diff = v(xadc.r1p)-v(xadc.r1n)
let out_diff = v(xadc.r2p)-v(xadc.r2n)
let top_diff = v(xadc.xsar.topp)-v(xadc.xsar.topn)
let tap37 = v(xadc.t37p)-v(xadc.t37n)
let tap75 = v(xadc.t75p)-v(xadc.t75n)
* the SAR's code: b7..b1 after its seventh decision, b0 as the eighth left it
let code_v = (128*v(q9)+64*v(q8)+32*v(q7)+16*v(q6)+8*v(q5)+4*v(q4)+2*v(q3)+v(cmp))/$&vh/2
* the DAC code on the array during the eighth decision, with its trial bit
let trial_v = (128*v(q9)+64*v(q8)+32*v(q7)+16*v(q6)+8*v(q5)+4*v(q4)+2*v(q3)+v(q2))/$&vh/2

* calibration levels of the cal mux, from the ladder taps
meas tran level_p75 find tap37 at=600n
meas tran level_p150 find tap75 at=600n

* Level k: input 1 ns before stage 1 samples it (624 ns + 100 (k-1)),
* residue and stage-1 decision 0.5 ns before stage 2 samples, stage-2
* output and decision 0.5 ns before the SAR samples, the SAR's top plates
* 0.5 ns before its eighth comparison, and its code 1 ns before the frame
* ends.
meas tran vin1 find vin_diff at=624n
meas tran res1 find res_diff at=704.5n
meas tran hi1 find v(d1hi) at=704.5n
meas tran lo1 find v(d1lo) at=704.5n
meas tran out1 find out_diff at=724.5n
meas tran hitwo1 find v(d2hi) at=724.5n
meas tran lotwo1 find v(d2lo) at=724.5n
meas tran top1 find top_diff at=799.5n
meas tran trial1 find trial_v at=799.5n
meas tran code1 find code_v at=804n

meas tran vin2 find vin_diff at=724n
meas tran res2 find res_diff at=804.5n
meas tran hi2 find v(d1hi) at=804.5n
meas tran lo2 find v(d1lo) at=804.5n
meas tran out2 find out_diff at=824.5n
meas tran hitwo2 find v(d2hi) at=824.5n
meas tran lotwo2 find v(d2lo) at=824.5n
meas tran top2 find top_diff at=899.5n
meas tran trial2 find trial_v at=899.5n
meas tran code2 find code_v at=904n

meas tran vin3 find vin_diff at=824n
meas tran res3 find res_diff at=904.5n
meas tran hi3 find v(d1hi) at=904.5n
meas tran lo3 find v(d1lo) at=904.5n
meas tran out3 find out_diff at=924.5n
meas tran hitwo3 find v(d2hi) at=924.5n
meas tran lotwo3 find v(d2lo) at=924.5n
meas tran top3 find top_diff at=999.5n
meas tran trial3 find trial_v at=999.5n
meas tran code3 find code_v at=1004n

meas tran vin4 find vin_diff at=924n
meas tran res4 find res_diff at=1004.5n
meas tran hi4 find v(d1hi) at=1004.5n
meas tran lo4 find v(d1lo) at=1004.5n
meas tran out4 find out_diff at=1024.5n
meas tran hitwo4 find v(d2hi) at=1024.5n
meas tran lotwo4 find v(d2lo) at=1024.5n
meas tran top4 find top_diff at=1099.5n
meas tran trial4 find trial_v at=1099.5n
meas tran code4 find code_v at=1104n

meas tran vin5 find vin_diff at=1024n
meas tran res5 find res_diff at=1104.5n
meas tran hi5 find v(d1hi) at=1104.5n
meas tran lo5 find v(d1lo) at=1104.5n
meas tran out5 find out_diff at=1124.5n
meas tran hitwo5 find v(d2hi) at=1124.5n
meas tran lotwo5 find v(d2lo) at=1124.5n
meas tran top5 find top_diff at=1199.5n
meas tran trial5 find trial_v at=1199.5n
meas tran code5 find code_v at=1204n

meas tran vin6 find vin_diff at=1124n
meas tran res6 find res_diff at=1204.5n
meas tran hi6 find v(d1hi) at=1204.5n
meas tran lo6 find v(d1lo) at=1204.5n
meas tran out6 find out_diff at=1224.5n
meas tran hitwo6 find v(d2hi) at=1224.5n
meas tran lotwo6 find v(d2lo) at=1224.5n
meas tran top6 find top_diff at=1299.5n
meas tran trial6 find trial_v at=1299.5n
meas tran code6 find code_v at=1304n

meas tran vin7 find vin_diff at=1224n
meas tran res7 find res_diff at=1304.5n
meas tran hi7 find v(d1hi) at=1304.5n
meas tran lo7 find v(d1lo) at=1304.5n
meas tran out7 find out_diff at=1324.5n
meas tran hitwo7 find v(d2hi) at=1324.5n
meas tran lotwo7 find v(d2lo) at=1324.5n
meas tran top7 find top_diff at=1399.5n
meas tran trial7 find trial_v at=1399.5n
meas tran code7 find code_v at=1404n

meas tran vin8 find vin_diff at=1324n
meas tran res8 find res_diff at=1404.5n
meas tran hi8 find v(d1hi) at=1404.5n
meas tran lo8 find v(d1lo) at=1404.5n
meas tran out8 find out_diff at=1424.5n
meas tran hitwo8 find v(d2hi) at=1424.5n
meas tran lotwo8 find v(d2lo) at=1424.5n
meas tran top8 find top_diff at=1499.5n
meas tran trial8 find trial_v at=1499.5n
meas tran code8 find code_v at=1504n

meas tran vin9 find vin_diff at=1424n
meas tran res9 find res_diff at=1504.5n
meas tran hi9 find v(d1hi) at=1504.5n
meas tran lo9 find v(d1lo) at=1504.5n
meas tran out9 find out_diff at=1524.5n
meas tran hitwo9 find v(d2hi) at=1524.5n
meas tran lotwo9 find v(d2lo) at=1524.5n
meas tran top9 find top_diff at=1599.5n
meas tran trial9 find trial_v at=1599.5n
meas tran code9 find code_v at=1604n

meas tran vin10 find vin_diff at=1524n
meas tran res10 find res_diff at=1604.5n
meas tran hi10 find v(d1hi) at=1604.5n
meas tran lo10 find v(d1lo) at=1604.5n
meas tran out10 find out_diff at=1624.5n
meas tran hitwo10 find v(d2hi) at=1624.5n
meas tran lotwo10 find v(d2lo) at=1624.5n
meas tran top10 find top_diff at=1699.5n
meas tran trial10 find trial_v at=1699.5n
meas tran code10 find code_v at=1704n
.endc
