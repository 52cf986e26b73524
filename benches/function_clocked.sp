nonslew function, clocked: eight channels through the whole circuit in normal mode with the 1 MHz test clock running

.include blocks/nonslew_core.sp
.include blocks/nonslew_ip.sp
.include blocks/nonslew_ctrl.sp
.include blocks/nonslew.sp
.include benches/lib/interface.sp

* SUPPLIES
Xsupply VDD VDRV IREF bench_supply

* PINS
Vtrack TRACK_N 0 pulse({vdd} 0 1u 1n 1n 8u 20u)
* the test clock runs as on the tester, every TRACK edge 500 ns after a CLK rise
Vclock CLK_N 0 pulse({vdd} 0 0.5u 1n 1n 0.5u 1u)
Vreset RST_N_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vmode0 TM0_N 0 {vdd}
Vmode1 TM1_N 0 {vdd}
Vpower PD_N 0 {vdd}
Xpins VDRV 0 TRACK_N CLK_N RST_N_N TM0_N TM1_N PD_N TRACK CLK RST_N TM0 TM1 PD bench_pins

* CHANNELS
* cycle 0 tracks the last channel of the sequence, then each hold edge
* advances the multiplexer 100 ns later
Vchannel SOURCE 0 pwl(0 0.3 9.1u 0.3 9.11u 0.1 29.1u 0.1 29.11u 0.5 49.1u 0.5 49.11u 0.3
+ 69.1u 0.3 69.11u 0.45 89.1u 0.45 89.11u 0.15 109.1u 0.15 109.11u 0.5 129.1u 0.5 129.11u 0.1
+ 149.1u 0.1 149.11u 0.3 169.1u 0.3 169.11u 0.1)
Xsource SOURCE VIN 0 bench_source

* ADC
Vacquire ACQ_S 0 pulse(0 {vdd} 9.1u 1n 1n 5.9u 20u)
Xadc VOUT ACQ_S VDRV 0 bench_adc

* DEVICE
Xdut VDD 0 VIN VOUT ATB IREF TRACK CLK RST_N TM0 TM1 PD nonslew
Xmeter ATB 0 bench_meter

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(track) v(xdut.xip.xcore.hold) v(xdut.xip.xcore.xswitch_gate)
tran 100n 176u uic
wrdata function.txt v(vin) v(xdut.xip.xcore.hold) v(vout) v(track) v(xdut.xip.xcore.xswitch_gate)
.endc
.end
