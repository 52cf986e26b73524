# nonslew

nonslew is a 50 kS/s track-and-hold IP in IHP SG13G2, the shared front end of the 10-bit SAR ADC of a 16-channel biopotential acquisition chip. It settles a full-scale channel-to-channel step to 0.1% within 6 us on under 4 uW. A bootstrapped NMOS T-switch samples VIN onto a 4 pF MIM hold capacitor, and a weak-inversion two-stage Miller buffer drives the held voltage into the ADC. A winner-take-all (WTA) sensor raises the buffer's tail and second-stage currents only while its two inputs are far apart, so the buffer slews hard on a channel change and idles at a few hundred nanoamps in its input stage. A current-mode bias block with power-down, a transmission-gate test mux and a SystemVerilog test-mode controller complete the IP. The controller runs in ngspice through d_cosim in the block benches and goes through the kit's OpenROAD flow to routed cells, which the IP's macro places with the drawn blocks.

```
           +------------------------ nonslew_core ------------------------+
  VIN ---->| nonslew_switch --HOLD--+--> INP  nonslew_buffer  OUT ---+----|----> VOUT (ADC, 2 pF)
           |  bootstrapped T-switch | nonslew_hold (4 pF)    FB <---+    |
           |        ^ CK THRU              WTA inside     IMON |          |
           +--------|-------------------------^---------------|----------+
                    |              IREF -> nonslew_bias       v
  TRACK CLK RST_N   |                                    nonslew_testmux ----> ATB
  TM1 TM0 --> nonslew_ctrl (SystemVerilog, d_cosim)  --SOUT SMON-^
  PD ----------------------> nonslew_bias, nonslew_buffer
```

The datasheet is doc/datasheet.md. The bench conventions are in doc/benches.md, the runs at the crossings of the specification's ranges in doc/crossings.md, the design review in doc/design_review.rst and the design failures met on the way in doc/failures.md.

## Results

nonslew is delivered as one drawn macro, the top cell nonslew of build/gds/nonslew.gds, with its LEF abstract build/lef/nonslew.lef, both written by `make gds`. It measures 206.56 x 143.08 um (29,555 um2, against an aim of 30,000 um2), and 17% of it lies under no block and no wire. VIN enters at the left edge, and the other eleven pins lie along the bottom edge: VSS and VDD on TopMetal1 at the left, the controller's inputs TRACK, CLK, RST_N, TM0 and TM1 on Metal2, IREF and PD on Metal3, and ATB and VOUT on Metal4 (the datasheet gives every pin's position). The abstract obstructs every metal over the whole macro except the pins. The macro signs off as a whole in signoff/ip.toml: no violation of the kit's DRC deck, LVS of the flattened layout against the top level with the controller at transistor level (1411 devices and 12 ports match), the abstract's check, no violation of the project's LU.b, wide-line and antenna measurements, and the function bench on the extracted macro, whose worst held-sample errors are 0.470, 0.356 and 0.680 mV at typical, slow and fast against 4 mV (sign-off run of 5705c0d, extracted macro). The size and the unused share are printed by the assembly script, and the device count by LVS, in the same run.

The rows run on three kinds of extraction:

| configuration | extracted | controller | rows |
|---|---|---|---|
| signoff/ip.toml | the whole macro, flat, with the wiring between its blocks | its routed cells, extracted with the macro | the function bench on the macro, and the rule measurements on its GDS |
| signoff/nonslew.toml | the core, the bias and the test mux, each alone, and the kit's inverters and buffers from the kit's library GDS | RTL through d_cosim | every row of the specification and the project's own rows below |
| signoff/core.toml, bias.toml, testmux.toml | each block alone | none | each block's own row and its rule measurements |

The figures below come from `signoff run` of the five configurations in the .ci/run of commit 5705c0d on a clean clone (the sign-off run of 5705c0d). All five printed SIGNOFF PASS, and signoff/pending is empty. Worst is over the three corners, and over the fixed-seed samples where the row has them. The rows of signoff/nonslew.toml simulate the extractions of the core (switch, hold capacitor and buffer), the bias and the test mux, with the kit's inverters and buffers read from the kit's library GDS, and the controller as RTL, so signoff's table prints the transistor rows as met on the extracted layouts.

| row | limit | worst | where | status |
|---|---|---|---|---|
| settling of the 0.4 V step to 0.4 mV | at most 6 us | 2.44 us | slow | met |
| settling, stretch | at most 3 us | 2.44 us | slow | met (stretch) |
| SFDR of held samples | at least 60 dB | 79.5 dB | fast | met |
| PSRR at 1 kHz | at least 40 dB | 74.8 dB | slow | met |
| PSRR at 1 kHz, 5 mismatch samples | at least 40 dB | 72.2 dB | typical, sample 5 | met |
| droop over 12 us, worse of 0.5 and 0.1 V held | at most 0.2 mV | 0.024 mV | fast | met |
| output noise, .noise estimate plus kT/C | at most 200 uV | 151 uV | typical | met |
| power, test bus off | at most 4 uW | 3.36 uW | typical | met |
| phase margin, WTA quiescent | at least 50 deg | 80.7 deg | fast | met |
| phase margin, WTA at either peak | at least 45 deg | 52.8 deg | fast | met |
| phase margin, test bus on OUT | at least 45 deg | 61.1 deg | fast | met |
| power-down release to a settled held sample | at most 40 us | 15 us | every corner | met |
| function, worst held-sample error, typical | at most 4 mV | 0.46 mV | typical | met |
| function, worst held-sample error | at most 4 mV | 0.67 mV | fast | met |
| monitor current against tail/10 | at most 20% | 0.32% | slow | met |
| monitor current, 10 mismatch samples | at most 20% | 6.1% | typical, sample 6 | met |
| extended-hold droop against normal-hold leakage, 70 C | at most 30% | 15.0% | slow at 70 C | met |
| untrimmed offset, 30 mismatch samples | reported | -5.15 to 4.30 mV | typical | reported |
| controller testbench failures | 0 | 0 | RTL | met |
| controller outputs unknown after reset | 0 | 0 | RTL | met |
| model SFDR against the transistors (model 83.8 dB, transistors 83.3 dB) | at most 3 dB | 0.47 dB | typical | met |
| model SNDR over 4096 samples, stretch | at least 58 dB | 59.5 dB | typical | met (stretch) |
| controller flow, routing violations | 0 | 0 | RTL through the flow | met |
| controller setup slack, 5% derate | at least 0 ns | 298.7 ns | slow | met |
| controller hold slack, 5% derate | at least 0 ns | 0.102 ns | fast | met |

The project adds rows of its own:

| row | limit | worst | where | status |
|---|---|---|---|---|
| PSRR at 1 kHz in through mode, AC | at least 40 dB | 86.2 dB | fast | met |
| held samples under a 20 mVpp 1.1 MHz square wave on VDD, sixteen phases | at most 0.4 mV | 0.287 mV | slow | met |
| held samples after a 20 mV step of VDD 20 ns to 2 us before the sampling instant | at most 0.4 mV | 0.384 mV | fast | met |
| lowest through-mode PSRR from 1 kHz to 10 MHz, stretch | at least 30 dB | 31.8 dB | fast, at 282 kHz | met (stretch) |
| model SFDR predicted from the block simulations | at least 60 dB | 83.6 dB | fast | met |
| held-sample error for a full-scale step exactly at the hold edge, stretch | at most 4 mV | 1.26 mV | slow | met (stretch) |
| power at every corner, stretch | at most 4 uW | 3.96 uW | fast | met (stretch) |

Each drawn block also signs off alone, and the macro as a whole:

| check | core | bias | test mux | macro |
|---|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | no violation | no violation | no violation |
| LVS, Magic and netgen | 217 devices and 17 ports match | 104 devices and 8 ports match | 12 devices and 7 ports match | 1411 devices and 12 ports match |
| extracted wiring | 696 fF | 305 fF | 16 fF | 1880 fF |
| own row | phase margin, WTA quiescent: 80.7 deg worst against at least 50 | outputs against 50 nA with the bench reference and a bare 100 nA: 7.8% worst against at most 10% | current out of OUT with both gates off, ATB at 0 V: 42.0 pA worst against at most 50 pA | function on the extracted macro: 0.680 mV worst against at most 4 |
| LU.b, wide-line spaces and the kit's antenna runset, own measurement | 0, 0 and 0 | 0, 0 and 0 | 0, 0 and 0 | 0, 0 and 0 |
| drawn area | 17,905 um2 | 3,366 um2 | 156 um2 | 29,555 um2 |
| planted faults | hold node drawn to FB, caught by LVS | one IBT unit drawn onto IB2, caught by the bias row; the antenna tie on WAKE left out, caught by the antenna row | none | the mux's two selects drawn to each other's gate, caught by LVS |

The macro's layout review (doc/design_review.rst, M1 to M12) added an antenna measurement to every block, which found the bias's WAKE line, with the wake capacitor's top plate on it, over the kit's antenna ratio at the short switch's gate. The bias now carries an NMOS held off with both diffusions on WAKE.

The supply revision builds the rejection into the bias and the buffer. The bias filters its gate line through thick-oxide devices and carries 2 pF on IREF, the pull-up is cascoded, IB2 is wired over VDD wells, and the input pair's well is tied to VDD in track and floats through the hold. The switched decoupling of the first repair is gone, which took the core from 21,754 to 17,905 um2 and the wake from power-down from 35 back to 15 us (sign-off runs of 681cbc6 and d803393, extracted). doc/failures.md keeps the attribution of the supply-step response to device groups and the attempts on the way.

The startup figure is the first held sample after power-down is released, sampled every 20 us from 15 us on.

The model rows come from the numpy model in nonslew/model.py, whose parameters the model bench fits at the same corner from block simulations of the extracted blocks (a through-mode DC sweep with .noise and the loop gain, the WTA's tail current against its input difference, and seven normal cycles for pedestal, droop, tracking and the ADC's kick each way). The model's SFDR is computed with its noise off, because devices are silent in an ngspice transient, and its noise (the .noise estimate of the buffer plus kT/C) enters only the SNDR. The controller's figures come from the kit's OpenROAD flow (flow/run.py), whose setup slack is the 400 ns budget of the TRACK-gate latch input less its path, and whose hold slack at fast is the flow's 0.1 ns repair margin and 2 ps more.

Seven faults are planted, each a patch applied to a copy: the monitor unit's gate drawn onto the WTA bias line (caught by the monitor row), the hold node drawn to the buffer's FB input (caught by the core's LVS), the switch's boost capacitor drawn at a tenth of its area (caught by the modelfit row at slow), an extended-hold count that ends one CLK period late (caught by the controller testbench's count check), one of the bias's IBT mirror units drawn onto the IB2 output (caught by the bias row), the antenna tie on the bias's WAKE line left out of its layout (caught by the bias's antenna row), and the test mux's two select lines drawn to each other's gate in the macro (caught by the macro's LVS). tests/test_faults.py checks that every patch still applies to the files it changes.

## Use

`make` draws the blocks and runs the function bench at the typical corner, and writes build/plots/function_typical.png with VIN, HOLD and VOUT. `make gds` draws the core, the bias and the test mux into build/gds from the kit's PCells and the layout scripts, takes the controller's routed layout from the flow, which it reruns only when the RTL or a file of the flow has changed, writes the controller's transistor-level view to build/spice/nonslew_ctrl.sp from the flow's final DEF, and assembles the macro build/gds/nonslew.gds and its abstract build/lef/nonslew.lef. `make test` runs what CI runs: the pytest tests of the measurement code, the model, the flow's report reader, the DEF netlist writer, the LEF writer, the rule measurements, the planted faults and the PCell loader, and the five sign-offs, `signoff run` of signoff/core.toml, bias.toml and testmux.toml (each drawn block's DRC, LVS, extraction, its own row and the own rule measurements), of signoff/ip.toml (the macro's DRC, LVS, abstract, rule measurements and function bench on its extraction) and of signoff/nonslew.toml (every row of the specification on the extracted blocks). `make sim BENCH=settle CORNER=slow` runs one bench at one corner while designing, `make flow` runs the controller's OpenROAD flow in build/flow, `make plots` renews the datasheet's plots, `make crossings` reruns the crossings of the ranges and rewrites doc/crossings.md, `make clocked` runs the function bench on the extracted macro with the test clock running, and `make attribution` prints the supply-step attribution, all outside CI.

The project needs the sign-off command `signoff`, which is installed on the design machines. It runs the benches at the typical, slow and fast corners, with fixed-seed mismatch samples where a row asks for them, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. A row or part that is not met or not built stands in signoff/pending with its reason, and the verdict is then SIGNOFF OPEN. In the sign-off run of 5705c0d the list is empty and all five configurations print SIGNOFF PASS.

## Tools

- ngspice 45 with XSPICE d_cosim, and Icarus Verilog 13 with the ngspice ivlng library
- the IHP SG13G2 PDK under PDK_ROOT (sg13_lv devices, cap_cmim, rppd, sg13g2 standard cells at transistor level)
- KLayout with the kit's DRC deck, Magic and Netgen, which signoff runs for DRC, LVS and extraction
- OpenROAD-flow-scripts under FLOW_HOME with its ihp-sg13g2 platform, OpenROAD, and Yosys with read_slang built in, for the controller's flow
- the kit's KLayout PCells, run through $PYTHON_EXE, which has the klayout module
- Python 3 with numpy, matplotlib, pytest, gdstk and klayout, installed from PyPI by .ci/run
- GNU make, installed by .ci/run

## Repository

| folder | contents |
|---|---|
| blocks | one hand-written subcircuit per leaf, the controller's d_cosim view, and the core, IP and top levels |
| benches | plain ngspice decks, with the bench-side ADC load, sources and pin drivers in benches/lib |
| rtl, tb | the controller, its d_cosim wrapper and its self-checking testbench |
| flow | the controller's OpenROAD configuration, SDC and flow script, and the writer of its transistor-level view |
| nonslew | measurement code (settling, SFDR, sine fits, slopes, loop gain, noise), the numpy model and its benches, and plots |
| sizing | gm/ID sweeps of the kit models and the sizing records of the switch and buffer |
| layout | one gdstk script per drawn cell (switch, hold capacitor, buffer, bias, test mux), the core's and the macro's assemblies, the shared row and track helpers, the PCell loader, the LEF writer, the own LU.b, wide-line spacing and antenna measurement, and the layout plot |
| signoff | the five configurations, the locked limits and the pending list |
| tests | pytest tests, their drawn layout cases in tests/cases, and planted faults in tests/faults |
| doc | datasheet, bench notes, crossings, design review, failures, CPU record, plots |
