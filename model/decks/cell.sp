GAMET model: written level, storage capacitance, boost and read current of the cell
* ---------------------------------------------------------------------------
* cell.sp  written level, C_SN, boost and read current
* ---------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

VDD VDD 0 {vdd}

* ---------------------------------------------------------------------------
* write
* ---------------------------------------------------------------------------
* WWL comes from the VPP floor of 1.90 V through the output PMOS's
* resistance. XW1 is written 1 and XW0 is written 0, and WBL returns to 0 V
* 1 ns after WWL is off. From 30 ns to 35 ns a 0.5 uA sink draws 2.5 fC off
* the written 1 with RWL low, which gives C_SN over the range that retention
* walks.
VWWL wwl_src 0 PWL(0 0 1n 0 1.2n 1.9 19.8n 1.9 20n 0)
RWWL wwl_src WWL 300
CWWL WWL 0 50f
VWBL wbl_src 0 PWL(0 {vdd} 21n {vdd} 21.2n 0)
RWBL1 wbl_src WBL1 500
RWBL0 WBL0 0 500
RRWLW RWLW 0 2k
XW1 WWL WBL1 RWLW VDD 0 gamet_cell
XW0 WWL WBL0 RWLW VDD 0 gamet_cell
ISINK xw1.sn 0 PWL(0 0 30n 0 30.01n 0.5u 35n 0.5u 35.01n 0)

* ---------------------------------------------------------------------------
* read from set storage levels
* ---------------------------------------------------------------------------
* Each cell starts from its own SN on its own precharged bit line of C_RBL,
* and RWL rises at 40 ns with the edge of the decoder's driver.
VRWL rwl_src 0 PWL(0 0 40n 0 @RWL_EDGE@ {vdd})
RRWL rwl_src RWLR 100
@THRESHOLD_CELLS@

* ---------------------------------------------------------------------------
* read current
* ---------------------------------------------------------------------------
* RWL high, SN forced at each boosted level, RBL swept through an ammeter
VRBL rbl_sweep 0 {vdd}
@CURRENT_CELLS@

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 50n 0 20p
wrdata @OUT@/cell_tran.dat @TRAN_VECTORS@
destroy all
dc vrbl 0 @RBL_TOP@ @RBL_STEP@
wrdata @OUT@/cell_dc.dat @DC_VECTORS@
.endc
.end
