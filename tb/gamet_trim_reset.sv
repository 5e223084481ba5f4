// ---------------------------------------------------------------------------
// gamet_trim_reset.sv  reset test of the trim controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gamet_trim_reset;

  localparam integer RESET_CYCLES = 8;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic [3:0] dout;
  logic [3:0] a;
  logic [1:0] cs;
  logic       re;
  logic [3:0] trim;
  logic [3:0] high_zero;
  logic [3:0] low_one;
  logic       busy;
  logic       done;
  logic       fail;

  gamet_trim trim_logic (
    .clk, .rst_n, .start, .dout, .a, .cs, .re, .trim,
    .high_zero, .low_one, .busy, .done, .fail
  );

  integer unknown;

  task automatic tally(input string moment, input string name, input logic [3:0] value,
                       input integer width);
    for (int bit_index = 0; bit_index < width; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
        unknown = unknown + 1;
        $display("unknown %s bit %0d %s", name, bit_index, moment);
      end
  endtask

  task automatic tally_outputs(input string moment);
    tally(moment, "a",         a,              4);
    tally(moment, "cs",        {2'b00, cs},    2);
    tally(moment, "re",        {3'b000, re},   1);
    tally(moment, "trim",      trim,           4);
    tally(moment, "high_zero", high_zero,      4);
    tally(moment, "low_one",   low_one,        4);
    tally(moment, "busy",      {3'b000, busy}, 1);
    tally(moment, "done",      {3'b000, done}, 1);
    tally(moment, "fail",      {3'b000, fail}, 1);
  endtask

  integer seed;

  initial begin
    unknown = 0;
    seed    = 29;

    // reset with unknown inputs, then random ones on a running clock
    rst_n = 1'b0;
    clk   = 1'bx;
    start = 1'bx;
    dout  = 4'bxxxx;
    #10;
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      clk   = 1'b0;
      start = $random(seed);
      dout  = $random(seed);
      #20;
      clk = 1'b1;
      #20;
    end
    tally_outputs("in reset");

    // release between edges with start low, DOUT left unknown
    clk   = 1'b0;
    start = 1'b0;
    dout  = 4'bxxxx;
    #10;
    rst_n = 1'b1;
    #10;
    tally_outputs("after reset");

    clk = 1'b1;
    #20;
    clk = 1'b0;
    #10;
    tally_outputs("after one clock");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
