* ==========================================================================
* converter_tb.inc  Converter testbench circuit shared by two decks
* ==========================================================================

* The including deck defines the d_cosim model ctrl, because its path
* names the project's root.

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
* The inputs ramp up with the supplies. Held at their levels from time zero,
* they drove about 1 mA into the unpowered switches' junctions, and the
* operating point at ss_cold converged only by ngspice's transient fallback.
vinp inpsrc 0 pwl(0 0 100n {vcm-0.275}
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
vinn innsrc 0 pwl(0 0 100n {vcm+0.275}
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
