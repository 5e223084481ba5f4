* ---------------------------------------------------------------------------
* gamet_bitline.spice  one read column without its sense amplifier
* ---------------------------------------------------------------------------
.subckt gamet_bitline WWL0 WWL1 WWL2 WWL3 WWL4 WWL5
+ WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5
+ RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WBL RBL RBL_NEXT PRE_B SEL SEL_B
+ MUXOUT VDD VSS

* cells, row 0 nearest the decoder
XC0 WWL0 WBL RWL0 RBL VSS gamet_cell
XC1 WWL1 WBL RWL1 RBL VSS gamet_cell
XC2 WWL2 WBL RWL2 RBL VSS gamet_cell
XC3 WWL3 WBL RWL3 RBL VSS gamet_cell
XC4 WWL4 WBL RWL4 RBL VSS gamet_cell
XC5 WWL5 WBL RWL5 RBL VSS gamet_cell
XC6 WWL6 WBL RWL6 RBL VSS gamet_cell
XC7 WWL7 WBL RWL7 RBL VSS gamet_cell
XC8 WWL8 WBL RWL8 RBL VSS gamet_cell
XC9 WWL9 WBL RWL9 RBL VSS gamet_cell
XC10 WWL10 WBL RWL10 RBL VSS gamet_cell
XC11 WWL11 WBL RWL11 RBL VSS gamet_cell
XC12 WWL12 WBL RWL12 RBL VSS gamet_cell
XC13 WWL13 WBL RWL13 RBL VSS gamet_cell
XC14 WWL14 WBL RWL14 RBL VSS gamet_cell
XC15 WWL15 WBL RWL15 RBL VSS gamet_cell

* precharge and mux
XPRE PRE_B RBL VDD gamet_precharge
XMUX SEL SEL_B RBL MUXOUT VDD VSS gamet_mux_switch

* wire load estimate
* A 48 um metal1 bit line in the cell's own tracks: 0.10 fF/um to the
* substrate, 0.07 fF/um to the VSS shield on one side and to WBL on the
* other. The shield leaves about 2% of a bare neighbour's coupling to the
* next RBL.
CRBL     RBL VSS      8.2f
CRBLWBL  RBL WBL      3.4f
CRBLNEXT RBL RBL_NEXT 0.15f
CWBL     WBL VSS      8.2f
.ends gamet_bitline
