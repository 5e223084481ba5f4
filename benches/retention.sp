GAMET retention: stored ones read 10 us and 100 us after writing
* ---------------------------------------------------------------------------
* retention.sp  stored-1 retention with WBL at 0 V
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_outer.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/benches/macro_pins.inc
.include $ROOT/build/stimulus/retention.inc

RSUPPLY vdd_source VDD 1

.options klu method=gear

.save v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(xm.xg0.xbl1.xc0.sn) v(xm.wbl0)

.control
set num_threads=1
tran 1n 100.34u 0 20n

* written level once WWL is low, and what is left at each read
meas tran sn_written_v find v(xm.xg0.xbl1.xc0.sn) at=200n
meas tran sn_10us_v find v(xm.xg0.xbl1.xc0.sn) at=10.1u
meas tran sn_100us_v find v(xm.xg0.xbl1.xc0.sn) at=100.1u
meas tran wbl_max_v max v(xm.wbl0) from=200n to=100u
wrdata dout.dat v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
