// ---------------------------------------------------------------------------
// gamet_cosim.sv  control top and scripted CPU for macro benches
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Runs inside ngspice through d_cosim with one vector each way, listed most
// significant bit first:
//   in   = {clk, dout[3:0]}
//   pins = {we, re, a[3:0], cs[1:0], trim[3:0], din[15:0], stby, ready,
//           refresh_now, finished}
module gamet_cosim #(
  parameter int SCRIPT = 0
) (
  input  logic [4:0]  in,
  output logic [31:0] pins
);

  // The standby script's row reads 0000 in word 3, the burst's last read,
  // so that DOUT holds 0000 in standby before and after the burst.
  localparam logic [3:0]  ROW     = 4'd5;
  localparam logic [15:0] PATTERN = SCRIPT == 0 ? 16'hA965 : 16'h2165;

  logic       clk;
  logic [3:0] dout;
  assign clk  = in[4];
  assign dout = in[3:0];

  // ---------------------------------------------------------------- script
  typedef enum logic [2:0] {IDLE, STANDBY, WRITE, READ, REFRESH, FINISH} kind_t;

  typedef struct packed {
    kind_t      kind;
    logic       stby;
    logic [1:0] cs;
    logic [7:0] cycles;
  } op_t;

  function automatic op_t step_of(input kind_t kind, input logic stby,
                                  input logic [1:0] cs, input logic [7:0] cycles);
    op_t op;
    op.kind   = kind;
    op.stby   = stby;
    op.cs     = cs;
    op.cycles = cycles;
    return op;
  endfunction

  function automatic op_t script_op(input int step);
    op_t op;
    op = step_of(FINISH, 1'b0, 2'd0, 8'd0);
    if (SCRIPT == 0) begin
      // refresh after a stopped clock: the bench holds CLK low between the
      // write and the refresh pulse
      case (step)
        0:  op = step_of(IDLE, 1'b0, 2'd0, 8'd3);
        1:  op = step_of(WRITE, 1'b0, 2'd0, 8'd0);
        2:  op = step_of(IDLE, 1'b0, 2'd0, 8'd4);
        3:  op = step_of(REFRESH, 1'b0, 2'd0, 8'd0);
        4:  op = step_of(IDLE, 1'b0, 2'd0, 8'd1);
        5:  op = step_of(READ, 1'b0, 2'd0, 8'd0);
        6:  op = step_of(READ, 1'b0, 2'd1, 8'd0);
        7:  op = step_of(READ, 1'b0, 2'd2, 8'd0);
        8:  op = step_of(READ, 1'b0, 2'd3, 8'd0);
        default: ;
      endcase
    end else begin
      // refresh from standby with CLK running
      case (step)
        0:  op = step_of(IDLE, 1'b0, 2'd0, 8'd3);
        1:  op = step_of(WRITE, 1'b0, 2'd0, 8'd0);
        2:  op = step_of(READ, 1'b0, 2'd3, 8'd0);
        3:  op = step_of(STANDBY, 1'b1, 2'd0, 8'd14);
        4:  op = step_of(REFRESH, 1'b1, 2'd0, 8'd0);
        5:  op = step_of(STANDBY, 1'b1, 2'd0, 8'd26);
        6:  op = step_of(READ, 1'b0, 2'd0, 8'd0);
        7:  op = step_of(READ, 1'b0, 2'd1, 8'd0);
        8:  op = step_of(READ, 1'b0, 2'd2, 8'd0);
        9:  op = step_of(READ, 1'b0, 2'd3, 8'd0);
        10: op = step_of(IDLE, 1'b0, 2'd0, 8'd2);
        default: ;
      endcase
    end
    return op;
  endfunction

  // ---------------------------------------------------------------- CPU
  logic       rst_n;
  logic [4:0] step;
  logic [7:0] count;
  logic       ready;
  op_t        op;

  assign op = script_op(int'(step));

  // reset at the first CLK edge
  initial rst_n = 1'b0;
  always @(posedge clk)
    rst_n <= 1'b1;

  // A request stays on the port until the edge that takes it, one at which
  // READY is high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step  <= '0;
      count <= '0;
    end else begin
      case (op.kind)
        IDLE, STANDBY: begin
          count <= count + 8'd1;
          if (count == op.cycles - 8'd1) begin
            count <= '0;
            step  <= step + 5'd1;
          end
        end
        WRITE, READ:
          if (ready)
            step <= step + 5'd1;
        REFRESH:
          step <= step + 5'd1;
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------- control top
  logic        we;
  logic        re;
  logic [3:0]  a;
  logic [1:0]  cs;
  logic [15:0] din;
  logic        stby;
  logic [3:0]  trim;
  logic [3:0]  cpu_dout;

  // Row refresh stays off, so that the only burst is the one the script asks for.
  gamet_ctrl control (
    .clk, .rst_n,
    .cpu_we(op.kind == WRITE), .cpu_re(op.kind == READ), .cpu_a(ROW), .cpu_cs(op.cs),
    .cpu_din(PATTERN), .cpu_stby(op.stby), .ready, .cpu_dout,
    .refresh_en(1'b0), .refresh_row(ROW), .refresh_now(op.kind == REFRESH),
    .test_mode(1'b0), .trim_start(1'b0),
    .trim_busy(), .trim_done(), .trim_fail(), .trim_high_zero(), .trim_low_one(),
    .we, .re, .a, .cs, .din, .stby, .trim, .dout
  );

  // Pins change 0.5 ns after the edge, as flip-flops on CLK launch them.
  assign #0.5 pins = {we, re, a, cs, trim, din, stby, ready,
                      op.kind == REFRESH, op.kind == FINISH};

endmodule
