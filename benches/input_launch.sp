GAMET input timing: decoder and write driver against the CLK edge
* ---------------------------------------------------------------------------
* input_launch.sp  decoder and write driver for input timing
* ---------------------------------------------------------------------------
* Template of benches/input_timing.py, which fills its capitalised fields,
* then moves each pin source's launch with alter and runs tran once for each.
.include @HEADER@
.include @NETLIST@

VDD VDD 0 {vdd}
* The VPP generator is left out. VPP is held at the 1.90 V floor of its
* boost, or at VDD where that is higher, so that WWL reaches a full level.
VVPP VPP 0 {max(vdd, 1.9)}
VRBL RBL 0 {vdd}

* ---------------------------------------------------------------------------
* pins, 200 ps edges through 100 ohm
* ---------------------------------------------------------------------------
VCLK clk_src 0 PULSE(0 {vdd} @CLK_START@ 0.2n 0.2n 19.8n 80n)
RCLK clk_src CLK 100
@PIN_SOURCES@

* ---------------------------------------------------------------------------
* decoder, DIN clock gate and one write driver
* ---------------------------------------------------------------------------
XDEC CLK WE RE STBY A3 A2 A1 A0 CS1 CS0
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B SAE SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 WEN WRITE AWAKE SLEEP VPP VDD 0
+ gamet_row_decoder
XCG CLK WE WCLK VDD 0 gamet_clock_gate
XWD0 DIN0 WCLK WEN WBL0 VDD 0 gamet_write_driver

* ---------------------------------------------------------------------------
* loads
* ---------------------------------------------------------------------------
* Column 0 holds its 16 cells on WBL0 and on every word line. The other 15
* columns are cell charges as in the read bench's outer columns, 2.8 fF on
* WWL and 1.9 fF on RWL each, with 8 fF of word-line wire.
@COLUMN_CELLS@
* WBL wire and its coupling to RBL
CWBL0 WBL0 0 11.6f
@WORD_LINE_LOADS@
@SELECT_LOADS@
* The other 15 write drivers take 2.5 fF each on WEN and on WCLK, their
* gate loads. PRE_B and SAE carry the loads that the decoder is sized for.
CWEN  WEN   0 {12f + 15 * 2.5f}
CWCLK WCLK  0 {12f + 15 * 2.5f}
CPRE  PRE_B 0 52f
CSAE  SAE   0 85f

@INITIAL@
.options klu method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 bypass=1
.end
