nonslew offset: through mode held static at 0.3 V

.include blocks/nonslew_core.sp
.include blocks/nonslew_ip.sp
.include blocks/nonslew_ctrl.sp
.include blocks/nonslew.sp
.include benches/lib/interface.sp

* SUPPLIES
Xsupply VDD VDRV IREF bench_supply

* PINS
* TM 11 throughout, with TRACK high and CLK low
Vtrack TRACK_N 0 0
Vclock CLK_N 0 {vdd}
Vreset RST_N_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vmode0 TM0_N 0 0
Vmode1 TM1_N 0 0
Vpower PD_N 0 {vdd}
Xpins VDRV 0 TRACK_N CLK_N RST_N_N TM0_N TM1_N PD_N TRACK CLK RST_N TM0 TM1 PD bench_pins

* INPUT
Vchannel SOURCE 0 0.3
Xsource SOURCE VIN 0 bench_source

* DEVICE
Xdut VDD 0 VIN VOUT ATB IREF TRACK CLK RST_N TM0 TM1 PD nonslew
Xmeter ATB 0 bench_meter

.control
save v(vin) v(vout)
tran 100n 50u uic
let offset_wave = v(vout) - v(vin)
meas tran offset_v find offset_wave at=50u
let offset_mv = offset_v * 1e3
print offset_mv
.endc
.end
