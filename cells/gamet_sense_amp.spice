* ---------------------------------------------------------------------------
* gamet_sense_amp.spice  StrongARM read sense amplifier with output latch
* ---------------------------------------------------------------------------
* The input pair's drains are held at 0 V while SAE is low, so its channels
* are already formed in reset and hold the same charge after the decision.
* This replaces a kick-cancelling dummy: a floating stored-0 bit line sees
* only the short swing of XI and YI, and the price is about 25 fF of formed
* channel on INP and INN between senses.
.subckt gamet_sense_amp INP INN SAE OUT VDD VSS

* local SAE buffer: SAE sees one small inverter (about 4 fF); SAEB holds XI/YI
* low in reset, SAED closes the switches and releases the reset PMOS
XMB1N SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1P SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2N SAED SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB2P SAED SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair, sources at VSS; drains held at 0 V while SAE is low
XM1 XI INP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.45 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 YI INN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.45 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMZ1 XI SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMZ2 YI SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pfet preamp for the low reference codes
* Near REF = VDD/4 both nfet inputs are almost off for a stored 1. The pfet
* pair then charges DP (INP side) ahead of DQ, and MQ2 pulls YI down first.
* Its long channels keep it weak near mid rail, where the nfet pair sets
* the offset.
XMP1 DP INP PT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 DQ INN PT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT PT SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP DP SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDQ DQ SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ1 XI DQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2 YI DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SAE-driven switches between the pair and the latch (open in reset: no path
* from the reset PMOS through M3/M4 to the pair)
XMS1 X SAED XI VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMS2 Y SAED YI VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98

* cross-coupled latch; A falls when INP > INN
XM3 A B X VSS sky130_fd_pr__nfet_01v8 w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 B A Y VSS sky130_fd_pr__nfet_01v8 w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5 A B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6 B A VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reset of the latch outputs to VDD while SAE is low
XMR1 A SAED VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 B SAED VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output stage.  B low (INP < INN) pulls OUT up directly; A low pulls OUT down
* through AN.  XMPA is a gate load on A that matches XMPU on B.  A weak keeper
* holds OUT while A and B are both at VDD (reset).
XMIAN AN A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIAP AN A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIBN BN B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIBP BN B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA VDD A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD OUT AN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKN1 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP1 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gamet_sense_amp
