GAMET model: word-line and sense-enable timing of the row decoder
* ---------------------------------------------------------------------------
* chain.sp  decoder read timing, RWL and SAE
* ---------------------------------------------------------------------------
* The decoder reads row 0 at the access edge at 20 ns, with every load of a
* read: sixteen cells and the wire on RWL0, the four sense amplifiers and
* the wire on SAE, sixteen precharge devices on PRE_B. Its input latches are
* open while CLK is low, so the operating point already holds the address.
.include @HEADER@
.include @NETLIST@

VDD VDD 0 {vdd}
VVPP VPP 0 1.9

* ---------------------------------------------------------------------------
* decoder inputs, 100 ohm and 200 ps edges
* ---------------------------------------------------------------------------
VCLK clk_src 0 PULSE(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
RCLK clk_src CLK 100
VRE re_src 0 {vdd}
RRE re_src RE 100
XDEC CLK 0 RE 0 0 0 0 0 0 0
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B SAE SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 WEN WRITE AWAKE SLEEP VPP VDD 0
+ gamet_row_decoder

* ---------------------------------------------------------------------------
* loads
* ---------------------------------------------------------------------------
@ROW_CELLS@
CRWL0 RWL0 0 8f
CWWL0 WWL0 0 8f
@OTHER_ROWS@
@PRECHARGE@
CPRE PRE_B 0 12f
XSA0 VDD HALF SAE OUT0 VDD 0 gamet_sense_amp
XSA1 VDD HALF SAE OUT1 VDD 0 gamet_sense_amp
XSA2 VDD HALF SAE OUT2 VDD 0 gamet_sense_amp
XSA3 VDD HALF SAE OUT3 VDD 0 gamet_sense_amp
VHALF HALF 0 {vdd/2}
CSAE SAE 0 12f
@SELECT_LOADS@
CWEN WEN 0 52f

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 30n 0 0.1n
wrdata @OUT@/chain.dat v(clk) v(rwl0) v(sae)
.endc
.end
