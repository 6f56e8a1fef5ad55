thresholds: stage-1 sub-ADC trip points with the sampling network and ladder
* ==========================================================================
* thresholds.sp  Stage-1 sub-ADC threshold errors
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
Vdda   vdda  0 {vdd}
Vddd   vddd  0 {vddd}

Vrps   rpsrc 0 {vrefp}
Rrp    rpsrc vrefp 10
Xdrp   vrefp 0 cap_cmim w=58u l=58u
Vrns   rnsrc 0 {vrefn}
Rrn    rnsrc vrefn 10
Xdrn   vrefn 0 cap_cmim w=58u l=58u

Xlad   vrefp vrefn t75p t37p t37n t75n 0 ladder

* --------------------------------------------------------------------------
* Phases: track from 0.5 ns, sampling edge at 5 ns
* The top plates start in reset, so that the operating point has no
* floating node and converges without the slow transient fallback.
* --------------------------------------------------------------------------
Vcal   calsrc 0 pulse(0 {vddd} 0.5n 100p 100p 20n 100n)
Vrst   rstsrc 0 pulse({vddd} 0 4.95n 100p 100p 100n 200n)
Vtrk   trksrc 0 pulse(0 {vddd} 0.5n 100p 100p 4.8n 100n)
Vcmp   cmpsrc 0 pulse(0 {vddd} 4.95n 100p 100p 80n 100n)
Rcal   calsrc calin 50
Rrst   rstsrc rstin 50
Rtrk   trksrc trkin 50
Rcmp   cmpsrc cmpin 50

Xbcal  cal    calin vddd 0 sg13g2_buf_4
Xical  calb   calin vddd 0 sg13g2_inv_4
Xbrst  rst    rstin vddd 0 sg13g2_buf_4
Xbtrk  trk    trkin vddd 0 sg13g2_buf_8
Xitrk  trkb   trkin vddd 0 sg13g2_inv_8
Xbcmp  cmp    cmpin vddd 0 sg13g2_buf_2

Xwcal  cal    0 cparasitic c=15f
Xwcalb calb   0 cparasitic c=15f
Xwrst  rst    0 cparasitic c=20f
Xwtrk  trk    0 cparasitic c=30f
Xwtrkb trkb   0 cparasitic c=30f
Xwcmp  cmp    0 cparasitic c=10f

* --------------------------------------------------------------------------
* Input, 100 ohm per side, through the cal mux
* --------------------------------------------------------------------------
Vicm   icm    0 {vcm}
Vinp   inpsrc icm 0.075
Vinn   innsrc icm -0.075
Rinp   inpsrc pinp 100
Rinn   innsrc pinn 100

Xmuxp  pinp   inp  cal calb vdda 0 bootstrap_switch
Xmuxn  pinn   inn  cal calb vdda 0 bootstrap_switch
Xwinp  inp    0 cparasitic c=20f
Xwinn  inn    0 cparasitic c=20f

* --------------------------------------------------------------------------
* Stage-1 sampling network, bottom-plate switches and top-plate reset
* --------------------------------------------------------------------------
Xsap   inp    bap  trk trkb vdda 0 bootstrap_switch
Xsbp   inp    bbp  trk trkb vdda 0 bootstrap_switch
Xsfp   inp    bfp  trk trkb vdda 0 bootstrap_switch
Xcap   topp   bap  cap_cmim w=20u l=20u
Xcbp   topp   bbp  cap_cmim w=20u l=20u
Xcfp   topp   bfp  cap_cmim w=28.2u l=28.2u
Xrtp   topp   rst  vrefn 0 sg13_lv_nmos w=2u l=0.13u

Xsan   inn    ban  trk trkb vdda 0 bootstrap_switch
Xsbn   inn    bbn  trk trkb vdda 0 bootstrap_switch
Xsfn   inn    bfn  trk trkb vdda 0 bootstrap_switch
Xcan   topn   ban  cap_cmim w=20u l=20u
Xcbn   topn   bbn  cap_cmim w=20u l=20u
Xcfn   topn   bfn  cap_cmim w=28.2u l=28.2u
Xrtn   topn   rst  vrefn 0 sg13_lv_nmos w=2u l=0.13u

* bottom-plate parasitics, and the OTA input on each top plate
Xwbap  bap    0 cparasitic c=20f
Xwbbp  bbp    0 cparasitic c=20f
Xwbfp  bfp    0 cparasitic c=40f
Xwban  ban    0 cparasitic c=20f
Xwbbn  bbn    0 cparasitic c=20f
Xwbfn  bfn    0 cparasitic c=40f
Xwtp   topp   0 cparasitic c=80f
Xwtn   topn   0 cparasitic c=80f

* --------------------------------------------------------------------------
* Sub-ADC1 with its logic load
* --------------------------------------------------------------------------
Xsub   inp inn t75p t75n cmp dhi dlo vdda 0 subadc
Xldh   dhix dhi 0 0 vddd 0 sg13g2_mux2_1
Xldl   dlox dlo 0 0 vddd 0 sg13g2_mux2_1
Xwdh   dhi    0 cparasitic c=5f
Xwdl   dlo    0 cparasitic c=5f

.control
set num_threads=1
save v(dhi) v(dlo) v(vdda) i(vrps) v(vrefp) v(vrefn)

* bisection of each trip point over +-100 mV to 0.2 mV, one short transient
* a step: dhi flips near +150 mV, dlo near -150 mV. A trip point outside
* the bracket reads as an error of 100 mV.
let errors = vector(2)
let j = 0
while j < 2
  let vlow = 0.05 - 0.30 * j
  let vhigh = 0.25 - 0.30 * j
  let k = 0
  while k < 10
    let vmid = (vlow + vhigh) / 2
    let vhalf = vmid / 2
    alter vinp dc = $&vhalf
    let vhalf = -vmid / 2
    alter vinn dc = $&vhalf
    tran 20p 7.5n
    meas tran vsup find v(vdda) at=1n
    if j = 0
      meas tran dset find v(dhi) at=7n
    else
      meas tran dset find v(dlo) at=7n
    end
    if dset > vsup / 2
      let vhigh = vmid
    else
      let vlow = vmid
    end
    let k = k + 1
  end
  let errors[j] = 500 * (vlow + vhigh) + 150 * (2 * j - 1)
  let j = j + 1
end

* ladder power, drawn from the references
meas tran iref find i(vrps) at=0.4n
let spanv = v(vrefp) - v(vrefn)
meas tran vspan find spanv at=0.4n
let pladder = -iref * vspan * 1e6
echo ladder_uw = $&pladder

let errhi = errors[0]
let errlo = errors[1]
echo high_error_mv = $&errhi
echo low_error_mv = $&errlo
.endc

.end
