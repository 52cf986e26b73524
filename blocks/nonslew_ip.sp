.subckt nonslew_ip VDD VDDT VSS VIN VOUT ATB IREF TRACK CLK RST_N TM0 TM1 PD

* CONTROLLER
Xctrl VDD VSS TRACK CLK RST_N TM0 TM1 ck_rtl thru_rtl wen_rtl smon_rtl sout_rtl nonslew_ctrl

* CONTROL DRIVERS
Xdrive_ck CK ck_rtl VDD VSS sg13g2_buf_1
Xdrive_thru THRU thru_rtl VDD VSS sg13g2_buf_1
Xdrive_wen WEN wen_rtl VDD VSS sg13g2_buf_1
Xdrive_smon SMON smon_rtl VDD VSS sg13g2_buf_1
Xdrive_sout SOUT sout_rtl VDD VSS sg13g2_buf_1

* ANALOG
Xcore VDD VDDT VSS VIN VOUT VOUT CK THRU IBT IB2 IBW IBPK WEN VSS VSS PD IMON nonslew_core
Xbias VDD VSS IREF PD IBT IB2 IBW IBPK nonslew_bias
Xmux VDD VSS VOUT IMON ATB SOUT SMON nonslew_testmux
.ends nonslew_ip
