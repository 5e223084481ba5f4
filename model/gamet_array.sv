// ---------------------------------------------------------------------------
// gamet_array.sv  real-number model of the 16 x 16 array
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
// The package and its parameter include are found through -I model.
`include "gamet_model_pkg.sv"

module gamet_array #(parameter integer SEED = 1) (
  input  logic        clk,
  input  logic        we, re, stby,
  input  logic [3:0]  a,
  input  logic [1:0]  cs,
  input  logic [15:0] din,
  input  logic [3:0]  trim,
  output logic [3:0]  dout);

  import gamet_model_pkg::*;

  // ---------------------------------------------------------------- die
  // Each cell draws its written level and its leakage factor, and each group
  // its sense offset, from one generator seeded by SEED.
  real    written_one [0:255];
  real    leak_scale  [0:255];
  real    offset_v    [0:3];
  logic   stored      [0:255];
  real    write_time  [0:255];

  real    forced_zero [0:15];
  real    forced_one  [0:15];
  logic   forced      [0:15];

  integer seed;

  initial begin : draw
    integer index;
    seed = SEED;
    for (index = 0; index < 256; index = index + 1) begin
      written_one[index] = SN_ONE_V + SN_ONE_SIGMA_V * $dist_normal(seed, 0, 1000000) / 1.0e6;
      leak_scale[index]  = $exp(LEAK_SIGMA_LN * $dist_normal(seed, 0, 1000000) / 1.0e6);
      stored[index]      = 1'b0;
      write_time[index]  = 0.0;
    end
    for (index = 0; index < 4; index = index + 1)
      offset_v[index] = OFFSET_MEAN_V
                        + OFFSET_SIGMA_V * $dist_normal(seed, 0, 1000000) / 1.0e6;
    for (index = 0; index < 16; index = index + 1) begin
      forced[index]      = 1'b0;
      forced_zero[index] = VDD_V;
      forced_one[index]  = 0.0;
    end
  end

  function automatic real now_s();
    return $realtime * 1.0e-9;
  endfunction

  // cell(row, column) has index 16 x row + column
  function automatic real cell_sn(input integer index, input real t);
    if (!stored[index]) return SN_ZERO_V;
    return sn_after(written_one[index], leak_scale[index], t - write_time[index]);
  endfunction

  function automatic real cell_retention(input integer index, input real threshold);
    return retention_time(written_one[index], leak_scale[index], threshold);
  endfunction

  // ---------------------------------------------------------------- line override
  task set_lines(input integer column, input real zero_v, input real one_v);
    forced_zero[column] = zero_v;
    forced_one[column]  = one_v;
    forced[column]      = 1'b1;
  endtask

  task clear_lines(input integer column);
    forced[column] = 1'b0;
  endtask

  // ---------------------------------------------------------------- reference
  // REF moves exponentially towards the level of the code, and towards 0 V in
  // standby, so a read right after a code change or a wake-up sees it unsettled.
  real  ref_start, ref_target, ref_change;
  logic asleep;

  function automatic real ref_now(input real t);
    return ref_target + (ref_start - ref_target) * $exp(-(t - ref_change) / REF_TAU_S);
  endfunction

  initial begin
    asleep     = 1'b0;
    ref_start  = ref_level(0, VDD_V);
    ref_target = ref_start;
    ref_change = 0.0;
  end

  always @(trim or asleep) begin
    ref_start  = ref_now(now_s());
    ref_change = now_s();
    if (asleep)
      ref_target = 0.0;
    else if ($isunknown(trim))
      ref_target = ref_start;
    else
      ref_target = ref_level(trim, VDD_V);
  end

  // ---------------------------------------------------------------- access
  // Pins are registered at the rising edge. A write stores the whole row. A
  // read senses at RWL 50% plus the SAE chain delay, and each DOUT bit moves
  // after its own decision time and then holds.
  logic [3:0] read_row;
  logic [1:0] read_select;
  logic       sense_event;
  real        line_at_sense [0:3];
  real        ref_at_sense;
  real        rwl_at;
  real        last_access_s;
  logic [3:0] decision;
  real        decide_ns [0:3];
  integer     group;

  initial begin
    dout          = 4'b0000;
    sense_event   = 1'b0;
    last_access_s = 0.0;
    rwl_at        = 0.0;
  end

  always @(posedge clk) begin : pins
    integer column;
    asleep <= stby;
    if (!stby && we) begin
      for (column = 0; column < 16; column = column + 1) begin
        stored[16 * a + column]     = din[column];
        write_time[16 * a + column] = now_s();
      end
    end else if (!stby && re) begin
      read_row    = a;
      read_select = cs;
      rwl_at      = now_s() + RWL_DELAY_S;
      sense_event <= #((RWL_DELAY_S + CHAIN_DELAY_S) * 1.0e9) ~sense_event;
    end
  end

  always @(sense_event) begin : sense
    integer index;
    ref_at_sense  = ref_now(now_s());
    last_access_s = 0.0;
    for (group = 0; group < 4; group = group + 1) begin
      index = 16 * read_row + 4 * group + read_select;
      if (forced[4 * group + read_select])
        line_at_sense[group] = stored[index] ? forced_one[4 * group + read_select]
                                            : forced_zero[4 * group + read_select];
      else
        line_at_sense[group] = line_level(cell_sn(index, now_s()), VDD_V);
      // a stored 1 pulls RBL low
      decision[group]  = line_at_sense[group] < ref_at_sense + offset_v[group];
      decide_ns[group] = (access_time(line_at_sense[group], ref_at_sense, offset_v[group])
                          - CHAIN_DELAY_S) * 1.0e9;
      if (CHAIN_DELAY_S + decide_ns[group] * 1.0e-9 > last_access_s)
        last_access_s = CHAIN_DELAY_S + decide_ns[group] * 1.0e-9;
    end
    dout[0] <= #(decide_ns[0]) decision[0];
    dout[1] <= #(decide_ns[1]) decision[1];
    dout[2] <= #(decide_ns[2]) decision[2];
    dout[3] <= #(decide_ns[3]) decision[3];
  end

endmodule
