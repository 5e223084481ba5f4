GAMET VPP sweep: written stored 1 of one cell against the word-line level
* ---------------------------------------------------------------------------
* vpp_sweep.sp  written SN of one cell against VPP
* ---------------------------------------------------------------------------

.param vpp_mv = 2000
.param vpp_level = {vpp_mv / 1000}

* one cell, a stored 0 overwritten with a 1
XCELL WWL WBL 0 RBL 0 gamet_cell

* WWL as the driver gives it: VDD from 1.5 ns, boosted from 3.5 ns, off at 20.3 ns
VWWL wwl_source 0 PWL(0 0 1.5n 0 1.7n {vdd} 3.5n {vdd} 3.7n {vpp_level} 20.3n {vpp_level} 20.5n 0)
RWWL wwl_source WWL 100
VWBL wbl_source 0 PWL(0 0 1.4n 0 1.6n {vdd})
RWBL wbl_source WBL 100
VRBL rbl_source 0 {vdd}
RRBL rbl_source RBL 100

.options method=gear
.save v(xcell.sn)

.control
set num_threads=1

* SN 10 ns after WWL falls, feedthrough included
foreach level 1800 1850 1900 1950 2000 2050 2100 2150 2200
  alterparam vpp_mv = $level
  reset
  tran 10p 30.5n 0 20p
  let written = v(xcell.sn)[length(time) - 1]
  echo "sn_{$level}_v = $&written"
end
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
