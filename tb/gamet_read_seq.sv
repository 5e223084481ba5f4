// ---------------------------------------------------------------------------
// gamet_read_seq.sv  read testbench sequencer around the trim logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Runs inside ngspice through d_cosim. The deck lists the nodes of each
// vector most significant bit first, port after port:
//   in    = {clk, dout[3:0]}
//   pins  = {we, re, a[3:0], cs[1:0], trim[3:0], din[15:0], done, fail, miss, force}
//   codes = {offset_code[3], offset_code[2], offset_code[1], offset_code[0]}
//   result = {high_zero, low_one}
// No output port is wider than 32 bits, because a wider one hangs d_cosim.
module gamet_read_seq (
  input  logic [4:0]  in,
  output logic [31:0] pins,
  output logic [31:0] codes,
  output logic [7:0]  result
);

  localparam int RIPPLE_READS  = 16;
  localparam int OFFSET_STEPS  = 7;
  localparam logic [15:0] ROW0 = 16'hAAAA;
  localparam logic [15:0] ROW1 = 16'h5555;

  logic       clk;
  logic [3:0] dout;
  assign clk  = in[4];
  assign dout = in[3:0];

  logic       rst_n;
  logic       start;
  logic [3:0] trim_a;
  logic [1:0] trim_cs;
  logic       trim_re;
  logic [3:0] trim_code;
  logic [3:0] high_zero;
  logic [3:0] low_one;
  logic       busy;
  logic       done;
  logic       fail;

  gamet_trim trim_logic (
    .clk, .rst_n, .start, .dout,
    .a(trim_a), .cs(trim_cs), .re(trim_re), .trim(trim_code),
    .high_zero, .low_one, .busy, .done, .fail
  );

  typedef enum logic [2:0] {WAKE, WRITE, OFFSET, TRIM, RIPPLE, DRAIN, STOP} phase_t;
  phase_t     phase;
  logic [5:0] count;
  logic       we;
  logic       re;
  logic [1:0] cs;
  logic       row;
  logic       expect_one;
  logic       issued;
  logic       issued_one;
  logic       miss;
  logic       force_input;
  logic [7:0] offset_code [4];
  logic [6:0] offset_step;

  // reset at the first CLK edge
  initial rst_n = 1'b0;
  always @(posedge clk)
    rst_n <= 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= WAKE;
      count       <= '0;
      start       <= 1'b0;
      we          <= 1'b0;
      re          <= 1'b0;
      cs          <= '0;
      row         <= 1'b0;
      expect_one  <= 1'b0;
      issued      <= 1'b0;
      issued_one  <= 1'b0;
      miss        <= 1'b0;
      force_input <= 1'b0;
      offset_step <= 7'd64;
      for (int g = 0; g < 4; g++)
        offset_code[g] <= 8'd128;
    end else begin
      start <= 1'b0;

      // A read set up at edge k is registered by the macro at edge k + 1
      // and its DOUT is judged at edge k + 2.
      issued     <= re && phase == RIPPLE;
      issued_one <= expect_one;
      if (issued && dout != (issued_one ? 4'b1111 : 4'b0000))
        miss <= 1'b1;

      case (phase)
        // REF settles from the operating point during the reset edge
        WAKE: begin
          count <= count + 1'b1;
          if (count == 6'd0) begin
            phase <= WRITE;
            we    <= 1'b1;
          end
        end

        // checkerboard rows 0 and 1
        WRITE: begin
          row <= 1'b1;
          if (row) begin
            we          <= 1'b0;
            re          <= 1'b1;
            row         <= 1'b0;
            cs          <= 2'd0;
            force_input <= 1'b1;
            count       <= '0;
            phase       <= OFFSET;
          end
        end

        // Bisection on INP - INN of every sense amplifier at once, 2 mV a code, with
        // word (0, 0) selected so that its stored 0 leaves the bit line to
        // the forcing source. DOUT = 1 means INP was judged below INN.
        OFFSET: begin
          re <= ~re;
          if (!re) begin
            for (int g = 0; g < 4; g++)
              offset_code[g] <= dout[g] ? offset_code[g] + offset_step
                                        : offset_code[g] - offset_step;
            offset_step <= offset_step >> 1;
            count       <= count + 1'b1;
            if (count == 6'(OFFSET_STEPS - 1)) begin
              re          <= 1'b0;
              force_input <= 1'b0;
              start       <= 1'b1;
              phase       <= TRIM;
            end
          end
        end

        TRIM: begin
          if (done) begin
            phase <= RIPPLE;
            count <= '0;
          end
        end

        // alternate word (0, 0) and word (1, 0), both on column 4g
        RIPPLE: begin
          re         <= 1'b1;
          row        <= count[0];
          cs         <= 2'd0;
          expect_one <= count[0];
          count      <= count + 1'b1;
          if (count == 6'(RIPPLE_READS - 1)) begin
            phase <= DRAIN;
            count <= '0;
          end
        end

        DRAIN: begin
          re    <= 1'b0;
          count <= count + 1'b1;
          if (count == 6'd2)
            phase <= STOP;
        end

        default: ;
      endcase
    end
  end

  // Pins change 0.5 ns after the edge, as a CPU launches them.
  logic in_trim;
  assign in_trim = (phase == TRIM);
  assign #0.5 pins = {
    we,
    in_trim ? trim_re : re,
    in_trim ? trim_a  : {3'd0, row},
    in_trim ? trim_cs : cs,
    trim_code,
    (we && row) ? ROW1 : ROW0,
    done,
    fail,
    miss,
    force_input
  };

  assign #0.5 codes = {offset_code[3], offset_code[2], offset_code[1], offset_code[0]};

  assign #0.5 result = {high_zero, low_one};

endmodule
