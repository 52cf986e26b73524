nonslew exthold: normal-hold leakage against the extended hold of TM 10

.include blocks/nonslew_core.sp
.include blocks/nonslew_ip.sp
.include blocks/nonslew_ctrl.sp
.include blocks/nonslew.sp
.include benches/lib/interface.sp

* SUPPLIES
Xsupply VDD VDRV IREF bench_supply

* PINS
* TM 10 from 83 us, in the track phase before the extended hold edge at 89 us
Vtrack TRACK_N 0 pulse({vdd} 0 1u 1n 1n 8u 20u)
Vclock CLK_N 0 pulse({vdd} 0 0.5u 1n 1n 0.5u 1u)
Vreset RST_N_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vmode0 TM0_N 0 {vdd}
Vmode1 TM1_N 0 pwl(0 {vdd} 83u {vdd} 83.001u 0)
Vpower PD_N 0 {vdd}
Xpins VDRV 0 TRACK_N CLK_N RST_N_N TM0_N TM1_N PD_N TRACK CLK RST_N TM0 TM1 PD bench_pins

* CHANNELS
* two channels in turn, so 0.5 V is held from the edges at 49 and 89 us
Vchannel SOURCE 0 pulse(0.5 0.1 9.1u 10n 10n 20u 40u)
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
save v(atb) v(xdut.xip.xcore.hold)
tran 100n 346u uic
wrdata exthold.txt v(xdut.xip.xcore.hold) v(atb)
.endc
.end
