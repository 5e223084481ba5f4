// ---------------------------------------------------------------------------
// gamet_model_pkg.sv  cell, bit-line and sense equations of the model
// ---------------------------------------------------------------------------
// Times are in seconds and levels in volts. The corner's parameters come from
// the include that the model bench writes from its block runs; without
// GAMET_CORNER_PARAMS the committed typical-corner include is used, and with
// GAMET_SF_PARAMS the committed include of sf at 1.62 V and 70 C, where
// retention is the shortest.
`ifndef GAMET_MODEL_PKG
`define GAMET_MODEL_PKG

package gamet_model_pkg;

`ifdef GAMET_CORNER_PARAMS
  `include "gamet_params_corner.svh"
`elsif GAMET_SF_PARAMS
  `include "gamet_params_sf.svh"
`else
  `include "gamet_params_tt.svh"
`endif

  // ---------------------------------------------------------------- constants
  localparam real RIPPLE_PP_V = 0.1;
  localparam integer LINE_STEPS = 40;

  // ---------------------------------------------------------------- reference
  // REF = VDD/4 + code x VDD/32, code 0 to 15 (the architecture, section 5.4)
  function automatic real ref_level(input integer code, input real vdd);
    return vdd / 4.0 + code * vdd / 32.0;
  endfunction

  // ---------------------------------------------------------------- retention
  // The leakage off SN with WWL low and WBL at 0 V is fitted to the transistor
  // sweep as I(SN) = scale x I_ref x exp((SN - V_ref) / V_slope), where scale
  // is the cell's own mismatch factor. C_SN dSN/dt = -I(SN) then has the closed
  // form u(t) = u(0) + scale x I_ref x t / (C_SN x V_slope), with
  // u = exp(-(SN - V_ref) / V_slope).
  function automatic real leakage(input real sn, input real scale);
    return scale * LEAK_REF_A * $exp((sn - LEAK_REF_V) / LEAK_SLOPE_V);
  endfunction

  function automatic real sn_after(input real written, input real scale, input real t);
    real u;
    if (t <= 0.0) return written;
    u = $exp(-(written - LEAK_REF_V) / LEAK_SLOPE_V)
        + scale * LEAK_REF_A * t / (C_SN_F * LEAK_SLOPE_V);
    return LEAK_REF_V - LEAK_SLOPE_V * $ln(u);
  endfunction

  function automatic real retention_time(input real written, input real scale,
                                         input real threshold);
    if (written <= threshold) return 0.0;
    return C_SN_F * LEAK_SLOPE_V / (scale * LEAK_REF_A)
           * ($exp(-(threshold - LEAK_REF_V) / LEAK_SLOPE_V)
              - $exp(-(written - LEAK_REF_V) / LEAK_SLOPE_V));
  endfunction

  // ---------------------------------------------------------------- tables
  // The include's tables are copied into arrays at the first call, because
  // a case lookup in every integration step made the 1,000-die run slow.
  // The read-current grid is uniform in both axes.
  real boost_x [0:63];
  real boost_y [0:63];
  real decide_x [0:63];
  real decide_y [0:63];
  real current [0:4095];
  real sn_first, sn_step, rbl_first, rbl_step;
  real loss;
  bit  prepared = 1'b0;

  function automatic void prepare();
    integer i, j;
    if (prepared) return;
    for (i = 0; i < BOOST_POINTS; i = i + 1) begin
      boost_x[i] = boost_before(i);
      boost_y[i] = boost_after(i);
    end
    for (i = 0; i < DECIDE_POINTS; i = i + 1) begin
      decide_x[i] = decide_overdrive(i);
      decide_y[i] = decide_delay(i);
    end
    for (i = 0; i < READ_SN_POINTS; i = i + 1)
      for (j = 0; j < READ_V_POINTS; j = j + 1)
        current[READ_V_POINTS * i + j] = read_current_at(i, j);
    sn_first  = read_sn(0);
    sn_step   = read_sn(1) - read_sn(0);
    rbl_first = read_v(0);
    rbl_step  = read_v(1) - read_v(0);
    prepared  = 1'b1;
    loss      = 0.0;
    loss      = ZERO_LOSS_V - (VDD_V - cell_line(SN_ZERO_V, VDD_V));
    if (loss < 0.0) loss = 0.0;
  endfunction

  // ---------------------------------------------------------------- read path
  // SN at the sense instant after the gated diode's boost, piecewise linear in
  // the stored level
  function automatic real sn_boosted(input real sn);
    integer i;
    prepare();
    i = 0;
    while (i < BOOST_POINTS - 2 && sn > boost_x[i + 1]) i = i + 1;
    return boost_y[i] + (sn - boost_x[i]) / (boost_x[i + 1] - boost_x[i])
                        * (boost_y[i + 1] - boost_y[i]);
  endfunction

  // cell read current, bilinear in boosted SN and RBL, clamped to the grid
  function automatic real read_current(input real sn, input real rbl);
    integer i, j;
    real x, y, low, high;
    prepare();
    x = (sn - sn_first) / sn_step;
    y = (rbl - rbl_first) / rbl_step;
    i = $rtoi(x);
    j = $rtoi(y);
    if (x < 0.0) i = 0;
    if (y < 0.0) j = 0;
    if (i > READ_SN_POINTS - 2) i = READ_SN_POINTS - 2;
    if (j > READ_V_POINTS - 2) j = READ_V_POINTS - 2;
    x = x - i;
    y = y - j;
    if (x < 0.0) x = 0.0;
    if (x > 1.0) x = 1.0;
    if (y < 0.0) y = 0.0;
    if (y > 1.0) y = 1.0;
    low  = current[READ_V_POINTS * i + j]
           + y * (current[READ_V_POINTS * i + j + 1] - current[READ_V_POINTS * i + j]);
    high = current[READ_V_POINTS * (i + 1) + j]
           + y * (current[READ_V_POINTS * (i + 1) + j + 1] - current[READ_V_POINTS * (i + 1) + j]);
    return low + x * (high - low);
  endfunction

  // C_RBL dRBL/dt = -I_cell(SN boosted, RBL), from RWL 50% to the sense instant
  function automatic real cell_line(input real sn, input real precharged);
    real rbl, boosted, step;
    integer k;
    rbl = precharged;
    boosted = sn_boosted(sn);
    step = CHAIN_DELAY_S / LINE_STEPS;
    for (k = 0; k < LINE_STEPS; k = k + 1) begin
      rbl = rbl - read_current(boosted, rbl) * step / C_RBL_F;
      if (rbl < 0.0) rbl = 0.0;
    end
    return rbl;
  endfunction

  // What the stored 0 loses beyond its own cell current (kickback, coupling,
  // precharge tail) is taken from the drawn column's run and applied to every
  // line.
  function automatic real line_level(input real sn, input real precharged);
    real rbl;
    prepare();
    rbl = cell_line(sn, precharged) - loss;
    return rbl > 0.0 ? rbl : 0.0;
  endfunction

  // ---------------------------------------------------------------- sense
  // SAE 50% to DOUT 50% against INP - INN, from the drawn column's runs at
  // fixed overdrives without mismatch, piecewise linear and clamped at the
  // table's ends
  function automatic real decide_time(input real overdrive);
    integer i;
    prepare();
    if (overdrive <= decide_x[0]) return decide_y[0];
    if (overdrive >= decide_x[DECIDE_POINTS - 1]) return decide_y[DECIDE_POINTS - 1];
    i = 0;
    while (i < DECIDE_POINTS - 2 && overdrive > decide_x[i + 1]) i = i + 1;
    return decide_y[i] + (overdrive - decide_x[i]) / (decide_x[i + 1] - decide_x[i])
                         * (decide_y[i + 1] - decide_y[i]);
  endfunction

  // RWL 50% to DOUT 50%. The table holds the amplifier's offset without
  // mismatch, so only the die's part of its offset shifts the overdrive.
  function automatic real access_time(input real line, input real reference,
                                      input real offset);
    return CHAIN_DELAY_S + decide_time(line - reference - (offset - OFFSET_MEAN_V));
  endfunction

  // ---------------------------------------------------------------- margin
  // |RBL - REF| at the sense instant less |offset|, negative for a misread.
  // A stored 0 floats at VDD as it was when precharge ended, so the ripple's
  // low half falls on it, while REF is filtered to the average (the
  // architecture, section 5.3). A stored 1 is taken at both ripple halves.
  function automatic real margin_zero(input real sn, input integer code,
                                      input real offset);
    real offset_size;
    offset_size = offset < 0.0 ? -offset : offset;
    return line_level(sn, VDD_V - RIPPLE_PP_V / 2.0) - ref_level(code, VDD_V)
           - offset_size;
  endfunction

  function automatic real margin_one(input real sn, input integer code,
                                     input real offset);
    real offset_size, low, high;
    offset_size = offset < 0.0 ? -offset : offset;
    low  = ref_level(code, VDD_V) - line_level(sn, VDD_V - RIPPLE_PP_V / 2.0);
    high = ref_level(code, VDD_V) - line_level(sn, VDD_V + RIPPLE_PP_V / 2.0);
    return (low < high ? low : high) - offset_size;
  endfunction

endpackage

`endif
