GAMET model: read bit-line capacitance of the extracted drawn column
* ---------------------------------------------------------------------------
* rbl.sp  C_RBL of the extracted column by charge
* ---------------------------------------------------------------------------
* Every word line is held low, precharge is off and the column is selected,
* so MUXOUT, the sense amplifier's input and the other three switches of the
* group hang on RBL as in a read. A 5 uA sink draws 50 fC from 2 ns to
* 12 ns, and C_RBL is that charge over the fall of RBL.
.include @HEADER@
.include @NETLIST@

VDD VDD 0 {vdd}
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 RBL PRE_B VDD 0 MUXOUT 0 REF DOUT VDD 0 gamet_column
VPRE PRE_B 0 PWL(0 0 1n 0 1.2n {vdd})
VREF REF 0 {vdd/2}
CDOUT DOUT 0 20f

* the group's other switches, off, on their precharged bit lines
XMUX1 0 VDD RBL1 MUXOUT VDD 0 gamet_mux_switch
XMUX2 0 VDD RBL2 MUXOUT VDD 0 gamet_mux_switch
XMUX3 0 VDD RBL3 MUXOUT VDD 0 gamet_mux_switch
VRBL1 RBL1 0 {vdd}
VRBL2 RBL2 0 {vdd}
VRBL3 RBL3 0 {vdd}

ISINK RBL 0 PWL(0 0 2n 0 2.01n 5u 12n 5u 12.01n 0)

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 14n 0 20p
wrdata @OUT@/rbl.dat v(rbl)
.endc
.end
