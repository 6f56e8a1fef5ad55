<!-- ======================================================================
     README.md  millrace-adc: what it is and how to run it
     ====================================================================== -->

# millrace-adc

millrace-adc is a 10-bit, 10 MS/s pipelined-SAR analog-to-digital converter
for a microcontroller's analog input, on IHP SG13G2 with sg13_lv devices at
1.2 V. Two 1.5-bit stages lead an 8-bit SAR, and a foreground calibration at
power-up measures the weight of each stage with the converter's own back end.
Digital correction applies the measured weights, so the capacitors are sized
for kT/C noise rather than matching.

```
 vinp,vinn ─► cal mux ─► MDAC1 ───────────► MDAC2 ────────────► SAR DAC ──► comparator
  (100 ohm)   (bootstrapped)  Cs1 = Cf1 = 1.2 pF  Cs2 = 1.03 Cf2    8 bits + 1/2, 1/4 LSB   │
               ▲              OTA1 + SC CMFB      OTA2 + SC CMFB    cap_cmim, top-plate     │
               │              sub-ADC1            sub-ADC2          sampling                │
 vrefp,vrefn ─► rppd ladder ──┴─ thresholds ───────┘                                         │
 ibias ──────► cascoded bias mirror ─► OTA1, OTA2, CMFBs                                    │
 clk ────────► phase_gen (kit cells): non-overlap gaps, decision latches                     │
 rst_n ──────► millrace_ctrl (sg13g2_stdcell): sequence, SAR, calibration, correction ◄─────┘
               └─► dout[9:0], dvalid, cal_done, weight read-out
```

## Results

RESULTS_TABLE

## Running it

On a machine with the tools listed below:

    bash .ci/run        # installs Debian packages, builds, runs make check
    make demo           # converter at tt: codes, weights and power

`make check` runs the tcltest files, the controller testbench in Icarus and
`signoff run signoff/millrace.toml`. Only a last line of `SIGNOFF PASS` from
`signoff` is signed off; `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which `.ci/run` prints.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with XSPICE d_cosim | transistor benches, the controller co-simulated through Icarus |
| Icarus Verilog 13 | the controller's testbench and the co-simulation library |
| Yosys with read_slang | synthesis of the controller for its cell count and power |
| OpenSTA | the controller's power |
| Tcl 8.6 with tcllib | measurement code and its tests |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, sg13g2_stdcell |

## Layout of the project

| folder | holds |
|---|---|
| `cells/` | one subcircuit a file: leaf blocks, the two stages, the SAR and the top level |
| `rtl/` | the controller, the gap generator's gate view and the co-simulation wrapper |
| `benches/` | ngspice decks |
| `measure/` | Tcl measurement code: line fits, log reading, netlist comparison |
| `tests/` | tcltest files, the controller testbench, `cases/` and `faults/` |
| `signoff/` | the configuration, the copied lock and `pending` |
| `doc/` | datasheet, design review and notes on each design failure |
