GAMET standby: supply current in standby with CLK stopped
* ---------------------------------------------------------------------------
* standby.sp  standby supply current from a transient
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_outer.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/benches/macro_pins.inc
.include $ROOT/build/stimulus/standby.inc

RSUPPLY vdd_source VDD 1

.options klu method=gear

.save i(VSUPPLY) @rpin_dec[i] @rpin_vpp[i] @rpin_write[i] @rpin_ref[i] v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)

.control
set num_threads=1
tran 1n 700n 0 5n

* average over the last 240 ns of the stopped clock
meas tran current avg i(VSUPPLY) from=400n to=640n
let idd_ua = -current * 1e6
echo "idd_ua = $&idd_ua"

* share of each supply pin; the columns take the rest
let blocks_ua = 0
foreach block dec vpp write ref
  meas tran pin_current avg @rpin_{$block}[i] from=400n to=640n
  let pin_ua = pin_current * 1e6
  let blocks_ua = blocks_ua + pin_ua
  echo "idd_{$block}_ua = $&pin_ua"
end
let columns_ua = idd_ua - blocks_ua
echo "idd_columns_ua = $&columns_ua"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
