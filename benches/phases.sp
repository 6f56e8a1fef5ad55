phases: gap generator over a normal, two calibration and a normal frame
* ==========================================================================
* phases.sp  Phase gaps, sub-DAC delay and decision capture
* ==========================================================================

* --------------------------------------------------------------------------
* Supply
* --------------------------------------------------------------------------

vsup   vsup 0 {vddd}
rsup   vsup vdd 1
csup   vdd  0   20p

* --------------------------------------------------------------------------
* Stimuli, each through 100 ohm and a kit buffer
* --------------------------------------------------------------------------

* Frames start at edges 1 (normal), 11 (calibration, stage 1 forced +1),
* 25 (calibration timing, live code, SAR makes 10 decisions) and 39 (normal).
* Controller outputs change 0.1 ns after the clock edge, as from its flops.

vclk    clk_s    0 pulse(0 {vddd} 0 100p 100p 4.9n 10n)
vseq1   seq1_s   0 pwl(0 0 10.1n 0 10.2n {vddd} 30.1n {vddd} 30.2n 0 110.1n 0 110.2n {vddd}
+ 150.1n {vddd} 150.2n 0 250.1n 0 250.2n {vddd} 290.1n {vddd} 290.2n 0 390.1n 0 390.2n {vddd}
+ 410.1n {vddd} 410.2n 0 490.1n 0 490.2n {vddd})
vseq2   seq2_s   0 pwl(0 {vddd} 10.1n {vddd} 10.2n 0 30.1n 0 30.2n {vddd} 110.1n {vddd} 110.2n 0
+ 130.1n 0 130.2n {vddd} 250.1n {vddd} 250.2n 0 270.1n 0 270.2n {vddd} 390.1n {vddd} 390.2n 0
+ 410.1n 0 410.2n {vddd} 490.1n {vddd} 490.2n 0)
vseq3   seq3_s   0 pwl(0 0 10.1n 0 10.2n {vddd} 30.1n {vddd} 30.2n 0 110.1n 0 110.2n {vddd}
+ 130.1n {vddd} 130.2n 0 250.1n 0 250.2n {vddd} 270.1n {vddd} 270.2n 0 390.1n 0 390.2n {vddd}
+ 410.1n {vddd} 410.2n 0 490.1n 0 490.2n {vddd})
vsaren  sar_en_s 0 pwl(0 0 30.1n 0 30.2n {vddd} 110.1n {vddd} 110.2n 0 130.1n 0 130.2n {vddd}
+ 210.1n {vddd} 210.2n 0 270.1n 0 270.2n {vddd} 370.1n {vddd} 370.2n 0 410.1n 0 410.2n {vddd}
+ 490.1n {vddd} 490.2n 0)
vforce1 force1_s 0 pwl(0 0 110.1n 0 110.2n {vddd} 250.1n {vddd} 250.2n 0)
vf1hi   f1hi_s   0 pwl(0 0 110.1n 0 110.2n {vddd} 250.1n {vddd} 250.2n 0)
vf1lo   f1lo_s   0 pwl(0 0 110.1n 0 110.2n {vddd} 250.1n {vddd} 250.2n 0)
vforce2 force2_s 0 pwl(0 0 160.1n 0 160.2n {vddd} 300.1n {vddd} 300.2n 0)
vf2hi   f2hi_s   0 0
vf2lo   f2lo_s   0 0

* Comparator outputs: each decision lands 0.7 ns after its strobe, and a
* late change 5 ns after the strobe must not reach the latched code
vc1hi   c1hi_s   0 pwl(0 0 30.8n 0 30.9n {vddd} 35n {vddd} 35.1n 0)
vc1lo   c1lo_s   0 pwl(0 {vddd} 290.8n {vddd} 290.9n 0 295n 0 295.1n {vddd})
vc2hi   c2hi_s   0 pwl(0 0 10.8n 0 10.9n {vddd} 15n {vddd} 15.1n 0 250.8n 0 250.9n {vddd})
vc2lo   c2lo_s   0 pwl(0 {vddd} 110.8n {vddd} 110.9n 0 115n 0 115.1n {vddd})

rclk    clk_s    clk_r    100
rseq1   seq1_s   seq1_r   100
rseq2   seq2_s   seq2_r   100
rseq3   seq3_s   seq3_r   100
rsaren  sar_en_s sar_en_r 100
rforce1 force1_s force1_r 100
rf1hi   f1hi_s   f1hi_r   100
rf1lo   f1lo_s   f1lo_r   100
rforce2 force2_s force2_r 100
rf2hi   f2hi_s   f2hi_r   100
rf2lo   f2lo_s   f2lo_r   100
rc1hi   c1hi_s   c1hi_r   100
rc1lo   c1lo_s   c1lo_r   100
rc2hi   c2hi_s   c2hi_r   100
rc2lo   c2lo_s   c2lo_r   100

xbclk    clk    clk_r    vdd 0 sg13g2_buf_2
xbseq1   seq1   seq1_r   vdd 0 sg13g2_buf_2
xbseq2   seq2   seq2_r   vdd 0 sg13g2_buf_2
xbseq3   seq3   seq3_r   vdd 0 sg13g2_buf_2
xbsaren  sar_en sar_en_r vdd 0 sg13g2_buf_2
xbforce1 force1 force1_r vdd 0 sg13g2_buf_2
xbf1hi   f1hi   f1hi_r   vdd 0 sg13g2_buf_2
xbf1lo   f1lo   f1lo_r   vdd 0 sg13g2_buf_2
xbforce2 force2 force2_r vdd 0 sg13g2_buf_2
xbf2hi   f2hi   f2hi_r   vdd 0 sg13g2_buf_2
xbf2lo   f2lo   f2lo_r   vdd 0 sg13g2_buf_2
xbc1hi   c1hi   c1hi_r   vdd 0 sg13g2_buf_2
xbc1lo   c1lo   c1lo_r   vdd 0 sg13g2_buf_2
xbc2hi   c2hi   c2hi_r   vdd 0 sg13g2_buf_2
xbc2lo   c2lo   c2lo_r   vdd 0 sg13g2_buf_2

* --------------------------------------------------------------------------
* Device under test
* --------------------------------------------------------------------------

xdut clk seq1 seq2 seq3 sar_en force1 f1hi f1lo force2 f2hi f2lo
+ c1hi c1lo c2hi c2lo
+ s1_rst s1_trk s1_hold s1_cmp s1_dac d1hi d1lo
+ s2_rst s2_trk s2_hold s2_cmp s2_dac d2hi d2lo
+ sar_trk sar_clk vdd 0 phase_gen

* --------------------------------------------------------------------------
* Loads: switch drivers in the stages, 17 fF, plus wire
* --------------------------------------------------------------------------

xl1   l1   s1_rst  vdd 0 sg13g2_buf_16
xl2   l2   s1_trk  vdd 0 sg13g2_buf_16
xl3   l3   s1_hold vdd 0 sg13g2_buf_16
xl4   l4   s1_cmp  vdd 0 sg13g2_buf_16
xl5   l5   s1_dac  vdd 0 sg13g2_buf_16
xl6   l6   s2_rst  vdd 0 sg13g2_buf_16
xl7   l7   s2_trk  vdd 0 sg13g2_buf_16
xl8   l8   s2_hold vdd 0 sg13g2_buf_16
xl9   l9   s2_cmp  vdd 0 sg13g2_buf_16
xl10  l10  s2_dac  vdd 0 sg13g2_buf_16
xl11  l11  sar_trk vdd 0 sg13g2_buf_16
xl12  l12  sar_clk vdd 0 sg13g2_buf_16

* Decisions feed the sub-DAC gates and the controller
xl13  l13  d1hi    vdd 0 sg13g2_buf_8
xl14  l14  d1lo    vdd 0 sg13g2_buf_8
xl15  l15  d2hi    vdd 0 sg13g2_buf_8
xl16  l16  d2lo    vdd 0 sg13g2_buf_8

xw1   s1_rst  0 cparasitic c=10f
xw2   s1_trk  0 cparasitic c=10f
xw3   s1_hold 0 cparasitic c=10f
xw4   s1_cmp  0 cparasitic c=10f
xw5   s1_dac  0 cparasitic c=10f
xw6   s2_rst  0 cparasitic c=10f
xw7   s2_trk  0 cparasitic c=10f
xw8   s2_hold 0 cparasitic c=10f
xw9   s2_cmp  0 cparasitic c=10f
xw10  s2_dac  0 cparasitic c=10f
xw11  sar_trk 0 cparasitic c=10f
xw12  sar_clk 0 cparasitic c=10f
xw13  d1hi    0 cparasitic c=10f
xw14  d1lo    0 cparasitic c=10f
xw15  d2hi    0 cparasitic c=10f
xw16  d2lo    0 cparasitic c=10f

.control
set num_threads=1
save clk s1_rst s1_trk s1_hold s1_cmp s1_dac d1hi d1lo s2_rst s2_trk s2_hold s2_cmp s2_dac
+ d2hi d2lo sar_trk sar_clk vsup
tran 50p 500n

let vh = v(vsup)[0] / 2
let min_gap = 1
let dac_max = 0
let order_errors = 0
let missing_edges = 0

* ------------------------------------------------------------------------
* Stage-1 sampling edges
* ------------------------------------------------------------------------

foreach edge 30n 150n 290n 410n
  let t_rst = -1
  let t_trk = -1
  let t_hold = -1
  let t_cmp = -1
  let t_dac = -1
  meas tran t_rst  when v(s1_rst)=$&vh  fall=1 td=$edge
  meas tran t_trk  when v(s1_trk)=$&vh  fall=1 td=$edge
  meas tran t_hold when v(s1_hold)=$&vh rise=1 td=$edge
  meas tran t_cmp  when v(s1_cmp)=$&vh  rise=1 td=$edge
  meas tran t_dac  when v(s1_dac)=$&vh  rise=1 td=$edge
  if t_rst < 0 | t_trk < 0 | t_hold < 0 | t_cmp < 0 | t_dac < 0
    let missing_edges = missing_edges + 1
  end
  let gap = t_trk - t_rst
  if gap < min_gap
    let min_gap = gap
  end
  let gap = t_hold - t_trk
  if gap < min_gap
    let min_gap = gap
  end
  if t_cmp > t_trk
    let order_errors = order_errors + 1
  end
  if t_dac - t_cmp > dac_max
    let dac_max = t_dac - t_cmp
  end
end

* ------------------------------------------------------------------------
* Edge 0: stage 2 samples, then stage 1 leaves hold
* ------------------------------------------------------------------------

foreach edge 10n 110n 250n 390n 490n
  let t_rst = -1
  let t_trk = -1
  let t_hold = -1
  let t_cmp = -1
  let t_dac = -1
  let t_hold1 = -1
  let t_dac1 = -1
  let t_trk1 = -1
  let t_rst1 = -1
  meas tran t_rst   when v(s2_rst)=$&vh  fall=1 td=$edge
  meas tran t_trk   when v(s2_trk)=$&vh  fall=1 td=$edge
  meas tran t_hold  when v(s2_hold)=$&vh rise=1 td=$edge
  meas tran t_cmp   when v(s2_cmp)=$&vh  rise=1 td=$edge
  meas tran t_dac   when v(s2_dac)=$&vh  rise=1 td=$edge
  meas tran t_hold1 when v(s1_hold)=$&vh fall=1 td=$edge
  meas tran t_dac1  when v(s1_dac)=$&vh  fall=1 td=$edge
  meas tran t_trk1  when v(s1_trk)=$&vh  rise=1 td=$edge
  meas tran t_rst1  when v(s1_rst)=$&vh  rise=1 td=$edge
  if t_rst < 0 | t_trk < 0 | t_hold < 0 | t_cmp < 0 | t_dac < 0
    let missing_edges = missing_edges + 1
  end
  if t_hold1 < 0 | t_dac1 < 0 | t_trk1 < 0 | t_rst1 < 0
    let missing_edges = missing_edges + 1
  end
  let gap = t_trk - t_rst
  if gap < min_gap
    let min_gap = gap
  end
  let gap = t_hold - t_trk
  if gap < min_gap
    let min_gap = gap
  end
  if t_cmp > t_trk
    let order_errors = order_errors + 1
  end
  if t_dac - t_cmp > dac_max
    let dac_max = t_dac - t_cmp
  end
  let gap = t_hold1 - t_trk
  if gap < min_gap
    let min_gap = gap
  end
  let gap = t_dac1 - t_trk
  if gap < min_gap
    let min_gap = gap
  end
  let last_off = t_hold1
  if t_dac1 > last_off
    let last_off = t_dac1
  end
  let gap = t_trk1 - last_off
  if gap < min_gap
    let min_gap = gap
  end
  let gap = t_rst1 - last_off
  if gap < min_gap
    let min_gap = gap
  end
end

* ------------------------------------------------------------------------
* Edge 2: SAR samples, then stage 2 leaves hold
* ------------------------------------------------------------------------

foreach edge 30n 130n 270n 410n
  let t_sar = -1
  let t_hold = -1
  let t_dac = -1
  let t_trk = -1
  let t_rst = -1
  meas tran t_sar  when v(sar_trk)=$&vh fall=1 td=$edge
  meas tran t_hold when v(s2_hold)=$&vh fall=1 td=$edge
  meas tran t_dac  when v(s2_dac)=$&vh  fall=1 td=$edge
  meas tran t_trk  when v(s2_trk)=$&vh  rise=1 td=$edge
  meas tran t_rst  when v(s2_rst)=$&vh  rise=1 td=$edge
  if t_sar < 0 | t_hold < 0 | t_dac < 0 | t_trk < 0 | t_rst < 0
    let missing_edges = missing_edges + 1
  end
  let first_off = t_hold
  let last_off = t_hold
  if t_dac < first_off
    let first_off = t_dac
  end
  if t_dac > last_off
    let last_off = t_dac
  end
  let gap = first_off - t_sar
  if gap < min_gap
    let min_gap = gap
  end
  let gap = t_trk - last_off
  if gap < min_gap
    let min_gap = gap
  end
  let gap = t_rst - last_off
  if gap < min_gap
    let min_gap = gap
  end
end

* ------------------------------------------------------------------------
* Latched decisions at the controller's read edge and at the end of hold
* ------------------------------------------------------------------------

let latch_errors = 0
compose t_check values 40.05n 110.1n 160.05n 250.1n 300.05n 390.1n 420.05n 490.1n
compose want_hi values 1      1      1       1      0       0      0       0
compose want_lo values 1      1      1       1      0       0      1       1
let k = 0
while k < 8
  let at_time = t_check[k]
  meas tran v_hi find v(d1hi) at=$&at_time
  meas tran v_lo find v(d1lo) at=$&at_time
  if (v_hi > vh) ne want_hi[k] | (v_lo > vh) ne want_lo[k]
    let latch_errors = latch_errors + 1
  end
  let k = k + 1
end

compose t_check values 20.05n 30.1n 120.05n 130.1n 260.05n 270.1n 400.05n 410.1n
compose want_hi values 1      1     0       0      0       0      1       1
compose want_lo values 1      1     0       0      0       0      1       1
let k = 0
while k < 8
  let at_time = t_check[k]
  meas tran v_hi find v(d2hi) at=$&at_time
  meas tran v_lo find v(d2lo) at=$&at_time
  if (v_hi > vh) ne want_hi[k] | (v_lo > vh) ne want_lo[k]
    let latch_errors = latch_errors + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------
* SAR strobes: 34 pulses, each inside the low half of a clock cycle
* ------------------------------------------------------------------------

let sar_clk_errors = 0
let t_last = -1
let t_count = -1
meas tran t_last  when v(sar_clk)=$&vh rise=last
meas tran t_count when v(sar_clk)=$&vh rise=34
if t_last ne t_count
  let sar_clk_errors = sar_clk_errors + 1
end
let k = 1
while k <= 34
  meas tran t_up   when v(sar_clk)=$&vh rise=$&k
  meas tran t_down when v(sar_clk)=$&vh fall=$&k
  let phase_up = t_up / 10n - floor(t_up / 10n)
  let phase_down = t_down / 10n - floor(t_down / 10n)
  if phase_up < 0.5 | phase_up > 0.56 | phase_down < 0.0 | phase_down > 0.06
    let sar_clk_errors = sar_clk_errors + 1
  end
  let k = k + 1
end

if missing_edges > 0
  let min_gap = 0
  let dac_max = 0
end
let min_gap_ps = min_gap * 1e12
let dac_delay_ns = dac_max * 1e9
print min_gap_ps dac_delay_ns order_errors latch_errors sar_clk_errors missing_edges
.endc

.end
