* startup: output common mode of both stages after a supply ramp
* ==========================================================================
* startup.sp  Common-mode start-up of both stages
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------

* Supplies, references and the bias current rise together over 1 us.
Vdda   vdda  0     pwl(0 0 1u {vdd})
Vddd   vddd  0     pwl(0 0 1u {vddd})
Vrp    vrp0  0     pwl(0 0 1u {vrefp})
Vrn    vrn0  0     pwl(0 0 1u {vrefn})
Vcm    vcm0  0     pwl(0 0 1u {vcm})
Rrp    vrp0  vrefp 10
Rrn    vrn0  vrefn 10
Rcm    vcm0  vcm   10
XDrp   vrefp 0     cap_cmim w=80u l=80u
XDrn   vrefn 0     cap_cmim w=80u l=80u
XDcm   vcm   0     cap_cmim w=80u l=80u
Ib     vdda  ibias pwl(0 0 1u 10u)
Rib    vdda  ibias 10meg

Xbias  ibias b_ota1 b_ota2 b_cm1 b_cm2 vdda 0 bias

* --------------------------------------------------------------------------
* Phases
* --------------------------------------------------------------------------

* The clock runs from the start; the phase buffers sit on the rising vddd.
* Frames of 100 ns start at the sampling edge, where both stages begin to
* hold. Stage 1 holds for 80 ns and stage 2 for 20 ns.
Vh1    h1    0     pulse({vddd} 0 79.6n 100p 100p 20.5n 100n)
Vt1    t1    0     pulse(0 {vddd} 80n   100p 100p 19.8n 100n)
Vr1    r1    0     pulse(0 {vddd} 80n   100p 100p 19.5n 100n)
Vh2    h2    0     pulse({vddd} 0 19.6n 100p 100p 80.5n 100n)
Vt2    t2    0     pulse(0 {vddd} 20n   100p 100p 79.8n 100n)
Vr2    r2    0     pulse(0 {vddd} 20n   100p 100p 79.5n 100n)
Vd0    d0    0     0

* Stage 1's sub-DAC turns on 2 ns into its hold, after the sampling
* switches have opened, as s1_dac does in phase_gen.
Vd1    d1    0     pulse({vddd} 0 79.6n 100p 100p 22.5n 100n)
Vhigh  high  0     {vddd}
Xbh1   hld1  h1    vddd 0 sg13g2_buf_4
Xbt1   trk1  t1    vddd 0 sg13g2_buf_4
Xbr1   rst1  r1    vddd 0 sg13g2_buf_4
Xbh2   hld2  h2    vddd 0 sg13g2_buf_4
Xbt2   trk2  t2    vddd 0 sg13g2_buf_4
Xbr2   rst2  r2    vddd 0 sg13g2_buf_4
Xbd1   dac1  d1    vddd 0 sg13g2_buf_4
Xbd2   dac2  d0    vddd 0 sg13g2_buf_4
Xih1   hldb1 hld1  vddd 0 sg13g2_inv_4
Xit1   trkb1 trk1  vddd 0 sg13g2_inv_4
Xir2   rstb2 rst2  vddd 0 sg13g2_inv_4
Xid1   dacb1 dac1  vddd 0 sg13g2_inv_4
Xid2   dacb2 dac2  vddd 0 sg13g2_inv_4

* --------------------------------------------------------------------------
* Stage 1
* --------------------------------------------------------------------------

* The drawn core samples vcm on both sides. Its sub-DAC holds d1lo high and
* d1hi low while the stage holds, one half of Cs at each reference on each
* side, so the residue is zero. The bench joins the OTA outputs to the
* feedback and CMFB side and cmc_out to cmc_in, as mdac1 does.
Xs1    vcm   vcm   trk1  trkb1 hld1  hldb1 rst1
+      dacb1 0     high  dac1  high  dac1  dacb1 0
+      o1p   o1n   o1p   o1n   cmc1  cmc1  b_ota1 b_cm1 vcm vrefp vrefn vdda 0
+      mdac1_core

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

Xs2    s2p   s2n   o2p   o2n   cmc2  b_ota2 rst2 vdda 0 ota2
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

.control
set num_threads=1
tran 0.2n 3u uic

* The output common mode counts where the next stage samples it, at the end
* of each hold phase: 79 ns into the frame for stage 1, 19 ns for stage 2.
* Each settling time runs from the supply at 90% (0.9 us) to the first of
* these samples after which every sample is within 10 mV of vcm.
let voc1 = (v(o1p)+v(o1n))/2 - v(vcm)
let voc2 = (v(o2p)+v(o2n))/2 - v(vcm)
linearize voc1 voc2
let dt = time[1] - time[0]
let last1 = -1
let last2 = -1
let k = 0
while k < 30
  let n1 = floor((k*100e-9 + 79e-9)/dt + 0.5)
  let n2 = floor((k*100e-9 + 19e-9)/dt + 0.5)
  let x1 = voc1[$&n1]
  let x2 = voc2[$&n2]
  if abs(x1) > 0.01
    let last1 = k
  end
  if abs(x2) > 0.01
    let last2 = k
  end
  let k = k + 1
end
let s1 = (last1 + 1)*100e-9 + 79e-9 - 0.9e-6
let s2 = (last2 + 1)*100e-9 + 19e-9 - 0.9e-6
let cm1_settle_ns = (s1 + abs(s1))/2*1e9
let cm2_settle_ns = (s2 + abs(s2))/2*1e9
let cm1_end_mv = voc1[$&n1]*1e3
let cm2_end_mv = voc2[$&n2]*1e3
print cm1_settle_ns cm2_settle_ns cm1_end_mv cm2_end_mv
.endc
.end
