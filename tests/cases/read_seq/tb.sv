// ---------------------------------------------------------------------------
// tb.sv  read cycles of the read bench's sequencer, for test_stimulus.py
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// CLK rises at 20 ns + k * 40 ns, as in the read bench. The pins that the
// sequencer holds at rising edge k are those the macro registers in cycle
// k; each cycle with RE high prints one line:
//   read <k> <a> <cs> <force>
// DOUT is held at 0: the sequence's length does not depend on it.
module tb;
  logic        clk = 1'b0;
  logic [31:0] pins;
  logic [31:0] codes;
  logic [7:0]  result;

  gamet_read_seq seq (.in({clk, 4'b0000}), .pins, .codes, .result);

  initial begin
    #20;
    for (int k = 0; k < 80; k++) begin
      if (pins[30])
        $display("read %0d %0d %0d %0d", k, pins[29:26], pins[25:24], pins[0]);
      clk = 1'b1;
      #20;
      clk = 1'b0;
      #20;
    end
    $finish;
  end
endmodule
