nonslew bounce: 20 mV square wave on VDD against the same channels without it

.include blocks/nonslew_core.sp
.include blocks/nonslew_ip.sp
.include blocks/nonslew_ctrl.sp
.include blocks/nonslew.sp
.include benches/lib/interface.sp

* SUPPLIES
* At 1.103125 MHz each 20 us cycle holds 22 + 1/16 periods, so the ADC's instant
* steps by a sixteenth of a period from one cycle to the next. The bounce starts
* at 176.949 us, after the last sample of the clean third (175 us) and before
* cycle 9 starts to track. Cycle 9's sample then lands 0.914 of a period after
* a rising edge of the bounce, and cycles 9 to 24 see sixteen phases. The odd
* cycles see the phases 0.914 + k/8 and the even ones those shifted by 1/16.
Xsupply VDD VDRV IREF bench_supply bounce=20m bounce_start=176.949u
+ bounce_period={1/1.103125meg}

* PINS
Vtrack TRACK_N 0 pulse({vdd} 0 1u 1n 1n 8u 20u)
Vclock CLK_N 0 {vdd}
Vreset RST_N_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vmode0 TM0_N 0 {vdd}
Vmode1 TM1_N 0 {vdd}
Vpower PD_N 0 {vdd}
Xpins VDRV 0 TRACK_N CLK_N RST_N_N TM0_N TM1_N PD_N TRACK CLK RST_N TM0 TM1 PD bench_pins

* CHANNELS
* The function bench's sequence three times. Cycles 0, 8, 16 and 24 all hold
* 0.3 V, so sample k, k + 8 and k + 16 follow the same channel history.
Vchannel SOURCE 0 pwl(0 0.3 9.1u 0.3 9.11u 0.1 29.1u 0.1 29.11u 0.5 49.1u 0.5 49.11u 0.3
+ 69.1u 0.3 69.11u 0.45 89.1u 0.45 89.11u 0.15 109.1u 0.15 109.11u 0.5 129.1u 0.5 129.11u 0.1
+ 149.1u 0.1 149.11u 0.3 169.1u 0.3 169.11u 0.1 189.1u 0.1 189.11u 0.5 209.1u 0.5 209.11u 0.3
+ 229.1u 0.3 229.11u 0.45 249.1u 0.45 249.11u 0.15 269.1u 0.15 269.11u 0.5 289.1u 0.5 289.11u 0.1
+ 309.1u 0.1 309.11u 0.3 329.1u 0.3 329.11u 0.1 349.1u 0.1 349.11u 0.5 369.1u 0.5 369.11u 0.3
+ 389.1u 0.3 389.11u 0.45 409.1u 0.45 409.11u 0.15 429.1u 0.15 429.11u 0.5 449.1u 0.5 449.11u 0.1
+ 469.1u 0.1 469.11u 0.3 489.1u 0.3 489.11u 0.1)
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
tran 100n 496u uic
wrdata bounce.txt v(vdd) v(xdut.xip.xcore.hold) v(xadc.sample)
.endc
.end
