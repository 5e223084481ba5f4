// ---------------------------------------------------------------------------
// gamet_trim_tb.sv  self-checking trim controller bench on the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// case kinds
package gamet_trim_kinds;
  localparam integer TYPICAL   = 0;
  localparam integer NORMAL    = 1;
  localparam integer DEAD_ZERO = 2;
  localparam integer DEAD_ONE  = 3;
  localparam integer INVERTED  = 4;
  localparam integer SETTLING  = 5;
  localparam integer RESTART_A = 6;
  localparam integer RESTART_B = 7;

  function automatic integer special_kind(input integer index);
    case (index)
      0:       special_kind = TYPICAL;
      1:       special_kind = DEAD_ZERO;
      2:       special_kind = DEAD_ONE;
      3:       special_kind = INVERTED;
      4:       special_kind = SETTLING;
      5:       special_kind = RESTART_A;
      default: special_kind = RESTART_B;
    endcase
  endfunction
endpackage

// one controller on its own model die
module gamet_trim_case
  import gamet_trim_kinds::*;
#(
  parameter integer SEED = 1,
  parameter integer KIND = NORMAL
) (
  input  logic        clk,
  output logic        finished,
  output logic [31:0] failures
);

  localparam integer RUN_LIMIT  = 200;
  localparam integer AGE_LIMIT  = 1000;
  localparam integer DRAW_LIMIT = 100;

  // Drawn lines keep 1 mV from every sense threshold, which a settled REF
  // resolves. The settling case sits 0.01 LSB from its thresholds, inside the
  // error that a read one cycle early would see.
  localparam real GUARD_V      = 1.0e-3;
  localparam real SETTLING_LSB  = 0.01;

  // -------------------------------------------------------------- controller
  logic       rst_n;
  logic       start;
  logic [3:0] dout;
  logic [3:0] a;
  logic [1:0] cs;
  logic       re;
  logic [3:0] trim;
  logic [3:0] high_zero;
  logic [3:0] low_one;
  logic       busy;
  logic       done;
  logic       fail;

  gamet_trim trim_logic (
    .clk, .rst_n, .start, .dout, .a, .cs, .re, .trim,
    .high_zero, .low_one, .busy, .done, .fail
  );

  // -------------------------------------------------------------- model die
  logic        writing;
  logic        bench_we;
  logic [3:0]  bench_a;
  logic [15:0] bench_din;
  logic        pin_we;
  logic        pin_re;
  logic [3:0]  pin_a;
  logic [1:0]  pin_cs;
  logic [15:0] pin_din;
  logic [3:0]  pin_trim;

  // Pins move 0.5 ns after the edge, as a CPU launches them.
  assign #0.5 pin_we   = writing ? bench_we  : 1'b0;
  assign #0.5 pin_re   = writing ? 1'b0      : re;
  assign #0.5 pin_a    = writing ? bench_a   : a;
  assign #0.5 pin_cs   = writing ? 2'd0      : cs;
  assign #0.5 pin_din  = bench_din;
  assign #0.5 pin_trim = trim;

  gamet_array #(.SEED(SEED)) array (
    .clk, .we(pin_we), .re(pin_re), .stby(1'b0), .a(pin_a), .cs(pin_cs),
    .din(pin_din), .trim(pin_trim), .dout
  );

  // die figures from the model
  function automatic real die_vdd();
    die_vdd = gamet_model_pkg::VDD_V;
  endfunction

  function automatic real die_offset(input integer group);
    die_offset = array.offset_v[group];
  endfunction

  // -------------------------------------------------------------- reference
  real vdd;
  real lsb;
  real offset    [4];
  real zero_line [16];
  real one_line  [16];

  function automatic real ref_level(input integer code);
    ref_level = vdd / 4.0 + code * vdd / 32.0;
  endfunction

  // word (0, 0) reads 0000: every stored-0 line at or above REF + offset
  function automatic logic reads_zero(input integer code);
    reads_zero = 1'b1;
    for (int g = 0; g < 4; g++)
      if (zero_line[4 * g] < ref_level(code) + offset[g])
        reads_zero = 1'b0;
  endfunction

  // word (0, 1) reads 1111: every stored-1 line below REF + offset
  function automatic logic reads_one(input integer code);
    reads_one = 1'b1;
    for (int g = 0; g < 4; g++)
      if (!(one_line[4 * g + 1] < ref_level(code) + offset[g]))
        reads_one = 1'b0;
  endfunction

  // A search with no passing code returns 0 for h0 and 15 for l1.
  integer expect_high_zero;
  integer expect_low_one;
  integer expect_code;
  logic   expect_fail;

  task automatic expect_result();
    expect_high_zero = 0;
    for (int code = 0; code < 16; code++)
      if (reads_zero(code))
        expect_high_zero = code;
    expect_low_one = 15;
    for (int code = 15; code >= 0; code--)
      if (reads_one(code))
        expect_low_one = code;
    expect_code = $rtoi($ceil((expect_high_zero + expect_low_one) / 2.0));
    expect_fail = !(reads_zero(expect_code) && reads_one(expect_code));
  endtask

  // -------------------------------------------------------------- line levels
  integer draw_state;

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * $dist_uniform(draw_state, 0, 1000000) / 1.0e6;
  endfunction

  function automatic logic clear_of_thresholds(input real guard);
    clear_of_thresholds = 1'b1;
    for (int g = 0; g < 4; g++)
      for (int code = 0; code < 16; code++) begin
        if ($abs(zero_line[4 * g] - ref_level(code) - offset[g]) < guard)
          clear_of_thresholds = 1'b0;
        if ($abs(one_line[4 * g + 1] - ref_level(code) - offset[g]) < guard)
          clear_of_thresholds = 1'b0;
      end
  endfunction

  // Regimes: full swing, stored 0 partial (h0 moves), stored 1 partial
  // (l1 moves), both partial. Each group draws its own lines.
  task automatic draw_lines(output logic drawn);
    integer regime;
    regime = SEED % 4;
    drawn  = 1'b0;
    for (int attempt = 0; attempt < DRAW_LIMIT && !drawn; attempt++) begin
      for (int g = 0; g < 4; g++) begin
        if (regime == 1 || regime == 3)
          zero_line[4 * g] = uniform(0.50 * vdd, 0.75 * vdd);
        else
          zero_line[4 * g] = uniform(vdd - lsb, vdd);
        if (regime == 2 || regime == 3)
          one_line[4 * g + 1] = uniform(0.15 * vdd, 0.45 * vdd);
        else
          one_line[4 * g + 1] = uniform(0.0, 0.5 * lsb);
      end
      drawn = clear_of_thresholds(GUARD_V);
    end
  endtask

  task automatic set_case_lines(output logic ready);
    ready = 1'b1;
    for (int g = 0; g < 4; g++) begin
      zero_line[4 * g]     = vdd - 0.3 * lsb;
      one_line[4 * g + 1]  = 0.2 * lsb;
    end

    case (KIND)
      NORMAL: draw_lines(ready);

      // a read device that always conducts
      DEAD_ZERO: zero_line[8] = 0.02;

      // a read path that never discharges
      DEAD_ONE: one_line[5] = vdd;

      INVERTED:
        for (int g = 0; g < 4; g++) begin
          zero_line[4 * g]    = 0.42 * vdd;
          one_line[4 * g + 1] = 0.62 * vdd;
        end

      SETTLING:
        for (int g = 0; g < 4; g++) begin
          zero_line[4 * g]    = ref_level(10) + offset[g] + SETTLING_LSB * lsb;
          one_line[4 * g + 1] = ref_level(5)  + offset[g] - SETTLING_LSB * lsb;
        end

      RESTART_A, RESTART_B:
        for (int g = 0; g < 4; g++) begin
          zero_line[4 * g]    = ref_level(12) + offset[g] + (0.3 + 0.1 * g) * lsb;
          one_line[4 * g + 1] = ref_level(3)  + offset[g] - (0.3 + 0.1 * g) * lsb;
        end

      default: ;
    endcase

    // The typical case keeps the model's own lines.
    if (KIND != TYPICAL)
      for (int g = 0; g < 4; g++) begin
        array.set_lines(4 * g,     zero_line[4 * g], one_line[4 * g + 1]);
        array.set_lines(4 * g + 1, zero_line[4 * g], one_line[4 * g + 1]);
      end
  endtask

  // -------------------------------------------------------------- read timing
  // A read that the array registers at an edge must come at least two edges
  // after the code changed, so that one whole cycle idles between them.
  integer     trim_age;
  logic [3:0] trim_before;
  integer     early_reads;
  integer     stray_reads;

  initial begin
    trim_age    = AGE_LIMIT;
    trim_before = 4'd8;
    early_reads = 0;
    stray_reads = 0;
  end

  always @(posedge clk) begin
    if (trim !== trim_before)
      trim_age = 1;
    else if (trim_age < AGE_LIMIT)
      trim_age = trim_age + 1;
    trim_before = trim;
    if (!writing && re === 1'b1) begin
      if (trim_age < 2)
        early_reads = early_reads + 1;
      if (a !== 4'd0 || cs[1] !== 1'b0)
        stray_reads = stray_reads + 1;
    end
  end

  // -------------------------------------------------------------- sequences
  // The bench drives and samples at the falling edge, clear of the
  // controller's own edge.
  task automatic write_checkerboard();
    writing = 1'b1;
    for (int row = 0; row < 16; row++) begin
      @(negedge clk);
      bench_we  = 1'b1;
      bench_a   = row[3:0];
      bench_din = row[0] ? 16'h5555 : 16'hAAAA;
    end
    @(negedge clk);
    bench_we = 1'b0;
    @(negedge clk);
    writing = 1'b0;
  endtask

  // Cycles from the start pulse to done, or RUN_LIMIT if done never rises.
  // A restart pulses start again `restart_after` cycles into the run, and the
  // count then runs from the second pulse.
  task automatic run_trim(input integer restart_after, output integer cycles);
    logic restarted;
    restarted = 1'b0;
    @(negedge clk);
    start  = 1'b1;
    cycles = 0;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (done !== 1'b1 && cycles < RUN_LIMIT) begin
      @(negedge clk);
      cycles = cycles + 1;
      if (cycles == restart_after && !restarted) begin
        restarted = 1'b1;
        start     = 1'b1;
        @(negedge clk);
        start     = 1'b0;
        cycles    = 1;
      end
    end
  endtask

  integer errors;

  task automatic compare_result(input integer cycles);
    if (cycles >= RUN_LIMIT)
      errors = errors + 1;
    if (high_zero !== expect_high_zero[3:0])
      errors = errors + 1;
    if (low_one !== expect_low_one[3:0])
      errors = errors + 1;
    if (trim !== expect_code[3:0])
      errors = errors + 1;
    if (fail !== expect_fail)
      errors = errors + 1;
    if (busy !== 1'b0)
      errors = errors + 1;
  endtask

  function automatic string case_name();
    case (KIND)
      TYPICAL:   case_name = "typical";
      NORMAL:    case_name = $sformatf("normal_%02d", SEED);
      DEAD_ZERO: case_name = "dead_zero";
      DEAD_ONE:  case_name = "dead_one";
      INVERTED:  case_name = "inverted";
      SETTLING:  case_name = "settling";
      RESTART_A: case_name = "restart_a";
      RESTART_B: case_name = "restart_b";
      default:   case_name = "unknown";
    endcase
  endfunction

  // -------------------------------------------------------------- case
  integer first_cycles;
  integer cycles;
  logic   ready;

  initial begin
    finished   = 1'b0;
    failures   = '0;
    errors     = 0;
    draw_state = SEED * 7919 + 17;
    rst_n      = 1'b0;
    start      = 1'b0;
    writing    = 1'b1;
    bench_we   = 1'b0;
    bench_a    = 4'd0;
    bench_din  = 16'd0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    vdd = die_vdd();
    lsb = vdd / 32.0;
    for (int g = 0; g < 4; g++)
      offset[g] = die_offset(g);
    set_case_lines(ready);
    if (!ready)
      errors = errors + 1;
    expect_result();

    // The typical die's result is the architecture's (section 7): both
    // searches clip and the code is mid rail.
    if (KIND == TYPICAL) begin
      expect_high_zero = 15;
      expect_low_one   = 0;
      expect_code      = 8;
      expect_fail      = 1'b0;
    end

    write_checkerboard();
    run_trim(0, first_cycles);
    compare_result(first_cycles);

    // A restart must run a whole search again from the second pulse.
    if (KIND == RESTART_A || KIND == RESTART_B) begin
      run_trim(KIND == RESTART_A ? 8 : 20, cycles);
      compare_result(cycles);
      if (cycles != first_cycles)
        errors = errors + 1;
    end else begin
      cycles = first_cycles;
    end

    errors   = errors + early_reads + stray_reads;
    failures = errors;
    $display("case %s seed %0d: h0 %0d/%0d l1 %0d/%0d code %0d/%0d fail %0d/%0d cycles %0d/%0d early %0d stray %0d failures %0d",
             case_name(), SEED, high_zero, expect_high_zero, low_one, expect_low_one,
             trim, expect_code, fail, expect_fail, cycles, first_cycles,
             early_reads, stray_reads, errors);
    finished = 1'b1;
  end

endmodule


// every case in parallel on one clock
module gamet_trim_tb;

  import gamet_trim_kinds::*;

  localparam integer DIES        = 24;
  localparam integer SPECIALS    = 7;
  localparam integer CASES       = DIES + SPECIALS;
  localparam integer CYCLE_LIMIT = 2000;

  logic                clk;
  logic [CASES-1:0]    finished;
  logic [32*CASES-1:0] counts;

  initial begin
    clk = 1'b0;
    forever #20 clk = ~clk;
  end

  for (genvar die = 0; die < DIES; die++) begin : normal
    gamet_trim_case #(.SEED(die + 1), .KIND(NORMAL)) run (
      .clk, .finished(finished[die]), .failures(counts[32 * die +: 32])
    );
  end

  for (genvar index = 0; index < SPECIALS; index++) begin : special
    gamet_trim_case #(.SEED(101 + index), .KIND(special_kind(index))) run (
      .clk, .finished(finished[DIES + index]),
      .failures(counts[32 * (DIES + index) +: 32])
    );
  end

  integer total;

  initial begin
    for (int cycle = 0; cycle < CYCLE_LIMIT && finished !== {CASES{1'b1}}; cycle++)
      @(posedge clk);
    if (finished !== {CASES{1'b1}}) begin
      $display("bench stopped at %0d cycles with cases unfinished", CYCLE_LIMIT);
      $finish;
    end
    total = 0;
    for (int index = 0; index < CASES; index++)
      total = total + counts[32 * index +: 32];
    $display("cases = %0d", CASES);
    $display("failures = %0d", total);
    $finish;
  end

endmodule
