GAMET model: leakage off the storage node against its level
* ---------------------------------------------------------------------------
* leakage.sp  storage-node leakage sweep of one cell
* ---------------------------------------------------------------------------
* SN is forced by a source while WWL, WBL and RWL are at 0 V and RBL is
* precharged, as in retention. gmin is lowered because the simulator's 1 pS
* across the write device's junction is as large as the leakage itself at
* the fast corner and would decay SN where no device does.
.include @HEADER@
.include @NETLIST@

VDD VDD 0 {vdd}
XCELL 0 0 0 VDD 0 gamet_cell
VSN xcell.sn 0 1

.options gmin=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsn 0.05 1.6 0.05
wrdata @OUT@/leakage.dat i(vsn)
.endc
.end
