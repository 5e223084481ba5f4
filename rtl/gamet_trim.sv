// ---------------------------------------------------------------------------
// gamet_trim.sv  reference trim controller for test mode
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gamet_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] dout,
  output logic [3:0] a,
  output logic [1:0] cs,
  output logic       re,
  output logic [3:0] trim,
  output logic [3:0] high_zero,
  output logic [3:0] low_one,
  output logic       busy,
  output logic       done,
  output logic       fail
);


  // Each trial sets the code, idles one cycle so that REF settles, issues the
  // read, and judges DOUT two edges later, when the macro has latched it. The
  // judging edge sets the next code, so the cycle that issues the read is the
  // idle one.
  typedef enum logic [2:0] {
    IDLE, SET, READ, WAIT, JUDGE, CHECK_ZERO, CHECK_ONE, FINISH
  } state_t;

  state_t     state;
  logic       search_one;
  logic [1:0] bit_index;
  logic [3:0] found;
  logic [3:0] trial;

  // trial code of a step
  // Search A looks for the highest passing code of the 0 word. Search B runs
  // the same MSB-first search on the inverted code, so it finds the lowest
  // passing code of the 1 word.
  function automatic logic [3:0] trial_code(input logic       one,
                                            input logic [3:0] found_bits,
                                            input logic [1:0] bit_under_test);
    logic [3:0] code;
    code       = found_bits | (4'b0001 << bit_under_test);
    trial_code = one ? ~code : code;
  endfunction

  logic [3:0] candidate;
  assign candidate = found | (4'b0001 << bit_index);
  assign trial     = trial_code(search_one, found, bit_index);

  // word under test reads correctly
  logic word_ok;
  assign word_ok = search_one ? (dout == 4'b1111) : (dout == 4'b0000);

  // found bits after this step
  logic [3:0] next_found;
  assign next_found = word_ok ? candidate : found;

  // final code, ceil of the mean
  logic [3:0] last_one;
  logic [4:0] code_sum;
  assign last_one = ~next_found;
  assign code_sum = {1'b0, high_zero} + {1'b0, last_one} + 5'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      search_one <= 1'b0;
      bit_index  <= 2'd3;
      found      <= 4'd0;
      a          <= 4'd0;
      cs         <= 2'd0;
      re         <= 1'b0;
      trim       <= 4'd8;
      high_zero  <= 4'd0;
      low_one    <= 4'd0;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (start) begin
      // A start in any state begins a whole new trim. A read already issued
      // senses before the restarted search judges its own first read.
      state      <= SET;
      search_one <= 1'b0;
      bit_index  <= 2'd3;
      found      <= 4'd0;
      re         <= 1'b0;
      busy       <= 1'b1;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      case (state)
        IDLE: re <= 1'b0;

        SET: begin
          trim  <= trial;
          re    <= 1'b0;
          state <= READ;
        end

        READ: begin
          a     <= 4'd0;
          cs    <= {1'b0, search_one};
          re    <= 1'b1;
          state <= WAIT;
        end

        WAIT: begin
          re    <= 1'b0;
          state <= JUDGE;
        end

        JUDGE: begin
          found <= next_found;

          if (bit_index != 2'd0) begin
            bit_index <= bit_index - 2'd1;
            trim      <= trial_code(search_one, next_found, bit_index - 2'd1);
            state     <= READ;
          end else if (!search_one) begin
            high_zero  <= next_found;
            search_one <= 1'b1;
            bit_index  <= 2'd3;
            found      <= 4'd0;
            trim       <= trial_code(1'b1, 4'd0, 2'd3);
            state      <= READ;
          end else begin
            low_one <= last_one;
            trim    <= code_sum[4:1];
            state   <= CHECK_ZERO;
          end
        end

        // read word (0, 0) and word (0, 1) at the final code
        CHECK_ZERO: begin
          a     <= 4'd0;
          cs    <= 2'd0;
          re    <= 1'b1;
          state <= CHECK_ONE;
        end

        CHECK_ONE: begin
          cs        <= 2'd1;
          bit_index <= 2'd0;
          state     <= FINISH;
        end

        // DOUT of word (0, 0) at the first edge, of word (0, 1) at the next
        FINISH: begin
          re        <= 1'b0;
          bit_index <= bit_index + 2'd1;
          if (bit_index == 2'd0) begin
            if (dout != 4'b0000)
              fail <= 1'b1;
          end else begin
            if (dout != 4'b1111)
              fail <= 1'b1;
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
