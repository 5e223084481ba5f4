* ---------------------------------------------------------------------------
* gamet_mux_switch.spice  read column transmission gate
* ---------------------------------------------------------------------------
.subckt gamet_mux_switch SEL SEL_B RBL MUXOUT VDD VSS
* pass both rails, so a stored 0 near VDD and a stored 1 near 0 V reach INP
XMN RBL SEL MUXOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP RBL SEL_B MUXOUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gamet_mux_switch
