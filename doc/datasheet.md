# nonslew datasheet

nonslew is a 50 kS/s track-and-hold in IHP SG13G2 for the 10-bit SAR ADC of a 16-channel biopotential chip. A bootstrapped NMOS T-switch samples the channel at VIN onto a 4 pF MIM hold capacitor, and a two-stage Miller buffer in weak inversion drives the held voltage into the ADC's 2 pF sampling capacitor. A winner-take-all (WTA) sensor raises its tail and second-stage currents only while its two inputs are far apart, which lets it recover the ADC's kick of up to 0.4 V within 6 us.

Every transistor figure on this page simulates every analog block from its extracted layout (the core, the bias and the test mux), the kit's cells from the kit's library GDS, and the controller as RTL through d_cosim. Unless a line says otherwise, the figures come from `signoff run` of signoff/nonslew.toml, core.toml, bias.toml and testmux.toml on commit 681cbc6 (the sign-off run of 681cbc6 below). Figures of the numpy model say so and name their run.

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

The multiplexer must advance no earlier than 100 ns after the hold edge, and the ADC's acquisition window runs from 100 ns to 6 us after it. The switch gate falls through mid-supply 0.44 to 0.88 ns after the TRACK pin does (over the corners), through the controller, its kit buffer and the switch's own clock chain. TRACK reaches the switch through gates only, so the sampling instant does not depend on CLK.

A channel that steps exactly at the hold edge, against the rule above, still gives a held sample within about 1.2 mV (aperture bench). The source behind the 20 kOhm steps with the TRACK pin's driver input, 35 to 133 ps ahead of the pin's edge, so the case is slightly pessimistic. The error is the held VOUT at the end of the ADC window against the channel held before the step, and its part caused by stepping at the edge is found against the same step 100 ns after the edge.

| full-scale step exactly at the hold edge | typical | slow | fast |
|---|---|---|---|
| error, 0.1 to 0.5 V (mV) | +0.64 | +0.97 | +0.93 |
| error, 0.5 to 0.1 V (mV) | -1.06 | -1.07 | -1.12 |
| part caused by the step, rising / falling (mV) | +0.68 / -0.60 | +0.95 / -0.74 | +0.56 / -0.49 |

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

The specification's rows, with the worst figure over the corners and samples, are in the results table of the README. The figures below come from the same run (the sign-off run of 681cbc6, every analog block extracted).

| figure | typical | slow | fast |
|---|---|---|---|
| settling of the ADC kick after a 0.4 V step (us) | 1.46 | 2.52 | 2.12 |
| overshoot after the kick (mV) | 4.5 | 24.1 | 4.7 |
| error 6 us after the hold edge (mV) | 0.003 | 0.023 | 0.002 |
| SFDR of held samples (dB) | 83.4 | 84.1 | 79.9 |
| PSRR at 1 kHz (dB) | 67.9 | 67.2 | 67.7 |
| phase margin, WTA quiescent (deg) | 81.9 | 83.2 | 80.8 |
| phase margin, lower WTA peak (deg) | 55.2 | 62.7 | 54.0 |
| phase margin, test bus on OUT (deg) | 62.8 | 66.3 | 61.7 |
| unity-gain frequency, WTA quiescent, VIN 0.3 V (kHz) | 394 | 381 | 395 |
| function bench, worst held-sample error (mV) | 0.47 | 0.34 | 0.64 |
| monitor error (%) | 0.013 | 0.005 | 0.013 |
| extended-hold against normal-hold leakage at 70 C (%) | 4.1 | 4.9 | 1.3 |
| power, test bus off (uW) | 3.51 | 2.74 | 4.00 |
| power in power-down, IREF included (nW) | 134 | 115 | 242 |
| release of power-down to the first settled held sample (us) | 35 | 35 | 15 |
| PSRR at 1 kHz in through mode, AC (dB) | 86.7 | 86.4 | 79.9 |
| held samples under a 20 mV square wave at 1.1 MHz on VDD, worst change (mV) | 0.38 | 0.37 | 0.44 |
| TRACK pin to the switch gate, both at mid-supply, worst of eight edges (ns) | 0.59 | 0.88 | 0.44 |

The droop (0.039 mV over 12 us) is simulated at fast only and noise (134 uV, of which the buffer's .noise estimate is 130 uV and kT/C 32 uV) at typical only, as the specification sets them. The specification bounds power at typical only. At the fast corner (1.32 V, 70 C) it is 4.003 uW, 2.6 nW over the project's stretch target of 4 uW there, because the bias outputs sit 7.8% above 50 nA at that corner with the bench reference and the pull-up's decoupling switch adds about 0.1 uW.

- The first held sample after power-down is settled at 35 us at typical and slow, within 0.05 mV of the final level, and the sample at 15 us is not. The pull-up's decoupling capacitor is discharged in power-down and is recharged by the WTA's pull-up limiter once the peak reference has woken.

- Power in power-down is dominated by the bench reference, which keeps flowing into IREF (120 nW at 1.2 V).
- The untrimmed offset in through mode over 30 fixed-seed mismatch samples at typical has a mean of -0.40 mV and a standard deviation of 1.95 mV, and spans -4.53 to 3.92 mV.
- The short benches also ran at the crossings of the ranges (fast and hot at low supply, each transistor corner against the opposite passive corner, slow and hot), where every figure meets its row. doc/crossings.md holds the table and names its run.

## Supply rejection

The held-sample PSRR above is the specification's figure. An AC run in through mode (TM 11, switch on with its gates at VDD, WTA off, test bus on OUT) from VDD to VOUT into the ADC load gives the buffer's own rejection against frequency (psrr_sweep bench).

| PSRR in through mode (dB) | typical | slow | fast |
|---|---|---|---|
| 1 kHz | 86.7 | 86.4 | 79.9 |
| 10 kHz | 63.0 | 62.7 | 64.0 |
| 100 kHz | 33.0 | 33.2 | 34.8 |
| 1 MHz | 39.0 | 37.7 | 38.9 |
| 10 MHz | 27.7 | 26.7 | 28.2 |
| lowest from 1 kHz to 10 MHz | 27.6 at 282 kHz | 26.7 at 10 MHz | 27.8 at 316 kHz |

The lowest rejection was 12 to 13 dB near 355 kHz before the pull-up's gate was decoupled. The main path was the bench reference's 1 pF from VDD to IREF, which moves the bias mirror's gate at the buffer's crossover, and through IB2 the pull-up's current. A 4 pF MIM now holds the pull-up's gate to VDD. A switch opens it while the WTA boosts the pull-up and closes it about 1 us after the boost, so the boost still moves the gate alone. What is left near 300 kHz is the same reference path through the tail and the rest of the gate's own path, and at 10 MHz the input pair's wells and the pull-up's drains, which sit on VDD. The project's stretch target of 30 dB over the sweep is not met.

Held samples under supply bounce are measured by the bounce bench, which puts a 20 mV peak-to-peak square wave at 1.10625 MHz with 2 ns edges on VDD and compares eight bounced samples, at eight phases of the wave, with the same channels without it. The worst change is 0.38, 0.37 and 0.44 mV at typical, slow and fast, of which the hold node itself carries 0.19, 0.17 and 0.21 mV. The fast figure misses the project's own bound of 0.4 mV, and the row stands in signoff/pending. VOUT carries a spike of 0.4 to 0.5 mV after each supply edge at fast, through the pull-up's drain junctions on its well, so the figure also depends on where the eight phases fall: the same bench with the wave shifted by a sixteenth of its period gave 0.31, 0.29 and 0.32 mV (run of 477c9cf, extracted, outside the sign-off).

At 1 kHz the held samples reject about 19 dB less than through mode, because the closed switch and the source pin HOLD to VIN in through mode, while the held sample adds two terms of the sampling itself. The charge left on HOLD at the hold edge moves with VDD by about 0.2 mV/V, which alone would give 74 dB, and the floating hold node follows about 0.9% of a supply change during the 6 us before the ADC samples, which alone gives about 69 dB. These two terms come from runs made on the earlier buffer while the bench was written (function runs at 1.18 and 1.22 V, and a 20 mV VDD step 3 us into a hold), which are not part of the sign-off.

![PSRR from VDD to VOUT in through mode](plots/psrr_corners.png)

## Bias and the reference

The bias mirrors IREF with 15 cascoded units against 7 for each of its four outputs. The ratio of 2.14 centres the outputs on 50 nA between a bare 100 nA reference and the bench reference, whose 100 MOhm shunt adds 5 to 11 nA at the pin's 0.2 to 0.56 V. The outputs therefore assume a reference of 100 nA into a pin at about 0.2 to 0.6 V, and follow its error one for one. The bias block's own sign-off (bias bench, extracted, sign-off run of 681cbc6) loads each output with the buffer's diode units.

| outputs (nA) | typical | slow | fast |
|---|---|---|---|
| bench reference | 50.8 to 50.9 | 49.3 | 53.9 |
| bare 100 nA | 47.0 | 46.8 | 48.5 to 48.6 |
| worst distance from 50 nA (%) | 6.1 | 6.5 | 7.8 |

With the bench reference's source moved to 70 and 130 nA (`make crossings`, run of 681cbc6, extracted), every phase margin and the settling hold at slow and fast. The lowest margin is 48.96 degrees at the FB-wins peak at fast with 70 nA, against 45, and the longest settling 3.58 us at slow with 70 nA. Power at typical is 2.83 uW at 70 nA and 4.21 uW at 130 nA, against 4 uW. Taking power as linear in the reference, the rows hold for a reference of 70 nA to about 120 nA.

## Model

nonslew/model.py is a numpy model of the track-and-hold, one cycle at a time. The hold node tracks the source through a time constant that depends on the input level, takes a pedestal at the hold edge that is a quadratic in the held level, and droops at a rate linear in it until the ADC samples. The buffer's static transfer is a cubic about 0.3 V. After the ADC's kick the buffer slews at the WTA's peak rate down to its dead zone and then settles linearly at its unity-gain frequency. Noise is the buffer's .noise estimate plus kT/C of the measured hold capacitance, as seeded Gaussian samples. Each parameter is fitted at the corner by the model bench from block simulations of the extracted blocks, and no value is typed in.

| parameter | typical | slow | fast |
|---|---|---|---|
| tracking time constant at 0.3 V (ns) | 100.3 | 113.6 | 90.3 |
| pedestal at 0.3 V (uV) | -188 | -145 | -233 |
| droop rate at 0.3 V (uV/us) | 0.52 | 0.16 | 1.36 |
| buffer offset at 0.3 V (uV) | -97 | -36 | 52 |
| buffer gain | 0.99899 | 0.99909 | 0.99776 |
| buffer square term (1/V) | 6.4e-4 | 5.7e-4 | 7.4e-4 |
| buffer cube term (1/V2) | -4.9e-4 | -0.5e-4 | -24.4e-4 |
| share of the ADC's sample difference that lands on VOUT | 0.88 | 0.86 | 0.87 |
| slew rate after the kick, rising / falling (V/us) | 1.73 / 13.8 | 1.35 / 12.5 | 2.31 / 13.2 |
| WTA dead zone, each way (mV) | 37.5 | 33.5 | 61.4 |
| unity-gain frequency (kHz) | 394 | 381 | 395 |
| buffer noise at VOUT (uV rms) | 130 | 124 | 143 |
| hold capacitance from the core's input admittance (pF) | 4.30 | 4.72 | 3.88 |
| model SFDR, noise off (dB) | 83.9 | 84.1 | 84.3 |
| model SNDR over 4096 samples (dB) | 60.6 | 61.0 | 59.7 |

The parameters come from the modelfit bench on commit a103e27 (`signoff sim signoff/nonslew.toml modelfit`, every block extracted), after the model's through-mode deck was set to hold the WTA off (see doc/failures.md). In the sign-off run of 681cbc6 that deck still had the WTA on, which gave the same figures at typical and fast but a false operating point at slow. The falling slew rate is mostly the second stage pulled down through Cc by the kick, rather than the WTA's boost. At typical the model bench also simulates the transistors on the SFDR bench's record (`signoff sim signoff/nonslew.toml model` on a103e27, every block extracted). Their SFDR is 83.4 dB against the model's 83.9 dB, an error of 0.50 dB (0.48 dB in the sign-off run of 681cbc6). Both spectra are set by the second harmonic (-83.4 dB on the transistors, -83.9 dB in the model), which comes from the buffer's square term. The third harmonic is -103 dB on the transistors and -106 dB in the model, and the transistors have bins 20 to 30 at -105 to -108 dB that the model lacks. The model's SNDR over 4096 samples (60.6 dB at typical) is set by its noise alone.

![Held-sample spectra of the transistors and the model](plots/spectrum_typical.png)

## Controller

nonslew_ctrl goes through the kit's stock OpenROAD flow (`make flow`, flow/run.py) from the RTL, with CLK at 1 MHz and TRACK as the switch clock through the latch. Timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, it routes with no violation. The setup slack (298.7 ns at slow) is the 400 ns budget of the TRACK-gate latch input less its path, and the hold slack (0.100 ns at fast, 0.387 ns at slow) is the flow's repair margin. The analog benches run the RTL through d_cosim, not the routed netlist.

## Layout

Every analog block is drawn by its own gdstk script in layout/ from the kit's PCells, and each passes the kit's KLayout DRC deck, LVS by Magic and netgen, and the project's own LU.b and wide-line measurements in its own sign-off (sign-off run of 681cbc6).

| cell | size (um) | drawn area (um2) | devices and ports matched | wiring (fF) |
|---|---|---|---|---|
| nonslew_core | 262.1 x 83.0 | 21,754 | 213 and 17 | 728 |
| nonslew_bias | 68.0 x 22.5 | 1,528 | 93 and 8 | 220 |
| nonslew_testmux | 12.2 x 12.8 | 156 | 12 and 7 | 16 |

![The core as drawn](plots/core_layout.png)

The core's size includes its supply rails. The switch sits at the left, the 4 pF hold capacitor in the middle and the buffer at the right, with the Miller capacitor and the pull-up's 4 pF decoupling capacitor beyond it. HOLD leaves the switch and reaches the buffer's input under the hold capacitor's grounded bottom plate. In an earlier extraction of the same switch and hold capacitor (commit 823b804) its coupling to any net of the switch's clock chain was below 3 aF. The input pair is interdigitated (ABBAABBAAB) between dummies, the ten tail units and the monitor unit share one row with the monitor unit sixth, and the mirror load and the twelve second-stage units share one row at one orientation.

![The bias as drawn](plots/bias_layout.png)

The bias keeps its 15 diode units and the four outputs' 7 units each in one row at one orientation, turned so that each 10 um channel runs across the row, interleaved so that every group's centroid falls on the middle place (WDTSDKSDTWDKDKSDWTDWSDKTDKTDWSDTDWKDSKDSTDW, with D the diode and T, S, W, K the IBT, IB2, IBW and IBPK units), with a dummy at each end. The cascodes follow in their own row above, in the same order, and the power-down switches sit past the right-hand dummy. Every port is on the top edge, the four outputs together in the middle.

![The test mux as drawn](plots/testmux_layout.png)

The test mux has its NMOS row below its PMOS row, with the contact sides facing each other, so OUT, ATB and IMON each rise about 5 um and cross only the tap strips. The gate drives run on the outer edges, away from the bus. ATB carries 1.5 fF and OUT 1.2 fF of extracted wiring.

Every plot of a layout is drawn from its GDS by `make plots`.

## Curves

![VIN, HOLD and VOUT over the function bench's eight channels](plots/function_typical.png)

The function bench at typical (extracted blocks, `make plots`). The short spikes on VOUT 100 ns after each hold edge are the ADC capacitor's kicks.

![Loop gain of the buffer at VIN 0.3 V](plots/loop_gain_typical.png)

Loop gain at the OUT-FB joint into the ADC load at typical (extracted blocks, `make plots`), with the WTA quiescent, forced to either winner, and with the test bus on.

![Settling after the ADC's kick at the three corners](plots/settle_corners.png)

VOUT against V(HOLD) plus its final offset after each 0.4 V step of the settle bench, at the three corners (extracted blocks, `make plots`).

Every plot on this page is generated by `make plots` through nonslew/plot.py and layout/plot.py from fresh `signoff sim` runs of the benches named in its caption. The committed plots were drawn from `signoff sim` runs of those benches on the circuit of commit a103e27 (the circuit of 681cbc6 with the model bench's change), with the plot commands of the Makefile.
