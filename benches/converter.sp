millrace-adc converter: power-up, calibration and 12 DC levels
* ==========================================================================
* converter.sp  Whole converter on transistors, controller in d_cosim
* ==========================================================================

.include ../cells/millrace_adc.sp
.include ../cells/mdac1.sp
.include ../cells/mdac2.sp
.include ../cells/sar.sp

* --------------------------------------------------------------------------
* Supplies, references, bias
* --------------------------------------------------------------------------

* Everything ramps up together over 100 ns, as at power-up.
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

vclk  clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk  clksrc clk 50
* reset released at 100 ns, as the supplies settle; the input levels and
* measure times below follow it
vrst  rstsrc 0 pwl(0 0 100n 0 100.1n {vddd})
rrst  rstsrc rst_n 50

* --------------------------------------------------------------------------
* Input
* --------------------------------------------------------------------------

* Twelve levels from -0.55 V to +0.55 V, each changed in the middle of the
* hold that follows its sample; the first is the first sample after calibration.
vinp inpsrc 0 pwl(0 {vcm-0.275}
+ 2115n {vcm-0.275} 2117n {vcm-0.225}
+ 2235n {vcm-0.225} 2237n {vcm-0.175}
+ 2335n {vcm-0.175} 2337n {vcm-0.125}
+ 2435n {vcm-0.125} 2437n {vcm-0.075}
+ 2535n {vcm-0.075} 2537n {vcm-0.025}
+ 2635n {vcm-0.025} 2637n {vcm+0.025}
+ 2735n {vcm+0.025} 2737n {vcm+0.075}
+ 2835n {vcm+0.075} 2837n {vcm+0.125}
+ 2935n {vcm+0.125} 2937n {vcm+0.175}
+ 3035n {vcm+0.175} 3037n {vcm+0.225}
+ 3135n {vcm+0.225} 3137n {vcm+0.275})
vinn innsrc 0 pwl(0 {vcm+0.275}
+ 2115n {vcm+0.275} 2117n {vcm+0.225}
+ 2235n {vcm+0.225} 2237n {vcm+0.175}
+ 2335n {vcm+0.175} 2337n {vcm+0.125}
+ 2435n {vcm+0.125} 2437n {vcm+0.075}
+ 2535n {vcm+0.075} 2537n {vcm+0.025}
+ 2635n {vcm+0.025} 2637n {vcm-0.025}
+ 2735n {vcm-0.025} 2737n {vcm-0.075}
+ 2835n {vcm-0.075} 2837n {vcm-0.125}
+ 2935n {vcm-0.125} 2937n {vcm-0.175}
+ 3035n {vcm-0.175} 3037n {vcm-0.225}
+ 3135n {vcm-0.225} 3137n {vcm-0.275})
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
* Controller
* --------------------------------------------------------------------------

* Inputs reach the Icarus model through bridges that decide at half of vddd;
* outputs leave as ideal edges into kit cells, which make the real ones.
.model tologic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p)
.model toanalog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
.model ctrl d_cosim delay=50p simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]

vws0 ws0 0 pulse(0 {vddd} 0 100p 100p 9.9n 20n)
vws1 ws1 0 pulse(0 {vddd} 0 100p 100p 19.9n 40n)

abin [clk rst_n cmp d1hi d1lo d2hi d2lo ws0 ws1]
+ [lclk lrst lcmp ld1hi ld1lo ld2hi ld2lo lws0 lws1] tologic
* The wrapper has two output ports of 25 and 24 bits, because a port wider
* than 32 bits hangs the Icarus link; each is listed MSB first.
actrl [lws1 lws0 ld2lo ld2hi ld1lo ld1hi lcmp lrst lclk]
+ [o24 o23 o22 o21 o20 o19 o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4
+ o3 o2 o1 o0
+ o48 o47 o46 o45 o44 o43 o42 o41 o40 o39 o38 o37 o36 o35 o34 o33 o32 o31 o30 o29
+ o28 o27 o26 o25] ctrl
about [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20
+ o21 o22 o23 o24 o25 o26 o27 o28 o29 o30 o31 o32 o33 o34 o35 o36 o37 o38 o39 o40
+ o41 o42 o43 o44 o45 o46 o47 o48]
+ [seq1 seq2 seq3 sar_en force1 f1hi f1lo force2 f2hi f2lo mux0 mux1 mux2 mux3 mux4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 dvalid caldone
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11] toanalog

* output code and selected weight as voltages, for the measures only
bcode  code  0 v=(v(do0)+2*v(do1)+4*v(do2)+8*v(do3)+16*v(do4)+32*v(do5)+64*v(do6)
+ +128*v(do7)+256*v(do8)+512*v(do9))/{vddd}
bwdata wdata 0 v=(v(wd0)+2*v(wd1)+4*v(wd2)+8*v(wd3)+16*v(wd4)+32*v(wd5)+64*v(wd6)
+ +128*v(wd7)+256*v(wd8)+512*v(wd9)+1024*v(wd10)+2048*v(wd11))/{vddd}

.csparam vh={vddd/2}
.csparam vb={vdd}

.control
option klu
* the bridges would cut trtol to 1 for the whole circuit
option xtrtol=7
save vinp vinn code wdata caldone dvalid vdda vddd refp refn refcm ibias
+ xadc.s1_rst xadc.s1_trk xadc.s1_hold xadc.s1_dac xadc.s2_rst xadc.s2_trk
+ xadc.s2_hold xadc.s2_dac xadc.sar_trk xadc.sar_clk xadc.x1p xadc.x1n xadc.r1p xadc.r1n xadc.r2p xadc.r2n
+ xadc.xst1.rst xadc.xst2.rst xadc.xst1.xfbp.gate xadc.xst2.xfbp.gate xadc.xst1.xsap.gate
+ xadc.xst2.xsap.gate xadc.xsar.xdac.xsp.gate
+ i(vdda) i(vddd) i(vrefp) i(vrefn) i(vvcm)
* A stop time on a clock edge hung ngspice with d_cosim, so it is 0.3 ns off
tran 1n 3400.3n
rusage all
let vin_diff = v(vinp)-v(vinn)

* input at each sampling edge, code at each dvalid
meas tran vin1 find vin_diff at=2064n
meas tran vin2 find vin_diff at=2184n
meas tran vin3 find vin_diff at=2284n
meas tran vin4 find vin_diff at=2384n
meas tran vin5 find vin_diff at=2484n
meas tran vin6 find vin_diff at=2584n
meas tran vin7 find vin_diff at=2684n
meas tran vin8 find vin_diff at=2784n
meas tran vin9 find vin_diff at=2884n
meas tran vin10 find vin_diff at=2984n
meas tran vin11 find vin_diff at=3084n
meas tran vin12 find vin_diff at=3184n
meas tran code1 find v(code) at=2280n
meas tran code2 find v(code) at=2380n
meas tran code3 find v(code) at=2480n
meas tran code4 find v(code) at=2580n
meas tran code5 find v(code) at=2680n
meas tran code6 find v(code) at=2780n
meas tran code7 find v(code) at=2880n
meas tran code8 find v(code) at=2980n
meas tran code9 find v(code) at=3080n
meas tran code10 find v(code) at=3180n
meas tran code11 find v(code) at=3280n
meas tran code12 find v(code) at=3380n

* weights, with wsel stepping 3, 2, 1, 0 every 10 ns from 3200 ns
meas tran w2_lo find v(wdata) at=3205n
meas tran w2_hi find v(wdata) at=3215n
meas tran w1_lo find v(wdata) at=3225n
meas tran w1_hi find v(wdata) at=3235n
meas tran t_cal_done when v(caldone)=$&vh rise=1

* first and last dvalid, against which the code times above are checked
meas tran t_dvalid1 when v(dvalid)=$&vh rise=1
meas tran t_dvalid12 when v(dvalid)=$&vh rise=12

* non-overlap gaps in one normal frame: edge 0 at 2765 ns, edge 2 at 2785 ns
meas tran gap1 trig v(xadc.s2_rst) val=$&vh fall=1 td=2760n targ v(xadc.s2_trk) val=$&vh fall=1 td=2760n
meas tran gap2 trig v(xadc.s2_trk) val=$&vh fall=1 td=2760n targ v(xadc.s1_hold) val=$&vh fall=1 td=2760n
meas tran gap3 trig v(xadc.s1_hold) val=$&vh fall=1 td=2760n targ v(xadc.s1_trk) val=$&vh rise=1 td=2760n
meas tran gap4 trig v(xadc.s1_dac) val=$&vh fall=1 td=2760n targ v(xadc.s1_trk) val=$&vh rise=1 td=2760n
meas tran gap5 trig v(xadc.s2_trk) val=$&vh fall=1 td=2760n targ v(xadc.s2_hold) val=$&vh rise=1 td=2760n
meas tran gap6 trig v(xadc.s1_rst) val=$&vh fall=1 td=2780n targ v(xadc.s1_trk) val=$&vh fall=1 td=2780n
meas tran gap7 trig v(xadc.s1_trk) val=$&vh fall=1 td=2780n targ v(xadc.s1_hold) val=$&vh rise=1 td=2780n
meas tran gap8 trig v(xadc.sar_trk) val=$&vh fall=1 td=2780n targ v(xadc.s2_hold) val=$&vh fall=1 td=2780n
meas tran gap9 trig v(xadc.s2_hold) val=$&vh fall=1 td=2780n targ v(xadc.s2_trk) val=$&vh rise=1 td=2780n
meas tran gap10 trig v(xadc.s2_dac) val=$&vh fall=1 td=2780n targ v(xadc.s2_trk) val=$&vh rise=1 td=2780n

* The same edges at the switches' own gates. Each stage's sample is taken
* when its top-plate reset opens (the SAR's when its input switch opens),
* read where the gate falls through half of vddd. Another switch moves when
* its gate crosses half its swing: vddd/2 for plain gates, vdd for the
* boosted gates, which swing from 0 to about vin + vdd.
meas tran ggap1 trig v(xadc.xst2.rst) val=$&vh fall=1 td=2760n targ v(xadc.xst1.xfbp.gate) val=$&vb fall=1 td=2760n
meas tran ggap2 trig v(xadc.xst2.rst) val=$&vh fall=1 td=2760n targ v(xadc.xst1.xsap.gate) val=$&vh rise=1 td=2760n
meas tran ggap3 trig v(xadc.xst2.rst) val=$&vh fall=1 td=2760n targ v(xadc.xsar.xdac.xsp.gate) val=$&vh rise=1 td=2760n
meas tran ggap4 trig v(xadc.xsar.xdac.xsp.gate) val=$&vh fall=1 td=2780n targ v(xadc.xst2.xfbp.gate) val=$&vb fall=1 td=2780n
meas tran ggap5 trig v(xadc.xsar.xdac.xsp.gate) val=$&vh fall=1 td=2780n targ v(xadc.xst2.xsap.gate) val=$&vh rise=1 td=2780n
meas tran ggap6 trig v(xadc.xst1.rst) val=$&vh fall=1 td=2780n targ v(xadc.xst2.xsap.gate) val=$&vh rise=1 td=2780n
meas tran ggap7 trig v(xadc.xst1.rst) val=$&vh fall=1 td=2780n targ v(xadc.xst2.xfbp.gate) val=$&vb fall=1 td=2780n

* time from the SAR's sample to its first decision in the same frame
meas tran sar_first trig v(xadc.xsar.xdac.xsp.gate) val=$&vh fall=1 td=2780n targ v(xadc.sar_clk) val=$&vh rise=1 td=2780n

* calibration level at stage 1, 1 ns before each of the eight measuring
* frames samples it; frames 2k and 2k+1 share a level
let cal_in = v(xadc.x1p)-v(xadc.x1n)
meas tran cal_lvl0 find cal_in at=944n
meas tran cal_lvl1 find cal_in at=1084n
meas tran cal_lvl2 find cal_in at=1224n
meas tran cal_lvl3 find cal_in at=1364n
meas tran cal_lvl4 find cal_in at=1504n
meas tran cal_lvl5 find cal_in at=1644n
meas tran cal_lvl6 find cal_in at=1784n
meas tran cal_lvl7 find cal_in at=1924n

* power over eleven whole conversions
let pdda_w = -v(vdda)*i(vdda)
meas tran pdda avg pdda_w from=2265n to=3365n
let pddd_w = -v(vddd)*i(vddd)
meas tran pddd avg pddd_w from=2265n to=3365n
let prefp_w = -v(refp)*i(vrefp)
meas tran prefp avg prefp_w from=2265n to=3365n
let prefn_w = -v(refn)*i(vrefn)
meas tran prefn avg prefn_w from=2265n to=3365n
let pvcm_w = -v(refcm)*i(vvcm)
meas tran pvcm avg pvcm_w from=2265n to=3365n
let pbias_w = v(ibias)*10u
meas tran pbias avg pbias_w from=2265n to=3365n
let power_analog_mw = 1e3*(pdda+prefp+prefn+pvcm+pbias)
let power_cells_mw = 1e3*pddd
let power_spice_mw = power_analog_mw+power_cells_mw
print power_analog_mw power_cells_mw power_spice_mw
let cal_done_ns = t_cal_done*1e9
print cal_done_ns
.endc
