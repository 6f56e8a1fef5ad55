millrace-adc converter: power-up, calibration and 12 DC levels
* ==========================================================================
* converter.sp  Whole converter on transistors, controller in d_cosim
* ==========================================================================

.include ../cells/millrace_adc.sp
.include ../cells/mdac1.sp
.include ../cells/mdac2.sp
.include ../cells/sar.sp

.include converter_tb.inc

.model ctrl d_cosim delay=50p simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]

.csparam vh={vddd/2}
.csparam vb={vdd}

.control
option klu
* the bridges would cut trtol to 1 for the whole circuit
option xtrtol=7
* reltol stays at the 1e-4 of the block benches: 3e-4 took a third fewer
* iterations but stopped on a too-small timestep in two runs of nine
save vinp vinn code wdata caldone dvalid vdda vddd refp refn refcm ibias
+ xadc.s1_rst xadc.s1_trk xadc.s1_hold xadc.s1_dac xadc.s2_rst xadc.s2_trk
+ xadc.s2_hold xadc.s2_dac xadc.sar_trk xadc.sar_clk xadc.xst1.x1p xadc.xst1.x1n xadc.r1p xadc.r1n xadc.r2p xadc.r2n
+ xadc.xst1.rst xadc.xst2.rst xadc.xst1.xcore.xfbp_gate xadc.xst2.xfbp.gate xadc.xst1.xcore.xsap_gate
+ xadc.xst2.xsap.gate xadc.xsar.xdac.xsp.gate
+ i(vdda) i(vddd) i(vrefp) i(vrefn) i(vvcm)
* A stop time on a clock edge hung ngspice with d_cosim, so it is 0.3 ns off.
* Steps are held to 0.5 ns: with 1 ns, one circuit stopped on a too-small
* timestep in the SAR comparator's regeneration at 790 ns (tt), and ran
* through with 0.5 ns for about 2 % more timepoints.
tran 1n 3400.3n 0 0.5n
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
* boosted gates, which swing from 0 to about vin + vdd. Stage 1's switches
* sit in the extracted core, where a gate is the flat net xfbp_gate.
meas tran ggap1 trig v(xadc.xst2.rst) val=$&vh fall=1 td=2760n targ v(xadc.xst1.xcore.xfbp_gate) val=$&vb fall=1 td=2760n
meas tran ggap2 trig v(xadc.xst2.rst) val=$&vh fall=1 td=2760n targ v(xadc.xst1.xcore.xsap_gate) val=$&vh rise=1 td=2760n
meas tran ggap3 trig v(xadc.xst2.rst) val=$&vh fall=1 td=2760n targ v(xadc.xsar.xdac.xsp.gate) val=$&vh rise=1 td=2760n
meas tran ggap4 trig v(xadc.xsar.xdac.xsp.gate) val=$&vh fall=1 td=2780n targ v(xadc.xst2.xfbp.gate) val=$&vb fall=1 td=2780n
meas tran ggap5 trig v(xadc.xsar.xdac.xsp.gate) val=$&vh fall=1 td=2780n targ v(xadc.xst2.xsap.gate) val=$&vh rise=1 td=2780n
meas tran ggap6 trig v(xadc.xst1.rst) val=$&vh fall=1 td=2780n targ v(xadc.xst2.xsap.gate) val=$&vh rise=1 td=2780n
meas tran ggap7 trig v(xadc.xst1.rst) val=$&vh fall=1 td=2780n targ v(xadc.xst2.xfbp.gate) val=$&vb fall=1 td=2780n

* time from the SAR's sample to its first decision in the same frame
meas tran sar_first trig v(xadc.xsar.xdac.xsp.gate) val=$&vh fall=1 td=2780n targ v(xadc.sar_clk) val=$&vh rise=1 td=2780n

* calibration level at stage 1, 1 ns before each of the eight measuring
* frames samples it; frames 2k and 2k+1 share a level
let cal_in = v(xadc.xst1.x1p)-v(xadc.xst1.x1n)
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
