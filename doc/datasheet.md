# nonslew datasheet

nonslew is a 50 kS/s track-and-hold in IHP SG13G2 for the 10-bit SAR ADC of a 16-channel biopotential chip. A bootstrapped NMOS T-switch samples the channel at VIN onto a 4 pF MIM hold capacitor, and a two-stage Miller buffer in weak inversion drives the held voltage into the ADC's 2 pF sampling capacitor. A winner-take-all (WTA) sensor raises its tail and second-stage currents only while its two inputs are far apart, which lets it recover the ADC's kick of up to 0.4 V within 6 us.

All figures on this page are schematic simulations (sg13_lv devices with junction areas from the kit and estimated wire loads). The core is not drawn yet, so nothing here comes from an extracted layout.

## Blocks

| cell | contents |
|---|---|
| nonslew_switch | bootstrapped T-switch: 2 um outer and 0.5 um inner NMOS at L 0.13 um, 0.3 um guard switch that holds the middle node at VOUT in hold, 0.2 pF cap_cmim boost capacitor, own clock chain, static through-mode path with the gates at VDD |
| nonslew_hold | one 51.6 um square cap_cmim, 4.0 pF (3.6 pF at cap bcs) |
| nonslew_buffer | PMOS input pair 20/1 um per side with its wells on VDD, NMOS mirror load, NMOS second stage of twelve mirror units, 1.5 uA PMOS pull-up, 1.5 pF cap_cmim Cc with a 31 kOhm rppd Rz, ten 25 nA tail units and one monitor unit on VDDT with a cascode from OUT, WTA sensor with a dead zone of about 40 mV and limiters from IBPK |
| nonslew_bias | cascoded NMOS mirror of IREF (11 units against 5 per output), four 50 nA outputs, power-down |
| nonslew_testmux | two transmission gates onto ATB (three stacked NMOS beside a PMOS each), 10 to 30 kOhm at typical |
| nonslew_core | switch, hold capacitor and buffer, with GUARD on VOUT |
| nonslew_ip | core, bias, test mux, the controller through d_cosim and its kit buffers |
| nonslew | nonslew_ip with VDDT joined to VDD |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIN | analog in | channel from the multiplexer, 0.1 to 0.5 V |
| VOUT | analog out | held output into the ADC's 2 pF |
| ATB | analog | test bus, off in normal mode |
| IREF | analog in | 100 nA reference current from VDD |
| TRACK | digital in | high for track (8 us of the 20 us cycle); its falling edge is the hold edge |
| CLK | digital in | 1 MHz test clock, used only by the extended hold |
| RST_N | digital in | asynchronous reset, released on CLK |
| TM0, TM1 | digital in | test mode |
| PD | digital in | power-down when high |

## Timing

The multiplexer must advance no earlier than 100 ns after the hold edge, and the ADC's acquisition window runs from 100 ns to 6 us after it. The switch gate falls through mid-supply 0.35 to 0.61 ns after the TRACK pin does (over the corners), through the controller, its kit buffer and the switch's own clock chain. TRACK reaches the switch through gates only, so the sampling instant does not depend on CLK.

## Test modes

| TM1 TM0 | mode | switch clock | ATB |
|---|---|---|---|
| 00 | normal | TRACK | off |
| 01 | tail monitor | TRACK | a tenth of the buffer's tail current |
| 10 | extended hold | low from a hold edge for 256 CLK periods, then TRACK from its next rising edge | VOUT |
| 11 | through | switch held on with its gates at VDD, WTA off | VOUT |

Modes 10 and 11 should be entered during a track phase, a full cycle before the hold that is measured, because connecting the bus moves VOUT. With CLK locked to TRACK as on the tester (TRACK rising 1 us into a CLK cycle), an extended hold lasts 272 us, and hold edges inside it are ignored. The first track phase after through mode is not boosted, and boosting resumes from the next hold.

## Performance

The specification's rows, with the worst figure over the corners and samples, are in the results table of the README. They come from `signoff run signoff/nonslew.toml` in .ci/run on a clean clone of commit 803eb72, on the schematic. The figures below come from the same run.

| figure | typical | slow | fast |
|---|---|---|---|
| settling of the ADC kick after a 0.4 V step (us) | 3.35 | 3.21 | 1.93 |
| SFDR of held samples (dB) | 83.4 | 84.9 | 79.7 |
| PSRR at 1 kHz (dB) | 68.1 | 68.9 | 67.8 |
| phase margin, WTA quiescent (deg) | 81.1 | 82.3 | 80.1 |
| phase margin, lower WTA peak (deg) | 56.8 | 64.1 | 55.6 |
| phase margin, test bus on OUT (deg) | 62.6 | 65.9 | 61.6 |
| function bench, worst held-sample error (mV) | 0.47 | 0.34 | 0.68 |
| monitor error (%) | 0.016 | 0.006 | 0.007 |
| extended-hold against normal-hold leakage at 70 C (%) | 14.8 | 1.4 | 1.4 |
| power in power-down, IREF included (nW) | 133 | 114 | 235 |
| TRACK pin to the switch gate, both at mid-supply, worst of eight edges (ns) | 0.44 | 0.61 | 0.35 |

The droop (0.058 mV over 12 us) is simulated at fast only, and noise (155 uV) and power (3.24 uW) at typical only, as the specification sets them.

- Power in power-down is dominated by the bench reference, which keeps flowing into IREF (120 nW at 1.2 V).
- The untrimmed offset in through mode spans -4.39 to 4.13 mV over 30 fixed-seed samples at typical.

## Curves

![VIN, HOLD and VOUT over the function bench's eight channels](plots/function_typical.png)

The function bench at typical (schematic, `make plots`). The short spikes on VOUT 100 ns after each hold edge are the ADC capacitor's kicks.

![Loop gain of the buffer at VIN 0.3 V](plots/loop_gain_typical.png)

Loop gain at the OUT-FB joint into the ADC load at typical (schematic, `make plots`), with the WTA quiescent, forced to either winner, and with the test bus on.

Both plots are generated by `make plots` through nonslew/plot.py from fresh typical runs of the function and stability benches.

## Not characterised yet

- Extracted layout: the core is not drawn.
- The numpy model and its agreement with the transistors' SFDR, and the 4096-sample SNDR.
- The error for a VIN step exactly at the hold edge, and PSRR against frequency.
- The crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors).
