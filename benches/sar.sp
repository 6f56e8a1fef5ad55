millrace-adc SAR: back end alone at nine input levels
* ==========================================================================
* sar.sp  SAR back end with its gap cells and controller
* ==========================================================================

.include ../cells/sar.sp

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

vclk  clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk  clksrc clkin 50
xck   clk clkin vddd 0 sg13g2_buf_2
vrst  rstsrc 0 pwl(0 0 300n 0 300.1n {vddd})
rrst  rstsrc rst_n 50

* stage-2 output stand-in: 50 ohm per side
vinp  inpsrc 0 pwl(0 {vcm-0.205}
+ 365n {vcm-0.205} 367n {vcm-0.1}
+ 465n {vcm-0.1} 467n {vcm-0.00355}
+ 565n {vcm-0.00355} 567n {vcm+0.00165}
+ 665n {vcm+0.00165} 667n {vcm+0.05085}
+ 765n {vcm+0.05085} 767n {vcm+0.1}
+ 865n {vcm+0.1} 867n {vcm+0.15245}
+ 965n {vcm+0.15245} 967n {vcm+0.225}
+ 1065n {vcm+0.225} 1067n {vcm+0.275})
vinn  innsrc 0 pwl(0 {vcm+0.205}
+ 365n {vcm+0.205} 367n {vcm+0.1}
+ 465n {vcm+0.1} 467n {vcm+0.00355}
+ 565n {vcm+0.00355} 567n {vcm-0.00165}
+ 665n {vcm-0.00165} 667n {vcm-0.05085}
+ 765n {vcm-0.05085} 767n {vcm-0.1}
+ 865n {vcm-0.1} 867n {vcm-0.15245}
+ 965n {vcm-0.15245} 967n {vcm-0.225}
+ 1065n {vcm-0.225} 1067n {vcm-0.275})
rinp  inpsrc r2p 50
rinn  innsrc r2n 50

* decisions of the stages held at code 0
vd1hi d1hi 0 0
vd1lo d1lo 0 pwl(0 0 100n {vddd})
vd2hi d2hi 0 0
vd2lo d2lo 0 pwl(0 0 100n {vddd})

xph clk seq1 seq2 seq3 sar_en force1 f1hi f1lo force2 f2hi f2lo 0 0 0 0
+ s1_rst s1_trk s1_hold s1_cmp s1_dac l1hi l1lo
+ s2_rst s2_trk s2_hold s2_cmp s2_dac l2hi l2lo sar_trk sar_clk vddd 0 phase_gen

xsar r2p r2n sar_trk sar_clk q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 cmp vcm vrefp vrefn vdda 0 sar

.model tologic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p)
.model toanalog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
.model ctrl d_cosim delay=50p simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]
abin [clkin rst_n cmp d1hi d1lo d2hi d2lo 0 0]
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
save r2p r2n q9 q8 q7 q6 q5 q4 q3 q2 cmp xsar.topp xsar.topn
tran 1n 1210.3n
let vin_diff = v(r2p)-v(r2n)
let top_diff = v(xsar.topp)-v(xsar.topn)
* bits b7..b1 after the seventh decision, then b0 as the eighth decision left it
let code_v = (128*v(q9)+64*v(q8)+32*v(q7)+16*v(q6)+8*v(q5)+4*v(q4)+2*v(q3)+v(cmp))/$&vh/2
meas tran vin1 find vin_diff at=324n
meas tran code1 find code_v at=404n
meas tran vin2 find vin_diff at=424n
meas tran code2 find code_v at=504n
meas tran vin3 find vin_diff at=524n
meas tran code3 find code_v at=604n
meas tran vin4 find vin_diff at=624n
meas tran code4 find code_v at=704n
meas tran vin5 find vin_diff at=724n
meas tran code5 find code_v at=804n
meas tran vin6 find vin_diff at=824n
meas tran code6 find code_v at=904n
meas tran vin7 find vin_diff at=924n
meas tran code7 find code_v at=1004n
meas tran vin8 find vin_diff at=1024n
meas tran code8 find code_v at=1104n
meas tran vin9 find vin_diff at=1124n
meas tran code9 find code_v at=1204n
.endc
