* ==========================================================================
* bootstrap_gate.sp  Boosted gate for the SAR's bottom switches
* ==========================================================================
.subckt bootstrap_gate vin gate clk clkb vdd vss

* The boost path of bootstrap_switch without its main pair: gate rises to
* about vdd above vin while clk is high, and falls to vss when it is low.

* boost capacitor and its charge path
* 19 x 19 um (0.54 pF): gate boosted to 81 to 93 % of vdd over the gate load
Xcb    top  bot  cap_cmim w=19u l=19u
Xchg   vdd  gate top  top  sg13_lv_pmos w=2u  l=0.13u
* 0.5 um: pulls the bottom plate down only after the gate has fallen
Xbot   bot  clkb vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* boost path
* 4 um: takes the bottom plate to the input while the gate is still low,
* before the top plate's charge can pull it below vss
Xin    bot  gate vin  vss  sg13_lv_nmos w=4u  l=0.13u
* 4 um, as wide as Xpp, so more of the first gate charge comes from vdd
Xtop   gate pg   top  top  sg13_lv_pmos w=4u  l=0.13u
* 2 um against 0.5 um: the pull-up must overpower Xpgb at turn-off, or the
* gate stays boosted (seen at ss_cold with equal sizes)
Xpgu   pg   clk  vdd  vdd  sg13_lv_pmos w=2u  l=0.13u
* 0.3 / 0.6 um: a slow fall of pg spreads the top plate's charge into the
* gate over 0.5 to 0.8 ns, which Xin and Xpq can follow
Xpgd   pg   clk  bot  vss  sg13_lv_nmos w=0.3u l=0.6u
Xpgb   pg   gate bot  vss  sg13_lv_nmos w=0.5u l=0.13u

* gate precharge from vdd
* Xpq is diode-connected, so it conducts only while the gate is a threshold
* below vdd and blocks the boosted gate afterwards. Both share the top
* plate's n-well because q rises above vdd while the gate is boosted.
Xpp    q    pg   vdd  top  sg13_lv_pmos w=4u  l=0.13u
Xpq    gate gate q    top  sg13_lv_pmos w=4u  l=0.13u

* protected gate discharge
* The gate of Xprot is the top plate, so n1 stays one threshold below the
* boosted gate and Xcas sees at most the boost voltage. A protection device
* gated by vdd would hold its source at vdd - Vth and take the boost voltage
* plus a threshold across its channel with a rail input.
Xprot  gate top  n1   vss  sg13_lv_nmos w=8u  l=0.13u
* The cascode gate is pg, which sits at the input level while on, and Xmid
* holds mid at the input (up to vdd - Vth), so the cascode stays off.
Xcas   n1   pg   mid  vss  sg13_lv_nmos w=8u  l=0.13u
* 1.5 um: turn-off about 0.4 ns after clk at ss_cold through three devices
Xdis   mid  clkb vss  vss  sg13_lv_nmos w=1.5u l=0.13u
Xmid   mid  clk  bot  vss  sg13_lv_nmos w=0.5u l=0.13u

* wire loads
Xwg    gate vss cparasitic c=5f
Xwb    bot  vss cparasitic c=10f
Xwt    top  vss cparasitic c=5f

.ends bootstrap_gate
