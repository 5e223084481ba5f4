* ---------------------------------------------------------------------------
* gamet_precharge.spice  read bit line precharge PMOS
* ---------------------------------------------------------------------------
.subckt gamet_precharge PRE_B RBL VDD
* 1 um restores 30 fF within 0.3 LSB of VDD in well under 20 ns at ss
XMP RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gamet_precharge
