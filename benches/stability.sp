* stability: differential and common-mode loop gain of both stages in hold
* ==========================================================================
* stability.sp  Loop gain of both stages in the hold phase
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies, references and bias
* --------------------------------------------------------------------------

Vdda   vdda  0     {vdd}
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
* Phases and sub-DAC code, held in hold
* --------------------------------------------------------------------------

Vtrk   trk   0     0
Vtrkb  trkb  0     {vddd}
Vhld   hld   0     {vddd}
Vhldb  hldb  0     0
Vrst   rst   0     0

* d1lo high and d1hi low with the sub-DAC enabled: on each side one half of
* Cs sits at vrefp and the other at vrefn.
Vlow   low   0     0
Vhigh  high  0     {vddd}

* --------------------------------------------------------------------------
* Stage 1 in hold
* --------------------------------------------------------------------------

* Loop breaks between the OTA outputs and the feedback and CMFB side, and
* between the CMFB output and the OTA's cmc input: a series source and a
* shunt current at each, the output pair driven in differential or common
* mode.
Xs1    vcm   vcm   trk   trkb  hld   hldb  rst
+      low   low   high  high  high  high  low   low
+      a1p   a1n   o1p   o1n   c1a   cmc1  b_ota1 b_cm1 vcm vrefp vrefn vdda 0
+      mdac1_core
Vi1p   a1p   o1p   dc 0 ac 0
Vi1n   a1n   o1n   dc 0 ac 0
Ii1p   0     o1p   dc 0 ac 0
Ii1n   0     o1n   dc 0 ac 0
Vc1    c1a   cmc1  dc 0 ac 0
Ic1    0     cmc1  dc 0 ac 0

* Stage-2 sampling capacitors, top plates reset to vrefn, as the load; the
* closed bootstrapped input switch is left out. Sub-ADC2 inputs and wires
* are estimated as 40 fF per side.
XCl1p  t2p   o1p   cap_cmim w=28.75u l=28.75u
XCl1n  t2n   o1n   cap_cmim w=28.75u l=28.75u
XRs2p  t2p   vddd  vrefn 0 sg13_lv_nmos w=4u l=0.13u
XRs2n  t2n   vddd  vrefn 0 sg13_lv_nmos w=4u l=0.13u
Xw2p   o1p   0     cparasitic c=40f
Xw2n   o1n   0     cparasitic c=40f

* DC state of the floating nodes, which charge sets in the circuit: each top
* plate follows its feedback capacitor's output through the divider
* Cf/(Cf + Cs), and cmc sits where the charge on the CMFB capacitors holds it.
* The 1 GH chokes are open at every frequency of the sweep.
Eq1p   e1p   0     value={v(vrefn) + 0.5*(v(o1p) - v(vcm))}
Eq1n   e1n   0     value={v(vrefn) + 0.5*(v(o1n) - v(vcm))}
Lq1p   xs1.gp e1p  1g
Lq1n   xs1.gn e1n  1g
Ecm1   q1    0     value={v(b_cm1) + (v(o1p)+v(o1n))/2 - v(vcm)}
Lq1    q1    cmc1  1g

* The feedback switches' gates are boosted above their input by the charge
* on the boost capacitor, which no operating point holds. Put them 0.85 vdd
* above the output, the middle of the 81 to 93 % the switch reaches.
Eb1p   g1p   0     value={v(o1p) + 0.85*v(vdda)}
Eb1n   g1n   0     value={v(o1n) + 0.85*v(vdda)}
Lb1p   xs1.xfbp.gate g1p 1g
Lb1n   xs1.xfbn.gate g1n 1g

* --------------------------------------------------------------------------
* Stage 2 in hold
* --------------------------------------------------------------------------

Xo2    s2p   s2n   a2p   a2n   cmc2  b_ota2 0 vdda 0 ota2
Vi2p   a2p   o2p   dc 0 ac 0
Vi2n   a2n   o2n   dc 0 ac 0
Ii2p   0     o2p   dc 0 ac 0
Ii2n   0     o2n   dc 0 ac 0
Xc2    o2p   o2n   cmc2  vcm   b_cm2 trk hld vdda 0 cmfb_sc

* Cf2 = 0.6 pF and Cs2 halves of 0.32 pF
XCf2p  s2n   o2p   cap_cmim w=20u l=20u
XCf2n  s2p   o2n   cap_cmim w=20u l=20u
XCa2p  s2p   vrefp cap_cmim w=14.57u l=14.57u
XCb2p  s2p   vrefn cap_cmim w=14.57u l=14.57u
XCa2n  s2n   vrefp cap_cmim w=14.57u l=14.57u
XCb2n  s2n   vrefn cap_cmim w=14.57u l=14.57u
Xw3p   s2p   0     cparasitic c=15f
Xw3n   s2n   0     cparasitic c=15f

* SAR sampling plates (249 units, 0.59 pF per side) with their top plates
* on vcm; switch junctions and wires estimated as 25 fF per side.
XCl2p  o2p   vrefn cap_cmim w=19.7u l=19.7u
XCl2n  o2n   vrefn cap_cmim w=19.7u l=19.7u
Xw4p   o2p   0     cparasitic c=25f
Xw4n   o2n   0     cparasitic c=25f

Eq2p   e2p   0     value={v(vrefn) + 0.5*(v(o2n) - v(vcm))}
Eq2n   e2n   0     value={v(vrefn) + 0.5*(v(o2p) - v(vcm))}
Lq2p   s2p   e2p   1g
Lq2n   s2n   e2n   1g
Ecm2   q2    0     value={v(b_cm2) + (v(o2p)+v(o2n))/2 - v(vcm)}
Lq2    q2    cmc2  1g

* The operating point has four nested loops and needs more Newton
* iterations than the default; the nodesets give it a starting point.
.option itl1=2000
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6
.nodeset v(xs1.gp)=0.3 v(xs1.gn)=0.3 v(s2p)=0.3 v(s2n)=0.3 v(cmc1)=0.7 v(cmc2)=0.7

.control
set num_threads=1

* operating point of stage 1
op
print v(o1p) v(o1n) v(cmc1) v(xs1.gp) v(xs1.gn) v(xs1.xfbp.gate)

* Each loop gain combines a voltage and a current injection at the break,
* T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -v(a)/v(o) and Ti = -i(a to o)/i(o),
* which is exact for a loop with loading on both sides of the break.

* stage 1, differential
alter Vi1p ac = 1
alter Vi1n ac = -1
ac dec 40 100k 10g
let tv = -(v(a1p)-v(a1n))/(v(o1p)-v(o1n))
alter Vi1p ac = 0
alter Vi1n ac = 0
alter Ii1p ac = 1
alter Ii1n ac = -1
ac dec 40 100k 10g
let ia = i(Vi1p)-i(Vi1n)
let ti = -ia/(ia + 2)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fc_ota1 when tm=1
meas ac ph_ota1 find tp when tm=1
let ota1_fc_mhz = fc_ota1/1e6
let ota1_pm_deg = 180 + ph_ota1
let ota1_t0_db = db(tm[0])
print ota1_pm_deg ota1_fc_mhz ota1_t0_db
alter Ii1p ac = 0
alter Ii1n ac = 0
* stage 1, common mode
alter Vi1p ac = 1
alter Vi1n ac = 1
ac dec 40 100k 10g
let tv = -(v(a1p)+v(a1n))/(v(o1p)+v(o1n))
alter Vi1p ac = 0
alter Vi1n ac = 0
alter Ii1p ac = 1
alter Ii1n ac = 1
ac dec 40 100k 10g
let ia = i(Vi1p)+i(Vi1n)
let ti = -ia/(ia + 2)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fc_cm1 when tm=1
meas ac ph_cm1 find tp when tm=1
let cm1_fc_mhz = fc_cm1/1e6
let cm1_pm_deg = 180 + ph_cm1
let cm1_t0_db = db(tm[0])
print cm1_pm_deg cm1_fc_mhz cm1_t0_db
alter Ii1p ac = 0
alter Ii1n ac = 0
* stage 2, differential
alter Vi2p ac = 1
alter Vi2n ac = -1
ac dec 40 100k 10g
let tv = -(v(a2p)-v(a2n))/(v(o2p)-v(o2n))
alter Vi2p ac = 0
alter Vi2n ac = 0
alter Ii2p ac = 1
alter Ii2n ac = -1
ac dec 40 100k 10g
let ia = i(Vi2p)-i(Vi2n)
let ti = -ia/(ia + 2)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fc_ota2 when tm=1
meas ac ph_ota2 find tp when tm=1
let ota2_fc_mhz = fc_ota2/1e6
let ota2_pm_deg = 180 + ph_ota2
let ota2_t0_db = db(tm[0])
print ota2_pm_deg ota2_fc_mhz ota2_t0_db
alter Ii2p ac = 0
alter Ii2n ac = 0
* stage 2, common mode
alter Vi2p ac = 1
alter Vi2n ac = 1
ac dec 40 100k 10g
let tv = -(v(a2p)+v(a2n))/(v(o2p)+v(o2n))
alter Vi2p ac = 0
alter Vi2n ac = 0
alter Ii2p ac = 1
alter Ii2n ac = 1
ac dec 40 100k 10g
let ia = i(Vi2p)+i(Vi2n)
let ti = -ia/(ia + 2)
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fc_cm2 when tm=1
meas ac ph_cm2 find tp when tm=1
let cm2_fc_mhz = fc_cm2/1e6
let cm2_pm_deg = 180 + ph_cm2
let cm2_t0_db = db(tm[0])
print cm2_pm_deg cm2_fc_mhz cm2_t0_db
alter Ii2p ac = 0
alter Ii2n ac = 0

* stage 1, CMFB alone, broken at cmc
alter Vc1 ac = 1
ac dec 40 100k 10g
let tv = -v(c1a)/v(cmc1)
alter Vc1 ac = 0
alter Ic1 ac = 1
ac dec 40 100k 10g
let ia = i(Vc1)
let ti = -ia/(ia + 1)
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fc_cmc1 when tm=1
meas ac ph_cmc1 find tp when tm=1
let cmc1_fc_mhz = fc_cmc1/1e6
let cmc1_pm_deg = 180 + ph_cmc1
let cmc1_t0_db = db(tm[0])
print cmc1_pm_deg cmc1_fc_mhz cmc1_t0_db
alter Ic1 ac = 0
.endc
.end
