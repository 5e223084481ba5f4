// ---------------------------------------------------------------------------
// gamet_model_tb.sv  march, retention map and trim over many dies
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`include "gamet_model_pkg.sv"

module tb;
  import gamet_model_pkg::*;

  parameter integer DIES = 1000;

  logic clk = 1'b0;
  always #20 clk = ~clk;

  string  folder;
  integer file;

  function automatic integer open_csv(input string name);
    integer handle;
    handle = $fopen({folder, "/", name}, "w");
    if (handle == 0) begin
      $display("model: error, cannot write %s/%s", folder, name);
      $fatal(1);
    end
    return handle;
  endfunction

  // ---------------------------------------------------------------- dies
  logic            start = 1'b0;
  logic [DIES-1:0] done;
  integer high_zero_all [0:DIES-1];
  integer low_one_all   [0:DIES-1];
  integer code_all      [0:DIES-1];
  real    margin_zero_all [0:DIES-1];
  real    margin_one_all  [0:DIES-1];
  real    retention_all   [0:DIES-1];
  real    written_all     [0:DIES-1];
  real    scale_all       [0:DIES-1];

  genvar die;
  generate
    for (die = 0; die < DIES; die = die + 1) begin : dies
      logic [3:0] high_zero, low_one, code;
      gamet_trim_search #(.SEED(die + 1)) search (
        .clk(clk), .start(start), .done(done[die]),
        .high_zero(high_zero), .low_one(low_one), .code(code));
      initial begin
        wait (done[die]);
        high_zero_all[die]   = high_zero;
        low_one_all[die]     = low_one;
        code_all[die]        = code;
        margin_zero_all[die] = search.margin_zero_v;
        margin_one_all[die]  = search.margin_one_v;
        retention_all[die]   = search.retention_s;
        written_all[die]     = search.worst_written_v;
        scale_all[die]       = search.worst_scale;
      end
    end
  endgenerate

  // ---------------------------------------------------------------- march die
  logic        we = 1'b0, re = 1'b0, stby = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [1:0]  cs = 2'd0;
  logic [15:0] din = 16'h0000;
  logic [3:0]  trim = 4'd8;
  logic [3:0]  dout;
  real         dout_moved = 0.0;

  gamet_array #(.SEED(1)) march_array (.*);

  always @(dout) dout_moved = $realtime;

  // ---------------------------------------------------------------- run
  initial begin : run
    integer row, select, errors, index, worst_die, code_low, code_high, sample;
    logic [3:0] expected;
    real edge_at, access, margin_zero_worst, margin_one_worst, t;

    if (!$value$plusargs("outdir=%s", folder)) folder = ".";

    // march: checkerboard in 16 row writes, 64 word reads
    errors = 0;
    access = 0.0;
    for (row = 0; row < 16; row = row + 1) begin
      @(negedge clk);
      we  = 1'b1;
      a   = row;
      din = (row % 2) ? 16'h5555 : 16'haaaa;
    end
    @(negedge clk);
    we = 1'b0;
    for (row = 0; row < 16; row = row + 1)
      for (select = 0; select < 4; select = select + 1) begin
        re = 1'b1;
        a  = row;
        cs = select;
        @(posedge clk);
        edge_at = $realtime;
        @(negedge clk);
        re = 1'b0;
        expected = ((row + select) % 2) ? 4'b1111 : 4'b0000;
        if (dout !== expected)
          errors = errors + 1;
        else if (dout_moved > edge_at && dout_moved - edge_at - RWL_DELAY_S * 1.0e9 > access)
          access = dout_moved - edge_at - RWL_DELAY_S * 1.0e9;
        @(negedge clk);
      end

    // retention map of the march die
    file = open_csv("retention_map.csv");
    $fdisplay(file, "row,column,written_v,leak_scale,retention_us");
    for (index = 0; index < 256; index = index + 1)
      $fdisplay(file, "%0d,%0d,%.5f,%.5f,%.3f", index / 16, index % 16,
                march_array.written_one[index], march_array.leak_scale[index],
                march_array.cell_retention(index, READ_THRESHOLD_V) * 1.0e6);
    $fclose(file);

    // trim over the dies
    start = 1'b1;
    wait (&done);
    #1;
    file = open_csv("trim_dies.csv");
    $fdisplay(file, "die,h0,l1,code,margin_zero_mv,margin_one_mv,retention_us");
    worst_die = 0;
    code_low = 15;
    code_high = 0;
    margin_zero_worst = 10.0;
    margin_one_worst = 10.0;
    for (index = 0; index < DIES; index = index + 1) begin
      $fdisplay(file, "%0d,%0d,%0d,%0d,%.2f,%.2f,%.3f", index + 1, high_zero_all[index],
                low_one_all[index], code_all[index], margin_zero_all[index] * 1.0e3,
                margin_one_all[index] * 1.0e3, retention_all[index] * 1.0e6);
      if (code_all[index] < code_low) code_low = code_all[index];
      if (code_all[index] > code_high) code_high = code_all[index];
      if (margin_zero_all[index] < margin_zero_worst) margin_zero_worst = margin_zero_all[index];
      if (margin_one_all[index] < margin_one_worst) margin_one_worst = margin_one_all[index];
      if (retention_all[index] < retention_all[worst_die]) worst_die = index;
    end
    $fclose(file);

    // decay of the worst cell of the worst die
    file = open_csv("sn_decay.csv");
    $fdisplay(file, "time_us,sn_v,threshold_v");
    for (sample = 0; sample <= 200; sample = sample + 1) begin
      t = 1.5 * retention_all[worst_die] * sample / 200.0;
      $fdisplay(file, "%.4f,%.5f,%.5f", t * 1.0e6,
                sn_after(written_all[worst_die], scale_all[worst_die], t), READ_THRESHOLD_V);
    end
    $fclose(file);

    $display("march_errors = %0d", errors);
    $display("access_ns = %.4f", access);
    $display("retention_us = %.3f", retention_all[worst_die] * 1.0e6);
    $display("margin_mv = %.2f", (margin_zero_worst < margin_one_worst
                                  ? margin_zero_worst : margin_one_worst) * 1.0e3);
    $display("margin_zero_mv = %.2f", margin_zero_worst * 1.0e3);
    $display("margin_one_mv = %.2f", margin_one_worst * 1.0e3);
    $display("code_spread = %0d", code_high - code_low);
    $display("code_low = %0d", code_low);
    $display("code_high = %0d", code_high);
    $finish;
  end

endmodule
