* ---------------------------------------------------------------------------
* gamet_outer.spice  columns 4g+2 and 4g+3 of a group
* ---------------------------------------------------------------------------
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
+ VDD VSS gamet_bitline
XBL3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL3 RBL3 RBL_NEXT PRE_B SEL3 SEL_B3 MUXOUT
+ VDD VSS gamet_bitline
.ends gamet_group_outer
