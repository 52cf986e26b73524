# Benches

Every locked figure comes from one deck in benches/ (or the controller testbench), run by `signoff` at the corners of the specification. A deck prints its figures as `name = number`, directly or through `python3 -m nonslew.post BENCH`, which reads the waveforms that the deck wrote into its run folder.

## Conventions

- Every transient deck takes VDD (through 1 Ohm), the pin drivers' supply and IREF from one subcircuit, `bench_supply` in benches/lib/interface.sp. Supplies ramp from zero in 0.2 us (10 us in the startup bench) and the transient starts with `uic`. The bootstrapped gate and the hold node have no DC operating point that the solver finds reliably (the slow corner failed every operating-point method), so every state comes from the transient itself. One full cycle runs before the first measured event.
- TRACK rises 1 us into the run, so hold edges fall at 9 us plus whole 20 us cycles. The multiplexer advances and the ADC window opens 100 ns after a hold edge, and the window closes 6 us after it. Held samples are read at the window's close.
- Digital pins are driven by kit inverters (`bench_pins` in benches/lib/interface.sp) from a clean supply of their own, which ramps with VDD.
- CLK is held low except in the exthold bench, because only the extended hold uses the test clock. A running CLK tripled the CPU time of the normal-mode benches.
- The ADC is a kit 2 pF MIM behind a kit transmission gate of about 1 kOhm (`bench_adc`). VIN comes through 20 kOhm with 0.5 pF at the multiplexer node (`bench_source`). IREF is 100 nA from VDD with 100 MOhm and 1 pF across it, so its power is counted. The test bus carries 10 pF and a 10 MOhm meter, or in the monitor bench a 0.6 V source.
- The core is simulated from its extraction, which is flat. Benches probe two inner nets, the hold node as `xdut.xip.xcore.hold` and the switch gate as `xdut.xip.xcore.xswitch_gate`, and both names are labelled in the core's top cell. A deck that probes a net inside the core must use the extracted name.
- The bounce and supply_step benches compare parts of one transient, because a second transient in one ngspice session cannot reuse the controller's co-simulation (its outputs stay at 0 V with only a warning) and two instances of one .vvp crash ngspice. The bounce bench runs the function bench's eight channels three times. At 1.103125 MHz a 20 us cycle holds 22 and a sixteenth periods of the square wave, so the ADC's instant steps by a sixteenth of a period from one cycle to the next and the sixteen bounced samples see sixteen phases. The bounce starts at 176.949 us, after the last sample of the clean third (175 us) and before cycle 9 starts to track, and cycles 0, 8, 16 and 24 hold the same channel, so sample k, k + 8 and k + 16 share their history. The odd cycles see the phases of the earlier eight-phase bench and the even ones those shifted by a sixteenth. The ADC's sample is read 0.5 us after its switch opens.
- The AC benches (stability, noise) hold the switch on through THRU, which gives the hold node a DC level, at VIN of 0.1, 0.3 and 0.5 V for the loop gain.

## Figures

| bench | deck | figures |
|---|---|---|
| settle | two 0.4 V channel steps, each kicked by the ADC capacitor, with 40 us holds and the ADC switch closed | settling_us (worse of the two, last exit from 0.4 mV of V(HOLD) plus the final offset), error_6us_mv, overshoot_mv |
| stability | loop opened by a series source between OUT and FB, 2 pF load, WTA quiescent, forced to either winner, and with the test bus | pm_quiescent_deg, pm_peak_inp_deg, pm_peak_fb_deg, pm_peak_deg (the lower peak), pm_test_bus_deg |
| sfdr | 128 held samples of 0.3 V plus a 0.2 V sine at 1953.125 Hz | sfdr_db |
| psrr | 0.3 V in, 20 mV at 1 kHz on VDD, 50 held samples fitted at 1 kHz | psrr_db |
| droop | 0.5 V and 0.1 V held in turn with VIN at the other level, hold-node slope from 8 to 12 us after the edge scaled to 12 us | droop_mv (worse of the two) |
| noise | .noise at OUT in track, 1 Hz to 100 MHz, source resistor noiseless, plus kT/C of the hold capacitor measured at the corner | noise_uv, buffer_noise_uv, ktc_noise_uv |
| power | three cycles of full-scale steps, test bus off | power_uw |
| monitor | nonslew_ip in TM 01 from a track phase, VIN 0.5 V, bus at 0.6 V, currents averaged 8 to 12 us into the hold | monitor_error_pct (against I(VDDT) minus I(ATB), divided by ten) |
| exthold | two normal cycles, then TM 10 from a track phase | leakage_mismatch_pct (ATB slope from 8 to 256 us against the hold-node slope from 8 to 12 us of a normal hold, both at 0.5 V held) |
| offset | TM 11 static for 50 us at 0.3 V, TRACK high and CLK low | offset_mv |
| function | eight channels (0.1, 0.5, 0.3, 0.45, 0.15, 0.5, 0.1, 0.3 V) in normal mode | error_mv (worst held sample against its channel), switch_delay_ns (TRACK pin to the switch gate, both at mid-supply, worst edge) |
| startup | VDD ramped over 10 us with PD high, PD released at 20 us, VIN 0.3 V | wake_us (release to the first held sample that stays within 0.4 mV of the last), powerdown_nw |
| psrr_sweep | AC from VDD to VOUT in through mode (TM 11 levels at the inputs of the IP's own kit buffers), 0.3 V in, ADC load and test bus on OUT, 1 kHz to 10 MHz | psrr_1k_db, psrr_10k_db, psrr_100k_db, psrr_1meg_db, psrr_min_db and psrr_min_khz (the lowest rejection over the sweep and its frequency), through_offset_mv |
| bounce | the function bench's eight channels three times in one transient, with a 20 mV peak-to-peak square wave (2 ns edges, 1.103125 MHz) in series with VDD from 176.949 us on | bounce_bench_phases_mv and bounce_shifted_phases_mv (worst change of a bounced sample against the clean one of the same channel, over the odd and the even cycles), bounce_mv (the worse of the two), hold_bounce_mv (the same on the hold node) |
| supply_step | seven channels three times: clean, then with VDD 20 mV lower and then 20 mV higher from a step (2 ns edges) whose mid-point lies 20, 50, 100, 200 or 500 ns, 1 or 2 us before the ADC's switch opens, VDD returning 1 us after that instant | step_fall_20ns_mv to step_rise_2us_mv (each stepped sample against the clean one of the same channel history), step_mv (the worst of them), hold_step_mv (the same on the hold node) |
| aperture | full-scale channel steps exactly at the TRACK pin's falling edge, each way, and the same steps 100 ns after the edge as references | edge_error_mv (worse direction), edge_error_rise_mv, edge_error_fall_mv, aperture_rise_mv, aperture_fall_mv (the part caused by stepping at the edge) |
| modelfit | nonslew/model_bench.py fit: three block decks of its own on the configured netlists (through-mode DC sweep with .noise, the loop gain and the core's input admittance; the WTA's tail current against INP minus FB with the loop open; seven normal cycles of the whole IP from 0.1 to 0.5 V for pedestal, droop, tracking and the ADC's kick each way), the model's parameters fitted from them, and the model's own figures | each parameter, sfdr_db (model, noise off, 128 samples), sndr_db (4096 samples, noise on, seed 1) |
| model | nonslew/model_bench.py compare: the same, and the transistors on the sfdr bench's record, at typical only | as modelfit, and transistor_sfdr_db, sfdr_error_db |
| logic | tb/nonslew_ctrl_tb.sv in Icarus: every decode, normal holds, two extended holds in a row, the count in CLK periods, leaving TM 10, a reset inside a hold and in a TM 10 track phase, and power-up in every TM with TRACK high and low, every output sampled every 50 ns | failures, unknown_outputs |
| flow | flow/run.py: the kit's OpenROAD flow on nonslew_ctrl from the RTL, repaired and timed at the slow and fast Liberty corners with a 5% derate | route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns |

The model benches are commands that write their decks with signoff's header and netlist into their run folder, and read no file that another bench wrote. Each spectrum is written as model_spectrum.txt and transistor_spectrum.txt (bins 1 to 64 in dB below the largest bin) for the datasheet's plot.

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so the clocked circuit's noise is taken from .noise in track plus kT/C. This counts the switch's share of kT/C twice, which errs on the safe side.

## The drawn core

signoff/core.toml signs off the core alone. Its stability bench is the same deck as the whole circuit's, which includes the bias, the test mux and the kit's cells itself, so in the core's configuration only the core comes from an extraction. Its rules bench runs layout/rules.py on the core's GDS and prints the count of N+ areas outside a well with any part farther than 20 um from a substrate tie (LU.b) and the count of spaces beside wide lines under the kit's wide-line rules (Metal1 0.22 um beside lines wider than 0.3 um, Metal2 to Metal5 0.24 um beside lines wider than 0.39 um, both over runs above 1 um, 0.6 um where width and run pass 10 um, TopMetal2 5 um). With --antenna it also runs the kit's own antenna runset (run_drc.py with --antenna_only) on the cell and prints the count of its reports, which the sign-off's DRC leaves out. Every count must be zero.

## The bias and the test mux

The two blocks are drawn as well, and each has a configuration of its own (signoff/bias.toml and signoff/testmux.toml, kind analog) with DRC, LVS, extraction, the rules bench on its own GDS and one row on the block alone. Their benches load nothing but the block and the kit's cells.

| bench | deck | figures |
|---|---|---|
| bias | two copies of nonslew_bias, one fed by the bench reference and one by a bare 100 nA source, each output into the PMOS diode units that take it inside the buffer (two 2/4 um units on IBT, one 2/2 um unit on IB2, five 1/2 um units on IBW and on IBPK), operating point at the corner, then AC from VDD from 1 kHz to 10 MHz | the eight output currents, output_error_pct (the worst distance of any of them from 50 nA), each output's change per volt of VDD at 1 MHz with the bench reference (ibt_1mhz_na_per_v and so on), bias_supply_na_per_v and bias_supply_khz (the worst over the outputs and the sweep, and its frequency) |
| testmux | both gates off through kit buffers from VDD, OUT at 0.5 V, ATB at 0 V, IMON at VDD, operating point at the corner | out_leak_pa (the size of the current out of OUT, which may flow either way), bus_leak_pa (the current into ATB) |

The test mux row reads OUT and not ATB, because on a flat extraction the two gates' leakage cannot be told apart at the bus, and the monitor gate's PMOS with IMON at VDD sets most of the current into ATB.

## The macro

signoff/ip.toml signs off the macro, the top cell nonslew, flattened and extracted as one, with the controller's routed cells at transistor level from build/spice/nonslew_ctrl.sp. Its function row runs the function bench unchanged: the deck includes the d_cosim view of the controller as every deck does, and signoff replaces nonslew with the macro's extraction, so the view goes unused. Probes keep their schematic names, and nonslew/measure.py finds a net of the flat extraction (v(xdut.xip_xcore_hold)) under its schematic path (v(xdut.xip.xcore.hold)). Every node of the macro's runs has 1e12 Ohm to ground, because the flat netlist holds floating pieces of metal and well that stalled the transient. The rules bench runs on the macro's GDS as on each block's.

`make clocked` (outside CI) runs benches/function_clocked.sp, the function bench with the 1 MHz test clock running as on the tester, each TRACK edge 500 ns after a CLK rise, on the extracted macro at the three corners, from a configuration that the Makefile writes into build/clocked and that includes signoff/ip.toml.

## Crossings

`make crossings` runs the settle, stability, droop, monitor and function benches at the crossings of the specification's ranges that the sign-off corners leave out, from a configuration that nonslew/crossings.py writes into build/crossings with its own corners, and rewrites doc/crossings.md. It also runs the stability and settle benches at the slow and fast corners, the power bench at typical and the startup bench at all three corners, with the bench reference's source at 70 and 130 nA. Those runs use copies of the decks that include a copy of benches/lib/interface.sp with the other current, because a parameter in the library would override one from the corner. Everything runs outside CI.

## Supply-step attribution

`make attribution` (nonslew/attribution.py, outside CI) takes signoff's netlist of the psrr_sweep bench and builds a step deck of its own: a settled start of 25 us, a falling 20 mV step of VDD and 0.5 V in. It prints the change of the ADC's sample and of the hold node 20 ns to 2 us after the step for the whole circuit and with each device group's supply terminals moved onto a quiet copy of VDD. With --extracted it runs on the extractions, where the groups are whole blocks, capacitors between named nets (cap:) and transistors chosen by their gate net (mos:). doc/failures.md holds its tables.

## The controller's flow

`make flow` (and the flow bench, once in each sign-off) runs the kit's stock OpenROAD flow on nonslew_ctrl from rtl/nonslew_ctrl.sv through Yosys's slang front end, in build/flow or in the bench's run folder. It repairs and reports at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 0.1 ns hold margin. The flow's own reports give only the worst slack over both corners, so flow/corner_slack.tcl runs in the final timing session, after extraction, and writes each corner's worst setup and hold slack on its own. flow/run.py fails when a step fails, when a report is missing or garbled, and when any log shows an SDC object that matched nothing.

- CLK and TRACK are constrained as one tester timebase, with each TRACK edge 500 ns after a CLK rise.
- The TRACK-gate latch input has a 400 ns budget from the CLK rise that launches it. Without it, STA lets the input borrow through the 12 us transparent phase. The setup slack of about 299 ns is this budget less the path, not a speed margin.
- The first stage of the CK synchroniser is not timed, and neither is RST_N into the TRACK clock.
- TM and RST_N settle 100 ns after a CLK rise.
- The clock tree is built without insertion delay, because balancing behind the gates on TRACK inserted over 5000 delay buffers, and without a non-default rule, because repair after the tree stopped with ODB-0445.

The route violation count is the router's DRC count plus the antenna nets. The controller's GDS gets no KLayout DRC or LVS here (the flow's `make lvs` fails as installed), no gate-level simulation and no equivalence check, and the analog benches run the RTL through d_cosim.
