* ---------------------------------------------------------------------------
* gamet_vpp.spice  bootstrapped and limited write word-line supply
* ---------------------------------------------------------------------------
* gates
.subckt gamet_vpp_inv A Y VDD VSS wn=0.42 wp=0.84 nlen=0.15 plen=0.15
XN   Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP   Y   A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gamet_vpp_inv

.subckt gamet_vpp_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XNA  Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.15} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB  Y   B   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.15} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA  P1  A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.15} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB  Y   B   P1  VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.15} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gamet_vpp_nor2

.subckt gamet_vpp_shift IN INB OUT OUTB VPP VSS
* pull-downs overpower the cross-coupled pair at VPP = 2.15 V
XNA    OUTB   IN     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB    OUT    INB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* narrow, so the pull-downs win
XPA    OUTB   OUT    VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB    OUT    OUTB   VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends gamet_vpp_shift

.subckt gamet_vpp WRITE AWAKE VPP VDD VSS

* boost sequence: switch off, then bottom plate up
XBS1    WRITE   BS1     VDD VSS gamet_vpp_inv wn=0.42 wp=0.84 nlen=0.4 plen=0.4
XBS2    BS1     BOFF    VDD VSS gamet_vpp_inv wn=0.42 wp=0.84
* on both edges the bottom plate follows the switch
XBS3    BOFF    BS3     VDD VSS gamet_vpp_inv wn=0.42 wp=0.84 nlen=0.7 plen=0.7
XBS4    BS3     BS4     VDD VSS gamet_vpp_inv wn=0.42 wp=0.84 nlen=0.7 plen=0.7
XBS5    BS4     BOTN    VDD VSS gamet_vpp_inv wn=0.42 wp=0.84
* bottom plate driver, slow fall so the switch can refill VPP
XBOT    BOTN    BOT     VDD VSS gamet_vpp_inv wn=0.42 wp=3 nlen=1

* VPP precharge switch, gate at VPP level so it stays off during the boost
XBLS   BOFF  BS1   PGS   PGN   VPP VSS gamet_vpp_shift
* 6 um2 of switch gate to VPP before the bottom plate rises
XPGP   PG     PGN    VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* releases XPGP at once when the write ends
XPGH   PGN    BOFF   VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulled down from the VDD side, so the switch turns on even when VPP is low
XPGN   PG     BS1    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* recharges VPP and feeds the WWL before the boost
XSW    VPP    PG     VDD    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bootstrap capacitor, about 250 fF against 130 fF on VPP and one WWL
XCB    VPP   BOT   sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* Clamp near 2.05 V. It is enabled only for the first few ns of the boost,
* after which VPP floats at the clamped level. A clamp left on would keep
* draining VPP through its subthreshold tail for the whole write.
XCP1    BOFF    CP1     VDD VSS gamet_vpp_inv wn=0.42 wp=0.42 nlen=3 plen=3
XCP2    CP1     CP2     VDD VSS gamet_vpp_inv wn=0.42 wp=0.42 nlen=3 plen=3
XCPE    BS1     CP2     CLEN    VDD VSS gamet_vpp_nor2
* wide, so the boost peak is pulled down inside the enable window
XCL1   CL1    CL1    VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCL2   CL1    CL1    CL2    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* enable, thick oxide because CL2 floats up towards VPP when it is off
XCLE   CL2    CLEN   VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gamet_vpp
