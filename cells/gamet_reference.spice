* ---------------------------------------------------------------------------
* gamet_reference.spice  trimmed read reference with tap tree
* ---------------------------------------------------------------------------
.subckt gamet_reference TRIM3 TRIM2 TRIM1 TRIM0 STBY REF VDD VSS

* ---------------------------------------------------------------------------
* Standby and trim buffers
* ---------------------------------------------------------------------------

* Every PMOS that is off in standby is drawn at l = 0.35, because
* l = 0.15 pfet_01v8 leaks about 30 nA/um at ff and 70 C.

* standby buffer
XSN1    STBY_B STBY VSS VSS         sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1    STBY_B STBY VDD VDD         sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SLEEP drives the top switch gate, about 0.25 pF
XSN2    SLEEP STBY_B VSS VSS        sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2    SLEEP STBY_B VDD VDD        sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM0 complement and true
XIN0A   TRIM_B0 TRIM0 VSS VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0A   TRIM_B0 TRIM0 VDD VDD       sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0B   TRIM_T0 TRIM_B0 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0B   TRIM_T0 TRIM_B0 VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM1 complement and true
XIN1A   TRIM_B1 TRIM1 VSS VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1A   TRIM_B1 TRIM1 VDD VDD       sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1B   TRIM_T1 TRIM_B1 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1B   TRIM_T1 TRIM_B1 VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM2 complement and true
XIN2A   TRIM_B2 TRIM2 VSS VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2A   TRIM_B2 TRIM2 VDD VDD       sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2B   TRIM_T2 TRIM_B2 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2B   TRIM_T2 TRIM_B2 VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM3 complement and true
XIN3A   TRIM_B3 TRIM3 VSS VSS       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3A   TRIM_B3 TRIM3 VDD VDD       sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3B   TRIM_T3 TRIM_B3 VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3B   TRIM_T3 TRIM_B3 VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Resistor string
* ---------------------------------------------------------------------------

* End switches near 90 ohm each, under 3 % of a unit, so the ratio holds.
* In standby only the top one opens and the string discharges to VSS
* through the bottom one, which leaves REF at 0 V with no string current.
XTOP    TAP32 SLEEP VDD VDD         sky130_fd_pr__pfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
XBOT    TAP0 VDD VSS VSS            sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 32 equal units of about 3.9 kohm, taps 8 to 23 feed the tree. The
* string draws 14 uA at 1.8 V, which is a third of the read cycle's energy
* at half this value.
XR0 TAP1 TAP0 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR1 TAP2 TAP1 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR2 TAP3 TAP2 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR3 TAP4 TAP3 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR4 TAP5 TAP4 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR5 TAP6 TAP5 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR6 TAP7 TAP6 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR7 TAP8 TAP7 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR8 TAP9 TAP8 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR9 TAP10 TAP9 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR10 TAP11 TAP10 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR11 TAP12 TAP11 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR12 TAP13 TAP12 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR13 TAP14 TAP13 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR14 TAP15 TAP14 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR15 TAP16 TAP15 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR16 TAP17 TAP16 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR17 TAP18 TAP17 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR18 TAP19 TAP18 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR19 TAP20 TAP19 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR20 TAP21 TAP20 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR21 TAP22 TAP21 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR22 TAP23 TAP22 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR23 TAP24 TAP23 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR24 TAP25 TAP24 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR25 TAP26 TAP25 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR26 TAP27 TAP26 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR27 TAP28 TAP27 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR28 TAP29 TAP28 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR29 TAP30 TAP29 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR30 TAP31 TAP30 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1
XR31 TAP32 TAP31 VSS sky130_fd_pr__res_high_po w=0.69 l=7.1

* ---------------------------------------------------------------------------
* Tap tree
* ---------------------------------------------------------------------------

* Each switch has its own well tied to the string tap at the low end
* (NMOS) or high end (PMOS) of its input range, because a 1.62 V
* transmission gate with its body on a rail barely conducts near mid rail.
* The NMOS p-wells are isolated in deep n-well. The wells of the TRIM3
* pair's far switches sit 4 taps inside the range, so that an off switch
* never forward biases a junction by more than 4 LSB.

* TRIM0 pairs, at the taps
XN1_0   TAP8 TRIM_B0 SEL1_0 TAP8    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_0   TAP8 TRIM_T0 SEL1_0 TAP8    sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_1   TAP9 TRIM_T0 SEL1_0 TAP9    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_1   TAP9 TRIM_B0 SEL1_0 TAP9    sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_2   TAP10 TRIM_B0 SEL1_1 TAP10  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_2   TAP10 TRIM_T0 SEL1_1 TAP10  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_3   TAP11 TRIM_T0 SEL1_1 TAP11  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_3   TAP11 TRIM_B0 SEL1_1 TAP11  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_4   TAP12 TRIM_B0 SEL1_2 TAP12  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_4   TAP12 TRIM_T0 SEL1_2 TAP12  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_5   TAP13 TRIM_T0 SEL1_2 TAP13  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_5   TAP13 TRIM_B0 SEL1_2 TAP13  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_6   TAP14 TRIM_B0 SEL1_3 TAP14  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_6   TAP14 TRIM_T0 SEL1_3 TAP14  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_7   TAP15 TRIM_T0 SEL1_3 TAP15  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_7   TAP15 TRIM_B0 SEL1_3 TAP15  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_8   TAP16 TRIM_B0 SEL1_4 TAP16  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_8   TAP16 TRIM_T0 SEL1_4 TAP16  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_9   TAP17 TRIM_T0 SEL1_4 TAP17  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_9   TAP17 TRIM_B0 SEL1_4 TAP17  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_10  TAP18 TRIM_B0 SEL1_5 TAP18  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_10  TAP18 TRIM_T0 SEL1_5 TAP18  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_11  TAP19 TRIM_T0 SEL1_5 TAP19  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_11  TAP19 TRIM_B0 SEL1_5 TAP19  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_12  TAP20 TRIM_B0 SEL1_6 TAP20  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_12  TAP20 TRIM_T0 SEL1_6 TAP20  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_13  TAP21 TRIM_T0 SEL1_6 TAP21  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_13  TAP21 TRIM_B0 SEL1_6 TAP21  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_14  TAP22 TRIM_B0 SEL1_7 TAP22  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_14  TAP22 TRIM_T0 SEL1_7 TAP22  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN1_15  TAP23 TRIM_T0 SEL1_7 TAP23  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1_15  TAP23 TRIM_B0 SEL1_7 TAP23  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TRIM1 pairs
XN2_0   SEL1_0 TRIM_B1 SEL2_0 TAP8  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2_0   SEL1_0 TRIM_T1 SEL2_0 TAP9  sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2_1   SEL1_1 TRIM_T1 SEL2_0 TAP10 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2_1   SEL1_1 TRIM_B1 SEL2_0 TAP11 sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2_2   SEL1_2 TRIM_B1 SEL2_1 TAP12 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2_2   SEL1_2 TRIM_T1 SEL2_1 TAP13 sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2_3   SEL1_3 TRIM_T1 SEL2_1 TAP14 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2_3   SEL1_3 TRIM_B1 SEL2_1 TAP15 sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2_4   SEL1_4 TRIM_B1 SEL2_2 TAP16 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2_4   SEL1_4 TRIM_T1 SEL2_2 TAP17 sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2_5   SEL1_5 TRIM_T1 SEL2_2 TAP18 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2_5   SEL1_5 TRIM_B1 SEL2_2 TAP19 sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2_6   SEL1_6 TRIM_B1 SEL2_3 TAP20 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2_6   SEL1_6 TRIM_T1 SEL2_3 TAP21 sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2_7   SEL1_7 TRIM_T1 SEL2_3 TAP22 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2_7   SEL1_7 TRIM_B1 SEL2_3 TAP23 sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* TRIM2 pairs
XN3_0   SEL2_0 TRIM_B2 SEL3_0 TAP8  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3_0   SEL2_0 TRIM_T2 SEL3_0 TAP11 sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN3_1   SEL2_1 TRIM_T2 SEL3_0 TAP12 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3_1   SEL2_1 TRIM_B2 SEL3_0 TAP15 sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN3_2   SEL2_2 TRIM_B2 SEL3_1 TAP16 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3_2   SEL2_2 TRIM_T2 SEL3_1 TAP19 sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN3_3   SEL2_3 TRIM_T2 SEL3_1 TAP20 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3_3   SEL2_3 TRIM_B2 SEL3_1 TAP23 sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* TRIM3 pair, widest because it carries every code
XN4_0   SEL3_0 TRIM_B3 REF TAP8     sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP4_0   SEL3_0 TRIM_T3 REF TAP19    sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XN4_1   SEL3_1 TRIM_T3 REF TAP12    sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP4_1   SEL3_1 TRIM_B3 REF TAP23    sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ---------------------------------------------------------------------------
* Filter capacitor
* ---------------------------------------------------------------------------

* Only 0.17 pF, because the TRIM3 switches already put about 0.12 pF
* on REF and the time constant holds the total near 0.3 pF.
XCAP REF VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends gamet_reference
