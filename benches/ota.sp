* ota: open-loop gain, hold-phase settling and power of both OTAs
* ==========================================================================
* ota.sp  Gain, settling and power of ota1 and ota2
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------

* Each OTA has its own supply source, so its power can be read alone.
Vdda   vdda  0     {vdd}
Vdd1   vdd1  0     {vdd}
Vdd2   vdd2  0     {vdd}
Vddd   vddd  0     {vddd}
Vrp    vrp0  0     {vrefp}
Vrn    vrn0  0     {vrefn}
Vcm    vcm0  0     {vcm}
Rrp    vrp0  vrefp 10
Rrn    vrn0  vrefn 10
Rcm    vcm0  vcm   10
XDrp   vrefp 0     cap_cmim w=80u l=80u
XDrn   vrefn 0     cap_cmim w=80u l=80u
XDcm   vcm   0     cap_cmim w=80u l=80u
Ib     vdda  ibias 10u
Rib    vdda  ibias 10meg

Xbias  ibias b_ota1 b_ota2 b_cm1 b_cm2 vdda 0 bias

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------

* Frames of 100 ns start at the sampling edge, where both stages begin to
* hold, so the operating point is the hold state. Stage 1 holds for 80 ns
* and stage 2 for 20 ns; each sub-DAC steps 2 ns into hold.
Vh1    h1    0     pulse({vddd} 0 79.6n 100p 100p 20.5n 100n)
Vt1    t1    0     pulse(0 {vddd} 80n   100p 100p 19.8n 100n)
Vr1    r1    0     pulse(0 {vddd} 80n   100p 100p 19.5n 100n)
Vd1    d1    0     pulse({vddd} 0 79.5n 100p 100p 22.4n 100n)
Vh2    h2    0     pulse({vddd} 0 19.6n 100p 100p 80.5n 100n)
Vt2    t2    0     pulse(0 {vddd} 20n   100p 100p 79.8n 100n)
Vr2    r2    0     pulse(0 {vddd} 20n   100p 100p 79.5n 100n)
Vd2    d2    0     pulse({vddd} 0 19.5n 100p 100p 82.4n 100n)
Xbh1   hld1  h1    vddd 0 sg13g2_buf_4
Xbt1   trk1  t1    vddd 0 sg13g2_buf_4
Xbr1   rst1  r1    vddd 0 sg13g2_buf_4
Xbd1   dac1  d1    vddd 0 sg13g2_buf_4
Xbh2   hld2  h2    vddd 0 sg13g2_buf_4
Xbt2   trk2  t2    vddd 0 sg13g2_buf_4
Xbr2   rst2  r2    vddd 0 sg13g2_buf_4
Xbd2   dac2  d2    vddd 0 sg13g2_buf_4
Xir1   rstb1 rst1  vddd 0 sg13g2_inv_4
Xir2   rstb2 rst2  vddd 0 sg13g2_inv_4
Xid1   dacb1 dac1  vddd 0 sg13g2_inv_4
Xid2   dacb2 dac2  vddd 0 sg13g2_inv_4

* --------------------------------------------------------------------------
* Stage 1
* --------------------------------------------------------------------------

* Cf1 stays on the output: the feedback switch is closed over the whole
* hold phase and its 100 ohm is left out. Instead of Cf1 sampling the input,
* the outputs are shorted while the stage tracks, which clears Cf1 the same
* way. The b halves of Cs1 step by Vref in opposite directions, a full-scale
* residue step of 0.6 V differential.
Xs1    s1p   s1n   o1p   o1n   cmc1  b_ota1 rst1 vdd1 0 ota1
Xc1    o1p   o1n   cmc1  vcm   b_cm1 trk1 hld1 vdda 0 cmfb_sc
XR1p   s1p   rst1  vrefn 0    sg13_lv_nmos w=4u  l=0.13u
XR1n   s1n   rst1  vrefn 0    sg13_lv_nmos w=4u  l=0.13u
XS1n   o1p   rst1  o1n   0    sg13_lv_nmos w=20u l=0.13u
XS1p   o1p   rstb1 o1n   vdda sg13_lv_pmos w=20u l=0.13u
XCf1p  s1n   o1p   cap_cmim w=28.3u l=28.3u
XCf1n  s1p   o1n   cap_cmim w=28.3u l=28.3u
XCa1p  s1p   vrefp cap_cmim w=20u l=20u
XCa1n  s1n   vrefn cap_cmim w=20u l=20u
XCb1p  s1p   k1p   cap_cmim w=20u l=20u
XCb1n  s1n   k1n   cap_cmim w=20u l=20u
XK1pn  k1p   dacb1 vrefn 0    sg13_lv_nmos w=4u  l=0.13u
XK1pp  k1p   dacb1 vrefp vdda sg13_lv_pmos w=8u  l=0.13u
XK1nn  k1n   dac1  vrefn 0    sg13_lv_nmos w=4u  l=0.13u
XK1np  k1n   dac1  vrefp vdda sg13_lv_pmos w=8u  l=0.13u
Xw1p   s1p   0     cparasitic c=20f
Xw1n   s1n   0     cparasitic c=20f

* load: stage-2 sampling capacitors with their top plates reset to vrefn
* (the closed bootstrapped switch is left out), sub-ADC2 inputs and wires
XCl1p  t2p   o1p   cap_cmim w=28.75u l=28.75u
XCl1n  t2n   o1n   cap_cmim w=28.75u l=28.75u
XT2p   t2p   vddd  vrefn 0    sg13_lv_nmos w=4u  l=0.13u
XT2n   t2n   vddd  vrefn 0    sg13_lv_nmos w=4u  l=0.13u
Xw2p   o1p   0     cparasitic c=40f
Xw2n   o1n   0     cparasitic c=40f

* --------------------------------------------------------------------------
* Stage 2
* --------------------------------------------------------------------------

Xs2    s2p   s2n   o2p   o2n   cmc2  b_ota2 rst2 vdd2 0 ota2
Xc2    o2p   o2n   cmc2  vcm   b_cm2 trk2 hld2 vdda 0 cmfb_sc
XR2p   s2p   rst2  vrefn 0    sg13_lv_nmos w=4u  l=0.13u
XR2n   s2n   rst2  vrefn 0    sg13_lv_nmos w=4u  l=0.13u
XS2n   o2p   rst2  o2n   0    sg13_lv_nmos w=20u l=0.13u
XS2p   o2p   rstb2 o2n   vdda sg13_lv_pmos w=20u l=0.13u
XCf2p  s2n   o2p   cap_cmim w=20u l=20u
XCf2n  s2p   o2n   cap_cmim w=20u l=20u
XCa2p  s2p   vrefp cap_cmim w=14.57u l=14.57u
XCa2n  s2n   vrefn cap_cmim w=14.57u l=14.57u
XCb2p  s2p   k2p   cap_cmim w=14.57u l=14.57u
XCb2n  s2n   k2n   cap_cmim w=14.57u l=14.57u
XK2pn  k2p   dacb2 vrefn 0    sg13_lv_nmos w=4u  l=0.13u
XK2pp  k2p   dacb2 vrefp vdda sg13_lv_pmos w=8u  l=0.13u
XK2nn  k2n   dac2  vrefn 0    sg13_lv_nmos w=4u  l=0.13u
XK2np  k2n   dac2  vrefp vdda sg13_lv_pmos w=8u  l=0.13u
Xw3p   s2p   0     cparasitic c=15f
Xw3n   s2n   0     cparasitic c=15f

* load: SAR sampling plates, switch junctions and wires
XCl2p  o2p   vrefn cap_cmim w=19.7u l=19.7u
XCl2n  o2n   vrefn cap_cmim w=19.7u l=19.7u
Xw4p   o2p   0     cparasitic c=25f
Xw4n   o2n   0     cparasitic c=25f

* --------------------------------------------------------------------------
* Operating point of the floating nodes
* --------------------------------------------------------------------------

* The chokes give the summing nodes and cmc the levels that the capacitors
* hold: each summing node follows its feedback output through Cf/(Cf + Cs),
* and cmc = replica + vocm - vcm. Vx1 and Vx2 offset the summing nodes to
* set vod = 4 Vx for the gain runs and carry their AC excitation. The
* transient starts from uic, and there the chokes carry under 1 fA.
Vx1    x1    0     dc 0 ac 1
Vx2    x2    0     dc 0 ac 1
Eq1p   e1p   0     value={v(vrefn) + 0.5*(v(o1n) - v(vcm)) + v(x1)}
Eq1n   e1n   0     value={v(vrefn) + 0.5*(v(o1p) - v(vcm)) - v(x1)}
Lq1p   s1p   e1p   1g
Lq1n   s1n   e1n   1g
Ecm1   q1    0     value={v(b_cm1) + (v(o1p)+v(o1n))/2 - v(vcm)}
Lq1    q1    cmc1  1g
Eq2p   e2p   0     value={v(vrefn) + 0.5*(v(o2n) - v(vcm)) + v(x2)}
Eq2n   e2n   0     value={v(vrefn) + 0.5*(v(o2p) - v(vcm)) - v(x2)}
Lq2p   s2p   e2p   1g
Lq2n   s2n   e2n   1g
Ecm2   q2    0     value={v(b_cm2) + (v(o2p)+v(o2n))/2 - v(vcm)}
Lq2    q2    cmc2  1g

* The operating point has nested loops and needs more Newton iterations
* than the default; the nodesets give it a starting point.
.option itl1=2000
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(cmc1)=0.7 v(cmc2)=0.7
.nodeset v(s1p)=0.3 v(s1n)=0.3 v(s2p)=0.3 v(s2n)=0.3

.control
set num_threads=1

* Open-loop gain at 100 Hz, far below the 30 kHz open-loop pole, as the
* ratio of output to input at the OTA pins, at 13 output levels; the lowest
* over |vod| <= 0.6 V is the figure.
let g1 = vector(13)
let g2 = vector(13)
let w1 = vector(13)
let w2 = vector(13)
let k = 0
while k < 13
  let vx = (k - 6)*0.025
  alter Vx1 dc = vx
  alter Vx2 dc = vx
  ac lin 1 100 100
  let g1[k] = mag((v(o1p)-v(o1n))/(v(s1p)-v(s1n)))
  let g2[k] = mag((v(o2p)-v(o2n))/(v(s2p)-v(s2n)))
  op
  let w1[k] = v(o1p)-v(o1n)
  let w2[k] = v(o2p)-v(o2n)
  let k = k + 1
end
let ota1_a0_db = db(vecmin(g1))
let ota2_a0_db = db(vecmin(g2))
let ota1_a0_mid_db = db(g1[6])
let ota2_a0_mid_db = db(g2[6])
let ota1_vod_lo = vecmin(w1)
let ota1_vod_hi = vecmax(w1)
let ota2_vod_lo = vecmin(w2)
let ota2_vod_hi = vecmax(w2)
print ota1_a0_db ota2_a0_db ota1_a0_mid_db ota2_a0_mid_db
print ota1_vod_lo ota1_vod_hi ota2_vod_lo ota2_vod_hi
alter Vx1 dc = 0
alter Vx2 dc = 0

* Steps: ten frames from power on at full supply, measured in the last.
* Each settling time runs from the sub-DAC edge to the last time the output
* is outside its band around the value at the end of hold.
tran 0.1n 1000n uic
let e1 = v(o1p)-v(o1n)
let e2 = v(o2p)-v(o2n)
meas tran f1 find e1 at=979n
meas tran i1 find e1 at=901.5n
meas tran f2 find e2 at=919n
meas tran i2 find e2 at=901.5n
let b1 = abs(e1 - f1)/abs(f1 - i1)
let b2 = abs(e2 - f2)/abs(f2 - i2)
meas tran t1 when b1=5e-4 fall=last from=902n to=979n
meas tran t2 when b2=2e-3 fall=last from=902n to=919n
let ota1_settle_ns = (t1 - 902n)*1e9
let ota2_settle_ns = (t2 - 902n)*1e9
let ota1_step_v = f1 - i1
let ota2_step_v = f2 - i2
let p1 = -i(Vdd1)*v(vdd1)
let p2 = -i(Vdd2)*v(vdd2)
meas tran q1 avg p1 from=900n to=1000n
meas tran q2 avg p2 from=900n to=1000n
let ota1_power_uw = q1*1e6
let ota2_power_uw = q2*1e6
let voc1 = (v(o1p)+v(o1n))/2
let voc2 = (v(o2p)+v(o2n))/2
meas tran c1 find voc1 at=979n
meas tran c2 find voc2 at=919n
meas tran c0 find v(vcm) at=979n
let ota1_cm_mv = (c1 - c0)*1e3
let ota2_cm_mv = (c2 - c0)*1e3
print ota1_settle_ns ota2_settle_ns ota1_step_v ota2_step_v
print ota1_power_uw ota2_power_uw ota1_cm_mv ota2_cm_mv
.endc
.end
