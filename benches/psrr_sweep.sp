nonslew psrr_sweep: supply rejection from VDD to VOUT in through mode

.include blocks/nonslew_core.sp
.include blocks/nonslew_bias.sp
.include blocks/nonslew_testmux.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/lib/interface.sp

* SUPPLIES
* unit AC on VDD only, so the bench's own drivers and the ADC switch stay clean
Vsupply VDDS 0 dc {vdd} ac 1
Rsupply VDDS VDD 1
Vdrive VDRV 0 {vdd}
Xref VDD IREF bench_iref

* CONTROLS
* The controller's co-simulation gives no levels in an operating point, so its
* TM 11 outputs are set at the inputs of the IP's own kit buffers, which run
* from VDD as in nonslew_ip. The switch is on with its gates at VDD, the WTA
* is off and the test bus is on OUT.
Vck CK_RTL 0 {vdd}
Vthru THRU_RTL 0 {vdd}
Vwen WEN_RTL 0 0
Vsmon SMON_RTL 0 0
Vsout SOUT_RTL 0 {vdd}
Xdrive_ck CK CK_RTL VDD 0 sg13g2_buf_1
Xdrive_thru THRU THRU_RTL VDD 0 sg13g2_buf_1
Xdrive_wen WEN WEN_RTL VDD 0 sg13g2_buf_1
Xdrive_smon SMON SMON_RTL VDD 0 sg13g2_buf_1
Xdrive_sout SOUT SOUT_RTL VDD 0 sg13g2_buf_1
Vpower PD_N 0 {vdd}
Xdrive_pd PD PD_N VDRV 0 sg13g2_inv_1

* INPUT AND LOAD
Vchannel SOURCE 0 0.3
Xsource SOURCE VIN 0 bench_source
Vacquire ACQ_S 0 {vdd}
Xadc VOUT ACQ_S VDRV 0 bench_adc
Xmeter ATB 0 bench_meter

* DEVICE
Xcore VDD VDD 0 VIN VOUT VOUT CK THRU IBT IB2 IBW IBPK WEN 0 0 PD IMON nonslew_core
Xbias VDD 0 IREF PD IBT IB2 IBW IBPK nonslew_bias
Xmux VDD 0 VOUT IMON ATB SOUT SMON nonslew_testmux

.control
set wr_singlescale
set wr_vecnames
op
let through_offset_mv = (v(vout) - v(vin)) * 1e3
print through_offset_mv

ac dec 20 1k 10meg
let rejection_db = -db(v(vout))
wrdata psrr_sweep.txt rejection_db
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1meg_db find rejection_db at=1meg
meas ac psrr_min_db min rejection_db from=1k to=10meg
meas ac psrr_min_hz min_at rejection_db from=1k to=10meg
let psrr_min_khz = psrr_min_hz / 1e3
print psrr_min_khz
.endc
.end
