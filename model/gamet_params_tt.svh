// ---------------------------------------------------------------------------
// gamet_params_tt.svh  model parameters of the typical corner
// ---------------------------------------------------------------------------
// Provisional values, typed in from the transistor benches' typical figures
// until the model bench writes this file from its own block runs at tt.

// ---------------------------------------------------------------- corner
localparam real VDD_V            = 1.8;
localparam real TEMP_C           = 27.0;

// ---------------------------------------------------------------- cell
localparam real SN_ONE_V         = 1.30;
localparam real SN_ONE_SIGMA_V   = 0.01;
localparam real SN_ZERO_V        = 0.0;
localparam real C_SN_F           = 6.0e-15;
localparam real LEAK_REF_V       = 1.0;
localparam real LEAK_REF_A       = 1.0e-13;
localparam real LEAK_SLOPE_V     = 2.0;
localparam real LEAK_SIGMA_LN    = 0.3;
localparam real READ_THRESHOLD_V = 0.8;

// ---------------------------------------------------------------- column
localparam real C_RBL_F          = 40.0e-15;
localparam real ZERO_LOSS_V      = 0.02;
localparam real RWL_DELAY_S      = 1.0e-9;
localparam real CHAIN_DELAY_S    = 3.9e-9;
localparam real OFFSET_SIGMA_V   = 0.004;
localparam real REF_TAU_S        = 10.0e-9;

// ---------------------------------------------------------------- boost
localparam integer BOOST_POINTS = 5;
function automatic real boost_before(input integer i);
  case (i)
    0: return 0.0;  1: return 0.5;  2: return 1.0;  3: return 1.5;
    default: return 2.0;
  endcase
endfunction
function automatic real boost_after(input integer i);
  case (i)
    0: return 0.05; 1: return 0.6;  2: return 1.4;  3: return 2.0;
    default: return 2.5;
  endcase
endfunction

// ---------------------------------------------------------------- read current
localparam integer READ_SN_POINTS = 3;
localparam integer READ_V_POINTS  = 3;
function automatic real read_sn(input integer i);
  case (i)
    0: return 0.0;  1: return 1.0;
    default: return 2.0;
  endcase
endfunction
function automatic real read_v(input integer j);
  case (j)
    0: return 0.0;  1: return 0.5;
    default: return 2.0;
  endcase
endfunction
function automatic real read_current_at(input integer i, input integer j);
  case (3 * i + j)
    0: return 0.0;   1: return 0.0;     2: return 0.0;
    3: return 0.0;   4: return 10.0e-6; 5: return 12.0e-6;
    6: return 0.0;   7: return 60.0e-6;
    default: return 70.0e-6;
  endcase
endfunction

// ---------------------------------------------------------------- decision
localparam integer DECIDE_POINTS = 4;
function automatic real decide_overdrive(input integer i);
  case (i)
    0: return -0.9; 1: return -0.05; 2: return 0.05;
    default: return 0.9;
  endcase
endfunction
function automatic real decide_delay(input integer i);
  case (i)
    0: return 1.2e-9; 1: return 1.6e-9; 2: return 1.6e-9;
    default: return 1.2e-9;
  endcase
endfunction
