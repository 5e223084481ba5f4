// ---------------------------------------------------------------------------
// gamet_trim_search.sv  trim searches of one model die
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`include "gamet_model_pkg.sv"

module gamet_trim_search #(parameter integer SEED = 1) (
  input  logic       clk,
  input  logic       start,
  output logic       done,
  output logic [3:0] high_zero,
  output logic [3:0] low_one,
  output logic [3:0] code);

  import gamet_model_pkg::*;

  logic        we, re, stby;
  logic [3:0]  a;
  logic [1:0]  cs;
  logic [15:0] din;
  logic [3:0]  trim;
  logic [3:0]  dout;

  gamet_array #(.SEED(SEED)) array (.*);

  // figures of the die at its trimmed code
  real    margin_zero_v, margin_one_v;
  real    retention_s, worst_written_v, worst_scale;
  integer worst_index;

  // One trial sets the code, idles a cycle so that REF settles, issues the
  // read, and takes DOUT at the next falling edge, after the sense.
  task automatic trial(input integer trial_code, input logic [1:0] select,
                       output logic [3:0] word);
    @(negedge clk);
    trim = trial_code;
    @(negedge clk);
    re = 1'b1;
    a  = 4'd0;
    cs = select;
    @(negedge clk);
    re = 1'b0;
    word = dout;
  endtask

  initial begin : search
    logic [3:0] word, found;
    integer     step, group, index;
    real        weakest, value;

    done = 1'b0;
    we = 1'b0;  re = 1'b0;  stby = 1'b0;
    a = 4'd0;   cs = 2'd0;  din = 16'h0000;  trim = 4'd8;
    wait (start);

    // checkerboard in row 0: cell(0, c) = c mod 2
    @(negedge clk);
    we  = 1'b1;
    din = 16'haaaa;
    @(negedge clk);
    we  = 1'b0;

    // search A, highest code at which word (0, 0) reads 0000
    found = 4'd0;
    for (step = 3; step >= 0; step = step - 1) begin
      trial(found | (4'd1 << step), 2'd0, word);
      if (word == 4'b0000) found = found | (4'd1 << step);
    end
    high_zero = found;

    // search B, the same search on the inverted code for word (0, 1)
    found = 4'd0;
    for (step = 3; step >= 0; step = step - 1) begin
      trial(15 - (found | (4'd1 << step)), 2'd1, word);
      if (word == 4'b1111) found = found | (4'd1 << step);
    end
    low_one = 15 - found;

    code = (high_zero + low_one + 32'd1) / 2;
    trim = code;

    // worst margins under ripple: each group's weakest written 1 and its offset
    margin_zero_v = 10.0;
    margin_one_v  = 10.0;
    for (group = 0; group < 4; group = group + 1) begin
      weakest = 10.0;
      for (index = 0; index < 256; index = index + 1)
        if ((index % 16) / 4 == group && array.written_one[index] < weakest)
          weakest = array.written_one[index];
      value = margin_zero(SN_ZERO_V, code, array.offset_v[group]);
      if (value < margin_zero_v) margin_zero_v = value;
      value = margin_one(weakest, code, array.offset_v[group]);
      if (value < margin_one_v) margin_one_v = value;
    end

    // shortest retention of the die's 256 cells
    retention_s = 1.0e9;
    worst_index = 0;
    for (index = 0; index < 256; index = index + 1) begin
      value = array.cell_retention(index, READ_THRESHOLD_V);
      if (value < retention_s) begin
        retention_s = value;
        worst_index = index;
      end
    end
    worst_written_v = array.written_one[worst_index];
    worst_scale     = array.leak_scale[worst_index];

    done = 1'b1;
  end

endmodule
