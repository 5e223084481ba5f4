GAMET energy: VDD charge of one read cycle of a checkerboard row
* ---------------------------------------------------------------------------
* energy.sp  read energy per 40 ns cycle
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_outer.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/benches/macro_pins.inc
.include $ROOT/build/stimulus/energy.inc

RSUPPLY vdd_source VDD 1

.options klu method=gear

.save v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) i(VSUPPLY) v(vdd_source)
.save @rpin_dec[i] @rpin_vpp[i] @rpin_write[i] @rpin_ref[i]

.control
set num_threads=1
tran 0.1n 440n 0 0.5n

* third read of word (0, 0), from the precharge ahead of it
* Cycle 7 of the sequence has its rising edge at 300 ns.
let vdd_level = v(vdd_source)[0]
meas tran charge integ i(VSUPPLY) from=280n to=320n
let read_pj = -charge * vdd_level * 1e12
echo "read_pj = $&read_pj"

* share of each supply pin in the same window; the columns take the rest
let blocks_pj = 0
foreach block dec vpp write ref
  meas tran pin_charge integ @rpin_{$block}[i] from=280n to=320n
  let pin_pj = pin_charge * vdd_level * 1e12
  let blocks_pj = blocks_pj + pin_pj
  echo "{$block}_pj = $&pin_pj"
end
let columns_pj = read_pj - blocks_pj
echo "columns_pj = $&columns_pj"
wrdata dout.dat v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
