millrace-adc demo: power-up, calibration and three codes
* ==========================================================================
* demo.sp  Short converter run at one corner
* ==========================================================================

.include ../cells/millrace_adc.sp
.include ../cells/mdac1.sp
.include ../cells/mdac2.sp
.include ../cells/sar.sp

.include converter_tb.inc

.model ctrl d_cosim delay=50p simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]

.csparam vh={vddd/2}

.control
option klu
option xtrtol=7
* reltol stays at the 1e-4 of the block benches: 3e-4 took a third fewer
* iterations but stopped on a too-small timestep in two runs of nine
save vinp vinn code wdata caldone vdda vddd refp refn refcm ibias
+ i(vdda) i(vddd) i(vrefp) i(vrefn) i(vvcm)
tran 1n 2490.3n 0 0.5n
rusage all
let vin_diff = v(vinp)-v(vinn)

* the first three levels of the converter bench
meas tran vin1 find vin_diff at=2064n
meas tran vin2 find vin_diff at=2184n
meas tran vin3 find vin_diff at=2284n
meas tran code1 find v(code) at=2280n
meas tran code2 find v(code) at=2380n
meas tran code3 find v(code) at=2480n

* weights in quarter LSB, with wsel stepping 3, 2, 1, 0 from 2200 ns
meas tran w2_lo find v(wdata) at=2205n
meas tran w2_hi find v(wdata) at=2215n
meas tran w1_lo find v(wdata) at=2225n
meas tran w1_hi find v(wdata) at=2235n
meas tran t_cal_done when v(caldone)=$&vh rise=1

* analog and cell power over two conversions, without the controller
let pdda_w = -v(vdda)*i(vdda)
meas tran pdda avg pdda_w from=2265n to=2465n
let pddd_w = -v(vddd)*i(vddd)
meas tran pddd avg pddd_w from=2265n to=2465n
let pref_w = -v(refp)*i(vrefp)-v(refn)*i(vrefn)-v(refcm)*i(vvcm)+v(ibias)*10u
meas tran pref avg pref_w from=2265n to=2465n
let power_spice_mw = 1e3*(pdda+pddd+pref)
print power_spice_mw
.endc
