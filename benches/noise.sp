* noise: input-referred noise estimate from sampled kT/C and OTA .noise
* ==========================================================================
* noise.sp  Input-referred noise estimate of the converter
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

Vtrk   trk0  0     0
Vhld   hld0  0     {vddd}
Xbt    trk   trk0  vddd 0 sg13g2_buf_4
Xbh    hld   hld0  vddd 0 sg13g2_buf_4

* --------------------------------------------------------------------------
* Track networks
* --------------------------------------------------------------------------

* One side of each network at the end of track: source, closed sampling
* switch (its channel as 100 ohm of rppd), sampling capacitors and the top
* plate on vrefn through the closed reset switch. The noise across the
* capacitors is the sampled kT/C; the differential value is sqrt(2) times.
* stage 1: 100 ohm input source, Cs1 + Cf1 = 2.4 pF
Vin1   vi1   0     {vcm} ac 1
R1s    vi1   n1a   100
XR1w   n1a   n1b   0     rppd w=2.6u l=1u
XC1    t1    n1b   cap_cmim w=40u l=40u
XT1    t1    vddd  vrefn 0 sg13_lv_nmos w=4u l=0.13u

* stage 2: the stage-1 output, Cs2 + Cf2 = 1.24 pF
XR2w   vcm   n2b   0     rppd w=2.6u l=1u
XC2    t2    n2b   cap_cmim w=28.75u l=28.75u
XT2    t2    vddd  vrefn 0 sg13_lv_nmos w=4u l=0.13u

* SAR: the stage-2 output onto the bottom plates of 249 units, 0.59 pF
XR3w   vcm   n3b   0     rppd w=2.6u l=1u
XC3    n3b   vrefn cap_cmim w=19.7u l=19.7u

* --------------------------------------------------------------------------
* Stage 1 in hold
* --------------------------------------------------------------------------

* as in the stability bench; the closed feedback, sub-DAC and stage-2 input
* switches are left out
Xo1    s1p   s1n   o1p   o1n   cmc1  b_ota1 0 vdda 0 ota1
Xc1    o1p   o1n   cmc1  vcm   b_cm1 trk hld vdda 0 cmfb_sc
XCf1p  s1n   o1p   cap_cmim w=28.3u l=28.3u
XCf1n  s1p   o1n   cap_cmim w=28.3u l=28.3u
XCa1p  s1p   vrefp cap_cmim w=20u l=20u
XCb1p  s1p   vrefn cap_cmim w=20u l=20u
XCa1n  s1n   vrefp cap_cmim w=20u l=20u
XCb1n  s1n   vrefn cap_cmim w=20u l=20u
Xw1p   s1p   0     cparasitic c=20f
Xw1n   s1n   0     cparasitic c=20f
* Stage 2 samples the output onto its capacitors through its input switch
* (100 ohm) with the top plates on vrefn through the reset switch (300 ohm).
* Here both switches are noiseless resistors, because their own noise is the
* stage-2 kT/C above; the OTA noise is read across the capacitors.
Ru1p   o1p   v2p   100 noisy=0
Ru1n   o1n   v2n   100 noisy=0
XCl1p  u2p   v2p   cap_cmim w=28.75u l=28.75u
XCl1n  u2n   v2n   cap_cmim w=28.75u l=28.75u
Ru2p   u2p   vrefn 300 noisy=0
Ru2n   u2n   vrefn 300 noisy=0
Xw2p   o1p   0     cparasitic c=40f
Xw2n   o1n   0     cparasitic c=40f
Es1    m1    0     value={v(v2p) - v(u2p) - v(v2n) + v(u2n)}

* --------------------------------------------------------------------------
* Stage 2 in hold
* --------------------------------------------------------------------------

Xo2    s2p   s2n   o2p   o2n   cmc2  b_ota2 0 vdda 0 ota2
Xc2    o2p   o2n   cmc2  vcm   b_cm2 trk hld vdda 0 cmfb_sc
XCf2p  s2n   o2p   cap_cmim w=20u l=20u
XCf2n  s2p   o2n   cap_cmim w=20u l=20u
XCa2p  s2p   vrefp cap_cmim w=14.57u l=14.57u
XCb2p  s2p   vrefn cap_cmim w=14.57u l=14.57u
XCa2n  s2n   vrefp cap_cmim w=14.57u l=14.57u
XCb2n  s2n   vrefn cap_cmim w=14.57u l=14.57u
Xw3p   s2p   0     cparasitic c=15f
Xw3n   s2n   0     cparasitic c=15f
* the SAR's sampling plates through its noiseless 100 ohm input switches
Ru3p   o2p   v3p   100 noisy=0
Ru3n   o2n   v3n   100 noisy=0
XCl2p  v3p   vrefn cap_cmim w=19.7u l=19.7u
XCl2n  v3n   vrefn cap_cmim w=19.7u l=19.7u
Xw4p   o2p   0     cparasitic c=25f
Xw4n   o2n   0     cparasitic c=25f
Es2    m2    0     value={v(v3p) - v(v3n)}

* --------------------------------------------------------------------------
* Operating point of the floating nodes
* --------------------------------------------------------------------------

* Noiseless chokes give the summing nodes and cmc the levels that the
* capacitors hold (see the stability bench). They resonate below 5 kHz, under
* the 10 kHz start of the OTA integrals.
Eq1p   e1p   0     value={v(vrefn) + 0.5*(v(o1n) - v(vcm))}
Eq1n   e1n   0     value={v(vrefn) + 0.5*(v(o1p) - v(vcm))}
Lq1p   s1p   e1p   1g
Lq1n   s1n   e1n   1g
Ecm1   q1    0     value={v(b_cm1) + (v(o1p)+v(o1n))/2 - v(vcm)}
Lq1    q1    cmc1  1g
Eq2p   e2p   0     value={v(vrefn) + 0.5*(v(o2n) - v(vcm))}
Eq2n   e2n   0     value={v(vrefn) + 0.5*(v(o2p) - v(vcm))}
Lq2p   s2p   e2p   1g
Lq2n   s2n   e2n   1g
Ecm2   q2    0     value={v(b_cm2) + (v(o2p)+v(o2n))/2 - v(vcm)}
Lq2    q2    cmc2  1g

.option itl1=2000
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6 v(cmc1)=0.7 v(cmc2)=0.7
.nodeset v(s1p)=0.3 v(s1n)=0.3 v(s2p)=0.3 v(s2n)=0.3

.control
set num_threads=1

* sampled kT/C of the three track networks, differential
noise v(n1b,t1) Vin1 dec 20 1k 100g
let n_ktc1 = sqrt(2)*onoise_total
noise v(n2b,t2) Vin1 dec 20 1k 100g
let n_ktc2 = sqrt(2)*onoise_total
noise v(n3b) Vin1 dec 20 1k 100g
let n_ktc3 = sqrt(2)*onoise_total

* OTA noise in hold, as sampled by the next stage
noise v(m1) Vin1 dec 20 10k 10g
let n_ota1 = onoise_total
noise v(m2) Vin1 dec 20 10k 10g
let n_ota2 = onoise_total

* referred to the converter input: stage 1 gains 2, stages 1 and 2 gain 4
let ktc1_uv = noise2.n_ktc1*1e6
let ota1_uv = noise8.n_ota1/2*1e6
let stage2_uv = sqrt((noise4.n_ktc2/2)^2 + (n_ota2/4)^2)*1e6
let sar_uv = noise6.n_ktc3/4*1e6
let input_uv = sqrt(ktc1_uv^2 + ota1_uv^2 + stage2_uv^2 + sar_uv^2)
let ktc2_uv = noise4.n_ktc2/2*1e6
let ota2_uv = n_ota2/4*1e6
print input_uv ktc1_uv ota1_uv stage2_uv sar_uv ktc2_uv ota2_uv
.endc
.end
