nonslew supply_step: 20 mV steps of VDD shortly before the ADC's sampling instant

.include blocks/nonslew_core.sp
.include blocks/nonslew_ip.sp
.include blocks/nonslew_ctrl.sp
.include blocks/nonslew.sp
.include benches/lib/interface.sp

* SUPPLY STEPS
* Seven channels run clean in cycles 1 to 7, then with VDD 20 mV lower in
* cycles 8 to 14 and 20 mV higher in cycles 15 to 21. In the nth cycle of each
* stepped set the step's mid-point lies 20, 50, 100, 200, 500 ns, 1 or 2 us
* before ACQ falls through mid-supply (15.0015 us into the cycle), and VDD
* returns 1 us after that instant, well before the next track phase.
.param supply_steps="0 0
+ 174.9805u 0 174.9825u -20m 176.0005u -20m 176.0025u 0
+ 194.9505u 0 194.9525u -20m 196.0005u -20m 196.0025u 0
+ 214.9005u 0 214.9025u -20m 216.0005u -20m 216.0025u 0
+ 234.8005u 0 234.8025u -20m 236.0005u -20m 236.0025u 0
+ 254.5005u 0 254.5025u -20m 256.0005u -20m 256.0025u 0
+ 274.0005u 0 274.0025u -20m 276.0005u -20m 276.0025u 0
+ 293.0005u 0 293.0025u -20m 296.0005u -20m 296.0025u 0
+ 314.9805u 0 314.9825u 20m 316.0005u 20m 316.0025u 0
+ 334.9505u 0 334.9525u 20m 336.0005u 20m 336.0025u 0
+ 354.9005u 0 354.9025u 20m 356.0005u 20m 356.0025u 0
+ 374.8005u 0 374.8025u 20m 376.0005u 20m 376.0025u 0
+ 394.5005u 0 394.5025u 20m 396.0005u 20m 396.0025u 0
+ 414.0005u 0 414.0025u 20m 416.0005u 20m 416.0025u 0
+ 433.0005u 0 433.0025u 20m 436.0005u 20m 436.0025u 0"
Xsupply VDD VDRV IREF bench_supply steps={supply_steps}

* PINS
Vtrack TRACK_N 0 pulse({vdd} 0 1u 1n 1n 8u 20u)
Vclock CLK_N 0 {vdd}
Vreset RST_N_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vmode0 TM0_N 0 {vdd}
Vmode1 TM1_N 0 {vdd}
Vpower PD_N 0 {vdd}
Xpins VDRV 0 TRACK_N CLK_N RST_N_N TM0_N TM1_N PD_N TRACK CLK RST_N TM0 TM1 PD bench_pins

* CHANNELS
* 0.5, 0.1, 0.45, 0.15, 0.3, 0.4 and 0.2 V three times. Cycle 0 tracks the last
* of them, so every stepped sample has a clean sample with the same history.
Vchannel SOURCE 0 pwl(0 0.2 9.1u 0.2 9.11u 0.5 29.1u 0.5 29.11u 0.1 49.1u 0.1 49.11u 0.45
+ 69.1u 0.45 69.11u 0.15 89.1u 0.15 89.11u 0.3 109.1u 0.3 109.11u 0.4 129.1u 0.4 129.11u 0.2
+ 149.1u 0.2 149.11u 0.5 169.1u 0.5 169.11u 0.1 189.1u 0.1 189.11u 0.45 209.1u 0.45 209.11u 0.15
+ 229.1u 0.15 229.11u 0.3 249.1u 0.3 249.11u 0.4 269.1u 0.4 269.11u 0.2 289.1u 0.2 289.11u 0.5
+ 309.1u 0.5 309.11u 0.1 329.1u 0.1 329.11u 0.45 349.1u 0.45 349.11u 0.15 369.1u 0.15 369.11u 0.3
+ 389.1u 0.3 389.11u 0.4 409.1u 0.4 409.11u 0.2 429.1u 0.2 429.11u 0.5)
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
save v(vdd) v(xdut.xip.xcore.hold) v(xadc.sample)
tran 100n 437u uic
wrdata supply_step.txt v(vdd) v(xdut.xip.xcore.hold) v(xadc.sample)
.endc
.end
