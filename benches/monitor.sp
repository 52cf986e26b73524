nonslew monitor: test-bus copy of the tail current in TM 01

.include blocks/nonslew_core.sp
.include blocks/nonslew_ip.sp
.include blocks/nonslew_ctrl.sp
.include benches/lib/interface.sp

* SUPPLIES
* VDDT feeds exactly the tail and monitor units, through its own ammeter
Xsupply VDD VDRV IREF bench_supply
Vtail VDD VDDT 0

* PINS
* TM 01 from 23 us, in the track phase before the measured hold edge at 29 us
Vtrack TRACK_N 0 pulse({vdd} 0 1u 1n 1n 8u 20u)
Vclock CLK_N 0 {vdd}
Vreset RST_N_N 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Vmode0 TM0_N 0 pwl(0 {vdd} 23u {vdd} 23.001u 0)
Vmode1 TM1_N 0 {vdd}
Vpower PD_N 0 {vdd}
Xpins VDRV 0 TRACK_N CLK_N RST_N_N TM0_N TM1_N PD_N TRACK CLK RST_N TM0 TM1 PD bench_pins

* INPUT
Vchannel SOURCE 0 0.5
Xsource SOURCE VIN 0 bench_source

* ADC AND BUS
* the bus is held at 0.6 V by the tester's source, behind its 10 pF
Vacquire ACQ_S 0 pulse(0 {vdd} 9.1u 1n 1n 5.9u 20u)
Xadc VOUT ACQ_S VDRV 0 bench_adc
Vbus ATB 0 0.6
Cbus ATB 0 10p

* DEVICE
Xdut VDD VDDT 0 VIN VOUT ATB IREF TRACK CLK RST_N TM0 TM1 PD nonslew_ip

.control
save i(vtail) i(vbus)
tran 100n 41u uic
meas tran tail_supply avg i(vtail) from=37u to=41u
meas tran bus_current avg i(vbus) from=37u to=41u
let tail_current = tail_supply - bus_current
let monitor_error_pct = abs(bus_current - tail_current / 10) / (tail_current / 10) * 100
let tail_na = tail_current * 1e9
let monitor_na = bus_current * 1e9
print tail_na monitor_na monitor_error_pct
.endc
.end
