.subckt nonslew_ctrl VDD VSS TRACK CLK RST_N TM0 TM1 CK THRU WEN SMON SOUT

* PIN BRIDGES
* Pin levels enter the RTL through bridges of near-zero delay, so that the
* kit buffers after this cell carry the real delay from TRACK to the switch.
* The input bridge has one threshold at mid-supply: a band between two
* thresholds gives an unknown level, and Verilog counts 0 to X and X to 1 as
* two rising edges.
Apins [TRACK CLK RST_N TM0 TM1] [track_d clk_d rst_n_d tm0_d tm1_d] nonslew_pin_bridge
Actrl [track_d clk_d rst_n_d tm0_d tm1_d] [ck_d thru_d wen_d smon_d sout_d] nonslew_ctrl_model
Aout [ck_d thru_d wen_d smon_d sout_d] [CK THRU WEN SMON SOUT] nonslew_out_bridge
.model nonslew_pin_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model nonslew_out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* RTL
* d_cosim's own output delay defaults to 1 ns; 100 ps stands for the two
* gates from TRACK to CK in the kit's cells
.model nonslew_ctrl_model d_cosim delay=100p simulation="ivlng" sim_args=["$ROOT/build/rtl/nonslew_ctrl.vvp"]
.ends nonslew_ctrl
