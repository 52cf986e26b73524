nonslew stability: loop gain at the OUT-FB joint into the ADC load

* The core's own sign-off lists the core alone, so the bias, the test mux and
* the kit's cells come from these files there. The whole circuit's sign-off
* lists them, and its copies replace these.
.include blocks/nonslew_core.sp
.include blocks/nonslew_bias.sp
.include blocks/nonslew_testmux.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/lib/interface.sp

* SUPPLIES
Vsupply VDDS 0 {vdd}
Rsupply VDDS VDD 1
Vdrive VDRV 0 {vdd}
Xref VDD IREF bench_iref

* CONTROLS
* The switch is held on through THRU, which gives the hold node a DC level
* that a boosted gate cannot give an operating point.
Vclock CK_N 0 0
Vthru THRU_N 0 0
Vwen WEN_N 0 0
Vforce WFORCE_N 0 {vdd}
Vforcefb WFORCEFB_N 0 {vdd}
Vpower PD_N 0 {vdd}
Vsout SOUT_N 0 {vdd}
Vsmon SMON_N 0 {vdd}
Xdrive_ck CK CK_N VDRV 0 sg13g2_inv_1
Xdrive_thru THRU THRU_N VDRV 0 sg13g2_inv_1
Xdrive_wen WEN WEN_N VDRV 0 sg13g2_inv_1
Xdrive_force WFORCE WFORCE_N VDRV 0 sg13g2_inv_1
Xdrive_forcefb WFORCEFB WFORCEFB_N VDRV 0 sg13g2_inv_1
Xdrive_pd PD PD_N VDRV 0 sg13g2_inv_1
Xdrive_sout SOUT SOUT_N VDRV 0 sg13g2_inv_1
Xdrive_smon SMON SMON_N VDRV 0 sg13g2_inv_1

* INPUT AND LOAD
Vchannel SOURCE 0 0.3
Xsource SOURCE VIN 0 bench_source
Xadc VOUT VDRV VDRV 0 bench_adc
Xmeter ATB 0 bench_meter

* DEVICE
* loop opened by a series source: FB is a gate, so V(OUT)/V(FB) is minus the loop gain
Vinject FB VOUT dc 0 ac 1
Xcore VDD VDD 0 VIN VOUT FB CK THRU IBT IB2 IBW IBPK WEN WFORCE WFORCEFB PD IMON nonslew_core
Xbias VDD 0 IREF PD IBT IB2 IBW IBPK nonslew_bias
Xmux VDD 0 VOUT IMON ATB SOUT SMON nonslew_testmux

.control
set wr_singlescale
set wr_vecnames
op
let vddvalue = v(vdrv)
set vddlevel = "$&vddvalue"
foreach level 0.1 0.3 0.5
  alter vchannel dc = $level

  ac dec 40 10 100meg
  let re_h = real(v(vout)/v(fb))
  let im_h = imag(v(vout)/v(fb))
  wrdata loop_quiescent_{$level}.txt re_h im_h

  alter vforce dc = 0
  ac dec 40 10 100meg
  let re_h = real(v(vout)/v(fb))
  let im_h = imag(v(vout)/v(fb))
  wrdata loop_inp_{$level}.txt re_h im_h
  alter vforce dc = $vddlevel

  alter vforcefb dc = 0
  ac dec 40 10 100meg
  let re_h = real(v(vout)/v(fb))
  let im_h = imag(v(vout)/v(fb))
  wrdata loop_fb_{$level}.txt re_h im_h
  alter vforcefb dc = $vddlevel

  alter vsout dc = 0
  ac dec 40 10 100meg
  let re_h = real(v(vout)/v(fb))
  let im_h = imag(v(vout)/v(fb))
  wrdata loop_bus_{$level}.txt re_h im_h
  alter vsout dc = $vddlevel
end
.endc
.end
