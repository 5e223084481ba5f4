GAMET address test: words that differ by row and column
* ---------------------------------------------------------------------------
* address.sp  whole-macro address test after standby exit
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_outer.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/benches/macro_pins.inc
.include $ROOT/build/stimulus/address.inc

RSUPPLY vdd_source VDD 1

.save v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
.options klu method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 bypass=1

.control
set num_threads=1
tran 0.1n 1.62u 0 0.5n
if length(time) < 10
  echo "address: transient failed"
  quit 1
end
wrdata dout.dat v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
