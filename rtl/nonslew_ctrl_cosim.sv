// d_cosim wrapper of the controller, with one input and one output vector.
`timescale 1ns / 1ps

module nonslew_ctrl_cosim (
    input  logic [0:4] pins,  // track, clk, rst_n, tm0, tm1
    output logic [0:4] ctrl   // ck, thru, wen, smon, sout
);

  nonslew_ctrl controller (
      .track(pins[0]),
      .clk  (pins[1]),
      .rst_n(pins[2]),
      .tm   ({pins[4], pins[3]}),
      .ck   (ctrl[0]),
      .thru (ctrl[1]),
      .wen  (ctrl[2]),
      .smon (ctrl[3]),
      .sout (ctrl[4])
  );

endmodule
