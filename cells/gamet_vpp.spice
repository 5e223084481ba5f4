* ---------------------------------------------------------------------------
* gamet_vpp.spice  regulated bootstrap supply of the write word lines
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* gates and level shifter
* ---------------------------------------------------------------------------

.subckt gamet_vpp_inv A Y VDD VSS wn=0.42 wp=0.84 nlen=0.15 plen=0.15
XN   Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP   Y   A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gamet_vpp_inv

.subckt gamet_vpp_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XNA  Y   A   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.15} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB  Y   B   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.15} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA  P1  A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.15} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB  Y   B   P1  VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.15} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
* holds the stack node within the rails when A turns its PMOS off
XCP  P1  VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends gamet_vpp_nor2

.subckt gamet_vpp_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XNA  Y   A   N1  VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.15} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB  N1  B   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={0.15} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA  Y   A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.15} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB  Y   B   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={0.15} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
* holds the stack node within the rails when A turns its NMOS off
XCN  N1  VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends gamet_vpp_nand2

.subckt gamet_vpp_shift IN INB OUT OUTB VPP VSS
* pull-downs overpower the cross-coupled pair at VPP = 2.15 V
XNA    OUTB   IN     VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNB    OUT    INB    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPA    OUTB   OUT    VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB    OUT    OUTB   VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends gamet_vpp_shift

* ---------------------------------------------------------------------------
* bandgap reference, REF near 1.20 V
* ---------------------------------------------------------------------------

.subckt gamet_vpp_bandgap AWAKE AWAKE_B REF NBIAS VDD VSS

* mirror, 0.5 uA a branch at 27 C
XPA    A      VG     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB    B1     VG     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR1   REF    VG     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR2   REF    VG     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN    NB     VG     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPNO   NBIAS  VG     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PNP 1 : 8
XQA    VSS    VSS    A      sky130_fd_pr__pnp_05v5_W0p68L0p68
XR1    B1     B      VSS    sky130_fd_pr__res_high_po w=0.35 l=114
XQB1   VSS    VSS    B      sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB2   VSS    VSS    B      sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB3   VSS    VSS    B      sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB4   VSS    VSS    B      sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB5   VSS    VSS    B      sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB6   VSS    VSS    B      sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB7   VSS    VSS    B      sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB8   VSS    VSS    B      sky130_fd_pr__pnp_05v5_W0p68L0p68
* Matches the eight B emitters, so A does not lead B while the core starts.
XCA    A      VSS    sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* output branch, 1 uA
XR2A   REF    R2A    VSS    sky130_fd_pr__res_high_po w=0.35 l=130
XR2B   R2A    R2B    VSS    sky130_fd_pr__res_high_po w=0.35 l=130
XR2C   R2B    R2C    VSS    sky130_fd_pr__res_high_po w=0.35 l=130
XR2D   R2C    C      VSS    sky130_fd_pr__res_high_po w=0.35 l=130
XQC1   VSS    VSS    C      sky130_fd_pr__pnp_05v5_W0p68L0p68
XQC2   VSS    VSS    C      sky130_fd_pr__pnp_05v5_W0p68L0p68

* amplifier
XNN    NB     NB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT    T      NB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB   LD     B1     T      VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNIA   VG     A      T      VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLD   LD     LD     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPLG   VG     LD     VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias for the rest of the generator, kept off NB so that NB stays fast
XNNO   NBIAS  NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Off in standby. The switches turn off through a 1 ns RC, so that VG and NB
* keep them as a path while their channel charge leaves; with 200 ps edges the
* charge alone lifts VG 0.13 V above VDD.
XRAW   AWAKE  AWS    VSS    sky130_fd_pr__res_high_po w=0.35 l=50
XCAW   AWS    VSS    sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRAB   AWAKE_B ABS   VSS    sky130_fd_pr__res_high_po w=0.35 l=50
XCAB   ABS    VSS    sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPOFF  VG     AWS    VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNOFF  NB     ABS    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNOFO  NBIAS  ABS    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* The kick stops once the core carries current (NB), not once REF is up,
* because REF lags the core and a late stop drives REF to the rail.
XPSR   SU     AWAKE  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPSU   SU     REF    SL     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSL   VDD    SL     VSS    sky130_fd_pr__res_high_po w=0.35 l=200
XNSU   SU     NB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK    VG     SU     SK     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNKE   SK     AWAKE  VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gamet_vpp_bandgap

* ---------------------------------------------------------------------------
* VPP generator
* ---------------------------------------------------------------------------

.subckt gamet_vpp WRITE AWAKE VPP VDD VSS

* enables
XIAW    AWAKE   AWAKE_B VDD VSS gamet_vpp_inv
XIW1    WRITE   READY   WRITE_B VDD VSS gamet_vpp_nand2

* boost held off for about 50 ns after AWAKE rises
* The bandgap overshoots to about 1.7 V while it starts, and a write boosted
* against it lifts VPP to 2.7 V at tt. A write in the cycle that leaves
* standby therefore runs unboosted, with WWL at VDD. The delay ends well
* before the first write that the wake-up time allows, 100 ns after AWAKE.
XRRD    AWAKE   RDS     VSS     sky130_fd_pr__res_high_po w=0.35 l=200
XCRD    RDS     VSS     sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* fast reset, so that a short standby restarts the delay
XNRD    RDS     AWAKE_B VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRD1   RDS     RDY_B   VDD VSS gamet_vpp_inv
XIRD2   RDY_B   READY   VDD VSS gamet_vpp_inv
XIW2    WRITE_B ON      VDD VSS gamet_vpp_inv wn=0.84 wp=1.68
* The loop and its bottom-plate driver stay on until PGN shows the switch
* on, so that the plate is held while PG falls.
XHLD    ON      SWOFF   ONL_B   VDD VSS gamet_vpp_nor2 wn=1.68 wp=3.36
XIW3    ONL_B   ONL     VDD VSS gamet_vpp_inv wn=0.84 wp=1.68
XSD1    ON      SD1     VDD VSS gamet_vpp_inv
XSD2    SD1     SOFF    VDD VSS gamet_vpp_inv

* Divider reset about 5 ns after the write, once VPP is back on VDD. The
* delay is two RC stages because long-channel inverters couple their input
* edge into the next gate, 0.35 V past the rails.
XBD1    ON      BD1     VDD VSS gamet_vpp_inv
XRD1    BD1     BR1     VSS     sky130_fd_pr__res_high_po w=0.35 l=107
XCD1    BR1     VSS     sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XBD2    BR1     BD2     VDD VSS gamet_vpp_inv
XRD2    BD2     BR2     VSS     sky130_fd_pr__res_high_po w=0.35 l=107
XCD2    BR2     VSS     sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XBD3    BR2     BD3     VDD VSS gamet_vpp_inv
XBD4    BD3     BD4     VDD VSS gamet_vpp_inv
XRSN    BD4     ON      RST     VDD VSS gamet_vpp_nor2
XRSI    RST     RST_B   VDD VSS gamet_vpp_inv
* Bottom plate released only after Y has fallen, whose edge pulls VPP and,
* through the bootstrap capacitor, a floating bottom plate 0.12 V below VSS.
XRD3    RST_B   RD1     VDD VSS gamet_vpp_inv
XRD4    RD1     RD2     VDD VSS gamet_vpp_inv
* The plate falls only once PGN shows the precharge switch on. Falling
* first, it pulled VPP 0.4 V below VDD and forward-biased the switch's
* source into its well.
XBRS    RD2     SWOFF   BRS     VDD VSS gamet_vpp_nand2

* reference and its buffer
XBG     AWAKE   AWAKE_B REF NB  VDD VSS gamet_vpp_bandgap
XBT    TB     NB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIP   BD     REF    TB     VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBIN   RB     RB     TB     VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBLD   BD     BD     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBLO   RB     BD     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* takes the charge that the amplifier input kicks out when its tail turns on
XCRB   RB     VSS    sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* VPP precharge switch, gate at VPP level so it stays off during the boost
XBLS   SOFF   SD1    PGS    PGN   VPP VSS gamet_vpp_shift
XPGP   PG     PGN    VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPGH   PGN    SOFF   VPP    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulled down from the VDD side, so the switch turns on even when VPP is low
XPGN   PG     SD1    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW    VPP    PG     VDD    VPP  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* thick oxide, because PGN swings to VPP
XSWN   SWOFF  PGN    VSS    VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSWP   SWOFF  PGN    VDD    VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bootstrap capacitor, 730 fF, sized for the boost at 4 ns at ss and fs
* with the switched VPP capacitor below
XCB    VPP    BOT    sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* VPP to ground between writes only, 450 fF. When the switch turns on,
* PG's 2 V fall couples into VPP through the switch's gate, and without it
* that edge alone took VPP 0.25 V below VDD at ff. Z floats while SD1 is
* low, so the boost does not charge it.
XCVZ   VPP    Z      sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XNZ    Z      SD1    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* capacitive VPP divider, X = 0.59 VPP while writing, X and Y at VDD otherwise
XCT    VPP    X      sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCX    X      Y      sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
* X reset stronger than Y, so that Y does not kick X past VDD through CX
XPRX   X      RST_B  VDD    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRY   Y      RST_B  VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDV   Y      RST_B  VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Amplifier input held at RB between writes. Both inputs then sit at the
* same level, so the tail node moves little when the write starts.
XSXN   XG     ONL    X      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSXP   XG     ONL_B  X      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN   XG     ONL_B  RB     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSRP   XG     ONL    RB     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* write bias, fed from ONL so that it draws nothing between writes
XRBW   ONL    NBW    VSS    sky130_fd_pr__res_high_po w=0.35 l=60
XNBW   NBW    NBW    VSS    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error amplifier, first stage
XNTI   T1     NB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNTW   T1     NBW    TWF    VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNTF   TWF    ONL    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNX    D1     XG     T1     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR    G2     RB     T1     VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1   D1     D1     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2   G2     D1     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* First-stage output parked between writes where the driver starts at about
* 160 uA. The park level follows the driver's threshold and not VDD, so the
* first nanosecond of the boost neither stalls at 1.62 V nor overshoots at 1.98 V.
XPPK   GPK    GPK    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPK   GPK    NB     VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSGN   G2     ONL_B  GPK    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSGP   G2     ONL    GPK    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* error amplifier, bottom-plate driver
XPO    BOT    G2     PH     VDD  sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPH    PH     ONL_B  VDD    VDD  sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNS    BOT    NBW    NSF    VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNSF   NSF    ONL    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* slow release, so that the switch keeps VPP up while the plate falls
XNRS   BOT    BRS    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCC    G2     CCR    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRZ    CCR    BOT    VSS    sky130_fd_pr__res_high_po w=0.35 l=3
.ends gamet_vpp
