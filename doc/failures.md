# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the sources. Every figure here is a schematic simulation unless it says that it comes from the extracted core. Block figures come from block-level decks run while designing, which are not kept in the project. A figure from a project bench names the bench.

## Switch

- **Bottom plate pulled to -0.44 V at track start.** The boost capacitor floated while the gate charged from it. The bottom-plate pull-down is now released about 0.5 ns after the gate starts to rise, through a weak pull-up into a MOS load in the clock chain, and the gate-connect device is weak.
- **Clock node kicked to -0.36 V.** A long-channel device in the delay chain coupled through its gate overlap. The chain uses only short devices plus the load.
- **Stacked pull-up nodes about 0.3 V above VDD.** A stacked pull-up in the delay chain was replaced by one weak long PMOS.
- **-50 uV track error at fast and 0.5 V.** Leakage from the boosted gate to VSS is drawn from VIN through the boost capacitor. The gate-discharge and through-mode tie devices are stacked, which brought it to -10 uV.
- **1.43 to 1.66 V overshoot on two internal nodes.** Lengthening two PMOS pull-ups against leakage caused it, so they went back to 0.13 um.

## Buffer

- **DC gain 59.5 dB on the first cut.** The kit's lv NMOS has an Early voltage of only 1 to 2 V in weak inversion at any length. Longer mirror and second-stage devices gave 64 to 66 dB at 0.3 and 0.5 V, and 70 dB was not reached.
- **Gain of 38 dB at fast with 0.1 V in (first cut).** With the wells on the common source the pair's source sat only 0.156 V above the input, and the pair's drains at the mirror's VGS left it no VSD. The second revision puts the wells on VDD, whose body effect lifts the tail most at 0.1 V in, and matches the mirror and second-stage densities. The unity-gain error is now within 0.6 mV over the range at every corner.
- **Tail of 184 nA at fast.** The NMOS boost switches leaked about 20 nA at ff 70 C because the comparator nodes swing only up to the WTA tail. Each comparator node now drives an inverter and reverse-biased PMOS switches.
- **Forced tail of 1.47 uA.** The NMOS limiter copied its reference at another drain voltage. Its finger count was cut from 45 to 30.
- **Phase margin of 36 to 39 degrees at the FB-wins peak.** Rz was raised, the pull-up went to 1.5 uA and the second-stage device was shortened. The second revision keeps the margin (55.6 degrees at fast) with Cc of 1.5 pF and Rz of 31 kOhm.
- **58 mV overshoot and a 40 uA crowbar spike on a rising step.** The pull-up peak was too strong, the limiter gate was kicked when the switches closed, and the boost was slow. The pull-up peak was cut to about 8 uA, the limiter gate got a 0.2 pF MIM, and the WTA tail went to 50 nA with stronger drivers.
- **Output noise of 217 uV (first cut, limit 200 uV with kT/C).** Rz of 130 kOhm gave about 80 uV of it, and Cc of 0.6 pF set a high kT/Cc floor. The second revision uses Cc of 1.5 pF with a 250 nA tail, which keeps the crossing near 380 kHz, and Rz of 31 kOhm. The buffer gives 151 uV.
- **Longer NMOS for more gain lowered gm2** and the FB-wins margin fell to 35 to 40 degrees, so L stays 2 um.
- **Pull-up at L 4 um** doubled the gate load on IB2 and left a 1 us tail after each boost (settling 5.8 to 6.3 us), so L stays 2 um.
- **Settling stretch of 3 us missed on the schematic (3.35 us at typical, settle bench).** The boosted rising slew overshot by about 28 mV at 0.6 us after the ADC's kick, the opposite boost undershot to about -19 mV at 1.2 us, inside the WTA's dead zone, and the output then settled linearly with a time constant near 0.5 us. No design change was made. On the extracted core, whose wiring loads OUT and the first-stage output more than the schematic's estimates did, the slew ends without an overshoot and settling takes 1.93 to 2.59 us over the corners (settle bench in the sign-off run of 823b804).

## Supply rejection

Through-mode PSRR fell to 12 to 13 dB near 355 kHz, and a 20 mV square wave at 1.1 MHz on VDD moved held samples by up to 1.65 mV at slow (schematic). Each attempt below was run on the schematic with the psrr_sweep or bounce bench unless it says that the blocks were extracted. The repair that these attempts led to, a switched 4 pF capacitor on the pull-up's gate, was later taken out again by the supply revision in the next section.

- **Ideal decoupling of IB2 alone** gave a 37 dB minimum near 400 kHz and 29 dB at 10 MHz, so IB2 carries most of the mid-band path. Ideal decoupling of the tail bias IBT made things worse, because the tail's modulation partly cancels the pull-up's.
- **A capacitor from IREF to VSS (3 and 10 pF)** gave only 21 to 28 dB, because the pull-up's own gate path remained, and it would sit outside the buffer. Rejected.
- **A plain capacitor from IB2 to VDD** of 1, 2, 4 and 8 pF gave minimums of 19.2, 23.1, 28.1 and 28.4 dB at slow. At 8 pF the 10 MHz paths set the limit, and without a switch the capacitor slows the pull-up's boost.
- **An inverter on WINUPB to drive the capacitor's switch.** WINUPB falls only to about 0.4 V in a boost, which left the switch half on, the capacitor drooped 10 mV per boost and settling went to 4.6 us. A 10 nA sink from PEAKREF against a PMOS on WINUPB now drives the switch.
- **A wake detector that sensed the capacitor node against 30 nA** flipped in the middle of a boost, because the boost kicks PEAKREF, and settling went to 5.6 us. Two pull-up units on IB2 against 10 nA now sense the charge.
- **Reconnection right after the boost** shared charge and left 2.5 to 4 mV on the capacitor with a 3 us tail. The switch now closes about 1 us after the boost, once IB2 has recovered on its own.
- **No operating point at slow in the stability bench** with the WTA forced, because the capacitor node had no DC path while a boost was held. A PMOS leaker did not help, and an NMOS leaker with its gate on VDD did.
- **That leaker drained the capacitor in every real boost** (6 to 11 mV in the design review's decks, about 70 nA for 0.5 us), which left a tail near 3 us. On the extracted blocks the settle bench read 2.83 us with 0.146 mV left at 6 us at fs, 1.32 V, 27 C with wcs passives. The leaker is now a diode from the capacitor node, and the same case gives 1.94 us with 0.0035 mV left.
- **A capacitor on the bias mirror's diode node to VSS** (0.6 and 3.8 pF, schematic) moved the trough near 300 kHz up to 10 MHz and raised the 1 MHz figure by about 1.5 dB, but the bounce figure at fast rose from 0.356 to 0.408 mV with 0.6 pF. Not kept.
- **Bounce still at the limit.** With the switched capacitor and the diode leaker the bounce bench gives 0.381, 0.368 and 0.435 mV at typical, slow and fast on the extracted blocks (run of 477c9cf), against 0.394 mV at fast with the earlier leaker. About 0.2 mV of it is the hold node, whose input pair follows its VDD wells, and the rest is VOUT's spike of 0.4 to 0.5 mV after each supply edge through the pull-up's drain junctions on its VDD well. Moving the pair's wells off VDD would have reopened the headroom problem of the first buffer, so the row stood in the pending list until the supply revision gave the pair a well of its own that sits at VDD's DC level.
- **Wake after power-down went from 15 to 35 us** at typical and slow on the extracted core, because the capacitor is discharged in power-down and the limiter that recharges it waits for PEAKREF, which itself takes about 10 us to wake. The startup row (40 us) was met. The revision took the capacitor out, and the wake is 15 us again.

## Supply revision

The review of the supply repair found that a 20 mV step of VDD shortly before the ADC's sampling instant moved the held sample by up to 0.72 mV on the extracted blocks, while the bounce bench's eight phases stepped over it. The supply-step bench now steps VDD by 20 mV at 20 ns to 2 us before the sampling instant in both directions, and holds the worst change to 0.4 mV. Before the circuit was changed, the response was split into device groups by moving each group's supply terminals onto a quiet copy of VDD (`make attribution`, nonslew/attribution.py). A group's share is the whole response less the response with that group quiet. Splitting a mirror puts the step between its gate and its source, so only whole mirrors mean anything, and the shares do not add up.

Change of the ADC's sample and of the hold node in mV after a falling 20 mV step, at each delay in ns, schematic at typical with 0.5 V in, on the circuit of 8afa1d0 before the revision (the attribution script of fe4d2c5 in a checkout of 8afa1d0, with the switched decoupling's devices added to the pull-up's group, and the monitor cascode's row from a second run of the same checkout, whose whole response was the same):

| group | node | 20 | 50 | 100 | 200 | 500 | 1000 | 2000 |
|---|---|---|---|---|---|---|---|---|
| whole circuit | sample | -0.751 | -0.521 | -0.346 | -0.302 | -0.498 | -0.502 | -0.222 |
| pull-up with its switched decoupling | sample | -0.376 | -0.288 | -0.205 | -0.130 | -0.046 | -0.002 | 0.009 |
| input pair's wells on VDD | sample | -0.212 | -0.114 | -0.047 | -0.036 | -0.109 | -0.161 | -0.179 |
| monitor unit | sample | -0.068 | -0.132 | -0.131 | -0.055 | 0.012 | 0.009 | -0.000 |
| monitor cascode, gate on OUT, well on VDD | sample | -0.038 | -0.010 | 0.006 | 0.006 | 0.000 | -0.001 | -0.001 |
| tail-bias diodes | sample | -0.108 | -0.101 | -0.063 | 0.003 | 0.024 | 0.006 | 0.001 |
| pull-up's drain junctions | sample | -0.101 | -0.054 | -0.013 | 0.010 | 0.008 | 0.002 | 0.000 |
| tail units on VDDT | sample | -0.118 | -0.085 | 0.011 | 0.182 | 0.333 | 0.300 | 0.413 |
| bench reference | sample | -0.003 | -0.011 | -0.049 | -0.156 | -0.369 | -0.343 | -0.053 |
| test mux | sample | -0.012 | -0.005 | -0.001 | 0.001 | 0.001 | 0.000 | 0.000 |
| switch | sample | -0.004 | -0.002 | -0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| whole circuit | hold | -0.190 | -0.186 | -0.187 | -0.196 | -0.208 | -0.202 | -0.189 |
| input pair's wells on VDD | hold | -0.181 | -0.180 | -0.179 | -0.179 | -0.180 | -0.180 | -0.180 |

The hold node followed the input pair's VDD wells through their gate-to-well capacitance, the pull-up and its decoupling carried the first 200 ns, and the bench reference the rest through the bias. The revision answered each group:

- **Input pair's wells.** The pair sits in a well of its own, PWELL, which a switch on CK ties to VDD while the sampling switch tracks and which floats on 1 pF through the hold. The well first had a resistive hold to VDD (below), with which the hold node's whole change at 2 us fell from 0.19 to 0.06 mV (schematic, a28612f).
- **Pull-up.** The switched decoupling (14 devices and a 4 pF MIM) is gone. The pull-up is cascoded, and the cascode's gate is held to VDD by a MOS capacitor, so the pull-up keeps its VSD through a step and only the cascode's 8 um of drain sits on OUT.
- **Monitor unit.** The monitor's cascode has its gate on OUT and its channel at VDD outside TM 01, so it was made small.
- **Bench reference.** The bias's gate line is filtered through four thick-oxide devices onto a MIM, with a bypass in power-down and for about 20 us after each release.

On the schematic the circuit of 9d19cfd, whose well was still held through 2.8 MOhm, gives (`make attribution`):

| group | node | 20 | 50 | 100 | 200 | 500 | 1000 | 2000 |
|---|---|---|---|---|---|---|---|---|
| whole circuit | sample | -0.101 | -0.094 | -0.100 | -0.116 | -0.168 | -0.180 | -0.121 |
| pull-up units and their diode | sample | -0.659 | -0.915 | -0.992 | -0.703 | 0.015 | 0.158 | 0.028 |
| pull-up cascode, its diode and MOS capacitor | sample | 0.594 | 0.851 | 0.952 | 0.708 | 0.018 | -0.132 | -0.021 |
| monitor unit | sample | -0.004 | -0.020 | -0.040 | -0.041 | -0.013 | -0.001 | -0.001 |
| pair well's chain to VDD | sample | -0.000 | -0.001 | -0.002 | -0.003 | -0.006 | -0.018 | -0.043 |
| every device on the core's VDD | sample | -0.060 | -0.090 | -0.167 | -0.289 | -0.434 | -0.456 | -0.508 |
| tail units on VDDT | sample | -0.027 | 0.018 | 0.088 | 0.201 | 0.369 | 0.423 | 0.466 |
| bench reference | sample | -0.004 | -0.014 | -0.026 | -0.044 | -0.085 | -0.114 | -0.080 |
| bias and reference | sample | -0.004 | -0.014 | -0.030 | -0.065 | -0.161 | -0.178 | -0.081 |
| test mux | sample | -0.010 | -0.005 | -0.001 | 0.001 | 0.001 | 0.000 | 0.000 |
| whole circuit | hold | -0.008 | -0.005 | -0.006 | -0.009 | -0.018 | -0.033 | -0.058 |
| pair well's chain to VDD | hold | -0.000 | -0.001 | -0.002 | -0.005 | -0.014 | -0.028 | -0.052 |
| tail units on VDDT | hold | -0.012 | -0.015 | -0.022 | -0.032 | -0.053 | -0.065 | -0.069 |

The pull-up and its cascode now cancel to within 0.07 mV. The shares of the core's VDD and the tail's VDDT are large and of opposite sign because quieting either one puts the step between the tail units' gates, biased from VDD, and their sources on VDDT. The hold node follows the filtered well slowly, by 0.05 mV at 2 us.

Four attempts took the row from 0.75 mV to within its bound on the extracted blocks, and the pair well's final fix (below) kept it there:

- **Revised buffer and filtered bias (e9c841d).** The schematic met the row (0.304 mV at typical), but the extracted blocks gave 0.747 mV at typical, with a hump 50 to 200 ns after the step that the schematic lacked.
- **Pair well held to VDD (a28612f).** No change of the step figure (0.767 mV at typical, extracted), but it fixed the droop (below).
- **IB2 wired over VDD wells.** The hump came from the wiring of the pull-up's gate line IB2. Its capacitance to nets that stay still in a step (the substrate, PD, the WTA's tracks) made IB2 lag VDD, and the 30 pull-up units then changed their current until the loop caught up. With every such capacitor of IB2 taken off in a what-if of the extracted netlist at typical, the response matched the schematic. The IB2 riser now runs between IBT and VDDT, PD moved to the edge, a VDD well lies under IB2's riser and gate track, and the pull-up's boost switch leads the bias row, so IB2 has no track along the WTA rows. IB2's capacitance to the substrate fell from 11.4 to 4.2 fF and to PD from 4.4 to 0.1 fF (core extractions of a28612f and dbfc631). The step figure became 0.410, 0.380 and 0.540 mV at typical, slow and fast (extracted, the layout of dbfc631 before its reference capacitor).
- **Reference capacitor (dbfc631).** At fast the rest came from the bench reference (-0.43 mV at 500 ns, extracted, the same layout with the attribution script). Its 1 pF to VDD kicks IREF at each step, and the cascode line, which sits at IREF's level, carried the kick to every output's mirror drain within about 1 us, past the gate line's filter. 2 pF from IREF to VSS, drawn below the bias mirror, absorbs the kick, and the step figure is 0.325, 0.309 and 0.358 mV at typical, slow and fast, and the bounce figure 0.253, 0.252 and 0.255 mV (extracted, runs of dbfc631).

Shares of the extracted response at typical before the IB2 wiring was changed (fe4d2c5), in mV at each delay in ns:

| what-if on the extracted netlist | 20 | 50 | 100 | 200 | 500 | 1000 | 2000 |
|---|---|---|---|---|---|---|---|
| whole response, extracted | -0.348 | -0.590 | -0.725 | -0.631 | -0.254 | -0.124 | -0.041 |
| whole response, schematic | -0.113 | -0.121 | -0.149 | -0.195 | -0.285 | -0.256 | -0.061 |
| extracted, IB2's capacitors to non-supply nets removed | -0.137 | -0.153 | -0.166 | -0.196 | -0.271 | -0.238 | -0.063 |
| extracted, only IB2 to VSS and to PD removed | -0.240 | -0.345 | -0.401 | -0.368 | -0.259 | -0.195 | -0.056 |

Two more failures met in the revision, both in the pair's well:

- **Droop of 0.32 mV from a floating well.** With the pair's well held only by the diode XWELL, the well sat 0.1 to 0.2 V below VDD and drifted through the hold, which gave 0.320 mV of droop at fast (droop bench, schematic of e9c841d) and 0.286 mV on the extracted blocks of e9c841d. The resistive hold to VDD brought it to 0.069 mV on the schematic and 0.051 mV extracted (a28612f).
- **Kicks relaxing through the well's resistor.** The CI run of 9d19cfd failed the exthold row: the extended-hold droop differed from the normal hold's slope by 72.7 to 102.4% at 70 C against 30%. Most likely the ADC's kick, which moves FB by up to 0.35 V, reached the well through the FB side's gate-to-well capacitance, and the well's resistor let part of that charge through. The well then relaxed with its 6 us time constant through the normal hold's window, 8 to 12 us after the edge, which read as leakage (-1.49 uV/us against 0.036 uV/us over the extended hold at typical). Three more cuts, left uncommitted on top of 9d19cfd, were run on the extracted blocks:
  - 0.7 MOhm and 1 pF (0.7 us): the exthold mismatch was 10.1, 36.9 and 1.3% at typical, slow and fast, and the supply step reached 0.405 mV at fast, because the well now followed steps more than about 0.3 us ahead.
  - No resistor, a 0.5 x 0.5 um switch on CK that ties the well to VDD in track, the diode from VDD kept, and 1 pF: the supply step met (0.392 mV at fast), but the exthold mismatch was 35.6% at fast. From the hold node's slope, the floating well drifted by about 180 uV/us at ff 70 C, and the switch's and the diode's leakage slowed that drift over the extended hold.
  - The same with 3.5 pF: 98.4% at slow, where the true leakage is smallest, and 0.408 mV of supply step at fast.

  The well now has no diode, a 0.3 x 5 um switch and 1 pF over the second-stage row. The exthold mismatch is 0.2, 15.0 and 1.7%, the supply step 0.353, 0.331 and 0.385 mV and the droop at fast 0.024 mV (extracted, runs of d803393).

## Layout

These were met while drawing the core's cells with the kit's PCells, each found by the kit's DRC deck or by LVS on the cell alone, and each is fixed in the layout scripts.

- **pSD.b between neighbouring PMOS.** The pmos PCell's own pSD ends 0.18 um beyond its active, so PMOS placed 0.6 um apart leave a 0.24 um pSD gap against the 0.31 um rule. One pSD rectangle now covers each PMOS row.
- **M1.d on narrow devices.** A Via1 pad on the strip of a device of 0.3 um or less stays under the 0.09 um2 Metal1 area. Such pads are drawn 0.26 x 0.36 um.
- **M3.d and M3.b on short tracks.** A Metal3 track between two vias less than 0.43 um apart is under the area rule, and one between two pads less than 0.21 um apart is a notch even on one net. Short tracks are lengthened and the buffer's edge pads sit 0.62 um below its lowest track.
- **M3.b at the buffer's output in the assembly.** The guard route landed its Metal3 via pad within 0.21 um of a Metal3 column inside the buffer. The route now drops to Metal2 outside the buffer and reaches OUT on Metal2.
- **Strip positions of narrow PCells.** Below 0.3 um the nmos and pmos PCells space the source and drain strips wider (L plus 0.44 um instead of 0.38 um), and the pmos PCell draws its strips and gate twice. The switch script reads the strip positions from each generated device and removes duplicates.
- **TopVia1 on a MIM's top plate.** Metal5 fills the whole MIM area as the bottom plate, so the top plate is taken out on a TopMetal1 tab and dropped through TopVia1 onto a Metal5 island outside the plate (hold capacitor, boost capacitor and both buffer capacitors).

- **Test mux strips and gates misplaced.** The row helpers assumed a finger pitch of L plus 0.38 um, which the kit's PCells use only from 0.3 um fingers up, and put the gate contacts of the 0.15 um devices 0.125 um from the contact pads' Metal1. The helpers now take the narrow pitch.
- **A bias block 532 um long.** With its 10 um gates lying along the matched row the first drawn bias was longer than the whole core. The units are now turned across the row at a 1.2 um pitch, and the block is 68.0 x 22.5 um.
- **M1.b in the turned bias row.** The gate contact sat 0.23 um from the active, and on the short cascodes its Via1 pad came within 0.175 um of the strips. It now sits 0.26 um out.
- **The bias fault shorted two outputs instead of moving a unit.** With each cascode right above its mirror unit, the mirror drain and the cascode source shared one Metal1 line, so the planted fault joined IBT_MID to IB2_MID and the outputs stayed equal. The cascode row is shifted by half a pitch, which gives each its own line, and the fault now moves the outputs by 19 to 23%.

## Bias and test mux

- **Copies rose 15% from 0.3 to 0.9 V** with a plain 10 um mirror. The mirror is cascoded.
- **Input cascode in triode at fast** with 1 um cascodes and sparse units, which put the copies 10% high. Denser 0.4 x 10 um units and 0.5 um cascodes fixed it.
- **Copies 4 to 9% high with a 2:1 ratio.** The bench reference's 100 MOhm shunt adds 5 to 11 nA at the pin. The ratio is 11:5.
- **Copies 8 to 9% low from a bare 100 nA with the 11:5 ratio**, which was centred on the bench reference's shunt. The ratio is 15:7, which puts the outputs 6 to 8% from 50 nA with either reference (bias bench).
- **A single NMOS in the test mux leaked 186 pA at ff 70 C.** Each gate uses a stack of three NMOS beside its PMOS.
- **The OUT gate's 0.5 um PMOS was 288 to 504 kOhm at slow and 0.5 V.** It is 2 um wide at L 0.5 um (116 kOhm there).

## Controller

- **CK glitch at every rising edge of TRACK.** The first cut gated TRACK with a flip-flop clocked by TRACK's own rising edge, so in extended hold CK rose with TRACK and fell again one clock-to-output delay later (a zero-width pulse in Icarus, a runt on silicon). The gate enable is now a latch that is transparent while TRACK is low, the usual clock-gate structure, so the enable is settled before TRACK rises.
- **A hold edge counted while CK was already low.** Detecting the hold edge on TRACK let the TRACK edge at the end of a stretched hold start a second count, and the hold capacitor was never refreshed again. The count now starts only on a falling edge of CK itself, sampled on CLK together with TM.
- **A mode entered during a hold acted on the edge before it.** The synchronised edge reached the counter two CLK periods after TRACK fell, so TM 10 entered in those two periods stretched the hold that had already begun. TM is now sampled in the same CLK periods as CK, and a count starts only when TM was 10 at the first sample after the edge.
- **Extended hold of 152 us instead of 272 us.** The d_cosim input bridge had separate low and high thresholds, so every pin edge passed through an unknown level, and Verilog counted both 0 to X and X to 1 as rising edges of CLK. The count ran at twice the clock rate. The bridge now has a single threshold at mid-supply. The RTL testbench could not see this, and the exthold bench did.
- **CK stuck low in TM 00 after an extended hold left with CLK stopped.** The count is cleared only on a CLK edge, so the latch kept the gate shut. The latch input now includes the live mode, and the testbench leaves TM 10 with CLK stopped.
- **A runt CK pulse from a reset inside a stretched track phase.** Reset forced the latch open while TRACK was high. Under reset the latch now takes the mode's value, which is closed in TM 10, and the testbench resets in that phase.
- **CK unknown under reset with TRACK high.** With reset kept off the latch, a power-up with TRACK high left the gate without a value, and CK was unknown in Icarus until TRACK fell. The old reset test started with TRACK low and could not see it. RST_N now opens the latch with a value that follows the mode, and the testbench powers up in every TM with TRACK high and low and samples every output every 50 ns.

## Benches

- **No operating point at the slow corner.** Gmin stepping, source stepping and the transient operating point all failed for the whole IP at ss and 0 C. Supplies now ramp from zero in 0.2 us and every transient starts with `uic`.
- **A planted layout fault's build failed in sign-off.** The project's CI run of b48c832 failed (exit 2) because the boost-capacitor fault's `make gds` exited with an error, which is no catch. The kit's PCell library writes each preprocessed module to a fixed name in the temporary folder and deletes it after loading, so the two layout faults, built at the same time in their own copies, deleted each other's file (here, 6 of 60 runs failed in 30 concurrent pairs of `make gds`). layout/pcells.py now gives the library a temporary folder of its own (no failure in 40 pairs, the same core geometry), and tests/test_pcells.py blocks the shared name to show it.
- **The model benches ran without end in a folder with capitals.** The first clean-clone run of d7b0c5b, in a temporary folder named with capitals, stopped both model benches at their 30-minute limit. ngspice lowercases the d_cosim card, path included, so the controller's library was not found, and ngspice went on without the controller and never ended. Earlier clean clones sat in lowercase folders. The model bench now links the library into its run folder under a lowercase name, as signoff does for its own benches, reads the ngspice log while it runs and stops on a co-simulation that failed to load (10 s to the error in a hand check with the link broken).
- **The core's rule bench gave no figure in sign-off.** signoff voids a command bench that names no cell or never reads $SIGNOFF_NETLIST, and the first clean-clone run of the core's configuration failed there (4ccb4dd). The bench now names nonslew_core, and layout/rules.py reads the netlist to require that the GDS labels every port of the core, so the measured GDS is the judged circuit's.
- **A 1 ns ideal delay in the controller path.** d_cosim delays its outputs by 1 ns unless told otherwise, which put about 0.9 ns more than the kit's gates between TRACK and the switch (the function bench read 1.25 to 1.51 ns). The model now sets a 100 ps delay, and the function bench reads 0.35 to 0.61 ns.
- **Three times the CPU time from the test clock.** A running 1 MHz CLK cost about 45 time points per edge through its driver and bridge. The normal-mode benches hold CLK low.
- **A false 40 dB of through-mode PSRR.** The first AC bench for PSRR against frequency ran the whole top level with the controller. d_cosim gives no levels in an operating point, so the switch and the WTA sat at a wrong DC point and the bench read about 40 dB at 1 kHz. The psrr_sweep deck now sets the TM 11 levels at the inputs of the IP's own kit buffers, as the stability deck does, and reads 82 to 87 dB.
- **The model fitted a unity-gain frequency of 3.1 MHz at slow** (modelfit bench in the sign-off run of 681cbc6, against 381 kHz from the stability bench). The model's through-mode deck ran with the WTA on, and with the pull-up's switched decoupling in the buffer its operating point at slow settled, after gmin and source stepping had failed, on a state with the pull-up boosted and VOUT 29 mV above HOLD. The deck now holds the WTA off, as the controller does in through mode, and fits 381 kHz. The transient benches at slow never entered that state. The same deck also took the bias and the test mux from their schematics, and now takes every block from signoff's netlist and fails if one is missing.
- **A planted fault that no longer applied.** The first clean-clone run of the macro's work (06b447e) failed the bias's sign-off with an error, not a miss: a comment edit in layout/bias.py after the antenna fault's patch was written left the patch's context behind. The patch was rewritten, and tests/test_faults.py now checks in pytest that every planted patch still applies.
- **`$isunknown` in Icarus 13.** It returned true on a fully known vector inside the controller testbench, so every output read as unknown. The testbench uses the reduction-XOR test against `1'bx` instead.

## Controller flow

- **Over 5000 delay buffers in the clock tree.** The tree builder balanced latency behind the gates on TRACK (the latch enable, and CK into its synchroniser) and detailed placement then failed. The tree is built without insertion delay.
- **ODB-0445 in repair after the tree.** Repair stopped until the tree was built without a non-default rule (`-apply_ndr none`).
- **Zero setup slack at the TRACK-gate latch.** STA let the latch input borrow through the 12 us transparent phase of TRACK. The input now has a 400 ns budget from the CLK rise that launches it, so the slack shows how far the path is from that budget.
- **No power grid on horizontal straps.** The first floorplan of the macro's controller put its straps on Metal5, which the kit's tech LEF routes horizontally, so they ran beside the Metal1 rails instead of across them and the grid could not connect a row (PDN-0179). The straps are on TopMetal1.

## Macro

- **FB left open.** The first LVS of the macro found three PMOS gates (the pair's FB side) on a net of their own, because the core keeps FB as a port and the macro had not joined it to VOUT. FB now meets VOUT on Metal4 over the channel between the hold capacitor and the buffer, crossing the hold node's Metal2 once.
- **Off-grid vias on the drivers' outputs.** The first DRC of the macro failed the 5 nm grid at the Via1 over each driver's output pin, which sat at the pin's centre. The via moved by 2.5 nm.
- **A time step that collapsed.** The function bench on the extracted macro stopped at 2.4 us at typical with a 1e-19 s step, while the buffer was still starting up, and a finer output step let it pass the same instant. The flat netlist holds about 180 pieces of floating metal and well, most of them in the flow's fill cells, which extraction ties down through 1e15 Ohm only. A 1e12 Ohm shunt on every node (the macro's configuration only) ran all three corners to the end. It draws 0.5 pA from the hold node at 0.5 V, about 1.5 uV over the 12 us hold.
- **A clocked transient that stalls at slow.** The clocked function bench on the extracted macro (`make clocked`, outside CI) stopped at slow with a 1e-19 s step at a CLK edge: at 34.5 us with the kit's dantenna on the bias's WAKE line, naming the diode's area element (run of cff544c, extracted macro), and at 31.5 us with the NMOS tie that replaced it, naming VDD (run of eea0105). The same bench ran to the end at typical and fast, and the unclocked function bench runs at every corner. The stall is not resolved. The tie stays, because its junctions are those of the MOS model, which every bench already exercises, while the dantenna's model has a series resistance of 2.19e5 Ohm at unit area and a 0.7 us transit time.
