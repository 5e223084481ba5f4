GAMET refresh: one row restored by the sequencer after 100 us with CLK stopped
* ---------------------------------------------------------------------------
* refresh.sp  refresh burst through d_cosim after a stopped clock
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_outer.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/benches/macro_pins.inc
.include $ROOT/benches/cosim_pins.inc

VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source VDD 1

* CLK runs for edges 0 to 6, stays low for 100 us and runs again from edge 7.
* The script writes row 5 at edge 5 and pulses refresh_now after edge 8, so
* the burst reads at edges 11 to 14 and writes back at edge 16, and the CPU
* reads the row at edges 18 to 21.
VCLK      clk_early  0         PULSE(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n 7)
VCLK_LATE clk_source clk_early PULSE(0 {vdd} 100.2999u 0.2n 0.2n 19.8n 40n)
RCLK      clk_source CLK       100

.model cpu_script d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gamet_cosim_refresh.vvp"]

.options klu method=gear

.save v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(CLK) v(xm.wwl5) v(xm.rwl5) v(xm.vpp) v(vdd_source)
.save v(s_now) v(s_ready) v(s_we) v(s_re)
.save v(xm.xg0.xcol0.xc5_sn) v(xm.xg2.xcol0.xc5_sn)
.save v(xm.xg1.xbl1.xc5.sn) v(xm.xg3.xbl1.xc5.sn)
.save v(xm.xg0.xouter.xbl2.xc5.sn) v(xm.xg1.xouter.xbl2.xc5.sn)
.save v(xm.xg2.xouter.xbl3.xc5.sn) v(xm.xg3.xouter.xbl3.xc5.sn)

.control
set num_threads=1
tran 1n 100.91u 0 20n
if length(time) < 10
  echo "refresh: transient failed"
  quit 1
end

let vdd_level = v(vdd_source)[0]
let half = vdd_level / 2
let restart = 100.3u - 1n
let ok = 1

* ---------------------------------------------------------------- events on row 5
* WWL5 rises at the fresh write and at the write-back, RWL5 at the four
* burst reads and then at the CPU's four reads.
let wwl_fresh = -1
meas tran wwl_fresh when v(xm.wwl5)=$&half rise=1
let wwl_back = -1
meas tran wwl_back when v(xm.wwl5)=$&half rise=1 td=$&restart
let rwl_at = vector(9)
foreach number 1 2 3 4 5 6 7 8
  let read_at = -1
  meas tran read_at when v(xm.rwl5)=$&half rise=$number td=$&restart
  let rwl_at[$number] = read_at
end
if (wwl_fresh lt 0) | (wwl_fresh gt restart)
  echo "refresh: no fresh write of row 5 before the wait"
  let ok = 0
end
if (wwl_back lt rwl_at[4]) | (rwl_at[4] lt restart)
  echo "refresh: no write-back after four burst reads of row 5"
  let ok = 0
end
if (rwl_at[8] lt wwl_back)
  echo "refresh: the CPU's four reads of row 5 did not follow the write-back"
  let ok = 0
end

* ---------------------------------------------------------------- restore of the stored 1s
* The drawn column (CS 0) is the extracted layout, whose SN nodes are named
* xcR_sn. Each SN is taken 30 ns after WWL5 rises, in the low phase of CLK, after the
* fresh write and after the write-back, and 10 ns before the first burst read
* (the same point of the previous cycle) for the decay.
let restore = 0
let decay_low = 10
let decay_high = 0
let prior_at = wwl_fresh - 10n
let fresh_at = wwl_fresh + 30n
let back_at = wwl_back + 30n
let before_at = rwl_at[1] - 10n
foreach cell xg0.xcol0.xc5_sn xg2.xcol0.xc5_sn xg1.xbl1.xc5.sn xg3.xbl1.xc5.sn xg0.xouter.xbl2.xc5.sn xg1.xouter.xbl2.xc5.sn xg2.xouter.xbl3.xc5.sn xg3.xouter.xbl3.xc5.sn
  meas tran sn_prior find v(xm.$cell) at=$&prior_at
  meas tran sn_fresh find v(xm.$cell) at=$&fresh_at
  meas tran sn_before find v(xm.$cell) at=$&before_at
  meas tran sn_back find v(xm.$cell) at=$&back_at
  let decay = sn_fresh - sn_before
  let restore = max(restore, abs(sn_back - sn_fresh))
  let decay_low = min(decay_low, decay)
  let decay_high = max(decay_high, decay)
  let prior_mv = sn_prior * 1e3
  let fresh_mv = sn_fresh * 1e3
  let back_mv = sn_back * 1e3
  let decay_mv = decay * 1e3
  echo "sn $cell: $&prior_mv mV before the write, $&fresh_mv mV written, $&decay_mv mV lost, $&back_mv mV written back"
end

* ---------------------------------------------------------------- read back
* Word CS holds bit g = cell (5, 4g + CS), so the row's pattern 0xA965 reads
* 0101, 1010, 0011 and 1100. A bit counts as read only within 30% of its rail.
compose words values 5 10 3 12
let errors = 0
foreach column 0 1 2 3
  let sample_at = rwl_at[5 + $column] + 17n
  foreach group 0 1 2 3
    let weight = 2^$group
    let expected = floor(words[$column] / weight) - 2 * floor(words[$column] / (2 * weight))
    meas tran dout_level find v(DOUT$group) at=$&sample_at
    let level = dout_level / vdd_level
    let right = ((expected gt 0.5) & (level ge 0.7)) | ((expected lt 0.5) & (level le 0.3))
    if (right lt 0.5) | (rwl_at[5 + $column] lt wwl_back)
      let errors = errors + 1
      echo "refresh: CS $column DOUT$group read at $&level of VDD, expected $&expected"
    end
  end
end

let restore_mv = restore * 1e3
let decay_mv = decay_low * 1e3
let decay_max_mv = decay_high * 1e3
echo "decay_mv = $&decay_mv"
echo "decay_max_mv = $&decay_max_mv"
if ok gt 0.5
  echo "errors = $&errors"
  echo "restore_mv = $&restore_mv"
else
  echo "refresh: figures withheld, the burst did not run as scripted"
end
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
