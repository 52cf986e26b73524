.subckt nonslew VDD VSS VIN VOUT ATB IREF TRACK CLK RST_N TM0 TM1 PD
Xip VDD VDD VSS VIN VOUT ATB IREF TRACK CLK RST_N TM0 TM1 PD nonslew_ip
.ends nonslew
