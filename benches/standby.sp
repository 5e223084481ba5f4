GAMET standby: supply current in standby with CLK stopped and running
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
tran 1n 1180n 0 5n

* CLK stops low from 240 to 660 ns and runs from 660 ns on, STBY high
* throughout. Each window is averaged over whole cycles, the running one
* over the ten from 740 to 1140 ns.
let idd_ua = 0
foreach index 1 2
  if $index = 1
    set window = stopped
    set from = 400n
    set to = 640n
  else
    set window = running
    set from = 740n
    set to = 1140n
  end
  meas tran current avg i(VSUPPLY) from=$from to=$to
  let window_ua = -current * 1e6
  let idd_ua = max(idd_ua, window_ua)
  echo "idd_{$window}_ua = $&window_ua"

  * share of each supply pin; the columns take the rest
  let blocks_ua = 0
  foreach block dec vpp write ref
    meas tran pin_current avg @rpin_{$block}[i] from=$from to=$to
    let pin_ua = pin_current * 1e6
    let blocks_ua = blocks_ua + pin_ua
    echo "idd_{$window}_{$block}_ua = $&pin_ua"
  end
  let columns_ua = window_ua - blocks_ua
  echo "idd_{$window}_columns_ua = $&columns_ua"
end

* the stretch row takes the higher of the two
echo "idd_ua = $&idd_ua"

* DOUT record for the post script, which checks the read before standby
wrdata dout.dat v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
