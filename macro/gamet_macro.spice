* ---------------------------------------------------------------------------
* gamet_macro.spice  16 x 16 gain-cell macro
* ---------------------------------------------------------------------------

.subckt gamet_macro VDD VDD_DEC VDD_VPP VDD_WRITE VDD_REF VSS CLK WE RE STBY
+ A3 A2 A1 A0 CS1 CS0 DIN15 DIN14
+ DIN13 DIN12 DIN11 DIN10 DIN9 DIN8 DIN7 DIN6
+ DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 TRIM3 TRIM2
+ TRIM1 TRIM0 DOUT3 DOUT2 DOUT1 DOUT0

* decoder, VPP, write drivers, reference
* Each periphery block has its own supply pin, so that its share of the
* cycle energy can be measured. The pins are joined on the chip's rail.
XDEC CLK WE RE STBY A3 A2 A1
+ A0 CS1 CS0 WWL0 WWL1 WWL2 WWL3 WWL4
+ WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12
+ WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4
+ RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 PRE_B SAE SEL0 SEL1 SEL2
+ SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 WEN WRITE AWAKE
+ SLEEP VPP VDD_DEC VSS gamet_row_decoder
XVPP WRITE AWAKE VPP VDD_VPP VSS gamet_vpp
* The DIN registers load only in write cycles, from the clock gate on WE.
XCG CLK WE WCLK VDD_WRITE VSS gamet_clock_gate
XWD0 DIN0 WCLK WEN WBL0 VDD_WRITE VSS gamet_write_driver
XWD1 DIN1 WCLK WEN WBL1 VDD_WRITE VSS gamet_write_driver
XWD2 DIN2 WCLK WEN WBL2 VDD_WRITE VSS gamet_write_driver
XWD3 DIN3 WCLK WEN WBL3 VDD_WRITE VSS gamet_write_driver
XWD4 DIN4 WCLK WEN WBL4 VDD_WRITE VSS gamet_write_driver
XWD5 DIN5 WCLK WEN WBL5 VDD_WRITE VSS gamet_write_driver
XWD6 DIN6 WCLK WEN WBL6 VDD_WRITE VSS gamet_write_driver
XWD7 DIN7 WCLK WEN WBL7 VDD_WRITE VSS gamet_write_driver
XWD8 DIN8 WCLK WEN WBL8 VDD_WRITE VSS gamet_write_driver
XWD9 DIN9 WCLK WEN WBL9 VDD_WRITE VSS gamet_write_driver
XWD10 DIN10 WCLK WEN WBL10 VDD_WRITE VSS gamet_write_driver
XWD11 DIN11 WCLK WEN WBL11 VDD_WRITE VSS gamet_write_driver
XWD12 DIN12 WCLK WEN WBL12 VDD_WRITE VSS gamet_write_driver
XWD13 DIN13 WCLK WEN WBL13 VDD_WRITE VSS gamet_write_driver
XWD14 DIN14 WCLK WEN WBL14 VDD_WRITE VSS gamet_write_driver
XWD15 DIN15 WCLK WEN WBL15 VDD_WRITE VSS gamet_write_driver
XREF TRIM3 TRIM2 TRIM1 TRIM0 SLEEP REF VDD_REF VSS gamet_reference

* groups, column 4g+CS of group g
XG0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL0 WBL1 WBL2 WBL3 RBL0 RBL4 PRE_B
+ SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3
+ SAE REF DOUT0 VDD VSS gamet_group
XG1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL4 WBL5 WBL6 WBL7 RBL4 RBL8 PRE_B
+ SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3
+ SAE REF DOUT1 VDD VSS gamet_group
XG2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL8 WBL9 WBL10 WBL11 RBL8 RBL12 PRE_B
+ SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3
+ SAE REF DOUT2 VDD VSS gamet_group
XG3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL12 WBL13 WBL14 WBL15 RBL12 VSS PRE_B
+ SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3
+ SAE REF DOUT3 VDD VSS gamet_group

* word line wire estimate
* 40 um across 16 columns, poly strapped in metal1 at 0.2 fF/um
CWWL0  WWL0  VSS 8f
CWWL1  WWL1  VSS 8f
CWWL2  WWL2  VSS 8f
CWWL3  WWL3  VSS 8f
CWWL4  WWL4  VSS 8f
CWWL5  WWL5  VSS 8f
CWWL6  WWL6  VSS 8f
CWWL7  WWL7  VSS 8f
CWWL8  WWL8  VSS 8f
CWWL9  WWL9  VSS 8f
CWWL10 WWL10 VSS 8f
CWWL11 WWL11 VSS 8f
CWWL12 WWL12 VSS 8f
CWWL13 WWL13 VSS 8f
CWWL14 WWL14 VSS 8f
CWWL15 WWL15 VSS 8f
CRWL0  RWL0  VSS 8f
CRWL1  RWL1  VSS 8f
CRWL2  RWL2  VSS 8f
CRWL3  RWL3  VSS 8f
CRWL4  RWL4  VSS 8f
CRWL5  RWL5  VSS 8f
CRWL6  RWL6  VSS 8f
CRWL7  RWL7  VSS 8f
CRWL8  RWL8  VSS 8f
CRWL9  RWL9  VSS 8f
CRWL10 RWL10 VSS 8f
CRWL11 RWL11 VSS 8f
CRWL12 RWL12 VSS 8f
CRWL13 RWL13 VSS 8f
CRWL14 RWL14 VSS 8f
CRWL15 RWL15 VSS 8f

* control wire estimate, 60 um runs along the periphery
CPRE  PRE_B VSS 12f
CSAE  SAE   VSS 12f
CREF  REF   VSS 12f
CWEN  WEN   VSS 12f
CWCLK WCLK  VSS 12f
CSEL0  SEL0   VSS 12f
CSELB0 SEL_B0 VSS 12f
CSEL1  SEL1   VSS 12f
CSELB1 SEL_B1 VSS 12f
CSEL2  SEL2   VSS 12f
CSELB2 SEL_B2 VSS 12f
CSEL3  SEL3   VSS 12f
CSELB3 SEL_B3 VSS 12f
.ends gamet_macro
