GAMET model: read access of the extracted drawn column behind the row decoder
* ---------------------------------------------------------------------------
* column.sp  extracted column access, RWL 50% to DOUT 50%
* ---------------------------------------------------------------------------
* Cycle k has its access edge at 20 ns + k x 40 ns. Cycle 0 writes row 0 and
* cycle 1 row 1 as a checkerboard, so the drawn column (column 0) holds 0 in
* row 0 and 1 in row 1. Cycle 2 reads row 0 and cycle 3 row 1. DOUT starts
* high, so it falls in cycle 2 and rises in cycle 3. VPP is held at its
* 1.90 V floor, the reference at code 8, and there is no ripple.
.include @HEADER@
.include @NETLIST@

VDD VDD 0 {vdd}
VVPP VPP 0 1.9

* ---------------------------------------------------------------------------
* decoder and its inputs, 100 ohm and 200 ps edges
* ---------------------------------------------------------------------------
VCLK clk_src 0 PULSE(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
RCLK clk_src CLK 100
VWE we_src 0 PWL(0 {vdd} 60.5n {vdd} 60.7n 0)
RWE we_src WE 100
VRE re_src 0 PWL(0 0 60.5n 0 60.7n {vdd})
RRE re_src RE 100
VA0 a0_src 0 PWL(0 0 20.5n 0 20.7n {vdd} 60.5n {vdd} 60.7n 0 100.5n 0 100.7n {vdd})
RA0 a0_src A0 100
XDEC CLK WE RE 0 0 0 0 A0 0 0
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B SAE SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 WEN WRITE AWAKE SLEEP VPP VDD 0
+ gamet_row_decoder

* ---------------------------------------------------------------------------
* write data
* ---------------------------------------------------------------------------
* Even columns, the drawn one among them, store 0 in row 0 and 1 in row 1,
* odd columns the reverse. WBL returns to 0 V about 2 ns after WWL falls.
VWBLE wble_src 0 PWL(0 0 60.5n 0 60.7n {vdd} 82n {vdd} 82.2n 0)
RWBLE wble_src WBLE 500
VWBLO wblo_src 0 PWL(0 0 20.5n 0 20.7n {vdd} 42n {vdd} 42.2n 0)
RWBLO wblo_src WBLO 500

* ---------------------------------------------------------------------------
* drawn column, reference and the group's other sense amplifiers
* ---------------------------------------------------------------------------
XCOL WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBLE RBL PRE_B SEL0 SEL_B0 MUXOUT SAE REF DOUT VDD 0 gamet_column
CDOUT DOUT 0 20f
.ic v(DOUT)=@VDD@

XREF VDD 0 0 0 0 REF VDD 0 gamet_reference
CREFW REF 0 12f
XSA1 RBLX REF SAE OUT1 VDD 0 gamet_sense_amp
XSA2 RBLX REF SAE OUT2 VDD 0 gamet_sense_amp
XSA3 RBLX REF SAE OUT3 VDD 0 gamet_sense_amp
VRBLX RBLX 0 {vdd}
COUT1 OUT1 0 20f
COUT2 OUT2 0 20f
COUT3 OUT3 0 20f
CSAE SAE 0 12f

* ---------------------------------------------------------------------------
* the other fifteen columns of rows 0 and 1
* ---------------------------------------------------------------------------
@OTHER_COLUMNS@

* ---------------------------------------------------------------------------
* word-line and control wire
* ---------------------------------------------------------------------------
@WIRE_LOADS@
CPRE PRE_B 0 12f
CWEN WEN 0 52f

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 175n 0 0.1n
wrdata @OUT@/column.dat v(clk) v(rwl0) v(rwl1) v(sae) v(dout) v(muxout) v(ref)
.endc
.end
