* ---------------------------------------------------------------------------
* gamet_group.spice  four columns sharing one sense amplifier
* ---------------------------------------------------------------------------
.subckt gamet_group WWL0 WWL1 WWL2 WWL3 WWL4 WWL5
+ WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5
+ RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 RBL0 RBL_NEXT
+ PRE_B SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2
+ SEL_B3 SAE REF DOUT VDD VSS

XCOL0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL0 RBL0 PRE_B SEL0 SEL_B0 MUXOUT
+ SAE REF DOUT VDD VSS gamet_column
XBL1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL1 RBL1 RBL2 PRE_B SEL1 SEL_B1 MUXOUT
+ VDD VSS gamet_bitline
XOUTER WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL2 WBL3 RBL2 RBL3 RBL_NEXT PRE_B SEL2
+ SEL3 SEL_B2 SEL_B3 MUXOUT VDD VSS gamet_group_outer

* sense node wire, four mux outputs joined over one group
CMUX MUXOUT VSS 4f
.ends gamet_group
