GAMET model: written level and leakage spread of sixteen mismatched cells
* ---------------------------------------------------------------------------
* spread.sp  cell mismatch, written level and leakage
* ---------------------------------------------------------------------------
* Mismatch is switched on after the corner's header, with the header's fixed
* seed, so every cell below is its own draw. Sixteen cells on one WWL are
* written 1 as a row is, and sixteen others have SN forced at the typical
* written level for their leakage, as in the leakage sweep.
.include @HEADER@
.param MC_MM_SWITCH=1
.include @NETLIST@

VDD VDD 0 {vdd}
VWWL wwl_src 0 PWL(0 0 1n 0 1.2n 1.9 19.8n 1.9 20n 0)
RWWL wwl_src WWL 300
CWWL WWL 0 8f
VWBL wbl_src 0 PWL(0 {vdd} 21n {vdd} 21.2n 0)
RRWL RWLW 0 2k
@WRITE_CELLS@
@LEAK_CELLS@

.options method=gear gmin=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata @OUT@/spread_leak.dat @LEAK_VECTORS@
destroy all
tran 10p 28n 0 50p
wrdata @OUT@/spread_write.dat @WRITE_VECTORS@
.endc
.end
