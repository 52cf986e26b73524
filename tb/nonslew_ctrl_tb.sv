// Self-checking testbench of the test-mode controller.
`timescale 1ns / 1ps

module nonslew_ctrl_tb;

  localparam time CLOCK_PERIOD = 1000;
  localparam time CYCLE = 20000;
  localparam time TRACK_TIME = 8000;

  logic track = 1'b0, clk = 1'b0;
  logic rst_n;  // X to 0 at time zero is the reset edge
  logic [1:0] tm = 2'b00;
  logic ck, thru, wen, smon, sout;
  int failures = 0;
  int unknowns = 0;

  nonslew_ctrl dut (.*);

  // STIMULUS CLOCKS
  // CLK is locked to TRACK as on the tester: TRACK rises at 1 us into each cycle
  bit clock_running = 1'b1;
  always #(CLOCK_PERIOD / 2) clk = clock_running ? !clk : clk;
  initial begin
    #1000;
    forever begin
      track = 1'b1;
      #TRACK_TIME track = 1'b0;
      #(CYCLE - TRACK_TIME);
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // CONTINUOUS CHECKS
  always @(posedge ck) begin
    #1;
    if (!thru) check(track, "CK rose while TRACK is low");
  end

  always @(track or ck or tm) begin
    #1;
    if ((^{ck, thru, wen, smon, sout}) === 1'bx) begin
      if (unknowns == 0) $display("unknown output at %0t ns: %b", $time, {ck, thru, wen, smon, sout});
      unknowns++;
    end
    if (tm == 2'b11) check(ck, "CK low in through mode");
    if (tm == 2'b00 || tm == 2'b01) check(ck == track, "CK differs from TRACK in normal mode");
    if (!track && !thru) check(!ck, "CK high while TRACK is low");
  end

  // MEASURED HOLDS
  time fall_time, rise_time;
  time holds[$];
  always @(negedge ck) fall_time = $time;
  always @(posedge ck) begin
    rise_time = $time;
    if (fall_time > 0) holds.push_back(rise_time - fall_time);
  end

  task automatic expect_modes(input logic [1:0] mode, input logic [3:0] expected);
    tm = mode;
    #10;
    check({thru, wen, smon, sout} == expected, $sformatf("decode of TM %b", mode));
  endtask

  task automatic wait_track_middle();
    @(posedge track);
    #2000;
  endtask

  initial begin
    // RESET
    rst_n = 1'b0;
    #2500 rst_n = 1'b1;

    // DECODE
    wait_track_middle();
    expect_modes(2'b01, 4'b0110);
    expect_modes(2'b11, 4'b1001);
    expect_modes(2'b10, 4'b0101);
    expect_modes(2'b00, 4'b0100);

    // NORMAL HOLDS
    repeat (2) wait_track_middle();
    holds.delete();
    repeat (2) wait_track_middle();
    foreach (holds[index]) check(holds[index] == CYCLE - TRACK_TIME, "normal hold length");

    // TWO EXTENDED HOLDS IN A ROW
    // entered in a track phase; each hold runs 256 periods from its edge and
    // ends at the next rising edge of TRACK, 272 us here
    holds.delete();
    tm = 2'b10;
    repeat (30) @(posedge track);
    check(holds.size() >= 2, "two extended holds");
    if (holds.size() >= 2) begin
      check(holds[0] == 272000, $sformatf("first extended hold %0t ns", holds[0]));
      check(holds[1] == 272000, $sformatf("second extended hold %0t ns", holds[1]));
    end

    // LEAVING EXTENDED HOLD DURING A HOLD
    wait_track_middle();
    @(negedge track);
    #30000 tm = 2'b00;
    @(posedge track);
    #10 check(ck, "CK follows TRACK after leaving extended hold");

    // RESET DURING AN EXTENDED HOLD
    tm = 2'b10;
    wait_track_middle();
    @(negedge track);
    #5000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    @(posedge track);
    #10 check(ck, "CK follows TRACK after a reset");
    tm = 2'b00;

    // RESET WHILE A STRETCHED HOLD COVERS A TRACK PHASE
    // CK must stay low until TRACK falls, with no runt from the reset
    wait_track_middle();
    tm = 2'b10;
    @(negedge track);
    @(posedge track);
    #2000 check(!ck, "CK low in the stretched track phase");
    #5950 rst_n = 1'b0;
    #10 check(!ck, "no CK pulse from a reset while TRACK is high");
    #100 rst_n = 1'b1;
    tm = 2'b00;
    @(posedge track);
    #10 check(ck, "CK follows TRACK after a reset in a stretched hold");

    // LEAVING EXTENDED HOLD WITH CLK STOPPED
    tm = 2'b10;
    wait_track_middle();
    @(negedge track);
    #30000 clock_running = 1'b0;
    tm = 2'b00;
    repeat (3) begin
      @(posedge track);
      #10 check(ck, "CK follows TRACK in TM 00 with CLK stopped");
    end
    clock_running = 1'b1;

    repeat (2) @(posedge track);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
