GAMET VPP generator: boost limit, start-up and wake-up with the 16 WWL drivers
* ---------------------------------------------------------------------------
* vpp.sp  VPP generator loaded by the word-line drivers and cell rows
* ---------------------------------------------------------------------------

* Row drivers come from the decoder's file, because signoff supplies a cell
* file only to decks that place the cell itself.
.include $ROOT/cells/gamet_row_decoder.spice

* supply ramp through 1 ohm, one sensing source per block
VSUPPLY  vdd_source 0 PWL(0 0 100n {vdd})
RSUPPLY  vdd_source VDD 1
VIDD_VPP VDD VDD_VPP 0
VIDD_ROW VDD VDD_ROW 0

XVPP WRITE AWAKE VPP VDD_VPP 0 gamet_vpp

* row drivers, read word lines held low
XROW0  LOW0 0 HIGHW0 RWL0 WWL0 VPP VDD_ROW 0 gamet_row_decoder_row
XROW1  LOW1 0 HIGHW0 RWL1 WWL1 VPP VDD_ROW 0 gamet_row_decoder_row
XROW2  LOW2 0 HIGHW0 RWL2 WWL2 VPP VDD_ROW 0 gamet_row_decoder_row
XROW3  LOW3 0 HIGHW0 RWL3 WWL3 VPP VDD_ROW 0 gamet_row_decoder_row
XROW4  LOW0 0 HIGHW1 RWL4 WWL4 VPP VDD_ROW 0 gamet_row_decoder_row
XROW5  LOW1 0 HIGHW1 RWL5 WWL5 VPP VDD_ROW 0 gamet_row_decoder_row
XROW6  LOW2 0 HIGHW1 RWL6 WWL6 VPP VDD_ROW 0 gamet_row_decoder_row
XROW7  LOW3 0 HIGHW1 RWL7 WWL7 VPP VDD_ROW 0 gamet_row_decoder_row
XROW8  LOW0 0 HIGHW2 RWL8 WWL8 VPP VDD_ROW 0 gamet_row_decoder_row
XROW9  LOW1 0 HIGHW2 RWL9 WWL9 VPP VDD_ROW 0 gamet_row_decoder_row
XROW10 LOW2 0 HIGHW2 RWL10 WWL10 VPP VDD_ROW 0 gamet_row_decoder_row
XROW11 LOW3 0 HIGHW2 RWL11 WWL11 VPP VDD_ROW 0 gamet_row_decoder_row
XROW12 LOW0 0 HIGHW3 RWL12 WWL12 VPP VDD_ROW 0 gamet_row_decoder_row
XROW13 LOW1 0 HIGHW3 RWL13 WWL13 VPP VDD_ROW 0 gamet_row_decoder_row
XROW14 LOW2 0 HIGHW3 RWL14 WWL14 VPP VDD_ROW 0 gamet_row_decoder_row
XROW15 LOW3 0 HIGHW3 RWL15 WWL15 VPP VDD_ROW 0 gamet_row_decoder_row

* word-line wire
CWWL0  WWL0 0 8f
CWWL1  WWL1 0 8f
CWWL2  WWL2 0 8f
CWWL3  WWL3 0 8f
CWWL4  WWL4 0 8f
CWWL5  WWL5 0 8f
CWWL6  WWL6 0 8f
CWWL7  WWL7 0 8f
CWWL8  WWL8 0 8f
CWWL9  WWL9 0 8f
CWWL10 WWL10 0 8f
CWWL11 WWL11 0 8f
CWWL12 WWL12 0 8f
CWWL13 WWL13 0 8f
CWWL14 WWL14 0 8f
CWWL15 WWL15 0 8f

* cells of the rows that are written, 16 on each word line
XC0_0 WWL0 WBL0 RWL0 RBL 0 gamet_cell
XC0_1 WWL0 WBL1 RWL0 RBL 0 gamet_cell
XC0_2 WWL0 WBL2 RWL0 RBL 0 gamet_cell
XC0_3 WWL0 WBL3 RWL0 RBL 0 gamet_cell
XC0_4 WWL0 WBL4 RWL0 RBL 0 gamet_cell
XC0_5 WWL0 WBL5 RWL0 RBL 0 gamet_cell
XC0_6 WWL0 WBL6 RWL0 RBL 0 gamet_cell
XC0_7 WWL0 WBL7 RWL0 RBL 0 gamet_cell
XC0_8 WWL0 WBL8 RWL0 RBL 0 gamet_cell
XC0_9 WWL0 WBL9 RWL0 RBL 0 gamet_cell
XC0_10 WWL0 WBL10 RWL0 RBL 0 gamet_cell
XC0_11 WWL0 WBL11 RWL0 RBL 0 gamet_cell
XC0_12 WWL0 WBL12 RWL0 RBL 0 gamet_cell
XC0_13 WWL0 WBL13 RWL0 RBL 0 gamet_cell
XC0_14 WWL0 WBL14 RWL0 RBL 0 gamet_cell
XC0_15 WWL0 WBL15 RWL0 RBL 0 gamet_cell
XC3_0 WWL3 WBL0 RWL3 RBL 0 gamet_cell
XC3_1 WWL3 WBL1 RWL3 RBL 0 gamet_cell
XC3_2 WWL3 WBL2 RWL3 RBL 0 gamet_cell
XC3_3 WWL3 WBL3 RWL3 RBL 0 gamet_cell
XC3_4 WWL3 WBL4 RWL3 RBL 0 gamet_cell
XC3_5 WWL3 WBL5 RWL3 RBL 0 gamet_cell
XC3_6 WWL3 WBL6 RWL3 RBL 0 gamet_cell
XC3_7 WWL3 WBL7 RWL3 RBL 0 gamet_cell
XC3_8 WWL3 WBL8 RWL3 RBL 0 gamet_cell
XC3_9 WWL3 WBL9 RWL3 RBL 0 gamet_cell
XC3_10 WWL3 WBL10 RWL3 RBL 0 gamet_cell
XC3_11 WWL3 WBL11 RWL3 RBL 0 gamet_cell
XC3_12 WWL3 WBL12 RWL3 RBL 0 gamet_cell
XC3_13 WWL3 WBL13 RWL3 RBL 0 gamet_cell
XC3_14 WWL3 WBL14 RWL3 RBL 0 gamet_cell
XC3_15 WWL3 WBL15 RWL3 RBL 0 gamet_cell
XC5_0 WWL5 WBL0 RWL5 RBL 0 gamet_cell
XC5_1 WWL5 WBL1 RWL5 RBL 0 gamet_cell
XC5_2 WWL5 WBL2 RWL5 RBL 0 gamet_cell
XC5_3 WWL5 WBL3 RWL5 RBL 0 gamet_cell
XC5_4 WWL5 WBL4 RWL5 RBL 0 gamet_cell
XC5_5 WWL5 WBL5 RWL5 RBL 0 gamet_cell
XC5_6 WWL5 WBL6 RWL5 RBL 0 gamet_cell
XC5_7 WWL5 WBL7 RWL5 RBL 0 gamet_cell
XC5_8 WWL5 WBL8 RWL5 RBL 0 gamet_cell
XC5_9 WWL5 WBL9 RWL5 RBL 0 gamet_cell
XC5_10 WWL5 WBL10 RWL5 RBL 0 gamet_cell
XC5_11 WWL5 WBL11 RWL5 RBL 0 gamet_cell
XC5_12 WWL5 WBL12 RWL5 RBL 0 gamet_cell
XC5_13 WWL5 WBL13 RWL5 RBL 0 gamet_cell
XC5_14 WWL5 WBL14 RWL5 RBL 0 gamet_cell
XC5_15 WWL5 WBL15 RWL5 RBL 0 gamet_cell
XC10_0 WWL10 WBL0 RWL10 RBL 0 gamet_cell
XC10_1 WWL10 WBL1 RWL10 RBL 0 gamet_cell
XC10_2 WWL10 WBL2 RWL10 RBL 0 gamet_cell
XC10_3 WWL10 WBL3 RWL10 RBL 0 gamet_cell
XC10_4 WWL10 WBL4 RWL10 RBL 0 gamet_cell
XC10_5 WWL10 WBL5 RWL10 RBL 0 gamet_cell
XC10_6 WWL10 WBL6 RWL10 RBL 0 gamet_cell
XC10_7 WWL10 WBL7 RWL10 RBL 0 gamet_cell
XC10_8 WWL10 WBL8 RWL10 RBL 0 gamet_cell
XC10_9 WWL10 WBL9 RWL10 RBL 0 gamet_cell
XC10_10 WWL10 WBL10 RWL10 RBL 0 gamet_cell
XC10_11 WWL10 WBL11 RWL10 RBL 0 gamet_cell
XC10_12 WWL10 WBL12 RWL10 RBL 0 gamet_cell
XC10_13 WWL10 WBL13 RWL10 RBL 0 gamet_cell
XC10_14 WWL10 WBL14 RWL10 RBL 0 gamet_cell
XC10_15 WWL10 WBL15 RWL10 RBL 0 gamet_cell
XC15_0 WWL15 WBL0 RWL15 RBL 0 gamet_cell
XC15_1 WWL15 WBL1 RWL15 RBL 0 gamet_cell
XC15_2 WWL15 WBL2 RWL15 RBL 0 gamet_cell
XC15_3 WWL15 WBL3 RWL15 RBL 0 gamet_cell
XC15_4 WWL15 WBL4 RWL15 RBL 0 gamet_cell
XC15_5 WWL15 WBL5 RWL15 RBL 0 gamet_cell
XC15_6 WWL15 WBL6 RWL15 RBL 0 gamet_cell
XC15_7 WWL15 WBL7 RWL15 RBL 0 gamet_cell
XC15_8 WWL15 WBL8 RWL15 RBL 0 gamet_cell
XC15_9 WWL15 WBL9 RWL15 RBL 0 gamet_cell
XC15_10 WWL15 WBL10 RWL15 RBL 0 gamet_cell
XC15_11 WWL15 WBL11 RWL15 RBL 0 gamet_cell
XC15_12 WWL15 WBL12 RWL15 RBL 0 gamet_cell
XC15_13 WWL15 WBL13 RWL15 RBL 0 gamet_cell
XC15_14 WWL15 WBL14 RWL15 RBL 0 gamet_cell
XC15_15 WWL15 WBL15 RWL15 RBL 0 gamet_cell

* The other word lines stay at 0 V for the whole run, so their 16 write
* gates are a 3.7 fF capacitor each (0.42 x 1 um of 8.3 fF/um2 oxide, plus
* overlap) and their cells are left out.
CGATE1  WWL1 0 59f
CGATE2  WWL2 0 59f
CGATE4  WWL4 0 59f
CGATE6  WWL6 0 59f
CGATE7  WWL7 0 59f
CGATE8  WWL8 0 59f
CGATE9  WWL9 0 59f
CGATE11 WWL11 0 59f
CGATE12 WWL12 0 59f
CGATE13 WWL13 0 59f
CGATE14 WWL14 0 59f

* decoder and write-driver stand-ins, 100 ohm and 200 ps edges
* Row 14 is written at 841 ns, 20 ns after AWAKE, as in the cycle that
* leaves standby, where the boost must stay off.
VWRITE write_source 0 PWL(0n 0 181n 0 181.2n {vdd} 200n {vdd} 200.2n 0 261n 0 261.2n {vdd} 280n {vdd} 280.2n 0 301n 0 301.2n {vdd} 320n {vdd} 320.2n 0 341n 0 341.2n {vdd} 360n {vdd} 360.2n 0 381n 0 381.2n {vdd} 400n {vdd} 400.2n 0 841n 0 841.2n {vdd} 860n {vdd} 860.2n 0 901n 0 901.2n {vdd} 920n {vdd} 920.2n 0 941n 0 941.2n {vdd} 960n {vdd} 960.2n 0)
VAWAKE awake_source 0 PWL(0n 0 101n 0 101.2n {vdd} 501n {vdd} 501.2n 0 821n 0 821.2n {vdd})
VHIGHW0 highw0_source 0 PWL(0n 0 181.2n 0 181.4n {vdd} 200.2n {vdd} 200.4n 0 301.2n 0 301.4n {vdd} 320.2n {vdd} 320.4n 0 901.2n 0 901.4n {vdd} 920.2n {vdd} 920.4n 0 941.2n 0 941.4n {vdd} 960.2n {vdd} 960.4n 0)
VHIGHW1 highw1_source 0 PWL(0n 0 261.2n 0 261.4n {vdd} 280.2n {vdd} 280.4n 0)
VHIGHW2 highw2_source 0 PWL(0n 0 381.2n 0 381.4n {vdd} 400.2n {vdd} 400.4n 0)
VHIGHW3 highw3_source 0 PWL(0n 0 341.2n 0 341.4n {vdd} 360.2n {vdd} 360.4n 0 841.2n 0 841.4n {vdd} 860.2n {vdd} 860.4n 0)
VLOW0 low0_source 0 PWL(0n 0 180.7n 0 180.9n {vdd} 260.7n {vdd} 260.9n 0 300.7n 0 300.9n {vdd} 340.7n {vdd} 340.9n 0)
VLOW1 low1_source 0 PWL(0n 0 260.7n 0 260.9n {vdd} 300.7n {vdd} 300.9n 0)
VLOW2 low2_source 0 PWL(0n 0 380.7n 0 380.9n {vdd} 900.7n {vdd} 900.9n 0)
VLOW3 low3_source 0 PWL(0n 0 340.7n 0 340.9n {vdd} 380.7n {vdd} 380.9n 0 900.7n 0 900.9n {vdd})
VWBLeven wbleven_source 0 PWL(0n 0 181.4n 0 181.6n {vdd} 201.5n {vdd} 201.7n 0 261.4n 0 261.6n {vdd} 281.5n {vdd} 281.7n 0 341.4n 0 341.6n {vdd} 361.5n {vdd} 361.7n 0 901.4n 0 901.6n {vdd} 921.5n {vdd} 921.7n 0)
VWBLodd wblodd_source 0 PWL(0n 0 181.4n 0 181.6n {vdd} 201.5n {vdd} 201.7n 0 341.4n 0 341.6n {vdd} 361.5n {vdd} 361.7n 0 381.4n 0 381.6n {vdd} 401.5n {vdd} 401.7n 0 901.4n 0 901.6n {vdd} 921.5n {vdd} 921.7n 0)
RWRITE write_source WRITE 100
RAWAKE awake_source AWAKE 100
RHIGHW0 highw0_source HIGHW0 100
RHIGHW1 highw1_source HIGHW1 100
RHIGHW2 highw2_source HIGHW2 100
RHIGHW3 highw3_source HIGHW3 100
RLOW0 low0_source LOW0 100
RLOW1 low1_source LOW1 100
RLOW2 low2_source LOW2 100
RLOW3 low3_source LOW3 100
RWBL0  wbleven_source WBL0 100
RWBL1  wblodd_source WBL1 100
RWBL2  wbleven_source WBL2 100
RWBL3  wblodd_source WBL3 100
RWBL4  wbleven_source WBL4 100
RWBL5  wblodd_source WBL5 100
RWBL6  wbleven_source WBL6 100
RWBL7  wblodd_source WBL7 100
RWBL8  wbleven_source WBL8 100
RWBL9  wblodd_source WBL9 100
RWBL10 wbleven_source WBL10 100
RWBL11 wblodd_source WBL11 100
RWBL12 wbleven_source WBL12 100
RWBL13 wblodd_source WBL13 100
RWBL14 wbleven_source WBL14 100
RWBL15 wblodd_source WBL15 100
VRBL rbl_source 0 {vdd}
RRBL rbl_source RBL 100

.options klu method=gear
.save v(VPP) v(xvpp.ref) v(xvpp.ready) v(VDD) i(VIDD_VPP) v(WWL0) v(WWL1) v(WWL2) v(WWL3) v(WWL4) v(WWL5) v(WWL6) v(WWL7) v(WWL8) v(WWL9) v(WWL10) v(WWL11) v(WWL12) v(WWL13) v(WWL14) v(WWL15)

.control
set num_threads=1
tran 10p 1020n 0 50p
if length(time) < 10
  echo "vpp: transient failed"
  quit 1
end

* peaks over the whole run
meas tran vpp_peak_v max v(VPP)
let wwl_peak_v = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran peak max v(WWL$row)
  if peak > wwl_peak_v
    let wwl_peak_v = peak
  end
end
echo "wwl_peak_v = $&wwl_peak_v"

* boost delay after AWAKE, and the write in the cycle that leaves standby
let half = v(VDD)[length(time) - 1] / 2
meas tran ready_at when v(xvpp.ready)=$&half rise=1 from=821n
let ready_ns = (ready_at - 821e-9) * 1e9
echo "ready_ns = $&ready_ns"
meas tran wake_write_peak_v max v(VPP) from=841n to=865n

* write pulses, 4 ns after CLK until CLK falls
let vpp_min_v = 10
let vpp_overshoot_mv = 0
foreach edge 180 260 300 340 380 900 940
  let start = $edge * 1e-9 + 4e-9
  let stop = $edge * 1e-9 + 20e-9
  meas tran low min v(VPP) from=$&start to=$&stop
  if low < vpp_min_v
    let vpp_min_v = low
  end
  let start = $edge * 1e-9 + 2e-9
  let stop = $edge * 1e-9 + 19e-9
  meas tran high max v(VPP) from=$&start to=$&stop
  meas tran settled find v(VPP) at=$&stop
  if (high - settled) * 1e3 > vpp_overshoot_mv
    let vpp_overshoot_mv = (high - settled) * 1e3
  end
end
echo "vpp_min_v = $&vpp_min_v"
echo "vpp_overshoot_mv = $&vpp_overshoot_mv"

* after each write, from CLK's fall to the next rising edge
let vpp_after_write_v = 10
let vpp_after_write_dip_mv = -1000
let below_vdd = v(VDD) - v(VPP)
foreach edge 180 260 300 340 380 840 900 940
  let start = $edge * 1e-9 + 20e-9
  let stop = $edge * 1e-9 + 40e-9
  meas tran low min v(VPP) from=$&start to=$&stop
  meas tran dip max below_vdd from=$&start to=$&stop
  let vpp_after_write_v = min(vpp_after_write_v, low)
  let vpp_after_write_dip_mv = max(vpp_after_write_dip_mv, dip * 1e3)
end
echo "vpp_after_write_v = $&vpp_after_write_v"
echo "vpp_after_write_dip_mv = $&vpp_after_write_dip_mv"

* reference within 1% after AWAKE rises, from the supply ramp and from standby
meas tran ref_awake find v(xvpp.ref) at=480n
meas tran ref_woken find v(xvpp.ref) at=1000n
let ref_error = abs(v(xvpp.ref) / ref_awake - 1)
meas tran settle_start when ref_error=0.01 cross=last from=101n to=480n
let ref_error = abs(v(xvpp.ref) / ref_woken - 1)
meas tran settle_wake when ref_error=0.01 cross=last from=821n to=1000n
let startup_ns = (settle_start - 101e-9) * 1e9
let wake_ns = (settle_wake - 821e-9) * 1e9
echo "startup_ns = $&startup_ns"
echo "wake_ns = $&wake_ns"

* generator current in a read cycle and in standby
meas tran read_a avg i(VIDD_VPP) from=460n to=500n
meas tran standby_a avg i(VIDD_VPP) from=740n to=820n
let idd_read_ua = read_a * 1e6
let idd_standby_ua = standby_a * 1e6
echo "idd_read_ua = $&idd_read_ua"
echo "idd_standby_ua = $&idd_standby_ua"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
