Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and a second review of the plan followed (S1 and S2). The implementation then changed the plan in four places: a second force pin on the buffer, the input pair's wells on VDD, the buffer's currents and compensation, and the controller's TRACK gate. Those changes had the same review (C1 to C5). The plan for the drawn core, the model, the controller's flow and the datasheet was reviewed in the same way (L1 to L5 and L6 to L8, the lesser findings). Each finding that held is listed below with the failing case, its severity, the fix, and the test or run that now covers it. Figures from a project bench name it. The others are schematic figures from block-level decks run while designing (0.21 V of tail headroom, the I2/I1 of 1.7 during a slew) or hand calculations of the reviews. Bench figures in R2 to C5 are from the schematic, in the sign-off run of 803eb72. Figures of the extracted core are from the sign-off run of 823b804. High means a locked row or the function fails, medium a margin under about 20% or a bench that cannot see the fault, low a budget error without a failing row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The multiplexer moved and the ADC switch closed at the TRACK pin edge, 1.5 to 3 ns before the switch opens, which puts 1.2 to 3.8 mV into a sample after a 0.4 V step.
     - high
     - The multiplexer advances and the ADC window opens 100 ns after the hold edge in every bench, more than 100 times the TRACK-to-gate delay.
     - every transient deck in benches/; the function bench (error_mv, and switch_delay_ns of 0.45 to 0.85 ns on the extracted core); the aperture bench, which steps the channel exactly at the hold edge (stretch row hold_edge_stretch)
   * - R2
     - Settling judged against the output's own value at 6 us cannot fail, so a 1.3 us tail reads 5.5 us.
     - medium
     - The ADC switch stays closed through a 40 us hold, the reference is V(HOLD) plus the final offset, and the last exit from 0.4 mV is reported with the error at 6 us and the overshoot.
     - settle bench; tests/test_measure.py (test_settling_reports_a_slow_tail), tests/test_post.py (test_settle_picks_the_slower_event)
   * - R3
     - The tail current could only be read by a device probe, which does not survive extraction, and the leaf bench left the decode and the test mux out.
     - high
     - VDDT feeds exactly the ten tail units and the monitor unit. The monitor bench runs nonslew_ip in TM 01 with an ammeter in VDDT.
     - monitor bench (monitor and monitor_mismatch rows)
   * - R4
     - 256 CLK periods from a hold edge end inside a track phase, so CK gave a runt or an undefined hold, and hold edges inside the count were undefined.
     - medium
     - Edges are ignored while the count runs, and CK follows TRACK again only from a rising edge of TRACK. The droop is read over exactly 256 us.
     - tb/nonslew_ctrl_tb.sv (hold length 272 us, no CK while TRACK is low); exthold bench
   * - R5
     - Leakage windows began 1 us after the edge, during the buffer's recovery from the ADC kick, which moves the hold node by about half the leakage signal.
     - medium
     - Slopes are fitted from 8 to 12 us after the edge (scaled to 12 us) and from 8 to 256 us in extended hold.
     - droop and exthold benches; tests/test_post.py (droop and exthold cases)
   * - R6
     - With SOUT on, OUT drives the 10 pF bus through the gate and the phase margin falls to 35 to 44 degrees, and switching the bus on dumps its charge on OUT.
     - medium
     - A stability row with the bus connected (pm_test_bus), and TM 10 and 11 are entered during a track phase.
     - stability bench; exthold bench (TM 10 entered at 83 us, in track)
   * - R7
     - The CPU budget was about 2.7 times low, mostly through a 1 ms offset run on every mismatch sample.
     - medium
     - The offset comes from 50 us of static through mode. Bench CPU times are measured and recorded.
     - offset bench; doc/cpu.md
   * - R8
     - The droop bench held only 0.5 V, while 0.1 V gives the inner switch a gate-source voltage of only -0.1 V.
     - medium
     - The droop bench holds 0.5 V and 0.1 V in turn and reports the worse, and the inner device is 0.5 um wide.
     - droop bench; tests/test_post.py (test_droop_takes_the_worse_level)
   * - R9
     - At slow and 0 C an untied input pair needs 0.39 to 0.42 V, leaving the tail 0.16 to 0.2 V, and the monitor copy loses accuracy.
     - medium
     - The monitor unit is cascoded from OUT. The pair's wells were first on the common source, which left the pair without VSD at ff with 0.1 V in (38 dB of gain), so they moved to VDD. The tail keeps 0.21 V at ss, 1.08 V, 0 C and 0.5 V in.
     - sizing/buffer.py; monitor bench at 0.5 V; function bench at all corners
   * - R10
     - .noise over a floating hold node integrates gate-current shot noise from 1 Hz, 50 to 100 uV that a 12 us hold never sees.
     - medium
     - .noise runs in track with the source resistor noiseless, and kT/C of the hold capacitor at the corner is added once.
     - noise bench; tests/test_post.py (test_noise_adds_ktc)
   * - R11
     - A rising slew needs I2/I1 of at least 4.8, the kick turns the second stage off, and boosting the pull-up on either polarity overshoots by 0.2 to 0.4 V.
     - medium
     - Quiescent I2/I1 is 6 (1.5 uA against 250 nA), and the pull-up is boosted only while INP wins. The settle bench prints the overshoot.
     - settle bench (overshoot_mv)
   * - R12
     - In hold nothing sets the hold node's DC level, so AC benches could describe a circuit at 0 or 0.8 V.
     - medium
     - Loop gain and noise run with the switch held on through THRU at VIN 0.1, 0.3 and 0.5 V, and every transient bench runs one full cycle before the first measured event.
     - stability and noise benches
   * - R13
     - The WTA boost was counted once a cycle, but each cycle has a track step and an ADC kick.
     - low
     - The power budget counts both events, and the power bench averages three cycles of full-scale steps.
     - power bench
   * - S1
     - In TM 10 the count ends inside a track phase that CK skips, and the TRACK edge that ends this phase, with CK already low, started a new count. The hold capacitor was never refreshed again and drooped about 3 mV more every 260 us, while the hold_agreement row, which reads only the first hold, still passed.
     - high
     - A count starts only on a falling edge of CK itself, so TRACK edges are ignored until CK has been high again.
     - tb/nonslew_ctrl_tb.sv (two extended holds in a row, each 272 us, with a track phase between them)
   * - S2
     - WFORCE held only the INP-wins peak. At the FB-wins peak the tail rises tenfold while the pull-up stays quiescent, which gave about 33 degrees of margin against the 45 that the specification sets at the WTA's peak.
     - high
     - A second force pin, WFORCEFB, holds the FB-wins peak, and pm_peak is the lower of the two margins. The pull-up runs 1.5 uA quiescent, and Cc of 1.5 pF with Rz of 31 kOhm sets the crossing near 380 kHz.
     - stability bench (pm_peak_inp_deg, pm_peak_fb_deg, pm_peak_deg)
   * - C1
     - TM 10 left for TM 00 with CLK stopped inside the count: the count is cleared only on a CLK edge, so the latch kept CK low in normal mode until a reset.
     - high
     - The latch input includes the live mode, so outside TM 10 the gate opens at the next low phase of TRACK.
     - tb/nonslew_ctrl_tb.sv (leaving TM 10 with CLK stopped)
   * - C2
     - Power at typical is 3.24 uW against 4 uW, a margin of 19%, with the 1.5 uA pull-up as 71% of the quiescent current.
     - medium
     - None for now. Lowering the pull-up to about 1 uA would save about 0.6 uW but takes margin from the FB-wins peak (55.6 degrees at fast), so the trade is left to the corner work, and the power row is met.
     - power bench
   * - C3
     - Early in a rising slew the tail boost leads the pull-up boost, and I2/I1 falls to about 1.7 against the 2.34 that Cc of 1.5 pF needs, which gives the 30 mV overshoot.
     - low
     - None for now, because settling is met at every corner (3.35 us worst). The settle bench prints the overshoot.
     - settle bench (overshoot_mv)
   * - C4
     - A reset while a stretched hold covers a track phase forced the latch open with TRACK high and gave a CK runt of the reset's length.
     - low
     - Under reset the latch takes the mode's value (L2). In TM 10 that value is closed, so a stretched hold stays low through a reset.
     - tb/nonslew_ctrl_tb.sv (reset while a stretched hold covers a track phase)
   * - C5
     - This table and the plan's budgets described the first buffer (wells on the common source, I2/I1 of 15, 100 nA tail, Cc 0.6 pF).
     - low
     - R9, R11 and S2 above describe the current buffer. The current figures are in the datasheet.
     - doc/datasheet.md
   * - L1
     - The transistors' SFDR holds no noise, because devices are silent in an ngspice transient, so a model SFDR with seeded noise would miss the 3 dB agreement by about 12 dB.
     - high
     - The model's SFDR for the comparison is computed with its noise off, and its noise (the .noise estimate of the buffer plus kT/C, as seeded Gaussian samples) enters only its SNDR over 4096 samples.
     - model bench (sfdr_error_db, sndr_db), tests/test_model.py
   * - L2
     - With TRACK high while RST_N is low the TRACK-gate latch has no value and CK is unknown in Icarus. A closed reset value cuts a TM 00 track phase short and an open one gives the runt of C4.
     - high
     - RST_N opens the latch, and under reset its input is the mode alone: open outside TM 10, so CK stays TRACK, and closed in TM 10, where the synchronised reset counts as a running hold. In TM 10 a reset therefore ends a CK pulse at once, and CK returns at the first TRACK rise after the release has passed the synchroniser, two CLK rises later. The latch input does not move while RST_N rises, so the release cannot race the latch closing.
     - tb/nonslew_ctrl_tb.sv (power-up in every TM with TRACK high and low, outputs sampled every 50 ns, and a reset in a TM 10 track phase), logic_reset and logic_bench rows
   * - L3
     - Once the core has a layout, every row simulates its extraction, so a patch to a drawn block's schematic changes nothing that is simulated and the monitor fault would no longer be caught.
     - high
     - Faults in the core patch the layout scripts and are built by `make gds`: the monitor unit's gate drawn onto IBW (caught by the monitor row) and the hold node drawn to FB (caught by LVS).
     - faults check of signoff/nonslew.toml and signoff/core.toml
   * - L4
     - The logic bench checks the extended hold in whole 20 us cycles, so a count that ends a few CLK periods early passes it.
     - medium
     - After a counted hold edge the testbench pulses TRACK once per CLK period, so the first CK rise shows where the count ends. It must come exactly 259 periods after the edge (2.5 periods of synchroniser and edge detect, 256 of count, and half a period to the next TRACK pulse). The planted logic fault ends the count one period late, and only this check fails on it.
     - tb/nonslew_ctrl_tb.sv (count in CLK periods), logic_bench row, faults check (hold_count_one_late)
   * - L5
     - The 128-sample transistor record in the model bench runs for 7 to 10 minutes, and a fault on that bench would rerun it after every other check.
     - medium
     - The record stays in the model bench, whose rows are at typical only, so it runs once in a sign-off. The short modelfit bench (the block simulations and the model's own figures, about 100 s a corner) carries the own row model_fit_sfdr and the planted boost-capacitor fault.
     - model and modelfit benches, faults check (boost_capacitor_tenth)
   * - L6
     - The extracted core is flat, so the probes of the hold node and the switch gate (xcore.xswitch.gate) change name.
     - medium
     - HOLD and xswitch_gate are labelled in the core's top cell, and the function deck and nonslew/post.py probe xdut.xip.xcore.xswitch_gate.
     - function bench (switch_delay_ns), tests/test_post.py
   * - L7
     - `at` cannot set the passives' corner, and a new corner in the sign-off would run every locked row there.
     - low
     - The crossings run from a configuration of their own, written by nonslew/crossings.py with its own corners, outside CI.
     - `make crossings`, doc/crossings.md
   * - L8
     - signoff builds nothing, so without a GDS both configurations would judge a missing or stale layout.
     - medium
     - .ci/run runs `make gds` before either configuration, `make signoff` depends on it, and each layout fault has `build = "make gds"`.
     - .ci/run


Supply rejection and the drawn bias and test mux
------------------------------------------------

The landed IP was read as at a design review and run against cases of our own on its extracted core, and the plan for the supply repair with the bias and test mux drawn had the same review (P1 to P7, of which P5 belongs to the macro). The changed buffer netlist then went to one reviewer who had only the specification, the plan and that netlist, and who worked the boost after the kick, the trough of the supply rejection, the phase margins at both peaks and start-up through it in scratch decks on the kit's models, with a bias of its own standing in for ours (N1 to N4). The reviewer's figures are schematic figures from those decks. Project bench figures name their bench and run, and say whether the blocks were extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Through-mode PSRR fell to 12 to 13 dB near 355 kHz, and a 20 mV square wave at 1.1 MHz on VDD moved held samples by up to 1.85 mV. Attributing the AC path group by group showed that the bench reference's 1 pF from VDD to IREF moves the bias mirror's gate (-8 dB of VDD at 400 kHz), which reaches VOUT through IB2 at -13.4 dB, ahead of the pull-up's own gate (-29 dB) and the input pair's wells (-36 dB at 10 MHz).
     - high
     - A 4 pF MIM holds the pull-up's gate to VDD through a switch that opens while the pull-up is boosted and closes about 1 us after the boost, so the boost still moves IB2 alone. A detector keeps the capacitor on IB2 through boosts after power-down until it is charged. The lowest through-mode rejection is now 27.6 to 28.3 dB, and the bounce figure 0.37 to 0.44 mV (see N3 and the pending list).
     - psrr_sweep bench (psrr_min_db, stretch row psrr_through_wideband), bounce bench (row supply_bounce), doc/failures.md
   * - P2
     - signoff printed every transistor row as met on the schematic, because the bias, the test mux and the kit's two cells had no layout.
     - medium
     - The bias and the test mux are drawn (layout/bias.py, layout/testmux.py), each with a configuration of kind analog, and the kit's cells take the kit's library GDS. Every analog cell of nonslew.toml now has a layout key. The controller still runs as RTL through d_cosim.
     - signoff/bias.toml, signoff/testmux.toml, signoff/nonslew.toml
   * - P3
     - With the reference 30% low (70 nA) the FB-wins peak margin at fast was 50.0 degrees against 45, and settling at slow was 3.4 us.
     - medium
     - None in the circuit. The crossings run the stability and settle benches at 70 and 130 nA at slow and fast, and the power bench at typical, and the datasheet states the range of the reference over which the rows hold. With the repaired buffer and the re-centred bias the FB-wins margin at fast with 70 nA is 48.96 degrees and settling at slow with 70 nA 3.58 us, and power at typical reaches 4 uW near 120 nA (4.21 uW at 130 nA), so the rows hold from 70 to about 120 nA (`make crossings`, run of 681cbc6, extracted blocks).
     - `make crossings`, doc/crossings.md
   * - P4
     - A second transient in one ngspice session cannot reuse the controller's co-simulation, so a bounce bench comparing two runs in one deck would compare against a controller that never clocks the switch.
     - high
     - One transient of sixteen cycles runs the function bench's channel sequence twice, and the bounce starts at 177 us, after the clean half's last sample and before the bounced half's first track phase, so sample k and sample k + 8 share their history. With a zero amplitude the two halves differed by 0.0125 mV at slow.
     - bounce bench, tests/test_post.py (bounce cases)
   * - P6
     - The bias's 11:5 ratio reached 50 nA only with the 5 to 11 nA that the bench reference's shunt adds. A bare 100 nA gave 45.4 to 46.0 nA, 8 to 9% low against a 10% row.
     - medium
     - The ratio is 15:7, which centres the outputs between a bare 100 nA (47 nA out) and the bench reference (53 nA out). The bias row holds both references, each output loaded by its buffer diodes, at 6.1 to 7.8% over the corners.
     - bias bench (row bias_outputs in signoff/bias.toml)
   * - P7
     - With both gates off at fast, 40.6 pA leaves OUT but 298 pA enters ATB, 223 pA of it through the monitor gate's PMOS with IMON at VDD, and a flat extraction cannot tell the two apart at the bus.
     - medium
     - The test mux row reads the current out of OUT with IMON at VDD and prints the current into ATB as a figure. The drawn mux leaks 42.0 pA from OUT at fast, so the three-device stack stays.
     - testmux bench (row testmux_off_leakage in signoff/testmux.toml)
   * - N1
     - The decoupling capacitor's leaker (XLK) was an NMOS with its gate on VDD, so while a boost held IB2 down it drained the capacitor by 6 to 11 mV. When the switch closed again IB2 recovered with a time constant near 3 us, and VOUT followed at about 0.1 mV per mV. In the reviewer's full cycle at fs, 1.32 V, 27 C with wcs passives settling took 6.10 us. The project's settle bench on the extracted core gave 2.83 us with 0.146 mV left at 6 us at that crossing.
     - high
     - XLK is a diode from DECAP, which gives the node its DC level in a held boost but conducts only the boost's drop on IB2, below threshold. The settle bench at the same crossing now gives 1.94 us with 0.0035 mV left at 6 us, and the stability bench's operating point at the forced peaks still converges.
     - settle bench, stability bench
   * - N2
     - The decoupling capacitor is discharged in power-down and recharged only once the WTA's peak reference has woken, so the first held sample after release is settled at 35 us at typical and slow, where it was 15 us.
     - medium
     - None. The startup row is met (at most 40 us), and the held sample at 35 us is within 0.05 mV of the final one at slow. Keeping the capacitor charged in power-down would leave it floating for as long as the power-down lasts.
     - startup bench
   * - N3
     - A supply edge still moves VOUT by up to about 0.5 mV for some tens of nanoseconds, which eight phases 113 ns apart may straddle. The hold node follows its input pair's VDD wells by about 0.2 mV as well.
     - medium
     - None yet. A second run of the bounce bench with the bounce shifted by a sixteenth of its period gave 0.32 mV at fast against 0.435 mV at the bench's own phases, so the figure depends on the phase by about 0.1 mV. The row stands in the pending list with its figure.
     - bounce bench, signoff/pending
   * - N4
     - DECOFF floats in power-down, with both of its drivers off.
     - low
     - None, because XSW ties the capacitor to IB2 in power-down whichever state XSC takes.
     - startup bench


Supply revision
---------------

The review of the supply repair (Q1 to Q8) found that a supply step shortly before the ADC's sampling instant reached the held sample, that the wake missed its row at a low reference, and that the repair itself cost a fifth of the core. The revision attributed the supply-step response to device groups first (doc/failures.md), then built the rejection into the bias and the buffer and took the switched decoupling out, so rows N1 to N4 above describe a circuit that no longer exists. Two more faults turned up in the pair's well, one on our own droop runs (V1) and one in a CI run (V2). Figures name their bench and run and say whether the blocks were extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - A 20 mV step of VDD moved VOUT by -1.06 mV at once on the extracted blocks, and a square wave whose edge lands 20 ns before the sampling instant shifted every held sample by 0.66 to 0.72 mV. The bounce bench's eight phases did not see it.
     - high
     - A supply-step bench with its own row of 0.4 mV at every corner, and sixteen phases in the bounce bench. The attribution named the input pair's VDD wells (0.18 mV on the hold node), the pull-up with its decoupling and the reference. The pull-up is cascoded with its cascode gate held to VDD by a MOS capacitor, the monitor cascode is small, the input pair sits in a well of its own that a switch on CK ties to VDD in track and that floats on 1 pF through the hold, IB2 is wired over VDD wells and away from PD, and the bias carries 2 pF on IREF. The worst step changes are 0.353, 0.331 and 0.385 mV at typical, slow and fast, and the bounce figures 0.286, 0.287 and 0.284 mV (sign-off run of d803393, extracted).
     - supply_step bench (row supply_step), bounce bench (row supply_bounce), `make attribution`, doc/failures.md
   * - Q2
     - With the reference at 70 nA the wake took 55 us at slow against the 40 us row, and the crossings did not run the startup bench.
     - high
     - The crossings run the startup bench at 70 and 130 nA at all three corners. The decoupling capacitor that the limiter had to recharge is gone, and the bias's filtered gate line is shorted to the diode in power-down and for about 20 us after release, so the wake at slow is 15 us (startup bench, sign-off run of d803393, extracted). At 70 and 130 nA the wake is 15 us at every corner (`make crossings`, run of d803393, extracted).
     - startup bench, `make crossings`, doc/crossings.md
   * - Q3
     - The switched decoupling took 14 devices and about 4,600 um2 of the core's 21,754 um2 and doubled the wake.
     - medium
     - Taken out. The core is 206.6 x 86.7 um (17,905 um2), and the pair well's 1 pF lies over the second-stage row. The bias grew from 1,528 to 3,366 um2 with its gate filter and the reference capacitor.
     - area figures of signoff/core.toml and signoff/bias.toml
   * - Q4
     - A smaller quiescent pull-up would move Rz's zero towards the right half plane at the FB-wins peak.
     - high
     - None needed. The pull-up keeps 30 units at 1.5 uA, and the FB-wins margin at fast is 52.8 degrees (stability bench, sign-off run of d803393, extracted). With the reference at 70 nA it is 47.42 degrees (`make crossings`, run of d803393, extracted).
     - stability bench (row pm_peak), `make crossings`
   * - Q5
     - A thin-oxide megohm in the bias filter passes nanoamps of gate current into the filtered line at ff 70 C, and its gate on a line that follows VDD couples the supply back in.
     - high
     - Four sg13_hv_nmos of 0.3 x 10 um, which draw no gate current in the models, with their gates on SMOOTH, which is VDD through 2.4 MOhm of thick-oxide PMOS and so follows VDD only below about 1 MHz. The bias bench prints each output's change per volt of VDD from 1 kHz to 10 MHz with the bench reference and the DC outputs at every corner. At 1 MHz the outputs move by 30 to 67 nA/V over the corners, the worst over the sweep is 335 nA/V at 10 MHz at slow, and the DC outputs at fast are 53.9 nA with the bench reference and 48.6 nA with a bare 100 nA (bias bench, sign-off run of d803393, extracted bias).
     - bias bench (row bias_outputs and its supply figures)
   * - Q6
     - A filter inside the power-down path started from 0 V at each release and stretched the wake to 55 us.
     - high
     - Power-down acts on the cascode line alone. The gate line is shorted to the diode while PD is high and while WAKE, kicked by the rise of RUN, decays over about 20 us, so the filter's corner (13 kHz at slow) no longer sets the wake. The reference capacitor stays charged in power-down, because the reference stack stays on.
     - startup bench
   * - Q7
     - Pull-up units switched by the test mode would make the offset depend on the mode.
     - medium
     - None needed. No unit of the buffer is switched by the mode.
     - blocks/nonslew_buffer.sp
   * - Q8
     - psrr_sweep runs in TM 11 with the test bus on OUT, so its lowest figure is not the buffer of normal mode.
     - low
     - The row's text states the mode, and the datasheet gives the held-sample figures (psrr, bounce, supply_step), which run in normal mode, beside the sweep.
     - psrr_sweep bench (row psrr_through_wideband), datasheet
   * - V1
     - With the input pair in a well of its own held only by the diode XWELL, the well floated 0.1 to 0.2 V below VDD and drifted through the hold, which put 0.320 mV of droop on the held node at fast (droop bench, schematic of e9c841d) against 0.2 mV.
     - high
     - The well was first held to VDD through 2.8 MOhm and filtered by 2 pF, which brought the droop to 0.051 mV at fast (run of dbfc631, extracted) but failed the exthold row (V2). It is now tied to VDD in track and floats in the hold, and the droop at fast is 0.024 mV (droop bench, sign-off run of d803393, extracted).
     - droop bench (row droop)
   * - V2
     - With the well held through 2.8 MOhm, the CI run of 9d19cfd missed the exthold row: the extended-hold droop differed from the normal hold's slope by 72.7 to 102.4% at 70 C against 30%, because the well relaxed from each hold's kick through the normal hold's window.
     - high
     - The well has no resistor. A 0.3 x 5 um PMOS driven from CK ties it to VDD in track and in through mode, and it floats on 1 pF through the hold, so a kick leaves no charge behind. The mismatch is 0.2, 15.0 and 1.7 % at typical, slow and fast (sign-off run of d803393, extracted). The cuts that failed on the way are in doc/failures.md.
     - exthold bench (row hold_agreement), supply_step bench

The drawn macro
---------------

The macro's assembly (layout/nonslew.py of 6d7f358, with its GDS, its abstract and signoff's flat capacitance extraction of the whole) had one reviewer, who had only the specification, the plan and the assembly, and who worked three cases through it with scripts on the extracted netlist, the GDS and the kit's own files, with no ngspice run. The three cases (M1, M2 and M5) found no fault that a row would see. The other findings changed the assembly before its wiring was final (M3, M6 to M8, M11 and M12), and M4, M9, M10 and the PD coupling of M12 stay open. The reviewer's figures are read from that extraction, which carries no wire resistance, or computed from the GDS with the kit's typical sheet resistances. Row P5 of the review of the supply repair belongs here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P5
     - nonslew_ip has thirteen ports, VDDT among them, and a macro of twelve pins drawn as nonslew_ip would join VDDT to VDD, which LVS against nonslew_ip would see as two ports merged.
     - high
     - The macro is the top cell nonslew, which joins VDDT to VDD in its schematic (blocks/nonslew.sp) and in its layout, where the core's VDDT port drops onto the VDD rail. signoff/ip.toml lists nonslew alone, with its twelve pins on the edge.
     - LVS and lef checks of signoff/ip.toml
   * - M1
     - The controller's switching coupled into HOLD and the buffer's input during the ADC window. In the extraction, the CLK tree, the flops, the count and the drivers have no capacitance to HOLD, VOUT or FB. The count and the CK synchroniser reach the bias's gate line (57 aF) and IREF (60 aF), 48 and 26 uV on those lines and under 1 uV at VOUT. CK, which moves only at the hold and track edges, has 46 aF to HOLD (a 15 uV pedestal). CLK stays inside the controller, at least 40 um from HOLD and IB2.
     - none
     - None needed.
     - the reviewer's reading of the extraction; the function row of signoff/ip.toml, which holds CLK still; the clocked function bench on the extracted macro (`make clocked`, outside CI), whose worst errors are 0.4705 mV at typical and 0.6797 mV at fast (runs of cff544c, extracted macro) against 0.4703 and 0.6797 mV with CLK still (sign-off run of 5705c0d), and whose slow run stalls at a CLK edge (doc/failures.md)
   * - M2
     - A supply drop along the rails at the WTA's peak current. From the pins to the buffer the path has 20.6 Ohm on VDD and 28.5 Ohm on VSS, so the boosted tail and pull-up of about 2.5 and 18 uA drop 0.39 to 0.71 mV on VDD and 0.58 to 1.15 mV on VSS, and move the hold capacitor's plate by 0.15 to 0.25 mV while the boost lasts, which ends before the ADC samples. The controller's current shares only the pin stubs (16 to 57 mOhm), and one CLK edge's 0.6 pC gives spikes of 0.05 to 0.69 mV for about 0.1 ns.
     - low
     - None for the drop. The controller keeps supply straps of its own, joined to the core's only above the pins.
     - the reviewer's calculation only, because the extraction carries no wire resistance and no bench sees the drop
   * - M3
     - Every supply tap of the assembly hung on one via cut, so one open cut would float a block's rail or the hold capacitor's plate.
     - medium
     - Every tap that the macro draws has a 0.38 um riser and two Via3 cuts, and each of the core's straps two TopVia1 cuts. The taps inside the core keep one cut each.
     - layout/nonslew.py; DRC and LVS of signoff/ip.toml. The core's own taps are open.
   * - M4
     - The hold capacitor's plate shares about 5.3 Ohm of rail with the switch's gate discharge at the sampling instant, by hand up to about 0.3 mV, mostly a constant pedestal.
     - medium
     - Not fixed: the plate's return runs inside the core. A return of its own to the VSS pin would need a core layout change.
     - open; not simulated, because the extraction carries no wire resistance
   * - M5
     - The kit cells from two sources. The GDS holds exactly one cell of each of 23 kit cell names, equal on every layer to the kit's library, and the flow platform's copy of the library is byte-identical to the kit's. A difference would give LVS errors on every instance, or pass unseen if it were metal only.
     - none
     - The assembly script now compares every kit cell that it writes with the kit's library, layer by layer, and stops on any difference.
     - layout/nonslew.py, run by `make gds`
   * - M6
     - The abstract had ORIGIN 2 63.4 with FOREIGN 0 0, so a reader placing it put the GDS 2 um left of and 63.4 um below the abstract.
     - high
     - The macro's lower-left corner now lies on the origin, and the abstract has ORIGIN and FOREIGN at 0 0.
     - lef check of signoff/ip.toml (size and pins). The reviewer's placement check was not repeated on the moved GDS.
   * - M7
     - The abstract obstructed only the drawn metal, which left 97% of Metal3 and Metal4 and all but 1% of TopMetal2 open to the chip's routing, HOLD included. A 2 um TopMetal2 wire across the hold capacitor adds about 1.3 fF, 0.44 mV for a 1.32 V edge.
     - medium
     - layout/lef.py --cover obstructs every metal over the whole outline, except the pins and 0.3 um round them.
     - lef check of signoff/ip.toml; tests/test_lef.py (test_covered_abstract)
   * - M8
     - The kit's antenna runset, which the sign-off's DRC does not run, found the gate of the bias's short switch over the Ant.b ratio: its WAKE line carries the wake capacitor's top plate, and its only diffusion, one small drain, is under the runset's 0.16 um2 of diode. The ratio was 204 at Metal3 and 3418 at TopMetal1 against 200. The reviewer named the line RUN, but the gate at that place is on WAKE.
     - medium
     - An NMOS of 1 x 0.13 um held off, with its gate on VSS and both diffusions on WAKE, gives the line 0.68 um2 of diode and passes no channel current. A kit dantenna did the same in the layout, and was replaced so that the line's junctions are those of the MOS model (doc/failures.md). layout/rules.py runs the kit's antenna runset, and every drawn block and the macro have a row antenna_ratio of 0. A planted fault leaves the tie out of the layout.
     - row antenna_ratio of signoff/core.toml, bias.toml, testmux.toml and ip.toml; fault wake_tie_left_out in signoff/bias.toml
   * - M9
     - The abstract gives no antenna gate areas, and the controller's inputs carry only 0.18 to 0.21 um2 of gate, so about 200 um of chip wire on one of them would break Ant.b. PD has 2.2 um2.
     - low
     - Not fixed. The datasheet states the gate areas, and the chip must keep those wires short or add a diode.
     - open
   * - M10
     - The controller's well lies 1.64 um from the bias's substrate ties with no guard ring, and the extraction carries no substrate coupling.
     - low
     - Not fixed.
     - open
   * - M11
     - The macro's own cells had generic names (hold_cap, buf_cc, the flow's VIA cells) that could collide with other blocks in the chip's GDS.
     - low
     - Every cell of the macro but the kit's cells carries the prefix nonslew\_.
     - layout/nonslew.py
   * - M12
     - Inside the core, PD runs 16.9 um beside HOLD's Metal3 at 0.36 um (1.84 fF, 0.45 mV per volt of disturbance on PD), and VOUT runs 51.8 um beside HOLD on Metal2 (13.6 fF with FB's crossing, a 0.33% positive feedback that the extracted benches include). The script's comment said that IB2 ran over the Metal4 rails, where it runs under them.
     - low
     - The comment is corrected. PD is a static pin, so the coupling is left as drawn.
     - open for PD
   * - D1
     - The datasheet gave the d_cosim view's TRACK-to-gate delay for the macro, the test mux's off leakage without ATB at 0 V, and the performance figures without their reference.
     - low
     - Each statement now names its condition.
     - documents only
