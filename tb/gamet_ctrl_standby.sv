// ---------------------------------------------------------------------------
// gamet_ctrl_standby.sv  standby activity of the control top for power
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gamet_ctrl_standby;

  localparam integer PERIOD_NS     = 40;
  localparam integer ROW_INTERVAL  = 400;
  localparam integer INTERVALS     = 2;
  localparam integer WRITTEN_ROWS  = 4;
  localparam integer RESET_CYCLES  = 4;
  localparam integer REQUEST_LIMIT = 50;
  localparam integer SLEEP_LIMIT   = 2 * ROW_INTERVAL;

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

  // The routed netlist has no parameters, so the RTL runs at its default
  // interval, which ROW_INTERVAL above must equal.
  gamet_ctrl dut (
    .clk, .rst_n,
    .cpu_we, .cpu_re, .cpu_a, .cpu_cs, .cpu_din, .cpu_stby, .ready, .cpu_dout,
    .refresh_en(1'b1), .refresh_row(4'd0), .refresh_now(1'b0),
    .test_mode(1'b0), .trim_start(1'b0),
    .trim_busy, .trim_done, .trim_fail, .trim_high_zero, .trim_low_one,
    .we, .re, .a, .cs, .din, .stby, .trim, .dout
  );

  // macro model, pins 0.5 ns after the edge as the flip-flops launch them
  logic        pin_we;
  logic        pin_re;
  logic        pin_stby;
  logic [3:0]  pin_a;
  logic [1:0]  pin_cs;
  logic [15:0] pin_din;
  logic [3:0]  pin_trim;

  assign #0.5 pin_we   = we;
  assign #0.5 pin_re   = re;
  assign #0.5 pin_stby = stby;
  assign #0.5 pin_a    = a;
  assign #0.5 pin_cs   = cs;
  assign #0.5 pin_din  = din;
  assign #0.5 pin_trim = trim;

  gamet_array #(.SEED(1)) array (
    .clk, .we(pin_we), .re(pin_re), .stby(pin_stby), .a(pin_a), .cs(pin_cs),
    .din(pin_din), .trim(pin_trim), .dout
  );

  initial clk = 1'b0;
  always #(PERIOD_NS / 2) clk = !clk;

  // ---------------------------------------------------------------- CPU
  // The CPU moves its request 1 ns after the edge and holds it until an
  // edge with READY high takes it.
  task automatic request(input logic write, input logic [3:0] row, input logic [15:0] data);
    integer waited;
    @(posedge clk) #1;
    cpu_we  = write;
    cpu_re  = !write;
    cpu_a   = row;
    cpu_cs  = 2'd0;
    cpu_din = data;
    waited  = 0;
    do begin
      @(posedge clk);
      waited = waited + 1;
      if (waited > REQUEST_LIMIT) begin
        $display("standby: request for row %0d never taken", row);
        $fatal(1);
      end
    end while (!ready);
    #1;
    cpu_we = 1'b0;
    cpu_re = 1'b0;
  endtask

  // ---------------------------------------------------------------- window
  integer cycle;
  integer wakes;
  integer writes;
  logic   stby_before;
  logic   wake_seen;
  string  vcd;
  real    window_start;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("standby: no +vcd=FILE");
      $fatal(1);
    end

    rst_n    = 1'b0;
    cpu_we   = 1'b0;
    cpu_re   = 1'b0;
    cpu_a    = '0;
    cpu_cs   = '0;
    cpu_din  = '0;
    cpu_stby = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    #1 rst_n = 1'b1;

    // rows of ones and zeros, then standby
    for (int row = 0; row < WRITTEN_ROWS; row++)
      request(1'b1, 4'(row), (row % 2) ? 16'hAAAA : 16'hFFFF);
    @(posedge clk) #1 cpu_stby = 1'b1;

    // The first burst from standby shows where the row intervals fall. The
    // window opens half a cycle before the next one begins, so that it
    // holds whole row intervals with their bursts. Only pins are watched,
    // so the bench runs on the RTL and on the routed netlist alike.
    cycle = 0;
    stby_before = 1'b0;
    do begin
      @(negedge clk);
      cycle = cycle + 1;
      if (cycle > SLEEP_LIMIT) begin
        $display("standby: no row fell due in standby");
        $fatal(1);
      end
      wake_seen = stby_before && !stby;
      stby_before = stby;
    end while (!wake_seen);
    repeat (ROW_INTERVAL - 1) @(negedge clk);

    window_start = $realtime;
    $dumpfile(vcd);
    $dumpvars(0, dut);
    wakes       = 0;
    writes      = 0;
    stby_before = stby;
    for (cycle = 0; cycle < INTERVALS * ROW_INTERVAL; cycle++) begin
      @(negedge clk);
      if (stby_before && !stby)
        wakes = wakes + 1;
      if (we)
        writes = writes + 1;
      stby_before = stby;
    end
    $dumpflush;

    $display("window_start_ns = %0.1f", window_start);
    $display("window_end_ns = %0.1f", $realtime);
    $display("window_cycles = %0d", INTERVALS * ROW_INTERVAL);
    $display("wakes = %0d", wakes);
    $display("write_backs = %0d", writes);
    if (wakes != INTERVALS || writes != INTERVALS || !stby) begin
      $display("standby: expected %0d bursts from standby and standby at the end", INTERVALS);
      $fatal(1);
    end
    $finish;
  end

endmodule
