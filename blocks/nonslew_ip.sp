.subckt nonslew_ip VDD VDDT VSS VIN VOUT ATB IREF TRACK CLK RST_N TM0 TM1 PD

* CONTROLLER
* Pin levels enter the RTL through bridges of near-zero delay, so that the
* kit buffers below carry the real delay from TRACK to the switch. The input
* bridge has one threshold at mid-supply: a band between two thresholds gives
* an unknown level, and Verilog counts 0 to X and X to 1 as two rising edges.
Apins [TRACK CLK RST_N TM0 TM1] [track_d clk_d rst_n_d tm0_d tm1_d] nonslew_pin_bridge
Actrl [track_d clk_d rst_n_d tm0_d tm1_d] [ck_d thru_d wen_d smon_d sout_d] nonslew_ctrl_model
Aout [ck_d thru_d wen_d smon_d sout_d] [ck_rtl thru_rtl wen_rtl smon_rtl sout_rtl] nonslew_out_bridge
.model nonslew_pin_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model nonslew_out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
* d_cosim's own output delay defaults to 1 ns; 100 ps stands for the two
* gates from TRACK to CK in the kit's cells
.model nonslew_ctrl_model d_cosim delay=100p simulation="ivlng" sim_args=["$ROOT/build/rtl/nonslew_ctrl.vvp"]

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
