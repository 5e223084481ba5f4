GAMET march: checkerboard from a supply ramp
* ---------------------------------------------------------------------------
* march.sp  whole-macro march from a VDD ramp and standby exit
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_outer.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/benches/macro_pins.inc
.include $ROOT/build/stimulus/march.inc

* supply through 1 ohm
RSUPPLY vdd_source VDD 1

.save v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(xm.vpp) v(xm.wbl1) v(xm.wbl2)
.save v(xm.wwl0) v(xm.wwl1) v(xm.wwl2) v(xm.wwl3) v(xm.wwl4) v(xm.wwl5) v(xm.wwl6) v(xm.wwl7) v(xm.wwl8) v(xm.wwl9) v(xm.wwl10) v(xm.wwl11) v(xm.wwl12) v(xm.wwl13) v(xm.wwl14) v(xm.wwl15)
.save v(xm.rwl0) v(xm.rwl1) v(xm.rwl2) v(xm.rwl3) v(xm.rwl4) v(xm.rwl5) v(xm.rwl6) v(xm.rwl7) v(xm.rwl8) v(xm.rwl9) v(xm.rwl10) v(xm.rwl11) v(xm.rwl12) v(xm.rwl13) v(xm.rwl14) v(xm.rwl15)
.save v(xm.xg0.xbl1.xc0.sn) v(xm.xg0.xbl1.xc1.sn) v(xm.xg0.xbl1.xc2.sn) v(xm.xg0.xbl1.xc3.sn) v(xm.xg0.xbl1.xc4.sn) v(xm.xg0.xbl1.xc5.sn) v(xm.xg0.xbl1.xc6.sn) v(xm.xg0.xbl1.xc7.sn) v(xm.xg0.xbl1.xc8.sn) v(xm.xg0.xbl1.xc9.sn) v(xm.xg0.xbl1.xc10.sn) v(xm.xg0.xbl1.xc11.sn) v(xm.xg0.xbl1.xc12.sn) v(xm.xg0.xbl1.xc13.sn) v(xm.xg0.xbl1.xc14.sn) v(xm.xg0.xbl1.xc15.sn)
.save v(xm.xg0.xouter.xbl2.xc0.sn) v(xm.xg0.xouter.xbl2.xc1.sn) v(xm.xg0.xouter.xbl2.xc2.sn) v(xm.xg0.xouter.xbl2.xc3.sn) v(xm.xg0.xouter.xbl2.xc4.sn) v(xm.xg0.xouter.xbl2.xc5.sn) v(xm.xg0.xouter.xbl2.xc6.sn) v(xm.xg0.xouter.xbl2.xc7.sn) v(xm.xg0.xouter.xbl2.xc8.sn) v(xm.xg0.xouter.xbl2.xc9.sn) v(xm.xg0.xouter.xbl2.xc10.sn) v(xm.xg0.xouter.xbl2.xc11.sn) v(xm.xg0.xouter.xbl2.xc12.sn) v(xm.xg0.xouter.xbl2.xc13.sn) v(xm.xg0.xouter.xbl2.xc14.sn) v(xm.xg0.xouter.xbl2.xc15.sn)
.options klu method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 bypass=1

.control
set num_threads=1
tran 0.1n 3.54u 0 0.5n
if length(time) < 10
  echo "march: transient failed"
  quit 1
end

* DOUT and VPP record for the post script
wrdata dout.dat v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(xm.vpp)

* ---------------------------------------------------------------------------
* peaks over the whole run, supply ramp included
* ---------------------------------------------------------------------------
* Gate oxide of the cells of columns 1 and 2 of group 0: write device from
* WWL to SN and to WBL, read drive from SN to its grounded source, gated
* diode from SN to RWL.
let vpp_peak_v = vecmax(v(xm.vpp))
let wwl_peak_v = 0
let oxide_max_v = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wwl_peak_v = max(wwl_peak_v, vecmax(v(xm.wwl$row)))
  foreach column 1 2
    if $column = 1
      set cell = xm.xg0.xbl1.xc$row
    else
      set cell = xm.xg0.xouter.xbl2.xc$row
    end
    let oxide_max_v = max(oxide_max_v, vecmax(abs(v(xm.wwl$row) - v({$cell}.sn))))
    let oxide_max_v = max(oxide_max_v, vecmax(abs(v(xm.wwl$row) - v(xm.wbl$column))))
    let oxide_max_v = max(oxide_max_v, vecmax(abs(v({$cell}.sn))))
    let oxide_max_v = max(oxide_max_v, vecmax(abs(v({$cell}.sn) - v(xm.rwl$row))))
  end
end
echo "vpp_peak_v = $&vpp_peak_v"
echo "wwl_peak_v = $&wwl_peak_v"
echo "oxide_max_v = $&oxide_max_v"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
