// ---------------------------------------------------------------------------
// gamet_ctrl.sv  macro pin control: refresh, trim and test-mode select
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gamet_ctrl #(
  parameter int ROW_INTERVAL = 400,
  parameter int WAIT_LIMIT   = 4
) (
  input  logic        clk,
  input  logic        rst_n,

  // CPU port
  input  logic        cpu_we,
  input  logic        cpu_re,
  input  logic [3:0]  cpu_a,
  input  logic [1:0]  cpu_cs,
  input  logic [15:0] cpu_din,
  input  logic        cpu_stby,
  output logic        ready,
  output logic [3:0]  cpu_dout,

  // refresh and test
  input  logic        refresh_en,
  input  logic [3:0]  refresh_row,
  input  logic        refresh_now,
  input  logic        test_mode,
  input  logic        trim_start,
  output logic        trim_busy,
  output logic        trim_done,
  output logic        trim_fail,
  output logic [3:0]  trim_high_zero,
  output logic [3:0]  trim_low_one,

  // macro pins
  output logic        we,
  output logic        re,
  output logic [3:0]  a,
  output logic [1:0]  cs,
  output logic [15:0] din,
  output logic        stby,
  output logic [3:0]  trim,
  input  logic [3:0]  dout
);

  logic        refresh_we;
  logic        refresh_re;
  logic [3:0]  refresh_a;
  logic [1:0]  refresh_cs;
  logic [15:0] refresh_din;
  logic        refresh_stby;
  logic        refresh_parked;
  logic [3:0]  trim_a;
  logic [1:0]  trim_cs;
  logic        trim_re;
  logic        test_owner;
  logic        start_pending;
  logic        hold;

  assign hold = test_mode || test_owner;

  gamet_refresh #(.ROW_INTERVAL(ROW_INTERVAL), .WAIT_LIMIT(WAIT_LIMIT)) refresh (
    .clk, .rst_n,
    .cpu_we, .cpu_re, .cpu_a, .cpu_cs, .cpu_din, .cpu_stby, .ready, .cpu_dout,
    .refresh_en, .refresh_row, .refresh_now, .hold,
    .parked(refresh_parked),
    .we(refresh_we), .re(refresh_re), .a(refresh_a), .cs(refresh_cs),
    .din(refresh_din), .stby(refresh_stby), .dout
  );

  // The trim logic and the test-mode flags are clocked only in test mode or
  // while a start waits, so that they draw nothing in normal use.
  logic test_clk;
  logic test_enable;
  assign test_enable = test_mode || test_owner || trim_busy || trim_start || start_pending;

  gamet_refresh_clock_gate test_gate (.clk, .enable(test_enable), .gated(test_clk));

  gamet_trim trim_logic (
    .clk(test_clk), .rst_n,
    .start(test_owner && (trim_start || start_pending)),
    .dout,
    .a(trim_a), .cs(trim_cs), .re(trim_re), .trim,
    .high_zero(trim_high_zero), .low_one(trim_low_one),
    .busy(trim_busy), .done(trim_done), .fail(trim_fail)
  );

  // ---------------------------------------------------------------- test mode
  // The trim logic takes the pins only once the sequencer has finished its
  // burst and holds READY low, and gives them back when its search is over.
  // A start that comes before that waits for the pins.
  always_ff @(posedge test_clk or negedge rst_n) begin
    if (!rst_n) begin
      test_owner    <= 1'b0;
      start_pending <= 1'b0;
    end else begin
      if (test_mode && refresh_parked)
        test_owner <= 1'b1;
      else if (!test_mode && !trim_busy)
        test_owner <= 1'b0;

      if (!test_mode || test_owner)
        start_pending <= 1'b0;
      else if (trim_start)
        start_pending <= 1'b1;
    end
  end

  // ---------------------------------------------------------------- pin select
  assign we   = test_owner ? 1'b0    : refresh_we;
  assign re   = test_owner ? trim_re : refresh_re;
  assign a    = test_owner ? trim_a  : refresh_a;
  assign cs   = test_owner ? trim_cs : refresh_cs;
  assign din  = test_owner ? '0      : refresh_din;
  assign stby = test_owner ? 1'b0    : refresh_stby;

endmodule
