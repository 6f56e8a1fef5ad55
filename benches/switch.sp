switch: bootstrapped switches on-resistance, terminal voltages and power
* ==========================================================================
* switch.sp  Ron, stress and power of the bootstrapped switches
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and clock
* --------------------------------------------------------------------------
Vdda   vdda  0 {vdd}
Vddd   vddd  0 {vddd}
Vrail  vrail 0 {vdd}
Vpwr   vpwr  0 {vdd}

* one conversion every 100 ns, switch on from 10 to 60 ns
Vph    phsrc 0 pulse(0 {vddd} 10n 100p 100p 49.9n 100n)
Rph    phsrc ph 50
Xbuf   clk   ph  vddd 0 sg13g2_buf_2
Xinv   clkb  ph  vddd 0 sg13g2_inv_2
Xwc    clk   0   cparasitic c=10f
Xwcb   clkb  0   cparasitic c=10f

* --------------------------------------------------------------------------
* Ron: one input level per conversion, 0.3 to 0.9 V
* --------------------------------------------------------------------------
Vron   ronsrc 0 pwl(0 0.3 95n 0.3 95.5n 0.4 195n 0.4 195.5n 0.5 295n 0.5 295.5n 0.6
+                   395n 0.6 395.5n 0.7 495n 0.7 495.5n 0.8 595n 0.8 595.5n 0.9)
Rron   ronsrc ronin 100
Xron   ronin ronout clk clkb vdda 0 bootstrap_switch
Cron   ronout 0 1.2p
Vprb   ronsnk 0 pwl(0 0.28 95n 0.28 95.5n 0.38 195n 0.38 195.5n 0.48 295n 0.48 295.5n 0.58
+                   395n 0.58 395.5n 0.68 495n 0.68 495.5n 0.78 595n 0.78 595.5n 0.88)
Rprb   ronout ronmeas 1k
Vimeas ronmeas ronsnk 0

* --------------------------------------------------------------------------
* Pedestal: the same levels into 1.2 pF alone
* --------------------------------------------------------------------------
Vped   pedsrc 0 pwl(0 0.3 95n 0.3 95.5n 0.4 195n 0.4 195.5n 0.5 295n 0.5 295.5n 0.6
+                   395n 0.6 395.5n 0.7 495n 0.7 495.5n 0.8 595n 0.8 595.5n 0.9)
Rped   pedsrc pedin 100
Xped   pedin pedout clk clkb vdda 0 bootstrap_switch
Cped   pedout 0 1.2p

* --------------------------------------------------------------------------
* Rail inputs: 0 V for three conversions, then vdd
* --------------------------------------------------------------------------
Vrin   railsrc 0 pwl(0 0 295n 0 295.5n {vdd})
Rrin   railsrc railin 100
Xrail  railin railout clk clkb vrail 0 bootstrap_switch
Crail  railout 0 1.2p

* --------------------------------------------------------------------------
* Power: a 1 MHz input into 1.2 pF
* --------------------------------------------------------------------------
Vpin   pwrsrc 0 sin(0.6 0.3 1.1e6)
Rpin   pwrsrc pwrin 100
Xpwr   pwrin pwrout clk clkb vpwr 0 bootstrap_switch
Cpwr   pwrout 0 1.2p

* --------------------------------------------------------------------------
* SAR bottom switches: rail inputs, 0 V for three conversions, then vdd
* --------------------------------------------------------------------------

* One side of the SAR array as sar_dac draws it: a boosted gate on its own
* clock pair and supply, and eight NMOS switches into their plates. The
* plates of b2 and b1 take vcm through their own boosted gate, which
* follows vcm. The top plate is held on vcm. The bit drivers, which take
* the plates to vrefn or vrefp after the switches open, are left out, so a
* plate thrown below vss as its switch opens stays there until the next
* sample.
Vgrail grail 0 {vdd}
Vgcm   gcm   0 {vcm}
Xgbuf  gclk  ph   vddd 0 sg13g2_buf_2
Xginv  gclkb gclk vddd 0 sg13g2_inv_2
Xwgc   gclk  0   cparasitic c=10f
Xwgcb  gclkb 0   cparasitic c=10f

Vgin   gatesrc 0 pwl(0 0 295n 0 295.5n {vdd})
Rgin   gatesrc gin 100
Xgate  gin   bg  gclk gclkb grail 0 bootstrap_gate
Xgatem gcm   bgm gclk gclkb grail 0 bootstrap_gate

Xgs9   gin bg gp9 0 sg13_lv_nmos w=8u   l=0.13u
Xgs8   gin bg gp8 0 sg13_lv_nmos w=4u   l=0.13u
Xgs7   gin bg gp7 0 sg13_lv_nmos w=2u   l=0.13u
Xgs6   gin bg gp6 0 sg13_lv_nmos w=1u   l=0.13u
Xgs5   gin bg gp5 0 sg13_lv_nmos w=0.6u l=0.13u
Xgs4   gcm bgm gp4 0 sg13_lv_nmos w=0.6u l=0.13u
Xgs3   gcm bgm gp3 0 sg13_lv_nmos w=0.6u l=0.13u
Xgs2   gin bg gp2 0 sg13_lv_nmos w=0.6u l=0.13u

Xgc9   gcm gp9 cap_cmim w=1.2u l=1.2u m=128
Xgc8   gcm gp8 cap_cmim w=1.2u l=1.2u m=64
Xgc7   gcm gp7 cap_cmim w=1.2u l=1.2u m=32
Xgc6   gcm gp6 cap_cmim w=1.2u l=1.2u m=16
Xgc5   gcm gp5 cap_cmim w=1.2u l=1.2u m=8
Xgc4   gcm gp4 cap_cmim w=1.2u l=1.2u m=4
Xgc3   gcm gp3 cap_cmim w=1.2u l=1.2u m=2
Xgc2   gcm gp2 cap_cmim w=1.2u l=1.2u m=1
Xwg9   gp9 0 cparasitic c=6f
Xwg8   gp8 0 cparasitic c=3f

.control
set num_threads=1
save v(ronin) v(ronout) v(pedsrc) v(pedout) i(vimeas) i(vpwr)
+ v(railin) v(railout) v(clk) v(clkb) v(vrail) v(vpwr)
+ v(xrail.gate) v(xrail.top) v(xrail.bot) v(xrail.pg) v(xrail.q)
+ v(xrail.n1) v(xrail.mid)
+ v(gin) v(bg) v(bgm) v(gclk) v(gclkb) v(grail) v(gcm)
+ v(gp9) v(gp8) v(gp7) v(gp6) v(gp5) v(gp4) v(gp3) v(gp2)
+ v(xgate.top) v(xgate.bot) v(xgate.pg) v(xgate.q) v(xgate.n1) v(xgate.mid)
tran 50p 700n
let vdrop = v(ronin) - v(ronout)

* Ron at the end of each on phase
let ronmax = 0
let ronmin = 1e9
let ronsum = 0
let k = 0
while k < 7
  let tm = 59n + k * 100n
  meas tran vsw find vdrop at=$&tm
  meas tran isw find i(vimeas) at=$&tm
  let ron = vsw / isw
  if ron > ronmax
    let ronmax = ron
  end
  if ron < ronmin
    let ronmin = ron
  end
  let ronsum = ronsum + ron
  let k = k + 1
end
let ronmean = ronsum / 7
let spread = 100 * (ronmax - ronmin) / ronmean
echo ron_max_ohm = $&ronmax
echo ron_min_ohm = $&ronmin
echo ron_spread_pct = $&spread

* held value after the switch opens, against the source
let pedmax = -1e3
let pedmin = 1e3
let k = 0
while k < 7
  let tm = 59n + k * 100n
  let th = 65n + k * 100n
  meas tran vsrc find v(pedsrc) at=$&tm
  meas tran vheld find v(pedout) at=$&th
  let ped = 1000 * (vheld - vsrc)
  if ped > pedmax
    let pedmax = ped
  end
  if ped < pedmin
    let pedmin = ped
  end
  let k = k + 1
end
echo pedestal_max_mv = $&pedmax
echo pedestal_min_mv = $&pedmin

* largest terminal-pair voltage over the rail run
let nin   = v(railin)
let nout  = v(railout)
let ngate = v(xrail.gate)
let ntop  = v(xrail.top)
let nbot  = v(xrail.bot)
let npg   = v(xrail.pg)
let nq    = v(xrail.q)
let nn1   = v(xrail.n1)
let nmid  = v(xrail.mid)
let nclk  = v(clk)
let nclkb = v(clkb)
let nvdd  = v(vrail)
let nzero = nin * 0

* Oxide pairs are gate to source and drain, well pairs a PMOS source or
* drain to its n-well, and substrate pairs an NMOS diffusion or an n-well
* to the grounded substrate.
define mx(xa, xb) (xa + xb + abs(xa - xb)) / 2
define oxide(xd, xg, xs) vecmax(mx(abs(xg - xs), abs(xg - xd)))
define channel(xd, xs) vecmax(abs(xd - xs))
define well(xd, xs, xb) vecmax(mx(abs(xs - xb), abs(xd - xb)))
define ndiff(xd, xs) vecmax(mx(abs(xd), abs(xs)))
define nwell(xb) vecmax(abs(xb))
let oxmax  = 0
let dsmax  = 0
let wlmax  = 0
let submax = 0

* every device of the cell, as drain gate source bulk, in the cell's order
let oxmax  = mx(oxmax, oxide(nout, ngate, nin))
let dsmax  = mx(dsmax, channel(nout, nin))
let submax = mx(submax, ndiff(nout, nin))
let oxmax  = mx(oxmax, oxide(nout, nclkb, nin))
let dsmax  = mx(dsmax, channel(nout, nin))
let wlmax  = mx(wlmax, well(nout, nin, nvdd))
let submax = mx(submax, nwell(nvdd))
let oxmax  = mx(oxmax, oxide(nvdd, ngate, ntop))
let dsmax  = mx(dsmax, channel(nvdd, ntop))
let wlmax  = mx(wlmax, well(nvdd, ntop, ntop))
let submax = mx(submax, nwell(ntop))
let oxmax  = mx(oxmax, oxide(nbot, nclkb, nzero))
let dsmax  = mx(dsmax, channel(nbot, nzero))
let submax = mx(submax, ndiff(nbot, nzero))
let oxmax  = mx(oxmax, oxide(nbot, ngate, nin))
let dsmax  = mx(dsmax, channel(nbot, nin))
let submax = mx(submax, ndiff(nbot, nin))
let oxmax  = mx(oxmax, oxide(ngate, npg, ntop))
let dsmax  = mx(dsmax, channel(ngate, ntop))
let wlmax  = mx(wlmax, well(ngate, ntop, ntop))
let oxmax  = mx(oxmax, oxide(nq, npg, nvdd))
let dsmax  = mx(dsmax, channel(nq, nvdd))
let wlmax  = mx(wlmax, well(nq, nvdd, ntop))
let oxmax  = mx(oxmax, oxide(ngate, ngate, nq))
let dsmax  = mx(dsmax, channel(ngate, nq))
let wlmax  = mx(wlmax, well(ngate, nq, ntop))
let oxmax  = mx(oxmax, oxide(npg, nclk, nvdd))
let dsmax  = mx(dsmax, channel(npg, nvdd))
let wlmax  = mx(wlmax, well(npg, nvdd, nvdd))
let oxmax  = mx(oxmax, oxide(npg, nclk, nbot))
let dsmax  = mx(dsmax, channel(npg, nbot))
let submax = mx(submax, ndiff(npg, nbot))
let oxmax  = mx(oxmax, oxide(npg, ngate, nbot))
let dsmax  = mx(dsmax, channel(npg, nbot))
let submax = mx(submax, ndiff(npg, nbot))
let oxmax  = mx(oxmax, oxide(ngate, ntop, nn1))
let dsmax  = mx(dsmax, channel(ngate, nn1))
let submax = mx(submax, ndiff(ngate, nn1))
let oxmax  = mx(oxmax, oxide(nn1, npg, nmid))
let dsmax  = mx(dsmax, channel(nn1, nmid))
let submax = mx(submax, ndiff(nn1, nmid))
let oxmax  = mx(oxmax, oxide(nmid, nclkb, nzero))
let dsmax  = mx(dsmax, channel(nmid, nzero))
let submax = mx(submax, ndiff(nmid, nzero))
let oxmax  = mx(oxmax, oxide(nmid, nclk, nbot))
let dsmax  = mx(dsmax, channel(nmid, nbot))
let submax = mx(submax, ndiff(nmid, nbot))

* The vdd limit applies to oxide, channel and well pairs. The substrate
* figure is set by the boosted gate and top plate, which sit in an n+
* diffusion and an n-well on the grounded substrate.
let pairmax = mx(mx(oxmax, dsmax), wlmax)
echo max_pair_v = $&pairmax
echo max_oxide_v = $&oxmax
echo max_vds_v = $&dsmax
echo max_well_v = $&wlmax
echo substrate_v = $&submax

* the clock's own overshoot, which every clocked device sees
let clkpk = mx(vecmax(nclk), vecmax(nclkb))
echo clock_peak_v = $&clkpk

* boosted gate to substrate while the channel is on
let gb = vecmax(ngate)
echo gate_bulk_v = $&gb

* --------------------------------------------------------------------------
* Terminal pairs of the SAR's boosted gate and bottom switches
* --------------------------------------------------------------------------

let nin   = v(gin)
let ngate = v(bg)
let ntop  = v(xgate.top)
let nbot  = v(xgate.bot)
let npg   = v(xgate.pg)
let nq    = v(xgate.q)
let nn1   = v(xgate.n1)
let nmid  = v(xgate.mid)
let nclk  = v(gclk)
let nclkb = v(gclkb)
let nvdd  = v(grail)
let ncm   = v(gcm)
let ngm   = v(bgm)
let np9   = v(gp9)
let np8   = v(gp8)
let np7   = v(gp7)
let np6   = v(gp6)
let np5   = v(gp5)
let np4   = v(gp4)
let np3   = v(gp3)
let np2   = v(gp2)
let oxmax  = 0
let dsmax  = 0
let wlmax  = 0
let submax = 0

* bootstrap_gate, as drain gate source bulk, in the cell's order
let oxmax  = mx(oxmax, oxide(nvdd, ngate, ntop))
let dsmax  = mx(dsmax, channel(nvdd, ntop))
let wlmax  = mx(wlmax, well(nvdd, ntop, ntop))
let submax = mx(submax, nwell(ntop))
let oxmax  = mx(oxmax, oxide(nbot, nclkb, nzero))
let dsmax  = mx(dsmax, channel(nbot, nzero))
let submax = mx(submax, ndiff(nbot, nzero))
let oxmax  = mx(oxmax, oxide(nbot, ngate, nin))
let dsmax  = mx(dsmax, channel(nbot, nin))
let submax = mx(submax, ndiff(nbot, nin))
let oxmax  = mx(oxmax, oxide(ngate, npg, ntop))
let dsmax  = mx(dsmax, channel(ngate, ntop))
let wlmax  = mx(wlmax, well(ngate, ntop, ntop))
let oxmax  = mx(oxmax, oxide(npg, nclk, nvdd))
let dsmax  = mx(dsmax, channel(npg, nvdd))
let wlmax  = mx(wlmax, well(npg, nvdd, nvdd))
let submax = mx(submax, nwell(nvdd))
let oxmax  = mx(oxmax, oxide(npg, nclk, nbot))
let dsmax  = mx(dsmax, channel(npg, nbot))
let submax = mx(submax, ndiff(npg, nbot))
let oxmax  = mx(oxmax, oxide(npg, ngate, nbot))
let dsmax  = mx(dsmax, channel(npg, nbot))
let submax = mx(submax, ndiff(npg, nbot))
let oxmax  = mx(oxmax, oxide(nq, npg, nvdd))
let dsmax  = mx(dsmax, channel(nq, nvdd))
let wlmax  = mx(wlmax, well(nq, nvdd, ntop))
let oxmax  = mx(oxmax, oxide(ngate, ngate, nq))
let dsmax  = mx(dsmax, channel(ngate, nq))
let wlmax  = mx(wlmax, well(ngate, nq, ntop))
let oxmax  = mx(oxmax, oxide(ngate, ntop, nn1))
let dsmax  = mx(dsmax, channel(ngate, nn1))
let submax = mx(submax, ndiff(ngate, nn1))
let oxmax  = mx(oxmax, oxide(nn1, npg, nmid))
let dsmax  = mx(dsmax, channel(nn1, nmid))
let submax = mx(submax, ndiff(nn1, nmid))
let oxmax  = mx(oxmax, oxide(nmid, nclkb, nzero))
let dsmax  = mx(dsmax, channel(nmid, nzero))
let submax = mx(submax, ndiff(nmid, nzero))
let oxmax  = mx(oxmax, oxide(nmid, nclk, nbot))
let dsmax  = mx(dsmax, channel(nmid, nbot))
let submax = mx(submax, ndiff(nmid, nbot))

* bottom switches, plate first
let oxcm = 0
let oxmax  = mx(oxmax, oxide(np9, ngate, nin))
let dsmax  = mx(dsmax, channel(np9, nin))
let submax = mx(submax, ndiff(np9, nin))
let oxmax  = mx(oxmax, oxide(np8, ngate, nin))
let dsmax  = mx(dsmax, channel(np8, nin))
let submax = mx(submax, ndiff(np8, nin))
let oxmax  = mx(oxmax, oxide(np7, ngate, nin))
let dsmax  = mx(dsmax, channel(np7, nin))
let submax = mx(submax, ndiff(np7, nin))
let oxmax  = mx(oxmax, oxide(np6, ngate, nin))
let dsmax  = mx(dsmax, channel(np6, nin))
let submax = mx(submax, ndiff(np6, nin))
let oxmax  = mx(oxmax, oxide(np5, ngate, nin))
let dsmax  = mx(dsmax, channel(np5, nin))
let submax = mx(submax, ndiff(np5, nin))
let oxcm   = mx(oxcm, oxide(np4, ngm, ncm))
let dsmax  = mx(dsmax, channel(np4, ncm))
let submax = mx(submax, ndiff(np4, ncm))
let oxcm   = mx(oxcm, oxide(np3, ngm, ncm))
let dsmax  = mx(dsmax, channel(np3, ncm))
let submax = mx(submax, ndiff(np3, ncm))
let oxmax  = mx(oxmax, oxide(np2, ngate, nin))
let dsmax  = mx(dsmax, channel(np2, nin))
let submax = mx(submax, ndiff(np2, nin))
let oxmax  = mx(oxmax, oxcm)

* The switches on vcm get their own oxide figure. The gate that follows
* vcm is the cell checked above with a constant 0.6 V input, inside the
* 0 V to vdd that its devices were checked for.
let pairmax = mx(mx(oxmax, dsmax), wlmax)
echo gate_max_pair_v = $&pairmax
echo gate_max_oxide_v = $&oxmax
echo gate_max_vds_v = $&dsmax
echo gate_max_well_v = $&wlmax
echo gate_substrate_v = $&submax
echo gate_vcm_oxide_v = $&oxcm
let clkpk = mx(vecmax(nclk), vecmax(nclkb))
echo gate_clock_peak_v = $&clkpk
let gatepk = vecmax(ngate)
echo gate_boost_peak_v = $&gatepk

* supply power of one switch over five conversions
meas tran ipwr avg i(vpwr) from=100n to=600n
meas tran vsup avg v(vpwr) from=100n to=600n
let pw = -ipwr * vsup * 1e6
echo power_uw = $&pw
.endc

.end
