GAMET standby entry: accesses with STBY rising in the next cycle
* ---------------------------------------------------------------------------
* stby_entry.sp  write and read completed as standby begins
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_outer.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/benches/macro_pins.inc
.include $ROOT/build/stimulus/stby_entry.inc

* supply through 1 ohm
RSUPPLY vdd_source VDD 1

.save v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(xm.vpp) v(xm.awake) v(xm.wwl3)
.save v(xm.xg0.xouter.xbl2.xc3.sn)
.options klu method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 bypass=1

.control
set num_threads=1
tran 0.1n 700n 0 0.5n
if length(time) < 10
  echo "stby_entry: transient failed"
  quit 1
end

* DOUT and VPP record for the post script
wrdata dout.dat v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(xm.vpp)

* stored 1 of the write that standby follows, after WWL falls
meas tran sn_one_v find v(xm.xg0.xouter.xbl2.xc3.sn) at=175n
meas tran wwl_peak_v max v(xm.wwl3) from=140n to=165n
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
