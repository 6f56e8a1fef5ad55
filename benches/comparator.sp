comparator: StrongARM decision time, noise estimate and power
* ==========================================================================
* comparator.sp  Comparator decision time, noise and power
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies, references and clock
* --------------------------------------------------------------------------
Vddd   vddd  0 {vddd}
Vdsar  vdsar 0 {vdd}
Vdsub  vdsub 0 {vdd}

Vcmsrc cmsrc 0 {vcm}
Rcm    cmsrc vcmi 10
Xdcm   vcmi  0 cap_cmim w=40u l=40u

* thresholds at +-75 mV around vcm, fed like the inputs so that their
* kickback cancels and the decision time alone is seen
Vtps   tpsrc 0 0.675
Rtp    tpsrc t75p 200
Xctp   t75p  0 cap_cmim w=8u l=8u
Vtns   tnsrc 0 0.525
Rtn    tnsrc t75n 200
Xctn   t75n  0 cap_cmim w=8u l=8u

* 100 MHz, high for 5 ns from each falling clock edge
Vck    cksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
Rck    cksrc ckin 50
Xckb   clk   ckin vddd 0 sg13g2_buf_2
Xwck   clk   0    cparasitic c=10f

* --------------------------------------------------------------------------
* SAR use: inputs on 0.5 pF top plates, second pair on vcm
* --------------------------------------------------------------------------
* differential input per cycle: -50, +1, +50, -1 mV around 0.6 V
Vsp    sarsp 0 pwl(0 0.575 11n 0.575 11.1n 0.6005 21n 0.6005 21.1n 0.625 31n 0.625 31.1n 0.5995)
Vsn    sarsn 0 pwl(0 0.625 11n 0.625 11.1n 0.5995 21n 0.5995 21.1n 0.575 31n 0.575 31.1n 0.6005)
Rsp    sarsp sarp 100
Rsn    sarsn sarn 100
Xcsp   sarp  0 cap_cmim w=18u l=18u
Xcsn   sarn  0 cap_cmim w=18u l=18u
Xsar   sarp sarn vcmi vcmi clk sarop saron vdsar 0 comparator
Xlsp   sarbp sarop vddd 0 sg13g2_buf_1
Xlsn   sarbn saron vddd 0 sg13g2_buf_1

* --------------------------------------------------------------------------
* Sub-ADC use: threshold +150 mV from the taps
* --------------------------------------------------------------------------
Vbp    subsp 0 pwl(0 0.650 11n 0.650 11.1n 0.6755 21n 0.6755 21.1n 0.700 31n 0.700 31.1n 0.6745)
Vbn    subsn 0 pwl(0 0.550 11n 0.550 11.1n 0.5245 21n 0.5245 21.1n 0.500 31n 0.500 31.1n 0.5255)
Rbp    subsp subp 200
Rbn    subsn subn 200
Xcbp   subp  0 cap_cmim w=8u l=8u
Xcbn   subn  0 cap_cmim w=8u l=8u
Xsub   subp subn t75p t75n clk subop subon vdsub 0 comparator
Xlbp   subbp subop 0 0 vddd 0 sg13g2_mux2_1
Xlbn   subbn subon 0 0 vddd 0 sg13g2_mux2_1

* --------------------------------------------------------------------------
* Noise: one input device at its integration-phase bias
* --------------------------------------------------------------------------
* same size as each of the four input devices in the comparator cell
.param vgint=0.5 vdint=1.0 win=6u lin=0.3u ngin=2
Vng    ngate 0 dc {vgint} ac 1
Vnd    ndrn  nmeas dc 0
Vndd   nmeas 0 dc {vdint}
Xnse   ndrn ngate 0 0 sg13_lv_nmos w={win} l={lin} ng={ngin}
Hnse   nout 0 Vnd 1

.control
set num_threads=1
save v(clk) v(sarop) v(saron) v(subop) v(subon) i(vdsar) v(vdsar)
+ v(xsar.xn) v(xsar.xp) v(xsar.on) v(xsar.op) v(xsar.s1) v(sarp)
tran 10p 40n

* decision time: clock at mid-supply to the flipping output at mid-supply
meas tran vsupply find v(vdsar) at=1n
let half = vsupply / 2
meas tran tck1 when v(clk)=$&half rise=2
meas tran tck3 when v(clk)=$&half rise=4
meas tran tsarp when v(sarop)=$&half rise=1 from=15n
meas tran tsarn when v(saron)=$&half rise=1 from=35n
meas tran tsubp when v(subop)=$&half rise=1 from=15n
meas tran tsubn when v(subon)=$&half rise=1 from=35n
let dsar1 = tsarp - tck1
let dsar2 = tsarn - tck3
let dsub1 = tsubp - tck1
let dsub2 = tsubn - tck3
echo sar_decide_up_ns = $&dsar1
echo sar_decide_down_ns = $&dsar2
echo sub_decide_up_ns = $&dsub1
echo sub_decide_down_ns = $&dsub2

* every decision must also be right at the end of its evaluation
let bad = 0
meas tran o1 find v(sarop) at=19.5n
meas tran o2 find v(sarop) at=29.5n
meas tran o3 find v(sarop) at=39.5n
meas tran p1 find v(subop) at=19.5n
meas tran p2 find v(subop) at=29.5n
meas tran p3 find v(subop) at=39.5n
if o1 < half
  let bad = 1
end
if o2 < half
  let bad = 1
end
if o3 > half
  let bad = 1
end
if p1 < half
  let bad = 1
end
if p2 < half
  let bad = 1
end
if p3 > half
  let bad = 1
end
echo wrong_decisions = $&bad

let dmax = dsar1
if dsar2 > dmax
  let dmax = dsar2
end
if dsub1 > dmax
  let dmax = dsub1
end
if dsub2 > dmax
  let dmax = dsub2
end
let dns = dmax * 1e9
echo decide_ns = $&dns

* end of integration: the latch outputs start to fall (mean 10 % down)
let omean = (v(xsar.on) + v(xsar.op)) / 2
let olevel = 0.9 * vsupply
meas tran tint when omean=$&olevel fall=1 from=15n
let vgsi = v(sarp) - v(xsar.s1)
let vdsi = v(xsar.xn) - v(xsar.s1)
let tintg = tint - tck1
set tintval = $&tintg
let tintns = tintg * 1e9
echo integration_ns = $&tintns

* supply power of the SAR comparator over three whole cycles
meas tran isar avg i(vdsar) from=10n to=40n
let pw = -isar * vsupply * 1e6
echo power_uw = $&pw

* input-referred noise: each input device's gate-referred white density at
* its mean integration bias, summed over the four devices and integrated over
* the integration window (bandwidth 1 / (2 tint)); an estimate only
meas tran vgs avg vgsi from=$&tck1 to=$&tint
meas tran vds avg vdsi from=$&tck1 to=$&tint
alterparam vgint=$&vgs
alterparam vdint=$&vds
reset
noise v(nout) vng lin 3 100e6 300e6
setplot noise1
let sv = inoise_spectrum[2]^2
let nuv = sqrt(4 * sv / (2 * $tintval)) * 1e6
let nvd = sqrt(4 * sv) * 1e9
echo noise_density_nv = $&nvd
echo noise_uv = $&nuv
.endc

.end
