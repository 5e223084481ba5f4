// ---------------------------------------------------------------------------
// array_tb.sv  line override and reference settling of the array model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module array_tb;
  logic        clk = 1'b0, we = 1'b0, re = 1'b0, stby = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [1:0]  cs = 2'd0;
  logic [15:0] din = 16'h0000;
  logic [3:0]  trim = 4'd8;
  logic [3:0]  dout;

  gamet_array #(.SEED(1)) array (.*);

  always #20 clk = ~clk;

  // Read word (0, 0) after an idle cycle at the new code, or with the code
  // set 1 ns before the read's edge.
  task automatic read_at(input logic [3:0] code, input logic late);
    @(negedge clk);
    if (!late) begin
      trim = code;
      @(negedge clk);
    end
    re = 1'b1;
    if (late) begin
      #19;
      trim = code;
    end
    @(negedge clk);
    re = 1'b0;
    $display("code %0d late %0d dout %b", code, late, dout);
  endtask

  initial begin
    // checkerboard row 0, so word (0, 0) holds 0
    @(negedge clk);
    we  = 1'b1;
    din = 16'haaaa;
    @(negedge clk);
    we  = 1'b0;

    // column 0's stored 0 at 1.04 V, between the trip points of code 8 and
    // code 12 (REF less the amplifier's offset of about 57 mV)
    array.set_lines(0, 1.04, 0.05);
    read_at(4'd8, 1'b0);
    read_at(4'd12, 1'b0);
    read_at(4'd8, 1'b0);
    read_at(4'd12, 1'b1);
    array.clear_lines(0);
    read_at(4'd12, 1'b0);
    $finish;
  end
endmodule
