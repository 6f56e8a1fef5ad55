* ==========================================================================
* bootstrap_switch.sp  Bootstrapped NMOS sampling switch
* ==========================================================================
.subckt bootstrap_switch vin vout clk clkb vdd vss

* main switch
* 16 um: Ron 75 to 91 ohm over 0.3 to 0.9 V at ss_cold
Xsw    vout gate vin  vss  sg13_lv_nmos w=16u l=0.13u ng=8
* 16 um: lowers Ron near 0.9 V, where body effect weakens the NMOS
Xswp   vout clkb vin  vdd  sg13_lv_pmos w=16u l=0.13u ng=8

* boost capacitor and its charge path
* 18 x 18 um (0.49 pF): gate boosted to 85 % of vdd over the gate load
Xcb    top  bot  cap_cmim w=18u l=18u
Xchg   vdd  gate top  top  sg13_lv_pmos w=2u  l=0.13u
* 0.5 um: pulls the bottom plate down only after the gate has fallen, so
* the input is not loaded while the switch is still on
Xbot   bot  clkb vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* boost path
Xin    bot  gate vin  vss  sg13_lv_nmos w=2u  l=0.13u
Xtop   gate pg   top  top  sg13_lv_pmos w=8u  l=0.13u
* 2 um against 0.5 um: the pull-up must overpower Xpgb at turn-off, or the
* gate stays boosted (seen at ss_cold with equal sizes)
Xpgu   pg   clk  vdd  vdd  sg13_lv_pmos w=2u  l=0.13u
Xpgd   pg   clk  bot  vss  sg13_lv_nmos w=1u  l=0.13u
Xpgb   pg   gate bot  vss  sg13_lv_nmos w=0.5u l=0.13u

* cascoded gate discharge
* The cascode gate is pg, which sits at the input level while on, and Xmid
* holds mid at the input (up to vdd - Vth), so the cascode stays off and
* sees about the boost voltage instead of the whole boosted gate.
Xcas   gate pg   mid  vss  sg13_lv_nmos w=8u  l=0.13u
Xdis   mid  clkb vss  vss  sg13_lv_nmos w=1u  l=0.13u
Xmid   mid  clk  bot  vss  sg13_lv_nmos w=0.5u l=0.13u

* wire loads
Xwg    gate vss cparasitic c=5f
Xwb    bot  vss cparasitic c=10f
Xwt    top  vss cparasitic c=5f

.ends bootstrap_switch
