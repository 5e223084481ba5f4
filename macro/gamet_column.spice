* ---------------------------------------------------------------------------
* gamet_column.spice  read column with its sense amplifier
* ---------------------------------------------------------------------------
.subckt gamet_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5
+ WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5
+ RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 WBL RBL RBL_NEXT PRE_B SEL SEL_B
+ MUXOUT SAE REF DOUT VDD VSS

XBL WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6
+ RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WBL RBL RBL_NEXT PRE_B SEL SEL_B MUXOUT
+ VDD VSS gamet_bitline

XSA MUXOUT REF SAE DOUT VDD VSS gamet_sense_amp

* sense node wire, four mux outputs joined over one group
CMUX MUXOUT VSS 4f
.ends gamet_column
