* ---------------------------------------------------------------------------
* gamet_write_driver.spice  registered write bit-line driver
* ---------------------------------------------------------------------------
.subckt gamet_write_driver DIN CLK WEN WBL VDD VSS

* data register
XREG DIN CLK DQ VDD VSS gamet_input_flop

* gate with WEN
XNA1 NB DQ N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 N1 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA1 NB DQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA2 NB WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage, 16 cells and the column wire in well under 1 ns
* The pull-up is off whenever WBL rests at 0 V, standby included, so it is
* 0.18 um long, which leaks under 1 nA/um at ff and 70 C against 32 at 0.15.
XNO WBL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO WBL NB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends gamet_write_driver
