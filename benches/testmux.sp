nonslew testmux: off-leakage of both gates with OUT at 0.5 V and ATB at 0 V

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vsupply VDD 0 {vdd}

* GATE DRIVES
* kit buffers from VDD hold both selects low, as in the IP
Vsout SOUT_A 0 0
Vsmon SMON_A 0 0
Xdrive_sout SOUT SOUT_A VDD 0 sg13g2_buf_1
Xdrive_smon SMON SMON_A VDD 0 sg13g2_buf_1

* TERMINALS
* IMON sits at VDD, where the monitor gate's PMOS leaks most into the bus
Vout OUT 0 0.5
Vmon IMON 0 {vdd}
Vbus ATB 0 0

* DEVICE
Xdut VDD 0 OUT IMON ATB SOUT SMON nonslew_testmux

.control
op
* either sign loads the buffer's output, so the row judges the magnitude
let out_leak_pa = abs(i(vout)) * 1e12
let bus_leak_pa = i(vbus) * 1e12
print out_leak_pa bus_leak_pa
.endc
.end
