# nonslew datasheet

nonslew is a 50 kS/s track-and-hold in IHP SG13G2 for the 10-bit SAR ADC of a 16-channel biopotential chip. A bootstrapped NMOS T-switch samples the channel at VIN onto a 4 pF MIM hold capacitor, and a two-stage Miller buffer in weak inversion drives the held voltage into the ADC's 2 pF sampling capacitor. A winner-take-all (WTA) sensor raises its tail and second-stage currents only while its two inputs are far apart, which lets it recover the ADC's kick of up to 0.4 V within 6 us.

Every transistor figure on this page simulates every analog block from its extracted layout (the core, the bias and the test mux), the kit's cells from the kit's library GDS, and the controller as RTL through d_cosim, except the macro's figures, which simulate the whole macro extracted with the controller's routed cells. Unless a line says otherwise, the figures come from `signoff run` of signoff/nonslew.toml, core.toml, bias.toml and testmux.toml in the .ci/run of commit d803393 on a clean clone (the sign-off run of d803393 below). Figures of the numpy model say so and name their run. The sign-off run of 5705c0d, after the macro's revision added an antenna tie to the bias and gave the controller a die of its own, printed the same worst figure for every row of signoff/nonslew.toml, to the digits given in the README, except PSRR at 1 kHz (74.8 dB at slow, against 74.9), the offset's spread (-5.15 to 4.30 mV), the supply step (0.384 mV at fast, against 0.385) and the controller's hold slack. The per-corner tables below were not compared figure by figure.

## Blocks

| cell | contents |
|---|---|
| nonslew_switch | bootstrapped T-switch: 2 um outer and 0.5 um inner NMOS at L 0.13 um, 0.3 um guard switch that holds the middle node at VOUT in hold, 0.2 pF cap_cmim boost capacitor, own clock chain, static through-mode path with the gates at VDD |
| nonslew_hold | one 51.6 um square cap_cmim, 4.0 pF (3.6 pF at cap bcs) |
| nonslew_buffer | PMOS input pair 20/1 um per side in a well of its own, tied to VDD by a switch on CK in track and floating on a 1 pF cap_cmim through the hold, NMOS mirror load, NMOS second stage of twelve mirror units, 1.5 uA PMOS pull-up of 30 units with a cascode whose gate a MOS capacitor holds to VDD, 1.5 pF cap_cmim Cc with a 31 kOhm rppd Rz, ten 25 nA tail units and one monitor unit on VDDT with a small cascode from OUT, WTA sensor with a dead zone of about 40 mV and limiters from IBPK |
| nonslew_bias | cascoded NMOS mirror of IREF (15 units against 7 per output), four outputs of 47 to 54 nA, gate line filtered through four thick-oxide devices onto a 1.5 pF cap_cmim, 2 pF cap_cmim on IREF, power-down on the cascode line, an NMOS held off on WAKE for the antenna ratio |
| nonslew_testmux | two transmission gates onto ATB (three stacked NMOS beside a PMOS each), 10 to 30 kOhm at typical, under 50 pA from OUT when off with ATB at 0 V (with ATB at VDD it exceeds 50 pA at fast) |
| nonslew_core | switch, hold capacitor and buffer, with GUARD on VOUT, drawn and extracted |
| nonslew_ctrl | test-mode controller, simulated as RTL through d_cosim with its pin bridges, or at transistor level from the flow's routed cells |
| nonslew_ip | core, bias, test mux, nonslew_ctrl and the kit buffers on its outputs |
| nonslew | nonslew_ip with VDDT joined to VDD, drawn as one macro |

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

The multiplexer must advance no earlier than 100 ns after the hold edge, and the ADC's acquisition window runs from 100 ns to 6 us after it. The switch gate falls through mid-supply 0.72 to 1.71 ns after the TRACK pin does on the extracted macro (over the corners, sign-off run of 5705c0d), through the controller's routed cells, its kit buffer and the switch's own clock chain. The Controller section gives each corner, and the Performance table's row is the d_cosim view's shorter delay. TRACK reaches the switch through gates only, so the sampling instant does not depend on CLK.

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

The specification's rows, with the worst figure over the corners and samples, are in the results table of the README. The figures below come from the same run (the sign-off run of d803393, every analog block extracted), with the bench reference (100 nA with 100 MOhm across it, see the bias section); a bare 100 nA settles more slowly at fast.

| figure | typical | slow | fast |
|---|---|---|---|
| settling of the ADC kick after a 0.4 V step (us) | 1.19 | 2.44 | 2.14 |
| overshoot after the kick (mV) | 5.9 | 21.4 | 5.0 |
| error 6 us after the hold edge (mV) | 0.001 | 0.003 | 0.002 |
| SFDR of held samples (dB) | 83.3 | 83.7 | 79.5 |
| PSRR at 1 kHz (dB) | 75.0 | 74.9 | 75.9 |
| phase margin, WTA quiescent (deg) | 81.7 | 83.0 | 80.7 |
| phase margin, lower WTA peak (deg) | 54.1 | 61.5 | 52.8 |
| phase margin, test bus on OUT (deg) | 62.0 | 65.5 | 61.1 |
| unity-gain frequency, WTA quiescent, VIN 0.3 V (kHz) | 396 | 382 | 397 |
| function bench, worst held-sample error (mV) | 0.46 | 0.35 | 0.67 |
| monitor error (%) | 0.14 | 0.32 | 0.08 |
| extended-hold against normal-hold leakage at 70 C (%) | 0.2 | 15.0 | 1.7 |
| power, test bus off (uW) | 3.36 | 2.69 | 3.96 |
| power in power-down, IREF included (nW) | 138 | 111 | 328 |
| release of power-down to the first settled held sample (us) | 15 | 15 | 15 |
| PSRR at 1 kHz in through mode, AC (dB) | 89.0 | 87.3 | 86.2 |
| held samples under a 20 mV square wave at 1.1 MHz on VDD, worst change (mV) | 0.29 | 0.29 | 0.28 |
| held samples after a 20 mV step of VDD 20 ns to 2 us ahead, worst change (mV) | 0.35 | 0.33 | 0.38 |
| TRACK pin to the switch gate through the d_cosim controller, both at mid-supply, worst of eight edges (ns) | 0.67 | 1.00 | 0.50 |

The droop (0.024 mV over 12 us) is simulated at fast only and noise (151 uV, of which the buffer's .noise estimate is 148 uV and kT/C 32 uV) at typical only, as the specification sets them. The buffer's estimate was 130 uV before the supply revision, and what raised it was not traced. The specification bounds power at typical only. At the fast corner (1.32 V, 70 C) it is 3.96 uW, within the project's stretch target of 4 uW there.

- The first held sample after power-down, 15 us after the release, is settled at every corner and at references of 70 and 130 nA.
- The TRACK pin reaches the switch gate about 0.1 ns later than before the supply revision, because CK now also drives the pair well's switch in the buffer, about 100 um away.

- Power in power-down is dominated by the bench reference, which keeps flowing into IREF (120 nW at 1.2 V).
- The untrimmed offset in through mode over 30 fixed-seed mismatch samples at typical has a mean of -0.05 mV and a standard deviation of 2.83 mV, and spans -5.16 to 4.35 mV. The standard deviation was 1.95 mV in the sign-off run of 681cbc6, on the netlist before the supply revision.
- The short benches also ran at the crossings of the ranges (fast and hot at low supply, each transistor corner against the opposite passive corner, slow and hot), where every figure meets its row. doc/crossings.md holds the table and names its run.

## Supply rejection

The held-sample PSRR in the performance table is the specification's figure. Three benches of our own measure the rest. The psrr_sweep bench runs AC from VDD to VOUT in through mode (TM 11, switch on with its gates at VDD, WTA off, test bus on OUT) into the ADC load, which gives the buffer's own rejection against frequency. The bounce and supply_step benches run in normal mode with the test bus off and compare held samples with and without a disturbance on VDD, so they are the normal-mode figures beside the sweep.

| PSRR in through mode (dB) | typical | slow | fast |
|---|---|---|---|
| 1 kHz | 89.0 | 87.3 | 86.2 |
| 10 kHz | 61.9 | 62.5 | 62.2 |
| 100 kHz | 38.4 | 42.5 | 34.9 |
| 1 MHz | 37.8 | 36.7 | 38.3 |
| lowest from 1 kHz to 10 MHz | 33.8 at 355 kHz | 35.2 at 398 kHz | 31.8 at 282 kHz |

The first drawn IP fell to 12 to 13 dB near 355 kHz (schematic, see doc/failures.md). The main path was the bench reference's 1 pF from VDD to IREF, which moved the bias mirror's gate and, through IB2, the pull-up's current. The bias now filters its gate line through four thick-oxide devices onto 1.5 pF (a calculated corner of 36 kHz at typical, 13 kHz at slow and 62 kHz at fast) and holds IREF with 2 pF to VSS, and the pull-up is cascoded with its cascode gate held to VDD. In through mode the input pair's well is tied to VDD. The lowest figure now meets the project's stretch target of 30 dB at every corner.

![PSRR from VDD to VOUT in through mode](plots/psrr_corners.png)

The supply_step bench steps VDD by 20 mV with 2 ns edges at 20, 50, 100, 200 and 500 ns, 1 and 2 us before the ADC's sampling instant, down in seven cycles and up in seven more, and compares each held sample with a clean one of the same channel history. The worst change is 0.353, 0.331 and 0.385 mV at typical, slow and fast, against the project's bound of 0.4 mV, and falls on steps about 100 ns ahead of the instant, while the buffer is still recovering. The hold node itself moves by at most 0.015 mV, because the input pair's well floats through the hold.

![Change of the held sample after a supply step](plots/supply_step_corners.png)

The bounce bench puts a 20 mV peak-to-peak square wave at 1.103125 MHz with 2 ns edges on VDD and compares sixteen bounced samples, a sixteenth of a period apart in phase, with the same channels without it. The worst change is 0.286, 0.287 and 0.284 mV at typical, slow and fast, of which the hold node carries 0.044, 0.037 and 0.050 mV.

At 1 kHz the held samples reject less than through mode, because the closed switch and the source pin HOLD to VIN in through mode, while the held sample adds two terms of the sampling itself. The charge left on HOLD at the hold edge moves with VDD by about 0.2 mV/V, which alone would give 74 dB, and the floating hold node follows a supply change during the 6 us before the ADC samples. These two terms come from runs made on an earlier buffer while the bench was written (function runs at 1.18 and 1.22 V, and a 20 mV VDD step 3 us into a hold), which are not part of the sign-off.

## Bias and the reference

The bias mirrors IREF with 15 cascoded units against 7 for each of its four outputs. The ratio of 2.14 centres the outputs on 50 nA between a bare 100 nA reference and the bench reference, whose 100 MOhm shunt adds 5 to 11 nA at the pin's 0.2 to 0.56 V. The outputs therefore assume a reference of 100 nA into a pin at about 0.2 to 0.6 V, and follow its error one for one. The bias block's own sign-off (bias bench, extracted, the sign-off run of d803393) loads each output with the buffer's diode units.

| outputs (nA) | typical | slow | fast |
|---|---|---|---|
| bench reference | 50.8 to 50.9 | 49.2 to 49.3 | 53.9 |
| bare 100 nA | 46.9 | 46.7 | 48.5 to 48.6 |
| worst distance from 50 nA (%) | 6.1 | 6.6 | 7.8 |

The output gates do not take the diode directly. The diode's level reaches them through four thick-oxide devices onto 1.5 pF, whose gates sit on a copy of VDD low-passed near 1 MHz. The filter's corner, calculated from the thick-oxide devices' resistance at each corner and the 1.5 pF, is 36 kHz at typical, 13 kHz at slow and 62 kHz at fast. In power-down the cascode line is grounded, which cuts every output, and the gate line is shorted to the diode, and the short stays on for about 20 us after each release, so the filter never has to charge the line from zero. IREF carries 2 pF to VSS, which absorbs the reference's kick at a supply step before the cascode line can carry it to the mirror's drains. The stack stays on in power-down, so that capacitor stays charged. The bias bench also sweeps VDD from 1 kHz to 10 MHz with the bench reference and prints each output's change.

| output change per volt of VDD (nA/V) | typical | slow | fast |
|---|---|---|---|
| IBT at 1 MHz | 60.5 | 67.1 | 61.1 |
| IB2 at 1 MHz | 30.4 | 34.1 | 37.3 |
| IBW at 1 MHz | 36.6 | 40.7 | 41.9 |
| IBPK at 1 MHz | 39.0 | 43.4 | 43.7 |
| worst output from 1 kHz to 10 MHz, at 10 MHz | 325.8 | 335.5 | 303.8 |

With the bench reference's source moved to 70 and 130 nA (`make crossings`, run of d803393, extracted), every phase margin, the settling and the wake hold at slow and fast, and the wake also at typical. The lowest margin is 47.42 degrees at the FB-wins peak at fast with 70 nA, against 45, the longest settling 2.98 us at fast with 70 nA, and the wake 15 us in every case. Power at typical is 2.64 uW at 70 nA and 4.07 uW at 130 nA, against 4 uW. Taking power as linear in the reference, the rows hold for a reference of 70 nA to about 125 nA.

## Model

nonslew/model.py is a numpy model of the track-and-hold, one cycle at a time. The hold node tracks the source through a time constant that depends on the input level, takes a pedestal at the hold edge that is a quadratic in the held level, and droops at a rate linear in it until the ADC samples. The buffer's static transfer is a cubic about 0.3 V. After the ADC's kick the buffer slews at the WTA's peak rate down to its dead zone and then settles linearly at its unity-gain frequency. Noise is the buffer's .noise estimate plus kT/C of the measured hold capacitance, as seeded Gaussian samples. Each parameter is fitted at the corner by the model bench from block simulations of the extracted blocks, and no value is typed in.

| parameter | typical | slow | fast |
|---|---|---|---|
| tracking time constant at 0.3 V (ns) | 100.5 | 113.7 | 90.4 |
| pedestal at 0.3 V (uV) | -150 | -124 | -169 |
| droop rate at 0.3 V (uV/us) | 0.50 | 0.16 | 0.12 |
| buffer offset at 0.3 V (uV) | -137 | -73 | -44 |
| buffer gain | 0.99902 | 0.99911 | 0.99774 |
| buffer square term (1/V) | 6.4e-4 | 5.7e-4 | 7.9e-4 |
| buffer cube term (1/V2) | -4.6e-4 | -0.1e-4 | -24.4e-4 |
| share of the ADC's sample difference that lands on VOUT | 0.90 | 0.88 | 0.90 |
| slew rate after the kick, rising / falling (V/us) | 1.71 / 14.3 | 1.27 / 12.9 | 2.33 / 13.7 |
| WTA dead zone, each way (mV) | 37.5 | 33.5 | 61.4 |
| unity-gain frequency (kHz) | 396 | 382 | 397 |
| buffer noise at VOUT (uV rms) | 148 | 138 | 163 |
| hold capacitance from the core's input admittance (pF) | 4.30 | 4.72 | 3.88 |
| model SFDR, noise off (dB) | 83.8 | 83.9 | 83.6 |
| model SNDR over 4096 samples (dB) | 59.5 | 60.1 | 58.6 |

The parameters come from the modelfit bench in the sign-off run of d803393 (every block extracted). The falling slew rate is mostly the second stage pulled down through Cc by the kick, rather than the WTA's boost. At typical the model bench also simulates the transistors on the SFDR bench's record. Their SFDR is 83.3 dB against the model's 83.8 dB, an error of 0.47 dB. The model's SNDR over 4096 samples (59.5 dB at typical) is set by its noise alone.

![Held-sample spectra of the transistors and the model](plots/spectrum_typical.png)

## Controller

nonslew_ctrl goes through the kit's stock OpenROAD flow (`make flow`, flow/run.py) from the RTL, with CLK at 1 MHz and TRACK as the switch clock through the latch. The die is the controller's slot in the macro, 57 x 46.4 um with twelve rows, its inputs on the bottom edge and its outputs on the top edge a cell's width apart, and its power on the cells' Metal1 rails with TopMetal1 straps and no ring. Timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate, it routes with no violation. The setup slack (298.7 ns at slow) is the 400 ns budget of the TRACK-gate latch input less its path, and the hold slack (0.102 ns at fast, 0.393 ns at slow) is the flow's repair margin (sign-off run of 5705c0d).

The cell has two views with one port list. blocks/nonslew_ctrl.sp runs the RTL through d_cosim, and every bench of signoff/nonslew.toml includes it. build/spice/nonslew_ctrl.sp is the routed controller at transistor level, written by flow/netlist.py from the flow's final DEF with the kit's cells, its 179 fill cells included, and the macro's sign-off checks it against the layout and simulates it with the macro. Through the routed cells and the kit drivers, the switch gate falls through mid-supply 1.05, 1.71 and 0.72 ns after the TRACK pin at typical, slow and fast on the extracted macro (function bench of signoff/ip.toml, sign-off run of 5705c0d), against 0.50 to 1.00 ns through d_cosim.

## Macro

The IP is delivered as one hard macro, the top cell nonslew in build/gds/nonslew.gds, with its abstract, MACRO nonslew of CLASS BLOCK, in build/lef/nonslew.lef. Both are written by `make gds`, which also runs the controller's flow when its inputs have changed. The macro measures 206.56 x 143.08 um (29,555 um2), with its lower-left corner on the origin. 17% of it lies under no block's outline and no drawn wire. The abstract obstructs every metal from Metal1 to TopMetal2 over the whole outline, except the pins and 0.3 um round them, so the chip routes round the macro.

The core lies along the top. Below it a channel of Metal2 tracks, crossed by Metal3 risers, carries the control lines, the bias lines, VOUT, IMON, PD and IREF. Below the channel the routed controller (a 57 x 46.4 um die) sits under the switch with its five kit drivers in a row above it, the bias stands under the buffer's bias inputs so that IB2 rises straight into the core, and the test mux stands beside the bias. VDD and VSS reach the core's Metal4 rails through two TopMetal1 straps at the left edge. The controller's own straps meet them only just above the pins, on TopMetal2, so the controller's switching current shares no rail with the core.

| pin | edge | layer | position (um) | gate area (um2) |
|---|---|---|---|---|
| VSS | bottom | TopMetal1 | x 0 to 2.2 | |
| VDD | bottom | TopMetal1 | x 3.84 to 6.04 | |
| RST_N | bottom | Metal2 | x 9.68 | 0.18 |
| CLK | bottom | Metal2 | x 13.52 | 0.21 |
| TRACK | bottom | Metal2 | x 23.12 | 0.21 |
| TM0 | bottom | Metal2 | x 28.88 | 0.18 |
| TM1 | bottom | Metal2 | x 30.80 | 0.18 |
| IREF | bottom | Metal3 | x 145.04 | 2.25 |
| PD | bottom | Metal3 | x 146.44 | 2.20 |
| ATB | bottom | Metal4 | x 153.42 | |
| VOUT | bottom | Metal4 | x 155.20 | 23.45 |
| VIN | left | Metal3 | y 76.33 | |

Positions are pin centres from the lower-left corner in the GDS of 5705c0d (the supply pins give their span), and each signal pin is 0.2 um wide and 0.5 um deep. The gate areas are those of the gates that each pin reaches in the macro's extraction (`signoff extract` of the macro at cff544c, whose pins reach the same gates as 5705c0d's). The controller's inputs carry so little gate that about 200 um of chip wire on one of them would break the kit's antenna ratio, so the chip must keep those wires short or add a diode. The pins' positions follow the controller's pin placement in the flow, which `make gds` reproduces from the same inputs.

The macro signs off as a whole in signoff/ip.toml: the kit's KLayout DRC deck, LVS of the flattened layout against the top level with the controller at transistor level (1411 devices and 12 ports), the abstract's check, and the function bench on the extracted macro at the three corners. The project's own measurements of LU.b, the wide-line spaces and the kit's antenna runset run on it as on every block. The worst held-sample errors on the macro are 0.470, 0.356 and 0.680 mV at typical, slow and fast against 4 mV, within 0.01 mV of the same bench on the separately extracted blocks with the controller in d_cosim (0.463, 0.349 and 0.671 mV), both from the sign-off run of 5705c0d. With the 1 MHz test clock running through the hold (`make clocked`, outside CI), the macro gave 0.4705 mV at typical and 0.6797 mV at fast (runs of cff544c, extracted), and the slow run stalls at a CLK edge with a collapsed time step, which is not resolved (doc/failures.md).

![The macro as drawn](plots/ip_layout.png)

## Layout

Every analog block is drawn by its own gdstk script in layout/ from the kit's PCells, and each passes the kit's KLayout DRC deck, LVS by Magic and netgen, and the project's own LU.b, wide-line and antenna measurements in its own sign-off (the sign-off run of 5705c0d). The antenna measurement runs the kit's own antenna runset, which the sign-off's DRC leaves out.

| cell | size (um) | drawn area (um2) | devices and ports matched | wiring (fF) |
|---|---|---|---|---|
| nonslew_core | 206.6 x 86.7 | 17,905 | 217 and 17 | 696 |
| nonslew_bias | 79.7 x 42.3 | 3,366 | 104 and 8 | 305 |
| nonslew_testmux | 12.2 x 12.8 | 156 | 12 and 7 | 16 |
| nonslew | 206.6 x 143.1 | 29,555 | 1411 and 12 | 1880 |

![The core as drawn](plots/core_layout.png)

The core's size includes its supply rails. The switch sits at the left, the 4 pF hold capacitor in the middle and the buffer at the right, with the Miller capacitor at its top right and the pair well's 1 pF over its second-stage row. CK leaves the switch downwards, runs on Metal4 between the cells and the VSS rail, under the hold capacitor's grounded plate, and enters the buffer at its bottom edge, where the pair well's switch sits in the control row, far from HOLD, IB2 and the input pair. IB2 runs between IBT and VDDT and over VDD wells, because its capacitance to quiet nets made the pull-up lag a supply step. HOLD leaves the switch and reaches the buffer's input under the hold capacitor's grounded bottom plate. In an earlier extraction of the same switch and hold capacitor (commit 823b804) its coupling to any net of the switch's clock chain was below 3 aF. The input pair is interdigitated (ABBAABBAAB) between dummies, the ten tail units and the monitor unit share one row with the monitor unit sixth, and the mirror load and the twelve second-stage units share one row at one orientation.

![The bias as drawn](plots/bias_layout.png)

The bias keeps its 15 diode units and the four outputs' 7 units each in one row at one orientation, turned so that each 10 um channel runs across the row, interleaved so that every group's centroid falls on the middle place (WDTSDKSDTWDKDKSDWTDWSDKTDKTDWSDTDWKDSKDSTDW, with D the diode and T, S, W, K the IBT, IB2, IBW and IBPK units), with a dummy at each end. The cascodes follow in their own row above, in the same order, and the filter, its feed and the power-down switches sit past the right-hand dummy. The filter capacitor covers the mirror with GATE on its bottom plate, and the 2 pF on IREF lies below the mirror. An NMOS held off, under the switch row, ties WAKE to 0.68 um2 of diffusion, because the wake capacitor's top plate on that line would otherwise charge the short switch's gate past the kit's antenna ratio. Every port is on the top edge, the four outputs together in the middle.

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

Every plot on this page can be renewed by `make plots` through nonslew/plot.py and layout/plot.py from fresh `signoff sim` runs of the benches named in its caption. The committed curves were drawn by the same plot commands from the run folders of the sign-off run of d803393, and the layouts from the GDS of 5705c0d.
