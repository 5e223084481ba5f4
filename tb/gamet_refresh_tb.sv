// ---------------------------------------------------------------------------
// gamet_refresh_tb.sv  self-checking refresh sequencer bench on the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// one control top on its own model die under random CPU traffic
module gamet_refresh_case #(
  parameter integer SEED    = 1,
  parameter bit     REFRESH = 1'b1,
  parameter integer CYCLES  = 80000
) (
  input  logic        clk,
  output logic        finished,
  output logic [31:0] failures,
  output logic [31:0] lost
);

  localparam real    PERIOD_NS     = 40.0;
  localparam integer TAIL          = 200;
  localparam integer STALL_LIMIT   = 40;
  localparam integer TEST_LIMIT    = 24;
  localparam integer TRIM_LIMIT    = 120;
  localparam integer HOT_ROWS      = 4;
  localparam integer READ_QUEUE    = 4;

  // A row is due every 16 N cycles, a due burst waits at most W requests,
  // and the write-back comes at most 16 cycles after the burst could start
  // (a wake-up, or a test burst ahead of it, included). A row that falls due
  // in test mode also waits for the trim, whose cycles are added to its limit.
  localparam integer ROW_INTERVAL  = 400;
  localparam integer WAIT_LIMIT    = 4;
  localparam integer GAP_LIMIT     = 16 * ROW_INTERVAL + WAIT_LIMIT + 16;

  // -------------------------------------------------------------- control top
  logic        rst_n;
  logic        cpu_we;
  logic        cpu_re;
  logic [3:0]  cpu_a;
  logic [1:0]  cpu_cs;
  logic [15:0] cpu_din;
  logic        cpu_stby;
  logic        ready;
  logic [3:0]  cpu_dout;
  logic        refresh_en;
  logic [3:0]  refresh_row;
  logic        refresh_now;
  logic        we;
  logic        re;
  logic [3:0]  a;
  logic [1:0]  cs;
  logic [15:0] din;
  logic        stby;
  logic [3:0]  trim;
  logic [3:0]  dout;
  logic        test_mode;
  logic        trim_start;
  logic        trim_busy;
  logic        trim_done;
  logic        trim_fail;
  logic [3:0]  trim_high_zero;
  logic [3:0]  trim_low_one;

  gamet_ctrl #(.ROW_INTERVAL(ROW_INTERVAL), .WAIT_LIMIT(WAIT_LIMIT)) ctrl (
    .clk, .rst_n,
    .cpu_we, .cpu_re, .cpu_a, .cpu_cs, .cpu_din, .cpu_stby, .ready, .cpu_dout,
    .refresh_en, .refresh_row, .refresh_now,
    .test_mode, .trim_start,
    .trim_busy, .trim_done, .trim_fail, .trim_high_zero, .trim_low_one,
    .we, .re, .a, .cs, .din, .stby, .trim, .dout
  );

  // -------------------------------------------------------------- model die
  logic        pin_we;
  logic        pin_re;
  logic [3:0]  pin_a;
  logic [1:0]  pin_cs;
  logic [15:0] pin_din;
  logic        pin_stby;
  logic [3:0]  pin_trim;

  // Pins move 0.5 ns after the edge, as flip-flops launch them.
  assign #0.5 pin_we   = we;
  assign #0.5 pin_re   = re;
  assign #0.5 pin_a    = a;
  assign #0.5 pin_cs   = cs;
  assign #0.5 pin_din  = din;
  assign #0.5 pin_stby = stby;
  assign #0.5 pin_trim = trim;

  gamet_array #(.SEED(SEED)) array (
    .clk, .we(pin_we), .re(pin_re), .stby(pin_stby), .a(pin_a), .cs(pin_cs),
    .din(pin_din), .trim(pin_trim), .dout
  );

  localparam real THRESHOLD_V = gamet_model_pkg::READ_THRESHOLD_V;

  // -------------------------------------------------------------- counts
  // activity
  integer cycle;
  integer reads;
  integer writes;
  integer held;
  integer late;
  integer standbys;
  integer bursts;
  integer wake_bursts;
  integer test_bursts;
  integer preempts;
  integer max_gap;
  integer test_sessions;

  // failures
  integer misreads;
  integer cells_low;
  integer dropped;
  integer stray;
  integer broken;
  integer replaced;
  integer unwoken;
  integer early_stby;
  integer asleep_access;
  integer writeback;
  integer stalled;
  integer test_missed;
  integer late_refresh;
  integer unknown;
  integer unexercised;
  integer trim_wrong;

  // -------------------------------------------------------------- CPU's view
  logic [15:0] shadow [16];
  integer      last_restore [16];
  logic        started;
  logic        taken;
  logic        request_held;

  // reads on their way to cpu_dout
  logic [3:0]  read_expect [READ_QUEUE];
  integer      read_load   [READ_QUEUE];
  logic        read_late   [READ_QUEUE];
  integer      read_head;
  integer      read_count;
  logic        watching;
  logic        watch_late;
  logic        watch_replaced;
  logic        watch_burst;
  logic [3:0]  watch_value;

  // refresh_now pulse waiting for its burst
  logic        test_waiting;
  logic [3:0]  test_row_due;
  integer      test_cycle;

  // test mode: while the trim logic is busy, accesses that neither the CPU
  // nor a burst in progress explains are its reads; cycles in test mode are
  // added to each row's limit. trim_busy is taken at the falling edge, as it
  // stood when the access was put on the pins.
  logic        testing;
  logic        busy_seen;
  integer      allowance [16];
  integer      session_from;

  function automatic logic [3:0] word_of(input logic [15:0] row_bits, input logic [1:0] select);
    for (int g = 0; g < 4; g++)
      word_of[g] = row_bits[4 * g + select];
  endfunction

  // -------------------------------------------------------------- macro edge
  // CPU access the macro must register at the next edge
  logic        cpu_due;
  logic        due_write;
  logic [3:0]  due_a;
  logic [1:0]  due_cs;
  logic [15:0] due_din;

  // burst in progress: 1 to 3 next read, 4 sense cycle, 5 write-back
  integer      burst_step;
  logic [3:0]  burst_row;
  integer      low_edges;
  logic        last_access;

  // Icarus 13 can return 1 from $isunknown of a known concatenation.
  function automatic logic known(input logic [3:0] bits);
    known = 1'b1;
    for (int index = 0; index < 4; index++)
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1)
        known = 1'b0;
  endfunction

  // A row last restored before an open test session may also wait for it.
  function automatic integer session_wait(input logic [3:0] row);
    session_wait = (session_from >= 0 && last_restore[row] < session_from)
                   ? cycle - session_from : 0;
  endfunction

  task automatic restore(input logic [3:0] row);
    if (cycle - last_restore[row] > max_gap)
      max_gap = cycle - last_restore[row];
    if (cycle - last_restore[row] > GAP_LIMIT + allowance[row] + session_wait(row))
      late_refresh = late_refresh + 1;
    last_restore[row] = cycle;
    allowance[row]    = 0;
  endtask

  // An access that no CPU request explains opens a burst or is stray. While
  // the trim logic is busy a read is its own and a write is stray, so a
  // burst that started there shows as a stray write-back.
  task automatic other_access(input logic reading);
    if (testing && busy_seen) begin
      if (!reading)
        stray = stray + 1;
    end else if (reading && pin_cs == 2'd0) begin
      burst_step = 1;
      burst_row  = pin_a;
      bursts     = bursts + 1;
      if (low_edges <= 4)
        wake_bursts = wake_bursts + 1;
      if (request_held)
        preempts = preempts + 1;
      if (watching)
        watch_burst = 1'b1;
      if (test_waiting && pin_a == test_row_due) begin
        test_waiting = 1'b0;
        test_bursts  = test_bursts + 1;
      end
    end else begin
      stray = stray + 1;
    end
  endtask

  always @(posedge clk) begin : macro_edge
    logic writing;
    logic reading;
    logic access;

    if (started) begin
      cycle = cycle + 1;

      if (!known({pin_we, pin_re, pin_stby, ready}))
        unknown = unknown + 1;
      // the CPU's requests wait while the trim logic holds the pins
      if (testing && busy_seen && ready !== 1'b0)
        trim_wrong = trim_wrong + 1;
      writing = pin_we === 1'b1 && pin_stby === 1'b0;
      reading = !writing && pin_re === 1'b1 && pin_stby === 1'b0;
      access  = writing || reading;
      if ((pin_we === 1'b1 || pin_re === 1'b1) && pin_stby !== 1'b0)
        asleep_access = asleep_access + 1;

      // STBY must stay low to the end of an access's cycle, and low for two
      // edges ahead of any access
      if (last_access && pin_stby !== 1'b0)
        early_stby = early_stby + 1;
      if (access && low_edges < 2)
        unwoken = unwoken + 1;

      // who owns this edge
      if (cpu_due) begin
        cpu_due = 1'b0;
        if (burst_step != 0) begin
          broken     = broken + 1;
          burst_step = 0;
        end
        if (access && writing == due_write && pin_a == due_a
            && (due_write ? pin_din == due_din : pin_cs == due_cs)) begin
          if (due_write)
            restore(pin_a);
        end else begin
          dropped = dropped + 1;
          if (access)
            other_access(reading);
        end
      end else if (burst_step != 0) begin
        if (burst_step <= 3 && reading && pin_a == burst_row && pin_cs == burst_step[1:0]) begin
          burst_step = burst_step + 1;
        end else if (burst_step == 4 && !access) begin
          burst_step = 5;
        end else if (burst_step == 5 && writing && pin_a == burst_row) begin
          if (pin_din !== shadow[burst_row])
            writeback = writeback + 1;
          restore(burst_row);
          burst_step = 0;
        end else begin
          broken     = broken + 1;
          burst_step = 0;
          if (access)
            other_access(reading);
        end
      end else if (access) begin
        other_access(reading);
      end

      last_access = access;
      low_edges = pin_stby === 1'b0 ? low_edges + 1 : 0;

      // the CPU's request is taken at this edge
      if (cpu_we || cpu_re) begin
        if (ready === 1'b1) begin
          taken     = 1'b1;
          cpu_due   = 1'b1;
          due_write = cpu_we;
          due_a     = cpu_a;
          due_cs    = cpu_cs;
          due_din   = cpu_din;
          if (request_held)
            held = held + 1;
          request_held = 1'b0;
          if (cpu_we) begin
            shadow[cpu_a] = cpu_din;
            writes        = writes + 1;
          end else begin
            read_expect[(read_head + read_count) % READ_QUEUE] = word_of(shadow[cpu_a], cpu_cs);
            read_load[(read_head + read_count) % READ_QUEUE]   = cycle + 2;
            read_late[(read_head + read_count) % READ_QUEUE]   = 1'b0;
            read_count = read_count + 1;
            reads      = reads + 1;
          end
        end else begin
          request_held = 1'b1;
        end
      end

      if (test_waiting && cycle - test_cycle > TEST_LIMIT) begin
        test_missed  = test_missed + 1;
        test_waiting = 1'b0;
      end
    end
  end

  always @(negedge clk)
    busy_seen = trim_busy === 1'b1;

  // -------------------------------------------------------------- cells
  // Every stored 1 of a row must still be above the read threshold at the
  // edge that writes the row again.
  task automatic check_row(input integer row, input real at_s);
    for (int column = 0; column < 16; column++)
      if (array.stored[16 * row + column] === 1'b1
          && array.cell_sn(16 * row + column, at_s) < THRESHOLD_V)
        cells_low = cells_low + 1;
  endtask

  always @(negedge clk) begin : before_write
    if (started && pin_we === 1'b1 && pin_stby === 1'b0)
      check_row(pin_a, ($realtime + PERIOD_NS / 2.0) * 1.0e-9);
  end

  // -------------------------------------------------------------- cpu_dout
  // A read's word is valid from the second edge after the edge that took it
  // and must hold until the next read's word replaces it.
  always @(negedge clk) begin : dout_check
    if (started) begin
      if (read_count > 0 && cycle >= read_load[read_head]) begin
        if (watching && watch_late && watch_burst && !watch_replaced)
          late = late + 1;
        if (cpu_dout !== read_expect[read_head])
          misreads = misreads + 1;
        watching       = 1'b1;
        watch_late     = read_late[read_head];
        watch_replaced = 1'b0;
        watch_burst    = 1'b0;
        watch_value    = cpu_dout;
        read_head      = (read_head + 1) % READ_QUEUE;
        read_count     = read_count - 1;
      end else if (watching && cpu_dout !== watch_value && !watch_replaced) begin
        replaced       = replaced + 1;
        watch_replaced = 1'b1;
      end
    end
  end

  // -------------------------------------------------------------- traffic
  integer traffic;

  function automatic integer draw(input integer low, input integer high);
    draw = $dist_uniform(traffic, low, high);
  endfunction

  // drive a request at the falling edge and hold it until an edge takes it
  task automatic request(input logic write, input integer row, input integer select,
                         input logic [15:0] data);
    integer waited;
    cpu_we  = write;
    cpu_re  = !write;
    cpu_a   = row[3:0];
    cpu_cs  = select[1:0];
    cpu_din = data;
    waited  = 0;
    taken   = 1'b0;
    while (!taken && waited < 4 * STALL_LIMIT) begin
      @(negedge clk);
      waited = waited + 1;
      if (!taken && waited == STALL_LIMIT)
        stalled = stalled + 1;
    end
    taken  = 1'b0;
    cpu_we = 1'b0;
    cpu_re = 1'b0;
  endtask

  // idle runs and standby end with the traffic
  task automatic idle(input integer count);
    for (int index = 0; index < count && cycle < CYCLES - TAIL; index++)
      @(negedge clk);
  endtask

  // A long run keeps a due burst waiting until READY falls.
  task automatic read_run();
    integer count;
    integer wait_cycles;
    count = draw(0, 9) < 3 ? draw(8, 40) : draw(1, 6);
    for (int index = 0; index < count; index++) begin
      request(1'b0, draw(0, 15), draw(0, 3), 16'd0);
      // sometimes the CPU samples DOUT many cycles later
      if (draw(0, 99) < 15) begin
        read_late[(read_head + read_count - 1) % READ_QUEUE] = 1'b1;
        wait_cycles = draw(3, 60);
        idle(wait_cycles);
      end
    end
  endtask

  task automatic write_one();
    integer row;
    row = draw(0, 99) < 97 ? draw(0, HOT_ROWS - 1) : draw(0, 15);
    request(1'b1, row, draw(0, 3), 16'($dist_uniform(traffic, 0, 65535)));
  endtask

  task automatic standby();
    integer kind;
    integer length;
    kind = draw(0, 99);
    if (kind < 30)
      length = draw(1, 6);
    else if (kind < 80)
      length = draw(7, 300);
    else
      length = draw(300, 4000);
    standbys = standbys + 1;
    cpu_stby = 1'b1;
    idle(length);
    cpu_stby = 1'b0;
    // half the time a read waits at the pins while REF wakes
    if (draw(0, 1) == 1)
      request(1'b0, draw(0, 15), draw(0, 3), 16'd0);
  endtask

  // one refresh_now pulse on a random row, whose burst is then awaited
  task automatic pulse_now();
    refresh_row = 4'(draw(0, 15));
    refresh_now = 1'b1;
    @(negedge clk);
    refresh_now  = 1'b0;
    test_waiting = 1'b1;
    test_row_due = refresh_row;
    test_cycle   = cycle;
  endtask

  // Half the pulses are followed by a run of back-to-back reads, so that the
  // burst that falls due must take the macro from a busy CPU.
  task automatic pulse_refresh();
    integer count;
    pulse_now();
    if (draw(0, 1) == 1) begin
      count = draw(8, 20);
      for (int index = 0; index < count; index++)
        request(1'b0, draw(0, 15), draw(0, 3), 16'd0);
    end
  endtask

  // A tester writes the checkerboard to row 0 and takes test mode, either at
  // once, with the write on its way to the macro, or a few cycles after a
  // refresh_now pulse, while the burst it starts is in progress. It pulses
  // trim_start before the trim logic has the pins. When the trim is done it
  // leaves test mode and reads at once. A good die trims to code 8 with
  // h0 = 15 and l1 = 0.
  task automatic test_session();
    integer waited;
    test_sessions = test_sessions + 1;
    request(1'b1, 0, 0, 16'hAAAA);
    if (REFRESH && !test_waiting && draw(0, 1) == 1) begin
      pulse_now();
      repeat (draw(2, 5)) @(negedge clk);
    end
    testing       = 1'b1;
    test_mode     = 1'b1;
    trim_start    = 1'b1;
    session_from  = cycle;
    @(negedge clk);
    trim_start = 1'b0;
    waited     = 1;
    // a done left from the session before stays high until this start
    while (trim_busy !== 1'b1 && waited < TRIM_LIMIT) begin
      @(negedge clk);
      waited = waited + 1;
    end
    while (!(trim_done === 1'b1 && trim_busy === 1'b0) && waited < TRIM_LIMIT) begin
      @(negedge clk);
      waited = waited + 1;
    end
    if (trim_done !== 1'b1 || trim_busy !== 1'b0 || trim_fail !== 1'b0 || trim !== 4'd8
        || trim_high_zero !== 4'd15 || trim_low_one !== 4'd0)
      trim_wrong = trim_wrong + 1;
    testing   = 1'b0;
    test_mode = 1'b0;
    request(1'b0, draw(0, 15), draw(0, 3), 16'd0);
    // every row not restored since the session began, and a test burst
    // still waiting, may wait for the whole session and the hand-back
    for (int row = 0; row < 16; row++)
      if (last_restore[row] < session_from)
        allowance[row] = allowance[row] + (cycle - session_from);
    if (test_waiting)
      test_cycle = test_cycle + (cycle - session_from);
    session_from = -1;
  endtask

  task automatic run_traffic();
    integer kind;
    while (cycle < CYCLES - TAIL) begin
      kind = draw(0, 99);
      if (kind < 50)
        read_run();
      else if (kind < 60)
        write_one();
      else if (kind < 85)
        idle(draw(0, 9) == 0 ? draw(50, 1500) : draw(1, 20));
      else if (kind < 97)
        standby();
      else if (kind < 99 && REFRESH && !test_waiting)
        pulse_refresh();
      else if (kind == 99 && !test_waiting)
        test_session();
    end
  endtask

  // -------------------------------------------------------------- case
  function automatic string case_name();
    if (REFRESH)
      case_name = $sformatf("refresh_%02d", SEED);
    else
      case_name = $sformatf("off_%02d", SEED);
  endfunction

  integer retention_cycles;
  integer data_lost;
  integer protocol;

  initial begin
    finished      = 1'b0;
    failures      = '0;
    lost          = '0;
    traffic       = SEED * 7919 + 17;
    started       = 1'b0;
    taken         = 1'b0;
    request_held  = 1'b0;
    cycle         = 0;
    reads         = 0;
    writes        = 0;
    held          = 0;
    late          = 0;
    standbys      = 0;
    bursts        = 0;
    wake_bursts   = 0;
    test_bursts   = 0;
    preempts      = 0;
    max_gap       = 0;
    test_sessions = 0;
    misreads      = 0;
    cells_low     = 0;
    dropped       = 0;
    stray         = 0;
    broken        = 0;
    replaced      = 0;
    unwoken       = 0;
    early_stby    = 0;
    asleep_access = 0;
    writeback     = 0;
    stalled       = 0;
    test_missed   = 0;
    late_refresh  = 0;
    unknown       = 0;
    unexercised   = 0;
    trim_wrong    = 0;
    testing       = 1'b0;
    busy_seen     = 1'b0;
    session_from  = -1;
    read_head     = 0;
    read_count    = 0;
    watching      = 1'b0;
    watch_late    = 1'b0;
    watch_replaced = 1'b0;
    watch_burst   = 1'b0;
    watch_value   = '0;
    test_waiting  = 1'b0;
    test_row_due  = '0;
    test_cycle    = 0;
    cpu_due       = 1'b0;
    burst_step    = 0;
    burst_row     = '0;
    low_edges     = 0;
    last_access   = 1'b0;
    for (int row = 0; row < 16; row++) begin
      shadow[row]       = '0;
      last_restore[row] = 0;
      allowance[row]    = 0;
    end

    rst_n       = 1'b0;
    cpu_we      = 1'b0;
    cpu_re      = 1'b0;
    cpu_a       = '0;
    cpu_cs      = '0;
    cpu_din     = '0;
    cpu_stby    = 1'b0;
    refresh_en  = REFRESH;
    refresh_row = '0;
    refresh_now = 1'b0;
    test_mode   = 1'b0;
    trim_start  = 1'b0;
    repeat (2) @(negedge clk);
    rst_n   = 1'b1;
    started = 1'b1;

    // fill every row, then random traffic
    for (int row = 0; row < 16; row++)
      request(1'b1, row, 0, 16'($dist_uniform(traffic, 0, 65535)));
    run_traffic();
    while (cycle < CYCLES)
      @(negedge clk);

    // cells and refresh gaps at the last edge
    for (int row = 0; row < 16; row++) begin
      check_row(row, ($realtime - PERIOD_NS / 2.0) * 1.0e-9);
      if (REFRESH && cycle - last_restore[row] > GAP_LIMIT + allowance[row])
        late_refresh = late_refresh + 1;
    end

    retention_cycles = 2147483647;
    for (int index = 0; index < 256; index++)
      if (array.cell_retention(index, THRESHOLD_V) / (PERIOD_NS * 1.0e-9) < retention_cycles)
        retention_cycles = $rtoi(array.cell_retention(index, THRESHOLD_V) / (PERIOD_NS * 1.0e-9));

    // A case that never met a situation has not tested it.
    if (standbys == 0 || reads == 0 || writes == 0 || held == 0 || test_sessions == 0)
      unexercised = unexercised + 1;
    if (REFRESH && (bursts == 0 || wake_bursts == 0 || test_bursts == 0 || late == 0
                    || preempts == 0))
      unexercised = unexercised + 1;

    // Without refresh a row may go unrestored for the whole run.
    if (!REFRESH)
      late_refresh = 0;
    data_lost = misreads + cells_low + writeback;
    protocol  = dropped + stray + broken + replaced + unwoken + early_stby + asleep_access
                + stalled + test_missed + late_refresh + unknown + unexercised + trim_wrong;
    if (REFRESH) begin
      failures = data_lost + protocol;
      lost     = 0;
    end else begin
      failures = protocol;
      lost     = data_lost;
    end

    $display({"case %s seed %0d refresh %0d: cycles %0d reads %0d writes %0d held %0d",
              " late %0d standbys %0d bursts %0d wake_bursts %0d test_bursts %0d",
              " preempts %0d test_sessions %0d max_gap %0d retention %0d misreads %0d",
              " cells_low %0d writeback %0d dropped %0d stray %0d broken %0d replaced %0d",
              " unwoken %0d early_stby %0d asleep_access %0d stalled %0d test_missed %0d",
              " late_refresh %0d unknown %0d unexercised %0d trim_wrong %0d failures %0d",
              " lost %0d"},
             case_name(), SEED, REFRESH, cycle, reads, writes, held,
             late, standbys, bursts, wake_bursts, test_bursts,
             preempts, test_sessions, max_gap, retention_cycles, misreads,
             cells_low, writeback, dropped, stray, broken, replaced,
             unwoken, early_stby, asleep_access, stalled, test_missed,
             late_refresh, unknown, unexercised, trim_wrong, failures,
             lost);
    finished = 1'b1;
  end

endmodule


// every case in parallel on one clock
module gamet_refresh_tb #(
  parameter integer DIES     = 8,
  parameter integer OFF_DIES = 2,
  parameter integer CYCLES   = 80000
);

  localparam integer CASES       = DIES + OFF_DIES;
  localparam integer CYCLE_LIMIT = CYCLES + 2000;

  logic                clk;
  logic [CASES-1:0]    finished;
  logic [32*CASES-1:0] failure_counts;
  logic [32*CASES-1:0] lost_counts;

  initial begin
    clk = 1'b0;
    forever #20 clk = ~clk;
  end

  for (genvar die = 0; die < DIES; die++) begin : with_refresh
    gamet_refresh_case #(.SEED(die + 1), .REFRESH(1'b1), .CYCLES(CYCLES)) run (
      .clk, .finished(finished[die]),
      .failures(failure_counts[32 * die +: 32]), .lost(lost_counts[32 * die +: 32])
    );
  end

  for (genvar die = 0; die < OFF_DIES; die++) begin : without_refresh
    gamet_refresh_case #(.SEED(die + 1), .REFRESH(1'b0), .CYCLES(CYCLES)) run (
      .clk, .finished(finished[DIES + die]),
      .failures(failure_counts[32 * (DIES + die) +: 32]),
      .lost(lost_counts[32 * (DIES + die) +: 32])
    );
  end

  integer total_failures;
  integer total_lost;

  initial begin
    for (int cycle = 0; cycle < CYCLE_LIMIT && finished !== {CASES{1'b1}}; cycle++)
      @(posedge clk);
    if (finished !== {CASES{1'b1}}) begin
      $display("bench stopped at %0d cycles with cases unfinished", CYCLE_LIMIT);
      $finish;
    end
    total_failures = 0;
    total_lost     = 0;
    for (int index = 0; index < CASES; index++) begin
      total_failures = total_failures + failure_counts[32 * index +: 32];
      total_lost     = total_lost + lost_counts[32 * index +: 32];
    end
    $display("cases = %0d", CASES);
    $display("cycles = %0d", CYCLES);
    $display("failures = %0d", total_failures);
    $display("lost_without_refresh = %0d", total_lost);
    $finish;
  end

endmodule
