# nonslew datasheet

nonslew is a 50 kS/s track-and-hold in IHP SG13G2 for the 10-bit SAR ADC of a 16-channel biopotential chip. A bootstrapped NMOS T-switch samples the channel at VIN onto a 4 pF MIM hold capacitor, and a two-stage Miller buffer in weak inversion drives the held voltage into the ADC's 2 pF sampling capacitor. A winner-take-all (WTA) sensor raises its tail and second-stage currents only while its two inputs are far apart, which lets it recover the ADC's kick of up to 0.4 V within 6 us.

Every transistor figure on this page simulates the core (switch, hold capacitor and buffer) from its extracted layout, with the bias, the test mux and the kit's cells from their SPICE netlists (junction areas from the kit and estimated wire loads) and the controller as RTL through d_cosim. Unless a line says otherwise, the figures come from `signoff run signoff/nonslew.toml` inside .ci/run on a clean clone of commit 60bfcef. Figures of the numpy model say so.

## Blocks

| cell | contents |
|---|---|
| nonslew_switch | bootstrapped T-switch: 2 um outer and 0.5 um inner NMOS at L 0.13 um, 0.3 um guard switch that holds the middle node at VOUT in hold, 0.2 pF cap_cmim boost capacitor, own clock chain, static through-mode path with the gates at VDD |
| nonslew_hold | one 51.6 um square cap_cmim, 4.0 pF (3.6 pF at cap bcs) |
| nonslew_buffer | PMOS input pair 20/1 um per side with its wells on VDD, NMOS mirror load, NMOS second stage of twelve mirror units, 1.5 uA PMOS pull-up whose gate a 4 pF cap_cmim holds to VDD except while the WTA boosts it, 1.5 pF cap_cmim Cc with a 31 kOhm rppd Rz, ten 25 nA tail units and one monitor unit on VDDT with a cascode from OUT, WTA sensor with a dead zone of about 40 mV and limiters from IBPK |
| nonslew_bias | cascoded NMOS mirror of IREF (15 units against 7 per output), four outputs of 47 to 54 nA, power-down |
| nonslew_testmux | two transmission gates onto ATB (three stacked NMOS beside a PMOS each), 10 to 30 kOhm at typical, under 50 pA from OUT when off |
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
| IREF | analog in | 100 nA reference current from VDD (see the bias section for its tolerance) |
| TRACK | digital in | high for track (8 us of the 20 us cycle); its falling edge is the hold edge |
| CLK | digital in | 1 MHz test clock, used only by the extended hold |
| RST_N | digital in | asynchronous reset, released on CLK (see the test modes for its effect on the switch clock) |
| TM0, TM1 | digital in | test mode |
| PD | digital in | power-down when high |

## Timing

The multiplexer must advance no earlier than 100 ns after the hold edge, and the ADC's acquisition window runs from 100 ns to 6 us after it. The switch gate falls through mid-supply 0.45 to 0.85 ns after the TRACK pin does (over the corners), through the controller, its kit buffer and the switch's own clock chain. TRACK reaches the switch through gates only, so the sampling instant does not depend on CLK.

A channel that steps exactly at the hold edge, against the rule above, still gives a held sample within about 1.2 mV (aperture bench). The source behind the 20 kOhm steps with the TRACK pin's driver input, 35 to 133 ps ahead of the pin's edge, so the case is slightly pessimistic. The error is the held VOUT at the end of the ADC window against the channel held before the step, and its part caused by stepping at the edge is found against the same step 100 ns after the edge.

| full-scale step exactly at the hold edge | typical | slow | fast |
|---|---|---|---|
| error, 0.1 to 0.5 V (mV) | +0.64 | +0.92 | +0.94 |
| error, 0.5 to 0.1 V (mV) | -1.05 | -1.04 | -1.16 |
| part caused by the step, rising / falling (mV) | +0.68 / -0.58 | +0.89 / -0.70 | +0.57 / -0.49 |

![Channel step at the hold edge](plots/hold_edge_typical.png)

## Test modes

| TM1 TM0 | mode | switch clock | ATB |
|---|---|---|---|
| 00 | normal | TRACK | off |
| 01 | tail monitor | TRACK | a tenth of the buffer's tail current |
| 10 | extended hold | low from a hold edge for 256 CLK periods, then TRACK from its next rising edge | VOUT |
| 11 | through | switch held on with its gates at VDD, WTA off | VOUT |

Modes 10 and 11 should be entered during a track phase, a full cycle before the hold that is measured, because connecting the bus moves VOUT. With CLK locked to TRACK as on the tester (TRACK rising 1 us into a CLK cycle), an extended hold lasts 272 us, and hold edges inside it are ignored. The count itself ends 256 CLK periods after the hold edge has passed the controller's synchroniser. The first track phase after through mode is not boosted, and boosting resumes from the next hold.

While RST_N is low the switch clock follows the mode. In modes 00 and 01 it is TRACK, so a reset never cuts a track phase short, and in mode 11 the switch stays on. In mode 10 the reset counts as a running hold, so a track phase in progress ends at once and the switch stays open until the first TRACK rise after the release has passed the synchroniser (two CLK rises). With CLK stopped the switch stays open in mode 10.

## Performance

The specification's rows, with the worst figure over the corners and samples, are in the results table of the README. The figures below come from the same run (commit 60bfcef, extracted core).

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
| power, test bus off (uW) | 3.39 | 2.66 | 3.73 |
| power in power-down, IREF included (nW) | 133 | 114 | 235 |
| PSRR at 1 kHz in through mode, AC (dB) | 86.8 | 86.3 | 82.2 |
| TRACK pin to the switch gate, both at mid-supply, worst of eight edges (ns) | 0.59 | 0.85 | 0.45 |

The droop (0.039 mV over 12 us) is simulated at fast only and noise (153 uV, of which the buffer's .noise estimate is 150 uV and kT/C 32 uV) at typical only, as the specification sets them. The specification bounds power at typical only, and at the fast corner (1.32 V, 70 C) it is 3.73 uW.

- Power in power-down is dominated by the bench reference, which keeps flowing into IREF (120 nW at 1.2 V).
- The untrimmed offset in through mode over 30 fixed-seed mismatch samples at typical has a mean of -0.49 mV and a standard deviation of 2.27 mV, and spans -7.31 to 2.79 mV.
- The short benches also ran at the crossings of the ranges (fast and hot at low supply, each transistor corner against the opposite passive corner, slow and hot), where every figure meets its row. doc/crossings.md holds the table and names its run.

## Supply rejection against frequency

The held-sample PSRR above is the specification's figure. An AC run in through mode (TM 11, switch on with its gates at VDD, WTA off, test bus on OUT) from VDD to VOUT into the ADC load gives the buffer's own rejection against frequency (psrr_sweep bench).

| PSRR in through mode (dB) | typical | slow | fast |
|---|---|---|---|
| 1 kHz | 86.8 | 86.3 | 82.2 |
| 10 kHz | 62.3 | 62.2 | 61.6 |
| 100 kHz | 24.9 | 25.2 | 24.3 |
| 1 MHz | 22.5 | 19.9 | 24.0 |

The rejection is lowest near 355 kHz, at 12 to 13 dB, close to the buffer's unity-gain frequency. At 1 kHz the held samples reject about 19 dB less than through mode, because the closed switch and the source pin HOLD to VIN in through mode, while the held sample adds two terms of the sampling itself. The charge left on HOLD at the hold edge moves with VDD by about 0.2 mV/V, which alone would give 74 dB, and the floating hold node follows about 0.9% of a supply change during the 6 us before the ADC samples, which alone gives about 69 dB. The two terms are about 90 degrees apart at 1 kHz and add to 67.5 to 68.1 dB, against the 67.8 dB measured at typical. These two terms come from runs made while the bench was written (function runs at 1.18 and 1.22 V, and a 20 mV VDD step 3 us into a hold), which are not part of the sign-off.

![PSRR from VDD to VOUT in through mode](plots/psrr_corners.png)

## Model

nonslew/model.py is a numpy model of the track-and-hold, one cycle at a time. The hold node tracks the source through a time constant that depends on the input level, takes a pedestal at the hold edge that is a quadratic in the held level, and droops at a rate linear in it until the ADC samples. The buffer's static transfer is a cubic about 0.3 V. After the ADC's kick the buffer slews at the WTA's peak rate down to its dead zone and then settles linearly at its unity-gain frequency. Noise is the buffer's .noise estimate plus kT/C of the measured hold capacitance, as seeded Gaussian samples. Each parameter is fitted at the corner by the model bench from block simulations of the extracted core, and no value is typed in.

| parameter | typical | slow | fast |
|---|---|---|---|
| tracking time constant at 0.3 V (ns) | 100.4 | 113.6 | 90.3 |
| pedestal at 0.3 V (uV) | -188 | -145 | -233 |
| droop rate at 0.3 V (uV/us) | 0.52 | 0.16 | 1.32 |
| buffer offset at 0.3 V (uV) | -98 | -37 | 39 |
| buffer gain | 0.99900 | 0.99909 | 0.99767 |
| buffer square term (1/V) | 6.4e-4 | 5.6e-4 | 7.5e-4 |
| buffer cube term (1/V2) | -4.9e-4 | -0.4e-4 | -24.6e-4 |
| share of the ADC's sample difference that lands on VOUT | 0.88 | 0.86 | 0.88 |
| slew rate after the kick, rising / falling (V/us) | 1.93 / 13.8 | 1.52 / 12.6 | 2.50 / 13.2 |
| WTA dead zone, each way (mV) | 37.5 | 33.5 | 62.3 |
| unity-gain frequency (kHz) | 375 | 364 | 371 |
| buffer noise at VOUT (uV rms) | 150 | 140 | 164 |
| hold capacitance from the core's input admittance (pF) | 4.30 | 4.71 | 3.88 |
| model SFDR, noise off (dB) | 83.9 | 84.2 | 84.2 |
| model SNDR over 4096 samples (dB) | 59.4 | 59.9 | 58.5 |

The falling slew rate is mostly the second stage pulled down through Cc by the kick, rather than the WTA's boost. At typical the model bench also simulates the transistors on the SFDR bench's record. Their SFDR is 83.4 dB against the model's 83.9 dB, an error of 0.48 dB. Both spectra are set by the second harmonic (-83.4 dB on the transistors, -83.9 dB in the model), which comes from the buffer's square term. The third harmonic is -103 dB on the transistors and -106 dB in the model, and the transistors have bins 20 to 30 at -105 to -108 dB that the model lacks. The model's SNDR over 4096 samples (59.4 dB at typical) is set by its noise alone.

![Held-sample spectra of the transistors and the model](plots/spectrum_typical.png)

## Controller

nonslew_ctrl goes through the kit's stock OpenROAD flow (`make flow`, flow/run.py) from the RTL, with CLK at 1 MHz and TRACK as the switch clock through the latch. Timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, it routes with no violation. The setup slack (298.7 ns at slow) is the 400 ns budget of the TRACK-gate latch input less its path, and the hold slack (0.100 ns at fast, 0.387 ns at slow) is the flow's repair margin. The analog benches run the RTL through d_cosim, not the routed netlist.

## Layout

![The core as drawn](plots/core_layout.png)

The core measures 206.6 um by 83.0 um including its supply rails (17,147 um2 of drawn area by signoff's count, run of 60bfcef). The switch sits at the left, the 4 pF hold capacitor in the middle and the buffer at the right, with the Miller capacitor at its top right. HOLD leaves the switch and reaches the buffer's input under the hold capacitor's grounded bottom plate. In the extraction of commit 823b804 (`signoff extract signoff/core.toml nonslew_core`, the same layout as 60bfcef) its coupling to any net of the switch's clock chain is below 3 aF. The largest couplings onto HOLD are 26 fF to VSS and 13 fF to FB, where the input pair's gate lines run side by side. The input pair is interdigitated (ABBAABBAAB) between dummies, the ten tail units and the monitor unit share one row with the monitor unit sixth, and the mirror load and the twelve second-stage units share one row at one orientation. The plot is drawn from the GDS by `make plots`.

## Curves

![VIN, HOLD and VOUT over the function bench's eight channels](plots/function_typical.png)

The function bench at typical (extracted core, `make plots`). The short spikes on VOUT 100 ns after each hold edge are the ADC capacitor's kicks.

![Loop gain of the buffer at VIN 0.3 V](plots/loop_gain_typical.png)

Loop gain at the OUT-FB joint into the ADC load at typical (extracted core, `make plots`), with the WTA quiescent, forced to either winner, and with the test bus on.

![Settling after the ADC's kick at the three corners](plots/settle_corners.png)

VOUT against V(HOLD) plus its final offset after each 0.4 V step of the settle bench, at the three corners (extracted core, `make plots`).

Every plot on this page is generated by `make plots` through nonslew/plot.py and layout/plot.py from fresh `signoff sim` runs of the benches named in its caption. The committed plots were written by `make plots` on the circuit, benches and scripts of commit 60bfcef, after that commit's sign-off run.
