// ---------------------------------------------------------------------------
// gamet_refresh.sv  refresh sequencer between the CPU port and the macro
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gamet_refresh #(
  parameter int ROW_INTERVAL = 400,
  parameter int WAIT_LIMIT   = 4,
  parameter int WAKE_CYCLES  = 2
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        cpu_we,
  input  logic        cpu_re,
  input  logic [3:0]  cpu_a,
  input  logic [1:0]  cpu_cs,
  input  logic [15:0] cpu_din,
  input  logic        cpu_stby,
  output logic        ready,
  output logic [3:0]  cpu_dout,

  input  logic        refresh_en,
  input  logic [3:0]  refresh_row,
  input  logic        refresh_now,
  input  logic        hold,
  output logic        parked,

  output logic        we,
  output logic        re,
  output logic [3:0]  a,
  output logic [1:0]  cs,
  output logic [15:0] din,
  output logic        stby,
  input  logic [3:0]  dout
);

  // The row interval is counted in units of PRESCALE cycles, so that only the
  // prescaler runs at the full clock in standby.
  localparam int PRESCALE    = 16;
  localparam int INTERVAL_UNITS = ROW_INTERVAL / PRESCALE;

  initial begin
    if (ROW_INTERVAL % PRESCALE != 0 || INTERVAL_UNITS < 2)
      $fatal(1, "ROW_INTERVAL must be a multiple of %0d, at least twice it", PRESCALE);
    if (WAIT_LIMIT < 1 || WAKE_CYCLES < 2 || WAKE_CYCLES > 4)
      $fatal(1, "WAIT_LIMIT must be at least 1 and WAKE_CYCLES 2 to 4");
  end

  // ---------------------------------------------------------------- always-on domain
  logic [3:0] prescale;
  logic       refresh_now_q;
  logic       test_due;
  logic [3:0] test_row;
  logic       interval_due;
  logic       interval_tick;
  logic       take_interval;
  logic       take_test;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      prescale <= '0;
    else
      prescale <= prescale + 4'd1;
  end

  // The test input and the due flags are clocked only while something is
  // pending, because a flip-flop clocked at 25 MHz in standby costs about
  // 1 uW at the fast corner.
  logic event_clk;
  logic event_enable;
  assign event_enable = refresh_now || refresh_now_q || test_due || interval_due
                        || interval_tick;

  gamet_refresh_clock_gate event_gate (.clk, .enable(event_enable), .gated(event_clk));

  always_ff @(posedge event_clk or negedge rst_n) begin
    if (!rst_n) begin
      refresh_now_q <= 1'b0;
      test_due      <= 1'b0;
      test_row      <= '0;
      interval_due  <= 1'b0;
    end else begin
      refresh_now_q <= refresh_now;

      if (refresh_now && !refresh_now_q) begin
        test_due <= 1'b1;
        test_row <= refresh_row;
      end else if (take_test) begin
        test_due <= 1'b0;
      end

      if (interval_tick && refresh_en)
        interval_due <= 1'b1;
      else if (take_interval)
        interval_due <= 1'b0;
    end
  end

  // ---------------------------------------------------------------- row interval
  // The interval counter is clocked once every PRESCALE cycles.
  logic interval_clk;
  localparam int UNIT_BITS = $clog2(INTERVAL_UNITS + 1);
  localparam logic [UNIT_BITS - 1:0] UNITS_LAST = UNIT_BITS'(INTERVAL_UNITS - 1);
  logic [UNIT_BITS - 1:0] units;

  gamet_refresh_clock_gate interval_gate (
    .clk, .enable(prescale == 4'(PRESCALE - 1)), .gated(interval_clk)
  );

  always_ff @(posedge interval_clk or negedge rst_n) begin
    if (!rst_n)
      units <= '0;
    else if (units == UNITS_LAST)
      units <= '0;
    else
      units <= units + 1'b1;
  end

  assign interval_tick = (prescale == 4'(PRESCALE - 1)) && (units == UNITS_LAST);

  // ---------------------------------------------------------------- sequencer
  // A burst reads the row's four words, waits one cycle while the last one
  // is sensed, and writes the row back. The macro samples the pins one edge
  // after they are set and DOUT is taken one edge after that.
  typedef enum logic [2:0] {
    OPEN, SLEEP, WAKE, READ, SENSE, WRITE
  } state_t;

  state_t     state;
  logic [1:0] step;
  logic [3:0] row;
  logic       row_is_test;
  logic       from_sleep;
  logic [3:0] row_pointer;
  localparam int WAIT_BITS = $clog2(WAIT_LIMIT + 1);
  localparam logic [WAIT_BITS - 1:0] WAIT_LAST = WAIT_BITS'(WAIT_LIMIT - 1);
  logic [WAIT_BITS - 1:0] waited;
  logic [3:0] word [3];
  logic       cpu_read_pins;
  logic       cpu_read_sense;
  logic       burst_read_sense;
  logic [1:0] sense_step;

  logic due;
  logic due_test;
  assign due_test = test_due;
  assign due      = test_due || interval_due;

  // the CPU's request is taken at this edge
  logic accept;
  assign accept = ready && (cpu_we || cpu_re);

  // ---------------------------------------------------------------- sleep
  // In standby the sequencer's clock stops until a row falls due or the CPU
  // leaves standby. The enable is sampled while CLK is low.
  logic core_clk;
  logic core_enable;
  assign core_enable = !(state == SLEEP) || due || !cpu_stby || hold;

  gamet_refresh_clock_gate core_gate (.clk, .enable(core_enable), .gated(core_clk));

  // the row of a burst
  logic [3:0] next_row;
  assign next_row = due_test ? test_row : row_pointer;

  // A due burst starts in a cycle that the CPU leaves idle, or at once from
  // standby, where it begins with the wake-up.
  logic start_burst;
  logic start_wake;
  assign start_burst = (state == OPEN) && due && !hold && (!ready || !(cpu_we || cpu_re));
  assign start_wake  = (state == SLEEP) && due && !hold;

  assign take_test     = (start_burst || start_wake) && due_test;
  assign take_interval = (start_burst || start_wake) && !due_test;

  // idle, with READY low, so that no access starts at the next edge
  assign parked = (state == OPEN) && !ready && hold;

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= OPEN;
      step             <= '0;
      row              <= '0;
      row_is_test      <= 1'b0;
      from_sleep       <= 1'b0;
      row_pointer      <= '0;
      waited           <= '0;
      word[0]          <= '0;
      word[1]          <= '0;
      word[2]          <= '0;
      cpu_read_pins    <= 1'b0;
      cpu_read_sense   <= 1'b0;
      burst_read_sense <= 1'b0;
      sense_step       <= '0;
      cpu_dout         <= '0;
      ready            <= 1'b0;
      we               <= 1'b0;
      re               <= 1'b0;
      a                <= '0;
      cs               <= '0;
      din              <= '0;
      stby             <= 1'b0;
    end else begin
      // DOUT of the read that the macro sampled at the previous edge
      cpu_read_sense   <= cpu_read_pins;
      burst_read_sense <= (state == READ);
      sense_step       <= step;
      if (cpu_read_sense)
        cpu_dout <= dout;
      if (burst_read_sense && sense_step != 2'd3)
        word[sense_step] <= dout;

      cpu_read_pins <= 1'b0;
      we            <= 1'b0;
      re            <= 1'b0;

      case (state)
        OPEN: begin
          if (start_burst) begin
            state       <= READ;
            step        <= 2'd0;
            row         <= next_row;
            row_is_test <= due_test;
            from_sleep  <= 1'b0;
            waited      <= '0;
            re          <= 1'b1;
            a           <= next_row;
            cs          <= 2'd0;
            ready       <= 1'b0;
          end else begin
            if (accept) begin
              we            <= cpu_we;
              re            <= cpu_re && !cpu_we;
              a             <= cpu_a;
              cs            <= cpu_cs;
              din           <= cpu_din;
              cpu_read_pins <= cpu_re && !cpu_we;
            end

            // A due burst waits at most WAIT_LIMIT taken requests, then READY
            // falls for one cycle and the burst takes the next edge.
            if (due && !hold) begin
              waited <= waited + 1'b1;
              if (waited >= WAIT_LAST)
                ready <= 1'b0;
              else
                ready <= 1'b1;
            end else begin
              waited <= '0;
              ready  <= !hold && !cpu_stby;
            end

            // STBY rises only after the cycle of the access that the macro
            // takes at this edge. That edge also loads a CPU read's DOUT,
            // which a stopped core clock would miss.
            if (cpu_stby && !accept && !hold && !we && !re) begin
              state <= SLEEP;
              stby  <= 1'b1;
              ready <= 1'b0;
            end
          end
        end

        SLEEP: begin
          if (due || !cpu_stby || hold) begin
            state      <= WAKE;
            step       <= 2'd0;
            from_sleep  <= start_wake;
            row         <= next_row;
            row_is_test <= due_test;
            stby        <= 1'b0;
          end
        end

        // REF settles for WAKE_CYCLES cycles after STBY falls. READY rises
        // one edge before the first cycle in which a CPU access may reach the
        // pins, because a request is taken at the edge after READY.
        WAKE: begin
          if (from_sleep && step == 2'(WAKE_CYCLES - 1)) begin
            state <= READ;
            step  <= 2'd0;
            re    <= 1'b1;
            a     <= row;
            cs    <= 2'd0;
          end else if (!from_sleep && step == 2'(WAKE_CYCLES - 2)) begin
            state <= OPEN;
            ready <= !hold && !cpu_stby;
          end else begin
            step <= step + 2'd1;
          end
        end

        READ: begin
          if (step == 2'd3) begin
            state <= SENSE;
          end else begin
            step <= step + 2'd1;
            re   <= 1'b1;
            cs   <= step + 2'd1;
          end
        end

        // the last word is sensed in this cycle and taken at the next edge
        SENSE: begin
          state <= WRITE;
          we    <= 1'b1;
          a     <= row;
          for (int g = 0; g < 4; g++) begin
            din[4 * g]     <= word[0][g];
            din[4 * g + 1] <= word[1][g];
            din[4 * g + 2] <= word[2][g];
            din[4 * g + 3] <= dout[g];
          end
        end

        // The macro writes the row in the cycle after this edge, so a burst
        // from standby returns to it through OPEN one edge later.
        WRITE: begin
          if (!row_is_test)
            row_pointer <= row_pointer + 4'd1;
          state      <= OPEN;
          ready      <= !hold && !cpu_stby;
          from_sleep <= 1'b0;
        end

        default: state <= OPEN;
      endcase
    end
  end

endmodule

// ---------------------------------------------------------------------------
// clock gate, enable latched while CLK is low
// ---------------------------------------------------------------------------
module gamet_refresh_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated = clk && enable_latched;
endmodule
