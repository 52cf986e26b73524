nonslew settle: two 0.4 V channel steps, each kicked by the ADC capacitor

.include blocks/nonslew_core.sp
.include blocks/nonslew_ip.sp
.include blocks/nonslew_ctrl.sp
.include blocks/nonslew.sp
.include benches/lib/interface.sp

* SUPPLIES
Xsupply VDD VDRV IREF bench_supply

* PINS
* cycle 0 tracks 0.1 V, cycle 1 tracks 0.5 V and cycle 2 0.1 V again. The
* measured holds (edges at 29 and 77 us) last 40 us with the ADC switch closed.
Vtrack TRACK_N 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 9u 0 9.001u {vdd} 21u {vdd} 21.001u 0
+ 29u 0 29.001u {vdd} 69u {vdd} 69.001u 0 77u 0 77.001u {vdd})
Vclock CLK_N 0 {vdd}
Vreset RST_N_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vmode0 TM0_N 0 {vdd}
Vmode1 TM1_N 0 {vdd}
Vpower PD_N 0 {vdd}
Xpins VDRV 0 TRACK_N CLK_N RST_N_N TM0_N TM1_N PD_N TRACK CLK RST_N TM0 TM1 PD bench_pins

* CHANNELS
Vchannel SOURCE 0 pwl(0 0.1 9.1u 0.1 9.11u 0.5 29.1u 0.5 29.11u 0.1)
Xsource SOURCE VIN 0 bench_source

* ADC
Vacquire ACQ_S 0 pwl(0 0 9.1u 0 9.101u {vdd} 15u {vdd} 15.001u 0 29.1u 0 29.101u {vdd}
+ 69u {vdd} 69.001u 0 77.1u 0 77.101u {vdd})
Xadc VOUT ACQ_S VDRV 0 bench_adc

* DEVICE
Xdut VDD 0 VIN VOUT ATB IREF TRACK CLK RST_N TM0 TM1 PD nonslew
Xmeter ATB 0 bench_meter

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xip.xcore.hold)
tran 100n 117u uic
wrdata settle.txt v(vout) v(xdut.xip.xcore.hold)
.endc
.end
