GAMET march: checkerboard and address test from a supply ramp
* ---------------------------------------------------------------------------
* march.sp  whole-macro march from a VDD ramp and standby exit
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/benches/macro_pins.inc
.include $ROOT/build/stimulus/march.inc

* supply through 1 ohm
RSUPPLY vdd_source VDD 1

.save v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(xm.vpp) v(VDD) i(VSUPPLY)
.save v(xm.xg0.xcol0.xc0.sn) v(xm.xg0.xbl1.xc0.sn) v(xm.xg0.xcol0.xc1.sn) v(xm.xg0.xbl1.xc1.sn)
.save v(xm.xg0.xcol0.xc2.sn) v(xm.xg0.xbl1.xc2.sn) v(xm.xg0.xcol0.xc3.sn) v(xm.xg0.xbl1.xc3.sn)
.save v(xm.xg0.xcol0.xc4.sn) v(xm.xg0.xbl1.xc4.sn) v(xm.xg0.xcol0.xc5.sn) v(xm.xg0.xbl1.xc5.sn)
.save v(xm.xg0.xcol0.xc6.sn) v(xm.xg0.xbl1.xc6.sn) v(xm.xg0.xcol0.xc7.sn) v(xm.xg0.xbl1.xc7.sn)
.save v(xm.xg0.xcol0.xc8.sn) v(xm.xg0.xbl1.xc8.sn) v(xm.xg0.xcol0.xc9.sn) v(xm.xg0.xbl1.xc9.sn)
.save v(xm.xg0.xcol0.xc10.sn) v(xm.xg0.xbl1.xc10.sn) v(xm.xg0.xcol0.xc11.sn) v(xm.xg0.xbl1.xc11.sn)
.save v(xm.xg0.xcol0.xc12.sn) v(xm.xg0.xbl1.xc12.sn) v(xm.xg0.xcol0.xc13.sn) v(xm.xg0.xbl1.xc13.sn)
.save v(xm.xg0.xcol0.xc14.sn) v(xm.xg0.xbl1.xc14.sn) v(xm.xg0.xcol0.xc15.sn) v(xm.xg0.xbl1.xc15.sn)
.options klu method=gear

.control
set num_threads=1
tran 0.1n 4.98u 0 0.5n
if length(time) < 10
  echo "march: transient failed"
  quit 1
end

* DOUT and VPP record for the post script
wrdata dout.dat v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(xm.vpp)

* largest gate voltage on the cell devices, columns 0 and 1 of group 0
let sn_max = 0
foreach node xm.xg0.xcol0.xc0.sn xm.xg0.xbl1.xc0.sn xm.xg0.xcol0.xc1.sn xm.xg0.xbl1.xc1.sn xm.xg0.xcol0.xc2.sn xm.xg0.xbl1.xc2.sn xm.xg0.xcol0.xc3.sn xm.xg0.xbl1.xc3.sn xm.xg0.xcol0.xc4.sn xm.xg0.xbl1.xc4.sn xm.xg0.xcol0.xc5.sn xm.xg0.xbl1.xc5.sn xm.xg0.xcol0.xc6.sn xm.xg0.xbl1.xc6.sn xm.xg0.xcol0.xc7.sn xm.xg0.xbl1.xc7.sn xm.xg0.xcol0.xc8.sn xm.xg0.xbl1.xc8.sn xm.xg0.xcol0.xc9.sn xm.xg0.xbl1.xc9.sn xm.xg0.xcol0.xc10.sn xm.xg0.xbl1.xc10.sn xm.xg0.xcol0.xc11.sn xm.xg0.xbl1.xc11.sn xm.xg0.xcol0.xc12.sn xm.xg0.xbl1.xc12.sn xm.xg0.xcol0.xc13.sn xm.xg0.xbl1.xc13.sn xm.xg0.xcol0.xc14.sn xm.xg0.xbl1.xc14.sn xm.xg0.xcol0.xc15.sn xm.xg0.xbl1.xc15.sn
  meas tran peak max v($node)
  if peak > sn_max
    let sn_max = peak
  end
end
print sn_max
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
