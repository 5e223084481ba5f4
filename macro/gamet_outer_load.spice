* ---------------------------------------------------------------------------
* gamet_outer_load.spice  columns 4g+2 and 4g+3 as loads
* ---------------------------------------------------------------------------
* The read bench includes this file in place of gamet_outer.spice. Its reads
* select columns 4g and 4g+1 only, so the other two columns keep their
* precharge, mux switch and wire, and their cells become the loads that they
* present on the word lines and the bit line.

.subckt gamet_bitline_load WWL0 WWL1 WWL2 WWL3 WWL4 WWL5
+ WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5
+ RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WBL RBL RBL_NEXT PRE_B SEL SEL_B
+ MUXOUT VDD VSS

XPRE PRE_B RBL VDD gamet_precharge
XMUX SEL SEL_B RBL MUXOUT VDD VSS gamet_mux_switch

* cell loads, charge of one gamet_cell at tt
* WWL: 2.8 fF (stored 0, the larger); RWL: 1.5 fF (stored 0) and 2.3 fF
* (stored 1), 1.9 fF taken for a checkerboard column.
CWWL0  WWL0  VSS 2.8f
CWWL1  WWL1  VSS 2.8f
CWWL2  WWL2  VSS 2.8f
CWWL3  WWL3  VSS 2.8f
CWWL4  WWL4  VSS 2.8f
CWWL5  WWL5  VSS 2.8f
CWWL6  WWL6  VSS 2.8f
CWWL7  WWL7  VSS 2.8f
CWWL8  WWL8  VSS 2.8f
CWWL9  WWL9  VSS 2.8f
CWWL10 WWL10 VSS 2.8f
CWWL11 WWL11 VSS 2.8f
CWWL12 WWL12 VSS 2.8f
CWWL13 WWL13 VSS 2.8f
CWWL14 WWL14 VSS 2.8f
CWWL15 WWL15 VSS 2.8f
CRWL0  RWL0  VSS 1.9f
CRWL1  RWL1  VSS 1.9f
CRWL2  RWL2  VSS 1.9f
CRWL3  RWL3  VSS 1.9f
CRWL4  RWL4  VSS 1.9f
CRWL5  RWL5  VSS 1.9f
CRWL6  RWL6  VSS 1.9f
CRWL7  RWL7  VSS 1.9f
CRWL8  RWL8  VSS 1.9f
CRWL9  RWL9  VSS 1.9f
CRWL10 RWL10 VSS 1.9f
CRWL11 RWL11 VSS 1.9f
CRWL12 RWL12 VSS 1.9f
CRWL13 RWL13 VSS 1.9f
CRWL14 RWL14 VSS 1.9f
CRWL15 RWL15 VSS 1.9f

* 16 read-select drains and the wire
CRBLJ    RBL VSS      8f
CRBL     RBL VSS      8.2f
CRBLWBL  RBL WBL      3.4f
CRBLNEXT RBL RBL_NEXT 0.15f
CWBL     WBL VSS      8.2f
.ends gamet_bitline_load

.subckt gamet_group_outer WWL0 WWL1 WWL2 WWL3 WWL4 WWL5
+ WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5
+ RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WBL2 WBL3 RBL2 RBL3 RBL_NEXT PRE_B
+ SEL2 SEL3 SEL_B2 SEL_B3 MUXOUT VDD VSS

XBL2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL2 RBL2 RBL3 PRE_B SEL2 SEL_B2 MUXOUT
+ VDD VSS gamet_bitline_load
XBL3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL3 RBL3 RBL_NEXT PRE_B SEL3 SEL_B3 MUXOUT
+ VDD VSS gamet_bitline_load
.ends gamet_group_outer
