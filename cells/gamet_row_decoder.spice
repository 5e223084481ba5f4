* ---------------------------------------------------------------------------
* gamet_row_decoder.spice  row decoder, word-line drivers, VPP bootstrap
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* logic gates on VDD
* ---------------------------------------------------------------------------

* Every channel is 0.18 um long. At 0.15 um the devices that are off in
* standby leak about 32 nA/um at ff and 70 C, and the decoder drew 1.23 uA
* in standby; at 0.18 um it draws 41 nA.

.subckt gamet_row_decoder_inv A Y VDD VSS wn=0.42 wp=0.84 nlen=0.18 plen=0.18
XN   Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP   Y   A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gamet_row_decoder_inv

.subckt gamet_row_decoder_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XNA  Y   A   N1  VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.18} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB  N1  B   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.18} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA  Y   A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.18} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB  Y   B   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.18} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gamet_row_decoder_nand2

.subckt gamet_row_decoder_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XNA  Y   A   N1  VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.18} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB  N1  B   N2  VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.18} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNC  N2  C   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.18} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA  Y   A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.18} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB  Y   B   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.18} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPC  Y   C   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.18} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gamet_row_decoder_nand3

.subckt gamet_row_decoder_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XNA  Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.18} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB  Y   B   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.18} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA  P1  A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.18} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB  Y   B   P1  VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.18} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gamet_row_decoder_nor2

.subckt gamet_row_decoder_nor3 A B C Y VDD VSS wn=0.42 wp=2.52
XNA  Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.18} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB  Y   B   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.18} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNC  Y   C   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.18} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA  P1  A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.18} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB  P2  B   P1  VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.18} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPC  Y   C   P2  VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.18} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gamet_row_decoder_nor3

* ---------------------------------------------------------------------------
* input latch, open while OPEN is high
* ---------------------------------------------------------------------------

* The keeper is weak and not clocked, so the pin overrides it through the gate.
.subckt gamet_row_decoder_latch D OPEN OPEN_B Q QB VDD VSS
XTN  D   OPEN   M   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP  D   OPEN_B M   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN  M   QB     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP  M   QB     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB  QB  M      VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB  QB  M      VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNQ  Q   QB     VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQ  Q   QB     VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends gamet_row_decoder_latch

* ---------------------------------------------------------------------------
* VDD to VPP level shifter, thick oxide
* ---------------------------------------------------------------------------

* OUT follows IN at VPP level. IN and INB swing only to VDD.
.subckt gamet_row_decoder_shift IN INB OUT OUTB VPP VSS
* pull-downs overpower the cross-coupled pair at VPP = 2.15 V
XNA    OUTB   IN     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB    OUT    INB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* narrow, so the pull-downs win
XPA    OUTB   OUT    VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB    OUT    OUTB   VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends gamet_row_decoder_shift

* ---------------------------------------------------------------------------
* one row: read driver and write driver
* ---------------------------------------------------------------------------

.subckt gamet_row_decoder_row LOW HIGHR HIGHW RWL WWL VPP VDD VSS

* read word line
XRN LOW HIGHR RSB VDD VSS gamet_row_decoder_nand2 wn=1 wp=1
* 60 fF of RWL to 50% well inside the access budget. The PMOS pull-ups
* are 30% wider to keep their drive at ss at 0.18 um.
XRD RSB RWL VDD VSS gamet_row_decoder_inv wn=1.5 wp=5.2 plen=0.18

* write select, VDD level
XWN LOW HIGHW WSB VDD VSS gamet_row_decoder_nand2 wn=1 wp=1
XWI WSB WS VDD VSS gamet_row_decoder_inv wn=0.42 wp=1.1 plen=0.18

* write word line on VPP
XLS WS WSB WG WGB VPP VSS gamet_row_decoder_shift
* Turns the output PMOS off at once when the row is released. Off while
* selected, because its gate is at VDD and VPP - VDD stays below the
* thick-oxide threshold.
XWH    WGB    WS     VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 80 fF of WWL to VDD before the boost
XWP    WWL    WGB    VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate at VDD holds an idle WWL at 0 V without waiting on the shifter
XWD    WWL    WSB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends gamet_row_decoder_row

* ---------------------------------------------------------------------------
* row decoder
* ---------------------------------------------------------------------------

.subckt gamet_row_decoder CLK WE RE STBY A3 A2 A1 A0 CS1 CS0
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PRE_B SAE SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 WEN WRITE AWAKE SLEEP VPP VDD VSS

* input latches
* They are open while CLK is low and no word line is enabled, and close at
* the rising edge, so the address is decoded during the precharge phase.
* Opening waits for ENB, so that READ and WRITE fall before a new address
* reaches the predecode.
XLA0     A0    OPEN OPEN_B A0Q   A0B   VDD VSS gamet_row_decoder_latch
XLA1     A1    OPEN OPEN_B A1Q   A1B   VDD VSS gamet_row_decoder_latch
XLA2     A2    OPEN OPEN_B A2Q   A2B   VDD VSS gamet_row_decoder_latch
XLA3     A3    OPEN OPEN_B A3Q   A3B   VDD VSS gamet_row_decoder_latch
XLCS0    CS0   OPEN OPEN_B CS0Q  CS0B  VDD VSS gamet_row_decoder_latch
XLCS1    CS1   OPEN OPEN_B CS1Q  CS1B  VDD VSS gamet_row_decoder_latch
XLWE     WE    OPEN OPEN_B WEQ   WEB   VDD VSS gamet_row_decoder_latch
XLRE     RE    OPEN OPEN_B REQ   REB   VDD VSS gamet_row_decoder_latch
* STBY latch
* STBY acts at the clock edge in both directions, so an access in the
* cycle in which it rises or falls always completes. Its latch has a clock
* of its own, open while CLK is low, because the main clock stops in standby.
XSK1    CLK     SKB     VDD VSS gamet_row_decoder_inv
XSK2    SKB     SK      VDD VSS gamet_row_decoder_inv
XLSTBY   STBY  SKB  SK     STQ   STQB  VDD VSS gamet_row_decoder_latch

* clock buffer, held with CLK low in standby
* AWAKE changes only while CLK is low, so the gate never cuts a clock pulse.
* The NAND has twice the inverter's NMOS width for the same falling edge.
XCK1    CLK     AWAKE   CKB     VDD VSS gamet_row_decoder_nand2 wn=1.68 wp=1.68
XCK2    CKB     CK      VDD VSS gamet_row_decoder_inv

* latch enable
XLO1    CKB     ENB     OPEN_B  VDD VSS gamet_row_decoder_nand2
XLO2    OPEN_B  OPEN    VDD VSS gamet_row_decoder_inv

* access enables
XAWK    STQ     AWAKE   VDD VSS gamet_row_decoder_inv wn=0.42 wp=0.84
* Standby for the reference. It ends as soon as the STBY pin falls, to give
* REF the whole wake-up time, and begins only once the latch has taken STBY,
* so that REF holds through a read in the cycle in which STBY rises.
XSLN    STBY    STQ     SLEEPN  VDD VSS gamet_row_decoder_nand2
XSLP    SLEEPN  SLEEP   VDD VSS gamet_row_decoder_inv
XENB    CK      AWAKE   ENB     VDD VSS gamet_row_decoder_nand2
* a write wins when WE and RE are both set
XRDE    ENB     REB     WEQ     READ    VDD VSS gamet_row_decoder_nor3 wn=0.6 wp=2
XWRE    ENB     WEB     WRITE   VDD VSS gamet_row_decoder_nor2 wn=0.6 wp=2.52

* precharge clock, rises with CK and falls after the replica word line
XPR1    CKB     SD1     PCK     VDD VSS gamet_row_decoder_nand2 wn=0.42 wp=0.84
XPR2    PCK     AWAKE   PBN     VDD VSS gamet_row_decoder_nand2 wn=1.26 wp=1.68
* 40 fF of precharge gates
XPRD    PBN     PRE_B   VDD VSS gamet_row_decoder_inv wn=2 wp=5

* predecode A1 A0
XLN0    A1B     A0B     LOWN0   VDD VSS gamet_row_decoder_nand2
XLN1    A1B     A0Q     LOWN1   VDD VSS gamet_row_decoder_nand2
XLN2    A1Q     A0B     LOWN2   VDD VSS gamet_row_decoder_nand2
XLN3    A1Q     A0Q     LOWN3   VDD VSS gamet_row_decoder_nand2
* eight row gates each, pull-ups long for standby as in the rows
XLI0    LOWN0   LOW0    VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18
XLI1    LOWN1   LOW1    VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18
XLI2    LOWN2   LOW2    VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18
XLI3    LOWN3   LOW3    VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18

* predecode A3 A2, qualified by the read and write enables
XHRN0   A3B     A2B     READ    HRN0    VDD VSS gamet_row_decoder_nand3 wn=0.84 wp=0.42
XHRN1   A3B     A2Q     READ    HRN1    VDD VSS gamet_row_decoder_nand3 wn=0.84 wp=0.42
XHRN2   A3Q     A2B     READ    HRN2    VDD VSS gamet_row_decoder_nand3 wn=0.84 wp=0.42
XHRN3   A3Q     A2Q     READ    HRN3    VDD VSS gamet_row_decoder_nand3 wn=0.84 wp=0.42
XHRI0   HRN0    HIGHR0  VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18
XHRI1   HRN1    HIGHR1  VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18
XHRI2   HRN2    HIGHR2  VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18
XHRI3   HRN3    HIGHR3  VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18
XHWN0   A3B     A2B     WRITE   HWN0    VDD VSS gamet_row_decoder_nand3
XHWN1   A3B     A2Q     WRITE   HWN1    VDD VSS gamet_row_decoder_nand3
XHWN2   A3Q     A2B     WRITE   HWN2    VDD VSS gamet_row_decoder_nand3
XHWN3   A3Q     A2Q     WRITE   HWN3    VDD VSS gamet_row_decoder_nand3
XHWI0   HWN0    HIGHW0  VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18
XHWI1   HWN1    HIGHW1  VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18
XHWI2   HWN2    HIGHW2  VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18
XHWI3   HWN3    HIGHW3  VDD VSS gamet_row_decoder_inv wn=1 wp=2.6 plen=0.18

* rows
XROW0   LOW0 HIGHR0 HIGHW0 RWL0  WWL0  VPP VDD VSS gamet_row_decoder_row
XROW1   LOW1 HIGHR0 HIGHW0 RWL1  WWL1  VPP VDD VSS gamet_row_decoder_row
XROW2   LOW2 HIGHR0 HIGHW0 RWL2  WWL2  VPP VDD VSS gamet_row_decoder_row
XROW3   LOW3 HIGHR0 HIGHW0 RWL3  WWL3  VPP VDD VSS gamet_row_decoder_row
XROW4   LOW0 HIGHR1 HIGHW1 RWL4  WWL4  VPP VDD VSS gamet_row_decoder_row
XROW5   LOW1 HIGHR1 HIGHW1 RWL5  WWL5  VPP VDD VSS gamet_row_decoder_row
XROW6   LOW2 HIGHR1 HIGHW1 RWL6  WWL6  VPP VDD VSS gamet_row_decoder_row
XROW7   LOW3 HIGHR1 HIGHW1 RWL7  WWL7  VPP VDD VSS gamet_row_decoder_row
XROW8   LOW0 HIGHR2 HIGHW2 RWL8  WWL8  VPP VDD VSS gamet_row_decoder_row
XROW9   LOW1 HIGHR2 HIGHW2 RWL9  WWL9  VPP VDD VSS gamet_row_decoder_row
XROW10  LOW2 HIGHR2 HIGHW2 RWL10 WWL10 VPP VDD VSS gamet_row_decoder_row
XROW11  LOW3 HIGHR2 HIGHW2 RWL11 WWL11 VPP VDD VSS gamet_row_decoder_row
XROW12  LOW0 HIGHR3 HIGHW3 RWL12 WWL12 VPP VDD VSS gamet_row_decoder_row
XROW13  LOW1 HIGHR3 HIGHW3 RWL13 WWL13 VPP VDD VSS gamet_row_decoder_row
XROW14  LOW2 HIGHR3 HIGHW3 RWL14 WWL14 VPP VDD VSS gamet_row_decoder_row
XROW15  LOW3 HIGHR3 HIGHW3 RWL15 WWL15 VPP VDD VSS gamet_row_decoder_row

* column decode
XSN0    CS1B    CS0B    SELN0   VDD VSS gamet_row_decoder_nand2
XSN1    CS1B    CS0Q    SELN1   VDD VSS gamet_row_decoder_nand2
XSN2    CS1Q    CS0B    SELN2   VDD VSS gamet_row_decoder_nand2
XSN3    CS1Q    CS0Q    SELN3   VDD VSS gamet_row_decoder_nand2
* 30 fF of mux gates each
XSD0    SELN0   SEL0    VDD VSS gamet_row_decoder_inv wn=1 wp=2
XSD1    SELN1   SEL1    VDD VSS gamet_row_decoder_inv wn=1 wp=2
XSD2    SELN2   SEL2    VDD VSS gamet_row_decoder_inv wn=1 wp=2
XSD3    SELN3   SEL3    VDD VSS gamet_row_decoder_inv wn=1 wp=2
XSB0    SEL0    SEL_B0  VDD VSS gamet_row_decoder_inv wn=1 wp=2
XSB1    SEL1    SEL_B1  VDD VSS gamet_row_decoder_inv wn=1 wp=2
XSB2    SEL2    SEL_B2  VDD VSS gamet_row_decoder_inv wn=1 wp=2
XSB3    SEL3    SEL_B3  VDD VSS gamet_row_decoder_inv wn=1 wp=2

* sense enable
* Replica of the read word-line path, loaded by the first chain gate, so the
* chain starts from RWL timing at every corner.
XRP1    READ    VDD     VDD     RPN     VDD VSS gamet_row_decoder_nand3 wn=0.42 wp=0.42
XRP2    RPN     RPH     VDD VSS gamet_row_decoder_inv
XRP3    RPH     VDD     RPSB    VDD VSS gamet_row_decoder_nand2
* a quarter of the RWL driver for a 25 fF load
XRP4    RPSB    RPWL    VDD VSS gamet_row_decoder_inv wn=0.42 wp=1
* Two long-channel inverters. The first is the replica load, and the long
* NMOS gate of the second is the load that sets the delay through the first,
* so the delay tracks the cell at the slow NMOS corners.
XSC1    RPWL    SD1     VDD VSS gamet_row_decoder_inv wn=0.42 wp=0.84 nlen=4
XSC2    SD1     SD2     VDD VSS gamet_row_decoder_inv wn=0.42 wp=0.84 nlen=11
XSE1    SD2     READ    SAEN    VDD VSS gamet_row_decoder_nand2
* 85 fF of sense amplifiers and wire
XSE2    SAEN    SAE     VDD VSS gamet_row_decoder_inv wn=1.5 wp=3

* write enable, falls late so WBL returns only after WWL is off
XWD1    WRITE   WD1     VDD VSS gamet_row_decoder_inv wn=0.42 wp=0.42 nlen=1.8 plen=1.8
XWD2    WD1     WDLY    VDD VSS gamet_row_decoder_inv wn=0.42 wp=0.42 nlen=1.8 plen=1.8
XWE1    WRITE   WDLY    WENN    VDD VSS gamet_row_decoder_nor2
* 40 fF of write drivers
XWE2    WENN    WEN     VDD VSS gamet_row_decoder_inv wn=1 wp=2

.ends gamet_row_decoder
