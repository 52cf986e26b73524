nonslew noise: output noise in track by .noise, to which kT/C is added

.include blocks/nonslew_core.sp
.include blocks/nonslew_hold.sp
.include benches/lib/interface.sp

* SUPPLIES
Vsupply VDDS 0 {vdd}
Rsupply VDDS VDD 1
Vdrive VDRV 0 {vdd}
Xref VDD IREF bench_iref

* CONTROLS
* the switch is held on through THRU so the hold node has a DC level
Vclock CK_N 0 0
Vthru THRU_N 0 0
Vwen WEN_N 0 0
Vpower PD_N 0 {vdd}
Vsout SOUT_N 0 {vdd}
Vsmon SMON_N 0 {vdd}
Xdrive_ck CK CK_N VDRV 0 sg13g2_inv_1
Xdrive_thru THRU THRU_N VDRV 0 sg13g2_inv_1
Xdrive_wen WEN WEN_N VDRV 0 sg13g2_inv_1
Xdrive_pd PD PD_N VDRV 0 sg13g2_inv_1
Xdrive_sout SOUT SOUT_N VDRV 0 sg13g2_inv_1
Xdrive_smon SMON SMON_N VDRV 0 sg13g2_inv_1

* INPUT AND LOAD
* the source resistor is noiseless, so only the IP's own noise is integrated
Vchannel SOURCE 0 dc 0.3 ac 1
Rsource SOURCE VIN 20k noisy=0
Cmux VIN 0 0.5p
Xadc VOUT VDRV VDRV 0 bench_adc
Xmeter ATB 0 bench_meter

* DEVICE
Xcore VDD VDD 0 VIN VOUT VOUT CK THRU IBT IB2 IBW IBPK WEN 0 0 PD IMON nonslew_core
Xbias VDD 0 IREF PD IBT IB2 IBW IBPK nonslew_bias
Xmux VDD 0 VOUT IMON ATB SOUT SMON nonslew_testmux

* HOLD CAPACITANCE AT THE CORNER
Vprobe PROBE 0 dc 0 ac 1
Xcopy PROBE 0 nonslew_hold

.control
set wr_singlescale
set wr_vecnames
noise v(vout) vchannel dec 20 1 100meg
ac lin 1 1k 1k
let onoise_total = noise2.onoise_total
let hold_capacitance = abs(imag(i(vprobe))) / (2 * pi * 1e3)
wrdata noise.txt onoise_total hold_capacitance
.endc
.end
