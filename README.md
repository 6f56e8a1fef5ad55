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
  (100 ohm)   (bootstrapped)  Cs1 = Cf1 = 1.2 pF  Cs2 = 1.061 Cf2   8 bits + 1/2, 1/4 LSB   │
               ▲              OTA1 + SC CMFB      OTA2 + SC CMFB    cap_cmim, bottom-plate  │
               │              sub-ADC1            sub-ADC2          sampling                │
 vrefp,vrefn ─► rppd ladder ──┴─ thresholds ───────┘                                         │
 ibias ──────► cascoded bias mirror ─► OTA1, OTA2, CMFBs                                    │
 clk ────────► phase_gen (kit cells): non-overlap gaps, decision latches                     │
 rst_n ──────► millrace_ctrl (sg13g2_stdcell): sequence, SAR, calibration, correction ◄─────┘
               └─► dout[9:0], dvalid, cal_done, weight read-out
```

## Results

The table holds the specification's rows and the figure that each bench
printed, with its view. The transistor view is the whole circuit in ngspice
with the controller co-simulated in Icarus and the stage-1 core extracted
from its layout; the schematic view is a block bench on the SPICE netlist
with estimated wire loads. Each figure is the worst over the corners named.
Every figure comes from one run of `signoff sim` of its bench at each
corner on the committed circuit, except the logic, reset and flow figures,
which come from the release before, whose controller is unchanged.

| row | limit | figure | view | bench, corners | status |
|---|---|---|---|---|---|
| DC linearity at tt | 2 LSB | 0.65 LSB | transistors | converter, tt | met |
| DC linearity | 3 LSB | 0.68 LSB (ff_hot) | transistors | converter, all three | met |
| power at tt | 4 mW | 2.33 mW | transistors, controller from OpenSTA on the synthesised netlist without its clock tree and wiring | converter, tt | met |
| input-referred noise | 150 uV rms | 143.2 uV rms | schematic, estimate | noise, all three (worst ff_hot) | met |
| stage-1 residue deviation | 2 mV | 0.139 mV | extracted core | residue of mdac1_core.toml, all three (worst ss_cold) | met |
| threshold error, high and low | +-75 mV | -22.6 to +25.1 mV | schematic, 30 samples | thresholds, tt | met |
| OTA1 phase margin in hold | 60 deg | 62.0 deg | extracted core | stability, all three (worst ff_hot) | met |
| OTA2 phase margin in hold | 60 deg | 69.6 deg | schematic | stability, all three (worst ff_hot) | met |
| CM loop phase margin, stage 1 / 2 | 45 deg | 110.7 / 108.7 deg | extracted core / schematic | stability, all three | met |
| CM start-up, stage 1 / 2 | 500 ns | 379 / 419 ns | extracted core / schematic | startup, all three | stage 1 met; stage 2 met on the startup bench but missed behind stage 1 at ss_cold (about 720 ns, residue2), listed in `signoff/pending` |
| weights, model against transistors | +-2 LSB | -0.50 to +0.25 LSB | model from its own decks against transistors | converter, all three (worst w1_lo at ss_cold, w1_hi at ff_hot) | met |
| model SNDR, -1 dBFS near Nyquist | 56 dB | 59.11 dB, one calibration with fixed seeds | model from its own decks | model, all three (worst ff_hot) | missed as built, listed in `signoff/pending`. With each weight measured once, the SNDR falls below 56 dB on some power-ups at ff_hot (design review, R29). The figure is that of the fixed seeds. |
| model INL | 1.5 LSB | 0.54 LSB, one calibration | model from its own decks | model, all three (worst ff_hot) | pending, not yet measured over the converter bench's noise draws |
| model lowest DNL | -1 LSB | -0.19 LSB, one calibration | model from its own decks | model, all three (worst ff_hot) | pending, not yet measured over the converter bench's noise draws |
| model missing codes | 0 | 0, one calibration | model from its own decks | model, all three | pending, not yet measured over the converter bench's noise draws |
| logic bench failures / checks | 0 / 1,000 | 0 / 3,013 | RTL with the model | logic | met |
| reset test unknown outputs / checks | 0 / 100 | 0 / 1,393 | RTL | reset | met |
| flow routing / antenna violations | 0 / 0 | 0 / 0 | stock OpenROAD flow | flow | met |
| slack, slow setup / hold | 0 ns | 2.80 / 0.19 ns | routed, OpenSTA | flow | met |
| slack, fast setup / hold | 0 ns | 5.04 / 0.066 ns | routed, OpenSTA | flow | met |

The project adds rows of its own on the converter bench. The slope of the
fitted line is 1.0128, 1.0072 and 1.0145 codes per ideal LSB at tt,
ss_cold and ff_hot against 1.00 to 1.02, the offset -0.33, -0.74 and
-0.17 LSB against +-4 LSB, and the code span 1039.00, 1035.00 and 1041.25
against 1030, all met. Read from the fitted line, the output reaches codes
0 and 1023 at -0.5926 and +0.5911 V at tt, -0.5954 and +0.5948 V at
ss_cold and -0.5918 and +0.5899 V at ff_hot, so it clips within 1.7 % of
full scale. The smallest non-overlap gap is 384.9 ps and the smallest gap
at the switches' own gates 415.8 ps against 300 ps, both met. With three
fixed mismatch seeds at tt, calibration kept the DC error at 0.83 to
1.17 LSB (`make mismatch`, run on an earlier circuit with top-plate
sampling in the SAR and the schematic core).

The model's four rows take the worst over the converter bench's fixed-seed
noise draws, which that bench does not print yet, so they stand in
`signoff/pending` (datasheet, section 6.1). The figures in the table come
from the model bench's one calibration a corner with its fixed seeds. The
noise stretch row is missed (143.2 uV rms against 110 uV). The model's SNDR stretch row of 59 dB is not
yet measured on the converter bench, and the model bench gave 59.11 to
60.34 dB. The model, logic, reset and flow figures come from one
`signoff sim` run of each bench. The model's parameters come from its own
decks at each corner, both stages and the SAR from one deck with the
converter's references (datasheet, section 6). The converter bench runs its
own copy of those decks beside the transistors and holds each of the
model's four weights within 2 LSB of the transistors'. They lie within
0.50 LSB. The converter's own figures at each corner, its weights and its
run times are in the datasheet (doc/datasheet.rst), and everything not met
or not built stands in `signoff/pending`.

## Drawn stage-1 core

![stage-1 core](doc/mdac1_core.png)

The stage-1 core (OTA1, its CMFB, the cap_cmim array in common centroid
with a ring of dummies, and every sampling, feedback, reset and sub-DAC
switch) is drawn by `layout/mdac1_core.tcl` in Magic from the kit's device
generators; `make layout` writes the GDS under `build/`. Its configuration
`signoff/mdac1_core.toml` gives zero DRC errors, an LVS match and a residue
on the extracted core within 0.0097 mV of its lines at tt, 0.1385 mV at
ss_cold and 0.0118 mV at ff_hot against 2 mV, one `signoff sim` run a
corner. On the extracted core OTA1 keeps at least 62.0 deg of phase margin
in hold and the CM loop 110.7 deg, and the output common mode settles in at
most 379 ns (doc/mdac1_core.rst). A planted layout fault, one array unit
joined to the sampling net, fails LVS.

## Running it

On a machine with the tools listed below:

    bash .ci/run        # installs Debian packages, builds, runs make check
    make demo           # one calibration and three codes at tt, with power,
                        # 2.5 of the converter bench's 3.4 simulated us

Longer runs, outside CI:

    make converter      # the whole converter bench at tt, the model's
                        # decks and calibration beside the transistors
    make mismatch       # the converter at tt with three fixed mismatch seeds
    make crossings      # block benches, residue and noise at the corner
                        # crossings, well over an hour
    make flow           # the controller through the stock OpenROAD flow
    make layout         # the stage-1 core's GDS under build/
    make picture        # doc/mdac1_core.png from that GDS
    make plots RUN=dir  # the datasheet's plots from a model bench run folder

`make check` runs the tcltest files, the controller testbench in Icarus and
`signoff run` on each configuration in `signoff/`, the converter's
(`millrace.toml`) and the drawn stage-1 core's (`mdac1_core.toml`), side by
side. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which `.ci/run` prints.

A clean-clone run of `.ci/run` of commit 4252240 (empty HOME, eight cores)
took 70.8 minutes of wall time and 388.3 CPU-minutes (user and system time
of `.ci/run` and its children, from `/usr/bin/time -v`), against CI's
targets of 60 minutes and 350 CPU-minutes. It passed (exit 0) but missed
both targets, which stand in `signoff/pending`. It ended with `SIGNOFF PASS`
for `mdac1_core` and `SIGNOFF OPEN` for `millrace`. The open items of
`millrace` are the four model rows, which the converter bench does not yet
print (31 of 35 row items passed). Every other row was met at every corner,
the four weight rows included, and both planted faults of `millrace` and
the layout fault of `mdac1_core` were caught. The clean clone has no
`../shared`, so the lock check was not applicable there, and `signoff lock`
passes in the project tree. The converter bench's transistor deck took
3,927, 4,087 and 3,917 s of analysis time (wall) at tt, ss_cold and ff_hot
in that run, and the model's chain deck beside it 2,193, 2,295 and 2,169 s.
The model bench no longer runs in `signoff run`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with XSPICE d_cosim | transistor benches, the controller co-simulated through Icarus |
| Icarus Verilog 13 | the controller's testbench and the co-simulation library |
| Yosys with read_slang | synthesis of the controller for its cell count and power |
| OpenSTA | the controller's power, and its slack at the slow and fast corners after routing |
| OpenROAD flow scripts under `$FLOW_HOME` | the stock flow that places and routes the controller (`make flow`) |
| Tcl 8.6 with tcllib | measurement code and its tests |
| Magic 8.3 | the stage-1 core's layout, from the kit's device generators |
| KLayout 0.30 | the implant block of the core's resistors, and its picture |
| gnuplot | the datasheet's plots (`make plots`, outside CI) |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, sg13g2_stdcell, Magic and KLayout technology |

## Layout of the project

| folder | holds |
|---|---|
| `cells/` | one subcircuit a file: leaf blocks, the two stages, the SAR and the top level |
| `rtl/` | the controller, the gap generator's gate view and the co-simulation wrapper |
| `model/` | the real-number model of the analog path |
| `flow/` | the stock OpenROAD flow's configuration, constraints and run script for the controller |
| `benches/` | ngspice decks and the model's Icarus testbench |
| `measure/` | Tcl measurement code: line fits, log reading, netlist comparison, model fits, sine fit, code density, flow reports |
| `tests/` | tcltest files, the controller's testbenches (calibration, reset, logic), `cases/` and `faults/` |
| `layout/` | the Magic script of the stage-1 core and its KLayout helpers |
| `signoff/` | the configuration, the copied lock and `pending` |
| `doc/` | datasheet, design review and notes on each design failure |
