* ---------------------------------------------------------------------------
* gamet_column.spice  drawn read column with its sense amplifier
* ---------------------------------------------------------------------------
* RBL is shielded inside the column's own pitch, so the coupling to the
* neighbouring columns comes from the extraction and not from this file.
.subckt gamet_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL RBL PRE_B SEL SEL_B MUXOUT SAE REF DOUT VDD VSS

* cells, row 0 nearest the decoder
XC0  WWL0  WBL RWL0  RBL VSS gamet_cell
XC1  WWL1  WBL RWL1  RBL VSS gamet_cell
XC2  WWL2  WBL RWL2  RBL VSS gamet_cell
XC3  WWL3  WBL RWL3  RBL VSS gamet_cell
XC4  WWL4  WBL RWL4  RBL VSS gamet_cell
XC5  WWL5  WBL RWL5  RBL VSS gamet_cell
XC6  WWL6  WBL RWL6  RBL VSS gamet_cell
XC7  WWL7  WBL RWL7  RBL VSS gamet_cell
XC8  WWL8  WBL RWL8  RBL VSS gamet_cell
XC9  WWL9  WBL RWL9  RBL VSS gamet_cell
XC10 WWL10 WBL RWL10 RBL VSS gamet_cell
XC11 WWL11 WBL RWL11 RBL VSS gamet_cell
XC12 WWL12 WBL RWL12 RBL VSS gamet_cell
XC13 WWL13 WBL RWL13 RBL VSS gamet_cell
XC14 WWL14 WBL RWL14 RBL VSS gamet_cell
XC15 WWL15 WBL RWL15 RBL VSS gamet_cell

* precharge, mux switch, sense amplifier
XPRE PRE_B RBL VDD gamet_precharge
XMUX SEL SEL_B RBL MUXOUT VDD VSS gamet_mux_switch
XSA  MUXOUT REF SAE DOUT VDD VSS gamet_sense_amp
.ends gamet_column
