GAMET refresh from standby: burst with wake-up and return, CLK running
* ---------------------------------------------------------------------------
* refresh_stby.sp  refresh burst from standby through d_cosim
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_outer.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/benches/macro_pins.inc
.include $ROOT/benches/cosim_pins.inc

VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source VDD 1

* Edge k is at 20 ns + k x 40 ns. The script writes row 5 at edge 5, reads
* its word 3 at edge 6 and enters standby, with STBY rising after edge 7,
* one cycle after the read's cycle. It pulses refresh_now in standby,
* leaves standby 26 cycles after the pulse and reads the row back. The
* sequencer clears STBY after edge 21, reads at edges 24 to 27, writes back
* at edge 29 and raises STBY after edge 30, one cycle after the
* write-back's. The CPU leaves standby, and STBY falls, after edge 47, and
* it reads at edges 50 to 53. Word 3 reads 0000, so DOUT holds 0000 through
* standby, the state in which the sense amplifiers' output latches leak
* more at ff.
VCLK clk_source 0 PULSE(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
RCLK clk_source CLK 100

.model cpu_script d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gamet_cosim_refresh_stby.vvp"]

.options klu method=gear bypass=1

.save i(VSUPPLY) v(vdd_source) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(CLK) v(STBY)
.save v(xm.wwl5) v(xm.rwl5) v(xm.vpp) v(xm.awake) v(s_now) v(s_ready)
.save v(xm.xg0.xcol0.xc5_sn) v(xm.xg2.xcol0.xc5_sn)
.save v(xm.xg1.xbl1.xc5.sn) v(xm.xg3.xbl1.xc5.sn)
.save v(xm.xg0.xouter.xbl2.xc5.sn) v(xm.xg1.xouter.xbl2.xc5.sn)

.control
set num_threads=1
tran 0.1n 2.22u 0 0.5n
if length(time) < 10
  echo "refresh_stby: transient failed"
  quit 1
end

let vdd_level = v(vdd_source)[0]
let half = vdd_level / 2
let ok = 1

* ---------------------------------------------------------------- standby and burst events
* STBY rises at the CPU's entry, falls for the burst, rises after the
* write-back and falls when the CPU leaves.
let entry_at = -1
meas tran entry_at when v(STBY)=$&half rise=1
let wake_at = -1
meas tran wake_at when v(STBY)=$&half fall=1
let return_at = -1
meas tran return_at when v(STBY)=$&half rise=2
let leave_at = -1
meas tran leave_at when v(STBY)=$&half fall=2
let wwl_fresh = -1
meas tran wwl_fresh when v(xm.wwl5)=$&half rise=1
let wwl_back = -1
meas tran wwl_back when v(xm.wwl5)=$&half rise=2
* RWL5 rises at the burst's four reads after STBY falls and at the CPU's
* four reads after it leaves standby.
let rwl_at = vector(9)
foreach number 1 2 3 4
  let read_at = -1
  meas tran read_at when v(xm.rwl5)=$&half rise=$number td=$&wake_at
  let rwl_at[$number] = read_at
  let read_at = -1
  meas tran read_at when v(xm.rwl5)=$&half rise=$number td=$&leave_at
  let rwl_at[4 + $number] = read_at
end
if (entry_at lt 0) | (wake_at lt entry_at) | (return_at lt wake_at) | (leave_at lt return_at)
  echo "refresh_stby: STBY did not rise, fall, rise and fall as scripted"
  let ok = 0
end
if (wwl_fresh lt 0) | (wwl_fresh gt entry_at)
  echo "refresh_stby: no write of row 5 before standby"
  let ok = 0
end
if (rwl_at[1] lt wake_at) | (wwl_back lt rwl_at[4]) | (return_at lt rwl_at[4])
  echo "refresh_stby: no burst of four reads and a write-back between STBY's fall and rise"
  let ok = 0
end
if (rwl_at[5] lt leave_at) | (rwl_at[8] lt rwl_at[5])
  echo "refresh_stby: the CPU's four reads did not follow its leaving standby"
  let ok = 0
end

* REF's wake-up (two cycles) before the first read, and STBY's rise and
* AWAKE's fall after the edge of the write-back. The pin may rise before WWL
* reaches 50% at ss, because the decoder takes STBY only once CLK is low, so
* AWAKE must stay high for the first 15 ns of the write-back.
let wake_ns = (rwl_at[1] - wake_at) * 1e9
let back_edge_at = 20n + floor((wwl_back - 20n) / 40n) * 40n
let return_ns = (return_at - back_edge_at) * 1e9
echo "wake_ns = $&wake_ns"
echo "return_ns = $&return_ns"
if (return_at lt back_edge_at)
  echo "refresh_stby: STBY rose before the edge of the write-back"
  let ok = 0
end
let peak_from = wwl_fresh - 1n
let peak_to = wwl_fresh + 19n
meas tran wwl_fresh_v max v(xm.wwl5) from=$&peak_from to=$&peak_to
let peak_from = wwl_back - 1n
let peak_to = wwl_back + 19n
meas tran wwl_back_v max v(xm.wwl5) from=$&peak_from to=$&peak_to
echo "wwl_fresh_v = $&wwl_fresh_v"
echo "wwl_back_v = $&wwl_back_v"

let sleep_at = -1
meas tran sleep_at when v(xm.awake)=$&half fall=1 td=$&back_edge_at
let sleep_ns = (sleep_at - back_edge_at) * 1e9
echo "sleep_ns = $&sleep_ns"
if (sleep_at lt (back_edge_at + 15n))
  echo "refresh_stby: AWAKE fell within the write-back"
  let ok = 0
end

* ---------------------------------------------------------------- restore of the stored 1s
* Each SN is taken 30 ns after WWL5 rises, after the fresh write and after
* the write-back, and 10 ns before the fresh write. The drawn column's SN
* nodes are named xcR_sn.
let restore = 0
let prior_at = wwl_fresh - 10n
let fresh_at = wwl_fresh + 30n
let back_at = wwl_back + 30n
foreach cell xg0.xcol0.xc5_sn xg2.xcol0.xc5_sn xg1.xbl1.xc5.sn xg3.xbl1.xc5.sn xg0.xouter.xbl2.xc5.sn xg1.xouter.xbl2.xc5.sn
  meas tran sn_prior find v(xm.$cell) at=$&prior_at
  meas tran sn_fresh find v(xm.$cell) at=$&fresh_at
  meas tran sn_back find v(xm.$cell) at=$&back_at
  let restore = max(restore, abs(sn_back - sn_fresh))
  let prior_mv = sn_prior * 1e3
  let fresh_mv = sn_fresh * 1e3
  let back_mv = sn_back * 1e3
  echo "sn $cell: $&prior_mv mV before the write, $&fresh_mv mV written, $&back_mv mV written back"
end
let restore_mv = restore * 1e3
echo "restore_mv = $&restore_mv"

* ---------------------------------------------------------------- supply charge
* Charge is counted over whole cycles from edge to edge. The burst window runs
* from the edge after which STBY falls to eight cycles after the edge after
* which it rises, by when the supply has settled to the idle level. The idle
* standby windows are the six cycles before the burst and the six before the
* CPU leaves standby.
let first_edge = 20n
let wake_edge = floor((wake_at - first_edge) / 40n)
let return_edge = floor((return_at - first_edge) / 40n)
let leave_edge = floor((leave_at - first_edge) / 40n)
let entry_edge = floor((entry_at - first_edge) / 40n)
let window_end = return_edge + 8
let window_cycles = window_end - wake_edge
let idle_cycles = 6
if ((wake_edge - idle_cycles) lt (entry_edge + 6)) | ((window_end + idle_cycles) gt leave_edge)
  echo "refresh_stby: no room for the idle standby windows"
  let ok = 0
end

let from = first_edge + (wake_edge - idle_cycles) * 40n
let to = first_edge + wake_edge * 40n
meas tran current_before avg i(VSUPPLY) from=$&from to=$&to
let from = first_edge + (leave_edge - idle_cycles) * 40n
let to = first_edge + leave_edge * 40n
meas tran current_after avg i(VSUPPLY) from=$&from to=$&to
let from = first_edge + wake_edge * 40n
let to = first_edge + window_end * 40n
meas tran burst_charge integ i(VSUPPLY) from=$&from to=$&to

let idle_before_ua = -current_before * 1e6
let idle_after_ua = -current_after * 1e6
let idle_running_ua = max(idle_before_ua, idle_after_ua)
let idle_cycle_pc = idle_running_ua * 1e-6 * 40n * 1e12
let burst_pc = -burst_charge * 1e12
let burst_pj = burst_pc * vdd_level

* One row interval of 400 cycles holds one burst window and 400 - n idle
* standby cycles, so the average current is
* (Q_burst + (400 - n) x Q_idle) / (400 x 40 ns).
let macro_refresh_ua = (burst_pc + (400 - window_cycles) * idle_cycle_pc) / (400 * 40n) * 1e-6
echo "idle_before_ua = $&idle_before_ua"
echo "idle_after_ua = $&idle_after_ua"
echo "burst_cycles = $&window_cycles"
echo "burst_pc = $&burst_pc"
echo "burst_pj = $&burst_pj"

* charge of each cycle around the burst, for inspection
let cycle = wake_edge - idle_cycles
while cycle lt leave_edge
  let from = first_edge + cycle * 40n
  let to = from + 40n
  meas tran cycle_charge integ i(VSUPPLY) from=$&from to=$&to
  let cycle_pc = -cycle_charge * 1e12
  echo "$&cycle $&cycle_pc" >> cycle_charge.dat
  let cycle = cycle + 1
end

* ---------------------------------------------------------------- read back
* Word CS holds bit g = cell (5, 4g + CS), so the row's pattern 0x2165 reads
* 0101, 1010, 0011 and 0000. A bit counts as read only within 30% of its rail.
compose words values 5 10 3 0
let errors = 0
foreach column 0 1 2 3
  let sample_at = rwl_at[5 + $column] + 17n
  foreach group 0 1 2 3
    let weight = 2^$group
    let expected = floor(words[$column] / weight) - 2 * floor(words[$column] / (2 * weight))
    meas tran dout_level find v(DOUT$group) at=$&sample_at
    let level = dout_level / vdd_level
    let right = ((expected gt 0.5) & (level ge 0.7)) | ((expected lt 0.5) & (level le 0.3))
    if (right lt 0.5) | (rwl_at[5 + $column] lt leave_at)
      let errors = errors + 1
      echo "refresh_stby: CS $column DOUT$group read at $&level of VDD, expected $&expected"
    end
  end
end

if ok gt 0.5
  echo "errors = $&errors"
  echo "idle_running_ua = $&idle_running_ua"
  echo "macro_refresh_ua = $&macro_refresh_ua"
else
  echo "refresh_stby: figures withheld, the burst did not run as scripted"
end
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
