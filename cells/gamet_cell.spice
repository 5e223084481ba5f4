* ---------------------------------------------------------------------------
* gamet_cell.spice  3T1D gated-diode gain cell
* ---------------------------------------------------------------------------
.subckt gamet_cell WWL WBL RWL RBL VSS

* write device, long channel for a low subthreshold leak off SN
XMW WBL WWL SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read drive, its gate area is most of C_SN
XMR X SN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* read select
XMS RBL RWL X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gated diode, about a third of C_SN when a 1 inverts it
XMD RWL SN RWL VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends gamet_cell
