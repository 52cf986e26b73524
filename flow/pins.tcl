set_io_pin_constraint -pin_names {track clk rst_n tm[0] tm[1]} -region bottom:*
set_io_pin_constraint -pin_names {ck thru wen smon sout} -region top:*
