// Test-mode controller of the nonslew track-and-hold.
`timescale 1ns / 1ps

module nonslew_ctrl #(
    parameter int HOLD_PERIODS = 256
) (
    input  logic       track,  // hold edge is the falling edge
    input  logic       clk,    // 1 MHz test clock, extended hold only
    input  logic       rst_n,
    input  logic [1:0] tm,
    output logic       ck,     // switch clock, high in track
    output logic       thru,
    output logic       wen,
    output logic       smon,
    output logic       sout
);

  localparam logic [1:0] NORMAL = 2'b00;
  localparam logic [1:0] MONITOR = 2'b01;
  localparam logic [1:0] EXTENDED = 2'b10;
  localparam logic [1:0] THROUGH = 2'b11;

  // MODE DECODE
  always_comb begin
    thru = (tm == THROUGH);
    wen  = (tm != THROUGH);
    smon = (tm == MONITOR);
    sout = (tm == EXTENDED) || (tm == THROUGH);
  end

  // RESET SYNCHRONISER
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // TRACK GATE
  // A latch open while TRACK is low sets the gate before TRACK rises, so CK is
  // either TRACK itself or stays low for a whole cycle, and never gives a runt.
  // The live mode enters the latch because a count left with CLK stopped never
  // clears. RST_N also opens the latch, so the gate has a value from power-up:
  // open outside TM 10, and closed in TM 10, where the synchronised reset stands
  // in for a running count. A reset in TM 10 therefore cuts a CK pulse short, and
  // CK returns at the first TRACK rise after the synchronised release. The latch
  // input holds still while RST_N rises, so the release never races the latch.
  logic holding;
  logic gate_en;
  always_latch begin
    if (!track || !rst_n) gate_en = !((holding || !rst_sync_n) && tm == EXTENDED);
  end

  assign ck = thru || (track && gate_en);

  // HOLD EDGE DETECT
  // CK and TM are sampled together on CLK. A count starts only where CK itself
  // fell in extended hold, so a TRACK edge inside a stretched hold is ignored.
  logic [2:0] ck_sync;
  logic [1:0] tm_sampled, tm_at_edge;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ck_sync    <= 3'b000;
      tm_sampled <= NORMAL;
      tm_at_edge <= NORMAL;
    end else begin
      ck_sync    <= {ck_sync[1:0], ck};
      tm_sampled <= tm;
      tm_at_edge <= tm_sampled;
    end
  end

  logic hold_edge;
  assign hold_edge = ck_sync[2] && !ck_sync[1] && (tm_at_edge == EXTENDED);

  // EXTENDED HOLD COUNT
  logic [$clog2(HOLD_PERIODS + 1)-1:0] count;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      holding <= 1'b0;
      count   <= '0;
    end else if (tm != EXTENDED) begin
      holding <= 1'b0;
      count   <= '0;
    end else if (!holding && hold_edge) begin
      holding <= 1'b1;
      count   <= '0;
    end else if (holding) begin
      if (count == HOLD_PERIODS - 1) holding <= 1'b0;
      count <= count + 1'b1;
    end
  end

endmodule
