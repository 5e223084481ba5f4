// ---------------------------------------------------------------------------
// tb.sv  macro cycles of the refresh benches' CPU scripts, for test_cosim.py
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// CLK rises at 20 ns + k * 40 ns. The pins held at rising edge k are those
// the macro registers in cycle k, and each cycle prints one line:
//   cycle <k> <we> <re> <a> <cs> <din> <stby>
// A behavioural array takes the writes and answers the reads 10 ns after the
// edge, and DOUT holds until the next read, as the macro's does.
module tb;
  parameter int SCRIPT = 0;

  logic        clk = 1'b0;
  logic [3:0]  dout = 4'b0000;
  logic [31:0] pins;
  logic [31:0] registered;
  logic [15:0] rows [16];

  gamet_cosim #(.SCRIPT(SCRIPT)) cosim (.in({clk, dout}), .pins);

  initial begin
    for (int r = 0; r < 16; r++)
      rows[r] = 16'h0000;
    #20;
    for (int k = 0; k < 60; k++) begin
      registered = pins;
      $display("cycle %0d %0d %0d %0d %0d %0d %0d", k, registered[31], registered[30],
               registered[29:26], registered[25:24], registered[19:4], registered[3]);
      clk = 1'b1;
      #10;
      if (registered[31] && !registered[3])
        rows[registered[29:26]] = registered[19:4];
      if (registered[30] && !registered[3])
        for (int g = 0; g < 4; g++)
          dout[g] = rows[registered[29:26]][4 * g + registered[25:24]];
      #10;
      clk = 1'b0;
      #20;
    end
    $finish;
  end
endmodule
