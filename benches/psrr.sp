nonslew psrr: 20 mV at 1 kHz on VDD, seen in the held output

.include blocks/nonslew_core.sp
.include blocks/nonslew_ip.sp
.include blocks/nonslew_ctrl.sp
.include blocks/nonslew.sp
.include benches/lib/interface.sp

* SUPPLIES
* the pin drivers and the ADC switch run from a clean supply of their own
Xsupply VDD VDRV IREF bench_supply ripple=20m

* PINS
Vtrack TRACK_N 0 pulse({vdd} 0 1u 1n 1n 8u 20u)
Vclock CLK_N 0 {vdd}
Vreset RST_N_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vmode0 TM0_N 0 {vdd}
Vmode1 TM1_N 0 {vdd}
Vpower PD_N 0 {vdd}
Xpins VDRV 0 TRACK_N CLK_N RST_N_N TM0_N TM1_N PD_N TRACK CLK RST_N TM0 TM1 PD bench_pins

* INPUT
Vchannel SOURCE 0 0.3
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
save v(vout)
tran 100n 1016u uic
wrdata psrr.txt v(vout)
.endc
.end
