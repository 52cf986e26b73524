# nonslew

nonslew is a 50 kS/s track-and-hold IP in IHP SG13G2, the shared front end of the 10-bit SAR ADC of a 16-channel biopotential acquisition chip. It settles a full-scale channel-to-channel step to 0.1% within 6 us on under 4 uW. A bootstrapped NMOS T-switch samples VIN onto a 4 pF MIM hold capacitor, and a weak-inversion two-stage Miller buffer drives the held voltage into the ADC. A winner-take-all (WTA) sensor raises the buffer's tail and second-stage currents only while its two inputs are far apart, so the buffer slews hard on a channel change and idles at a few hundred nanoamps in its input stage. A current-mode bias block with power-down, a transmission-gate test mux and a SystemVerilog test-mode controller, run in ngspice through d_cosim, complete the IP.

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

The core (switch, hold capacitor and buffer) is drawn by layout/nonslew_core.py and every row below simulates its Magic extraction. The bias, the test mux, the kit's cells and the controller stay schematic or RTL, so signoff's own table marks these rows "on the schematic". The figures come from `signoff run signoff/nonslew.toml` and `signoff run signoff/core.toml` inside .ci/run on a clean clone of commit 60bfcef, where both printed SIGNOFF PASS. Worst is over the three corners, and over the fixed-seed samples where the row has them.

| row | limit | worst | where | status |
|---|---|---|---|---|
| settling of the 0.4 V step to 0.4 mV | at most 6 us | 2.59 us | slow | met |
| settling, stretch | at most 3 us | 2.59 us | slow | met (stretch) |
| SFDR of held samples | at least 60 dB | 79.8 dB | fast | met |
| PSRR at 1 kHz | at least 40 dB | 67.4 dB | fast | met |
| PSRR at 1 kHz, 5 mismatch samples | at least 40 dB | 66.7 dB | typical, sample 4 | met |
| droop over 12 us, worse of 0.5 and 0.1 V held | at most 0.2 mV | 0.039 mV | fast | met |
| output noise, .noise estimate plus kT/C | at most 200 uV | 153 uV | typical | met |
| power, test bus off | at most 4 uW | 3.39 uW | typical | met |
| phase margin, WTA quiescent | at least 50 deg | 80.0 deg | fast | met |
| phase margin, WTA at either peak | at least 45 deg | 54.7 deg | fast | met |
| phase margin, test bus on OUT | at least 45 deg | 61.2 deg | fast | met |
| power-down release to a settled held sample | at most 40 us | 15 us | typical | met |
| function, worst held-sample error, typical | at most 4 mV | 0.47 mV | typical | met |
| function, worst held-sample error | at most 4 mV | 0.66 mV | fast | met |
| monitor current against tail/10 | at most 20% | 0.015% | typical | met |
| monitor current, 10 mismatch samples | at most 20% | 3.5% | typical, sample 2 | met |
| extended-hold droop against normal-hold leakage, 70 C | at most 30% | 9.5% | typical at 70 C | met |
| untrimmed offset, 30 mismatch samples | reported | -7.31 to 2.79 mV | typical | reported |
| controller testbench failures | 0 | 0 | RTL | met |
| controller outputs unknown after reset | 0 | 0 | RTL | met |
| model SFDR against the transistors (model 83.9 dB, transistors 83.4 dB) | at most 3 dB | 0.48 dB | typical | met |
| model SNDR over 4096 samples, stretch | at least 58 dB | 59.4 dB | typical | met (stretch) |
| controller flow, routing violations | 0 | 0 | RTL through the flow | met |
| controller setup slack, 5% derate | at least 0 ns | 298.7 ns | slow | met |
| controller hold slack, 5% derate | at least 0 ns | 0.100 ns | fast | met |

The project adds rows of its own:

| row | limit | worst | where | status |
|---|---|---|---|---|
| PSRR at 1 kHz in through mode, AC | at least 40 dB | 82.2 dB | fast | met |
| model SFDR predicted from the block simulations | at least 60 dB | 83.9 dB | typical | met |
| held-sample error for a full-scale step exactly at the hold edge, stretch | at most 4 mV | 1.16 mV | fast | met (stretch) |
| power at every corner, stretch | at most 4 uW | 3.73 uW | fast | met (stretch) |

The drawn core's own sign-off passes whole:

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and netgen | 197 devices and 17 ports match |
| extraction | 622 fF of wiring capacitance |
| phase margin of the extracted core alone, WTA quiescent | 80.0 deg worst (fast) against at least 50 deg |
| N+ outside a well farther than 20 um from a substrate tie (LU.b), own measurement | 0 (worst distance 4.5 um) |
| spaces under the wide-line rules, own measurement | 0 |
| core area | 17,147 um2 |

On the extracted core the settling stretch of 3 us is met at every corner, while the schematic missed it at typical (3.35 us). The schematic's tail came from the recovery after the ADC's kick: the boosted rising slew overshot by about 28 mV at 0.6 us, the opposite boost undershot to about -19 mV at 1.2 us, inside the WTA's dead zone, and the output then settled linearly with a time constant near 0.5 us. The extracted core of the same commit carries 59 fF of wiring on VOUT and 40 fF on the first-stage output, against the schematic's estimates of 10 and 5 fF. With them the end of the rising slew is slower (25 mV short of the final value at 0.6 us at typical, where the schematic had overshot by 28 mV), the WTA releases without an overshoot, and the opposite boost never fires. We have not separated the two loads' shares. The margin rests on that mechanism, so it is watched at the crossings (2.60 us worst, slow and hot).

The startup figure is the first held sample after power-down is released, so 15 us is the shortest that the bench can report.

The model rows come from the numpy model in nonslew/model.py, whose parameters the model bench fits at the same corner from block simulations of the extracted core (a through-mode DC sweep with .noise and the loop gain, the WTA's tail current against its input difference, and seven normal cycles for pedestal, droop, tracking and the ADC's kick each way). The model's SFDR is computed with its noise off, because devices are silent in an ngspice transient, and its noise (the .noise estimate of the buffer plus kT/C) enters only the SNDR. Both spectra are set by the second harmonic, -83.9 dB in the model and -83.4 dB on the transistors, which comes from the buffer's square term. The controller's figures come from the kit's OpenROAD flow (flow/run.py), whose setup slack is the 400 ns budget of the TRACK-gate latch input less its path, and whose hold slack at fast equals the flow's 0.1 ns repair margin.

Four faults are planted, each a patch applied to a copy: the monitor unit's gate drawn onto the WTA bias line (caught by the monitor row at every corner), the hold node drawn to the buffer's FB input (caught by LVS), the switch's boost capacitor drawn at a tenth of its area (caught by the modelfit row at slow, 48.8 dB), and an extended-hold count that ends one CLK period late (caught by the controller testbench's count check).

## Use

`make` draws the core and runs the function bench at the typical corner, and writes build/plots/function_typical.png with VIN, HOLD and VOUT. `make gds` draws the core into build/gds/nonslew_core.gds from the kit's PCells and the layout scripts. `make test` runs what CI runs: the pytest tests of the measurement code, the model, the flow's report reader and the PCell loader, and both sign-offs, `signoff run signoff/core.toml` (the drawn core's DRC, LVS, extraction, its phase margin and the own rule measurements) and `signoff run signoff/nonslew.toml` (every row of the specification on the extracted core). `make sim BENCH=settle CORNER=slow` runs one bench at one corner while designing, `make flow` runs the controller's OpenROAD flow in build/flow, `make plots` renews the datasheet's plots, and `make crossings` reruns the crossings of the ranges and rewrites doc/crossings.md, outside CI.

The project needs the sign-off command `signoff`, which is installed on the design machines. It runs the benches at the typical, slow and fast corners, with fixed-seed mismatch samples where a row asks for them, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. A row or part that is not met or not built would stand in signoff/pending with its reason, and the verdict would be SIGNOFF OPEN. The list is empty at commit 60bfcef.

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
| blocks | one hand-written subcircuit per leaf, and the core, IP and top levels |
| benches | plain ngspice decks, with the bench-side ADC load, sources and pin drivers in benches/lib |
| rtl, tb | the controller, its d_cosim wrapper and its self-checking testbench |
| flow | the controller's OpenROAD configuration, SDC and flow script |
| nonslew | measurement code (settling, SFDR, sine fits, slopes, loop gain, noise), the numpy model and its benches, and plots |
| sizing | gm/ID sweeps of the kit models and the sizing records of the switch and buffer |
| layout | the core's gdstk scripts (one per cell and the assembly), the PCell loader, the own LU.b and wide-line spacing measurement, and the layout plot |
| signoff | the two configurations, the locked limits and the pending list |
| tests | pytest tests, their drawn layout cases in tests/cases, and planted faults in tests/faults |
| doc | datasheet, bench notes, crossings, design review, failures, CPU record, plots |
