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

The datasheet is doc/datasheet.md. The bench conventions are in doc/benches.md, the design review in doc/design_review.rst and the design failures met on the way in doc/failures.md.

## Results

Every figure below is from the schematic (no layout is drawn yet), made by `signoff run signoff/nonslew.toml` inside .ci/run on a clean clone of commit 803eb72. Worst is over the three corners, and over the fixed-seed samples where the row has them.

| row | limit | worst | where | status |
|---|---|---|---|---|
| settling of the 0.4 V step to 0.4 mV | at most 6 us | 3.35 us | typical | met |
| settling, stretch | at most 3 us | 3.35 us | typical | missed (stretch, gates nothing) |
| SFDR of held samples | at least 60 dB | 79.7 dB | fast | met |
| PSRR at 1 kHz | at least 40 dB | 67.8 dB | fast | met |
| PSRR at 1 kHz, 5 mismatch samples | at least 40 dB | 66.7 dB | typical, sample 2 | met |
| droop over 12 us, worse of 0.5 and 0.1 V held | at most 0.2 mV | 0.058 mV | fast | met |
| output noise, .noise estimate plus kT/C | at most 200 uV | 155 uV | typical | met |
| power, test bus off | at most 4 uW | 3.24 uW | typical | met |
| phase margin, WTA quiescent | at least 50 deg | 80.1 deg | fast | met |
| phase margin, WTA at either peak | at least 45 deg | 55.6 deg | fast | met |
| phase margin, test bus on OUT | at least 45 deg | 61.6 deg | fast | met |
| power-down release to a settled held sample | at most 40 us | 15 us | typical | met |
| function, worst held-sample error, typical | at most 4 mV | 0.47 mV | typical | met |
| function, worst held-sample error | at most 4 mV | 0.68 mV | fast | met |
| monitor current against tail/10 | at most 20% | 0.016% | typical | met |
| monitor current, 10 mismatch samples | at most 20% | 4.7% | typical, sample 9 | met |
| extended-hold droop against normal-hold leakage, 70 C | at most 30% | 14.8% | typical at 70 C | met |
| untrimmed offset, 30 mismatch samples | reported | -4.39 to 4.13 mV | typical | reported |
| controller testbench failures | 0 | 0 | RTL | met |
| controller outputs unknown after reset | 0 | 0 | RTL | met |
| model SFDR against the transistors | at most 3 dB | | | not built, pending |
| model SNDR over 4096 samples, stretch | at least 58 dB | | | not built |
| controller flow: routing violations, setup and hold slack at slow and fast | 0, at least 0 ns | | | not built, pending |

The startup figure is the first held sample after power-down is released, so 15 us is the shortest that the bench can report. The planted fault (the monitor unit's gate on the WTA bias line) is caught by the monitor row.

## Use

`make` runs the function bench at the typical corner and writes build/plots/function_typical.png with VIN, HOLD and VOUT. `make test` runs what CI runs: the pytest tests of the measurement code and the whole sign-off, `signoff run signoff/nonslew.toml`. `make sim BENCH=settle CORNER=slow` runs one bench at one corner while designing.

The project needs the sign-off command `signoff`, which is installed on the design machines. It runs the benches at the typical, slow and fast corners, with fixed-seed mismatch samples where a row asks for them, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. Until every part is built the verdict is SIGNOFF OPEN, and signoff/pending lists each row and part that is not met or not built, with its reason.

## Tools

- ngspice 45 with XSPICE d_cosim, and Icarus Verilog 13 with the ngspice ivlng library
- the IHP SG13G2 PDK under PDK_ROOT (sg13_lv devices, cap_cmim, rppd, sg13g2 standard cells at transistor level)
- Python 3 with numpy, matplotlib and pytest, installed from PyPI by .ci/run
- GNU make, installed by .ci/run

## Repository

| folder | contents |
|---|---|
| blocks | one hand-written subcircuit per leaf, and the core, IP and top levels |
| benches | plain ngspice decks, with the bench-side ADC load, sources and pin drivers in benches/lib |
| rtl, tb | the controller, its d_cosim wrapper and its self-checking testbench |
| nonslew | measurement code (settling, SFDR, sine fits, slopes, loop gain, noise) and plots |
| sizing | gm/ID sweeps of the kit models and the sizing records of the switch and buffer |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests, and planted faults in tests/faults |
| doc | datasheet, bench notes, design review, failures, CPU record, plots |
