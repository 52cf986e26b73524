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

  initial $timeformat(-9, 0, " ns", 0);

  // STIMULUS CLOCKS
  // CLK is locked to TRACK as on the tester: TRACK rises at 1 us into each cycle.
  // A new TRACK timing takes effect at the next rise.
  bit clock_running = 1'b1;
  time track_time = TRACK_TIME, track_cycle = CYCLE;
  always #(CLOCK_PERIOD / 2) clk = clock_running ? !clk : clk;
  initial begin
    time high, low;
    #1000;
    forever begin
      high = track_time;
      low  = track_cycle - track_time;
      track = 1'b1;
      #high track = 1'b0;
      #low;
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // CONTINUOUS CHECKS
  always @(posedge ck) begin
    #1;
    if (!thru) check(track, "CK rose while TRACK is low");
  end

  task automatic check_known(input logic [4:0] outputs, input string where);
    if ((^outputs) === 1'bx) begin
      if (unknowns == 0) $display("unknown output at %0t in %s: %b", $time, where, outputs);
      unknowns++;
    end
  endtask

  initial begin
    #25;
    forever begin
      check_known({ck, thru, wen, smon, sout}, "the main sequence");
      #50;
    end
  end

  always @(track or ck or tm) begin
    #1;
    check_known({ck, thru, wen, smon, sout}, "the main sequence");
    if (tm == 2'b11) check(ck, "CK low in through mode");
    if (tm == 2'b00 || tm == 2'b01) check(ck == track, "CK differs from TRACK in normal mode");
    if (!track && !thru) check(!ck, "CK high while TRACK is low");
  end

  // RESET FROM POWER-UP
  // Every TM starts in reset, once with TRACK low and once with TRACK high, and
  // RST_N is released at 2.7 us with TRACK still at its first level. In TM 10
  // the gate stays closed until the release has passed the synchroniser (two
  // CLK rises), and CK returns at the first TRACK rise after that.
  localparam time POWER_UP_RELEASE = 2700;
  localparam time SYNCHRONISED_RELEASE = 4500;
  logic power_up_n;
  logic [1:0] power_up_track;  // index 0 starts low, index 1 starts high
  initial begin
    power_up_n = 1'b0;
    power_up_track = 2'b10;
    #POWER_UP_RELEASE power_up_n = 1'b1;
    #1300 power_up_track = 2'b01;
    #2000 power_up_track[1] = 1'b1;
    #2000 power_up_track[0] = 1'b0;
    #2000 power_up_track = 2'b01;
    #4000 power_up_track[0] = 1'b0;
  end

  for (genvar mode = 0; mode < 4; mode++) begin : power_up_mode
    for (genvar level = 0; level < 2; level++) begin : power_up_level
      logic case_ck, case_thru, case_wen, case_smon, case_sout;

      nonslew_ctrl dut (
          .track(power_up_track[level]),
          .clk,
          .rst_n(power_up_n),
          .tm   (2'(mode)),
          .ck   (case_ck),
          .thru (case_thru),
          .wen  (case_wen),
          .smon (case_smon),
          .sout (case_sout)
      );

      initial begin
        string name = $sformatf("power-up in TM %02b with TRACK %s", 2'(mode), level ? "high" : "low");
        logic expected_ck;
        bit released = 1'b0;
        #25;
        repeat (320) begin
          check_known({case_ck, case_thru, case_wen, case_smon, case_sout}, name);
          if ($time > SYNCHRONISED_RELEASE && !power_up_track[level]) released = 1'b1;
          case (mode)
            0, 1: expected_ck = power_up_track[level];
            2: expected_ck = power_up_track[level] && released;
            default: expected_ck = 1'b1;
          endcase
          check(case_ck === expected_ck, $sformatf("CK in %s", name));
          check({case_thru, case_wen, case_smon, case_sout} === decode(2'(mode)), $sformatf("decode in %s", name));
          #50;
        end
      end
    end
  end

  // MEASURED HOLDS
  time fall_time, rise_time;
  time edge_time, reset_time;
  time holds[$];
  always @(negedge ck) fall_time = $time;
  always @(posedge ck) begin
    rise_time = $time;
    if (fall_time > 0) holds.push_back(rise_time - fall_time);
  end

  function automatic logic [3:0] decode(input logic [1:0] mode);  // thru, wen, smon, sout
    case (mode)
      2'b00: return 4'b0100;
      2'b01: return 4'b0110;
      2'b10: return 4'b0101;
      default: return 4'b1001;
    endcase
  endfunction

  task automatic expect_modes(input logic [1:0] mode);
    tm = mode;
    #10;
    check({thru, wen, smon, sout} === decode(mode), $sformatf("decode of TM %b", mode));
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
    expect_modes(2'b01);
    expect_modes(2'b11);
    expect_modes(2'b10);
    expect_modes(2'b00);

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
      check(holds[0] == 272000, $sformatf("first extended hold %0t", holds[0]));
      check(holds[1] == 272000, $sformatf("second extended hold %0t", holds[1]));
    end

    // COUNT IN CLK PERIODS
    // After a counted hold edge TRACK pulses for 300 ns in every CLK period, so
    // the first CK rise shows the end of the count to one period. The count
    // starts 2.5 periods after the edge, behind the synchroniser and the edge
    // detect, runs 256 periods, and the next TRACK pulse comes half a period later.
    @(posedge ck);
    track_time = 300;
    track_cycle = CLOCK_PERIOD;
    @(negedge ck) edge_time = $time;
    @(posedge ck);
    check($time - edge_time == 259 * CLOCK_PERIOD,
          $sformatf("first CK %0t after a counted edge, expected %0t", $time - edge_time,
                    259 * CLOCK_PERIOD));
    track_time = TRACK_TIME;
    track_cycle = CYCLE;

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

    // RESET IN A TRACK PHASE OF TM 10
    // The reset closes the gate at once, and CK returns only at a TRACK rise
    // after the release has passed the synchroniser
    tm = 2'b10;
    @(posedge ck);
    #2000 rst_n = 1'b0;
    reset_time = $time;
    #10 check(!ck, "reset in a TM 10 track phase closes the gate");
    #1000 rst_n = 1'b1;
    @(negedge track);
    check(rise_time < reset_time, "CK rose again in the track phase of a reset");
    @(posedge track);
    #10 check(ck, "CK follows TRACK after a reset in a TM 10 track phase");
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
