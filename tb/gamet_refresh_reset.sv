// ---------------------------------------------------------------------------
// gamet_refresh_reset.sv  reset test of the control top
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gamet_refresh_reset;

  localparam integer RESET_CYCLES = 8;
  localparam integer RUN_CYCLES   = 8;

  logic        clk;
  logic        rst_n;
  logic        cpu_we;
  logic        cpu_re;
  logic [3:0]  cpu_a;
  logic [1:0]  cpu_cs;
  logic [15:0] cpu_din;
  logic        cpu_stby;
  logic        ready;
  logic [3:0]  cpu_dout;
  logic        refresh_en;
  logic [3:0]  refresh_row;
  logic        refresh_now;
  logic        test_mode;
  logic        trim_start;
  logic        trim_busy;
  logic        trim_done;
  logic        trim_fail;
  logic [3:0]  trim_high_zero;
  logic [3:0]  trim_low_one;
  logic        we;
  logic        re;
  logic [3:0]  a;
  logic [1:0]  cs;
  logic [15:0] din;
  logic        stby;
  logic [3:0]  trim;
  logic [3:0]  dout;

  gamet_ctrl ctrl (
    .clk, .rst_n,
    .cpu_we, .cpu_re, .cpu_a, .cpu_cs, .cpu_din, .cpu_stby, .ready, .cpu_dout,
    .refresh_en, .refresh_row, .refresh_now, .test_mode, .trim_start,
    .trim_busy, .trim_done, .trim_fail, .trim_high_zero, .trim_low_one,
    .we, .re, .a, .cs, .din, .stby, .trim, .dout
  );

  integer unknown;

  task automatic tally(input string moment, input string name, input logic [15:0] value,
                       input integer width);
    for (int bit_index = 0; bit_index < width; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
        unknown = unknown + 1;
        $display("unknown %s bit %0d %s", name, bit_index, moment);
      end
  endtask

  task automatic tally_outputs(input string moment);
    tally(moment, "ready",          {15'd0, ready},          1);
    tally(moment, "cpu_dout",       {12'd0, cpu_dout},       4);
    tally(moment, "trim_busy",      {15'd0, trim_busy},      1);
    tally(moment, "trim_done",      {15'd0, trim_done},      1);
    tally(moment, "trim_fail",      {15'd0, trim_fail},      1);
    tally(moment, "trim_high_zero", {12'd0, trim_high_zero}, 4);
    tally(moment, "trim_low_one",   {12'd0, trim_low_one},   4);
    tally(moment, "we",             {15'd0, we},             1);
    tally(moment, "re",             {15'd0, re},             1);
    tally(moment, "a",              {12'd0, a},              4);
    tally(moment, "cs",             {14'd0, cs},             2);
    tally(moment, "din",            din,                     16);
    tally(moment, "stby",           {15'd0, stby},           1);
    tally(moment, "trim",           {12'd0, trim},           4);
  endtask

  // random but defined inputs
  integer seed;

  task automatic draw_inputs();
    cpu_we      = $random(seed);
    cpu_re      = $random(seed);
    cpu_a       = $random(seed);
    cpu_cs      = $random(seed);
    cpu_din     = $random(seed);
    cpu_stby    = $random(seed);
    refresh_en  = $random(seed);
    refresh_row = $random(seed);
    refresh_now = $random(seed);
    test_mode   = $random(seed);
    trim_start  = $random(seed);
    dout        = $random(seed);
  endtask

  initial begin
    unknown = 0;
    seed    = 31;

    // reset on a running clock with the inputs changing
    rst_n = 1'b0;
    clk   = 1'b0;
    draw_inputs();
    #10;
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      clk = 1'b0;
      draw_inputs();
      #20;
      clk = 1'b1;
      #20;
    end
    tally_outputs("in reset");

    // release between edges with the CPU idle and refresh on
    clk         = 1'b0;
    cpu_we      = 1'b0;
    cpu_re      = 1'b0;
    cpu_a       = 4'd0;
    cpu_cs      = 2'd0;
    cpu_din     = 16'd0;
    cpu_stby    = 1'b0;
    refresh_en  = 1'b1;
    refresh_row = 4'd0;
    refresh_now = 1'b0;
    test_mode   = 1'b0;
    trim_start  = 1'b0;
    dout        = 4'd0;
    #10;
    rst_n = 1'b1;
    #10;
    tally_outputs("after reset");

    clk = 1'b1;
    #20;
    clk = 1'b0;
    #10;
    tally_outputs("after one clock");

    for (int cycle = 1; cycle < RUN_CYCLES; cycle++) begin
      #10;
      clk = 1'b1;
      #20;
      clk = 1'b0;
    end
    #10;
    tally_outputs($sformatf("after %0d clocks", RUN_CYCLES));

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
