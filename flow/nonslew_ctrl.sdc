current_design nonslew_ctrl

# CLOCKS
# CLK and TRACK come from one tester timebase, with every TRACK edge 500 ns
# after a CLK rise. The crossings between them (CK into its synchroniser, the
# count into the TRACK-gate latch) are timed against that offset.
create_clock -name clk -period 1000 -waveform {0 500} [get_ports clk]
create_clock -name track -period 20000 -waveform {500 8500} [get_ports track]
set_clock_uncertainty -setup 1.0 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# TRACK GATE
# The latch is open for the whole 12 us low phase of TRACK, and STA would let
# its input borrow nearly all of it and report zero slack. The input must
# instead settle before the next TRACK rise, 500 ns after the CLK rise that
# launched it, so it gets a plain 400 ns budget.
set_max_delay 400 -to [get_pins {gate_en*/D}]

# CK SYNCHRONISER
# The first stage samples CK, which is TRACK through the gate, at any phase of
# CLK, so its input is not timed.
set_false_path -to [get_pins {ck_sync?0?*/D}]

# ASYNCHRONOUS INPUTS
# TM and RST_N change at any time in a test. They reach flops through
# synchronisers, but the count, the decode and the latch also see them
# directly, so they are bounded as inputs that settle 100 ns after a CLK rise.
set_input_delay 100 -clock clk [get_ports {tm[*] rst_n}]
set_input_transition 1.0 [all_inputs]

# RST_N opens the TRACK-gate latch at any phase of TRACK, and the latch input
# holds still through the release, so the gating check on TRACK does not apply.
set_false_path -from [get_ports rst_n] -to [get_clocks track]

# OUTPUTS
set_load 0.02 [all_outputs]
set_output_delay 0 -clock clk [get_ports {thru wen smon sout}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
