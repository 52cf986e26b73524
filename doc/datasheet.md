# nonslew datasheet

nonslew is a 50 kS/s track-and-hold in IHP SG13G2 for the 10-bit SAR ADC of a 16-channel biopotential chip. A bootstrapped NMOS T-switch samples the channel at VIN onto a 4 pF MIM hold capacitor, and a two-stage Miller buffer in weak inversion drives the held voltage into the ADC's 2 pF sampling capacitor. A winner-take-all (WTA) sensor raises its tail and second-stage currents only while its two inputs are far apart, which lets it recover the ADC's kick of up to 0.4 V within 6 us.

Every figure on this page simulates the core (switch, hold capacitor and buffer) from its extracted layout, with the bias, the test mux and the kit's cells from their SPICE netlists (junction areas from the kit and estimated wire loads) and the controller as RTL through d_cosim.

## Blocks

| cell | contents |
|---|---|
| nonslew_switch | bootstrapped T-switch: 2 um outer and 0.5 um inner NMOS at L 0.13 um, 0.3 um guard switch that holds the middle node at VOUT in hold, 0.2 pF cap_cmim boost capacitor, own clock chain, static through-mode path with the gates at VDD |
| nonslew_hold | one 51.6 um square cap_cmim, 4.0 pF (3.6 pF at cap bcs) |
| nonslew_buffer | PMOS input pair 20/1 um per side with its wells on VDD, NMOS mirror load, NMOS second stage of twelve mirror units, 1.5 uA PMOS pull-up, 1.5 pF cap_cmim Cc with a 31 kOhm rppd Rz, ten 25 nA tail units and one monitor unit on VDDT with a cascode from OUT, WTA sensor with a dead zone of about 40 mV and limiters from IBPK |
| nonslew_bias | cascoded NMOS mirror of IREF (11 units against 5 per output), four 50 nA outputs, power-down |
| nonslew_testmux | two transmission gates onto ATB (three stacked NMOS beside a PMOS each), 10 to 30 kOhm at typical |
| nonslew_core | switch, hold capacitor and buffer, with GUARD on VOUT, drawn and extracted |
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

The multiplexer must advance no earlier than 100 ns after the hold edge, and the ADC's acquisition window runs from 100 ns to 6 us after it. The switch gate falls through mid-supply 0.45 to 0.85 ns after the TRACK pin does (over the corners, extracted core, sign-off run of 823b804), through the controller, its kit buffer and the switch's own clock chain. TRACK reaches the switch through gates only, so the sampling instant does not depend on CLK.

## Test modes

| TM1 TM0 | mode | switch clock | ATB |
|---|---|---|---|
| 00 | normal | TRACK | off |
| 01 | tail monitor | TRACK | a tenth of the buffer's tail current |
| 10 | extended hold | low from a hold edge for 256 CLK periods, then TRACK from its next rising edge | VOUT |
| 11 | through | switch held on with its gates at VDD, WTA off | VOUT |

Modes 10 and 11 should be entered during a track phase, a full cycle before the hold that is measured, because connecting the bus moves VOUT. With CLK locked to TRACK as on the tester (TRACK rising 1 us into a CLK cycle), an extended hold lasts 272 us, and hold edges inside it are ignored. The first track phase after through mode is not boosted, and boosting resumes from the next hold.

## Performance

The specification's rows, with the worst figure over the corners and samples, are in the results table of the README. They come from `signoff run signoff/nonslew.toml` in .ci/run on a clean clone of commit 823b804, on the extracted core. The figures below come from the same run.

| figure | typical | slow | fast |
|---|---|---|---|
| settling of the ADC kick after a 0.4 V step (us) | 2.16 | 2.59 | 1.93 |
| overshoot after the kick (mV) | 4.7 | 21.8 | 4.3 |
| SFDR of held samples (dB) | 83.4 | 84.0 | 79.8 |
| PSRR at 1 kHz (dB) | 67.8 | 68.4 | 67.4 |
| phase margin, WTA quiescent (deg) | 81.0 | 82.2 | 80.0 |
| phase margin, lower WTA peak (deg) | 55.7 | 63.2 | 54.7 |
| phase margin, test bus on OUT (deg) | 62.3 | 65.7 | 61.2 |
| unity-gain frequency, WTA quiescent, VIN 0.3 V (kHz) | 375 | 364 | 371 |
| function bench, worst held-sample error (mV) | 0.47 | 0.34 | 0.66 |
| monitor error (%) | 0.015 | 0.006 | 0.012 |
| extended-hold against normal-hold leakage at 70 C (%) | 9.5 | 1.2 | 2.2 |
| power in power-down, IREF included (nW) | 133 | 114 | 235 |
| TRACK pin to the switch gate, both at mid-supply, worst of eight edges (ns) | 0.59 | 0.85 | 0.45 |

The droop (0.039 mV over 12 us) is simulated at fast only, and noise (153 uV, of which the buffer's .noise estimate is 150 uV and kT/C 32 uV) and power (3.39 uW) at typical only, as the specification sets them.

- Power in power-down is dominated by the bench reference, which keeps flowing into IREF (120 nW at 1.2 V).
- The untrimmed offset in through mode spans -7.31 to 2.79 mV over 30 fixed-seed samples at typical.
- The short benches also ran at the crossings of the ranges (fast and hot at low supply, each transistor corner against the opposite passive corner, slow and hot), where every figure meets its row. doc/crossings.md holds the table and names its run.

## Layout

![The core as drawn](plots/core_layout.png)

The core measures 206.6 um by 83.0 um including its supply rails (17,147 um2 of drawn area by signoff's count). The switch sits at the left, the 4 pF hold capacitor in the middle and the buffer at the right, with the Miller capacitor at its top right. HOLD leaves the switch and reaches the buffer's input under the hold capacitor's grounded bottom plate. In the extraction of commit 823b804 (`signoff extract signoff/core.toml nonslew_core`) its coupling to any net of the switch's clock chain is below 3 aF. The largest couplings onto HOLD are 26 fF to VSS and 13 fF to FB, where the input pair's gate lines run side by side. The input pair is interdigitated (ABBAABBAAB) between dummies, the ten tail units and the monitor unit share one row with the monitor unit sixth, and the mirror load and the twelve second-stage units share one row at one orientation. The plot is drawn from the GDS by `make plots`.

## Curves

![VIN, HOLD and VOUT over the function bench's eight channels](plots/function_typical.png)

The function bench at typical (extracted core, `make plots`). The short spikes on VOUT 100 ns after each hold edge are the ADC capacitor's kicks.

![Loop gain of the buffer at VIN 0.3 V](plots/loop_gain_typical.png)

Loop gain at the OUT-FB joint into the ADC load at typical (extracted core, `make plots`), with the WTA quiescent, forced to either winner, and with the test bus on.

Both plots are generated by `make plots` through nonslew/plot.py from fresh typical runs of the function and stability benches.

## Not characterised yet

- The numpy model and its agreement with the transistors' SFDR, and the 4096-sample SNDR.
- The error for a VIN step exactly at the hold edge, and PSRR against frequency.
