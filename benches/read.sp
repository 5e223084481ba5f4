GAMET read: trim in the loop, then both data under ripple at eight phases
* ---------------------------------------------------------------------------
* read.sp  read margin, access and trim balance of one die
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_outer_load.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/benches/macro_pins.inc
.include $ROOT/build/stimulus/read_ripple.inc
.include $ROOT/build/stimulus/read_cycles.inc

* ---------------------------------------------------------------------------
* supply with ripple in series through 1 ohm
* ---------------------------------------------------------------------------
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_rippled VDD 1

VCLK clk_source 0 PULSE(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
RCLK clk_source CLK 100

* ---------------------------------------------------------------------------
* sequencer and trim logic in Icarus
* ---------------------------------------------------------------------------
ACLOCK [CLK DOUT3 DOUT2 DOUT1 DOUT0] [d_clk d_dout3 d_dout2 d_dout1 d_dout0] sense_pins
.model sense_pins adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

ASEQ [d_clk d_dout3 d_dout2 d_dout1 d_dout0]
+ [d_we d_re d_a3 d_a2 d_a1 d_a0 d_cs1 d_cs0 d_trim3 d_trim2
+ d_trim1 d_trim0 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+ d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_done d_fail
+ d_miss d_force d_code3_7 d_code3_6 d_code3_5 d_code3_4 d_code3_3 d_code3_2 d_code3_1 d_code3_0
+ d_code2_7 d_code2_6 d_code2_5 d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0 d_code1_7 d_code1_6
+ d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 d_code0_7 d_code0_6 d_code0_5 d_code0_4
+ d_code0_3 d_code0_2 d_code0_1 d_code0_0
+ d_h0_3 d_h0_2 d_h0_1 d_h0_0 d_l1_3 d_l1_2 d_l1_1 d_l1_0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gamet_read_seq.vvp"]

ADRIVE [d_we d_re d_a3 d_a2 d_a1 d_a0 d_cs1 d_cs0 d_trim3 d_trim2
+ d_trim1 d_trim0 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+ d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_done d_fail
+ d_miss d_force d_code3_7 d_code3_6 d_code3_5 d_code3_4 d_code3_3 d_code3_2 d_code3_1 d_code3_0
+ d_code2_7 d_code2_6 d_code2_5 d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0 d_code1_7 d_code1_6
+ d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 d_code0_7 d_code0_6 d_code0_5 d_code0_4
+ d_code0_3 d_code0_2 d_code0_1 d_code0_0]
+ [s_we s_re s_a3 s_a2 s_a1 s_a0 s_cs1 s_cs0 s_trim3 s_trim2
+ s_trim1 s_trim0 s_din15 s_din14 s_din13 s_din12 s_din11 s_din10 s_din9 s_din8
+ s_din7 s_din6 s_din5 s_din4 s_din3 s_din2 s_din1 s_din0 s_done s_fail
+ s_miss s_force s_code3_7 s_code3_6 s_code3_5 s_code3_4 s_code3_3 s_code3_2 s_code3_1 s_code3_0
+ s_code2_7 s_code2_6 s_code2_5 s_code2_4 s_code2_3 s_code2_2 s_code2_1 s_code2_0 s_code1_7 s_code1_6
+ s_code1_5 s_code1_4 s_code1_3 s_code1_2 s_code1_1 s_code1_0 s_code0_7 s_code0_6 s_code0_5 s_code0_4
+ s_code0_3 s_code0_2 s_code0_1 s_code0_0] drive_pins
.model drive_pins dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* search results of the trim, h0 and l1, read back only
ARESULT [d_h0_3 d_h0_2 d_h0_1 d_h0_0 d_l1_3 d_l1_2 d_l1_1 d_l1_0]
+ [s_h0_3 s_h0_2 s_h0_1 s_h0_0 s_l1_3 s_l1_2 s_l1_1 s_l1_0] drive_pins

* standby is held low
VSTBY STBY 0 0

* pins through 100 ohm
RWE     s_we      WE     100
RRE     s_re      RE     100
RA3     s_a3      A3     100
RA2     s_a2      A2     100
RA1     s_a1      A1     100
RA0     s_a0      A0     100
RCS1    s_cs1     CS1    100
RCS0    s_cs0     CS0    100
RTRIM3  s_trim3   TRIM3  100
RTRIM2  s_trim2   TRIM2  100
RTRIM1  s_trim1   TRIM1  100
RTRIM0  s_trim0   TRIM0  100
RDIN15  s_din15   DIN15  100
RDIN14  s_din14   DIN14  100
RDIN13  s_din13   DIN13  100
RDIN12  s_din12   DIN12  100
RDIN11  s_din11   DIN11  100
RDIN10  s_din10   DIN10  100
RDIN9   s_din9    DIN9   100
RDIN8   s_din8    DIN8   100
RDIN7   s_din7    DIN7   100
RDIN6   s_din6    DIN6   100
RDIN5   s_din5    DIN5   100
RDIN4   s_din4    DIN4   100
RDIN3   s_din3    DIN3   100
RDIN2   s_din2    DIN2   100
RDIN1   s_din1    DIN1   100
RDIN0   s_din0    DIN0   100

* ---------------------------------------------------------------------------
* offset forcing, bench only
* ---------------------------------------------------------------------------
* While the sequencer bisects the offsets, the column-0 bit line of each
* group is held at REF plus the group's code in steps of 2 mV during the
* precharge phase, and floats from the rising edge of PRE_B as a stored 0
* does, so the sense input sees its mux switch and bit line as in a read.
BFORCE0 force0 0 V = v(xm.ref) + 2m*(1*u(v(s_code0_0)-{vdd/2}) + 2*u(v(s_code0_1)-{vdd/2}) + 4*u(v(s_code0_2)-{vdd/2}) + 8*u(v(s_code0_3)-{vdd/2}) + 16*u(v(s_code0_4)-{vdd/2}) + 32*u(v(s_code0_5)-{vdd/2}) + 64*u(v(s_code0_6)-{vdd/2}) + 128*u(v(s_code0_7)-{vdd/2}) - 128)
BFORCE1 force1 0 V = v(xm.ref) + 2m*(1*u(v(s_code1_0)-{vdd/2}) + 2*u(v(s_code1_1)-{vdd/2}) + 4*u(v(s_code1_2)-{vdd/2}) + 8*u(v(s_code1_3)-{vdd/2}) + 16*u(v(s_code1_4)-{vdd/2}) + 32*u(v(s_code1_5)-{vdd/2}) + 64*u(v(s_code1_6)-{vdd/2}) + 128*u(v(s_code1_7)-{vdd/2}) - 128)
BFORCE2 force2 0 V = v(xm.ref) + 2m*(1*u(v(s_code2_0)-{vdd/2}) + 2*u(v(s_code2_1)-{vdd/2}) + 4*u(v(s_code2_2)-{vdd/2}) + 8*u(v(s_code2_3)-{vdd/2}) + 16*u(v(s_code2_4)-{vdd/2}) + 32*u(v(s_code2_5)-{vdd/2}) + 64*u(v(s_code2_6)-{vdd/2}) + 128*u(v(s_code2_7)-{vdd/2}) - 128)
BFORCE3 force3 0 V = v(xm.ref) + 2m*(1*u(v(s_code3_0)-{vdd/2}) + 2*u(v(s_code3_1)-{vdd/2}) + 4*u(v(s_code3_2)-{vdd/2}) + 8*u(v(s_code3_3)-{vdd/2}) + 16*u(v(s_code3_4)-{vdd/2}) + 32*u(v(s_code3_5)-{vdd/2}) + 64*u(v(s_code3_6)-{vdd/2}) + 128*u(v(s_code3_7)-{vdd/2}) - 128)
BHOLD hold 0 V = v(s_force) * (1 - u(v(xm.pre_b) - {vdd/2}))
SFORCE0 force0 xm.rbl0 hold 0 force_switch
SFORCE1 force1 xm.rbl4 hold 0 force_switch
SFORCE2 force2 xm.rbl8 hold 0 force_switch
SFORCE3 force3 xm.rbl12 hold 0 force_switch
.model force_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12

.save v(CLK) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(xm.sae) v(xm.rwl0) v(xm.rwl1) v(xm.ref) v(vdd_source)
.save v(xm.xg0.muxout) v(xm.xg1.muxout) v(xm.xg2.muxout) v(xm.xg3.muxout) v(xm.pre_b)
.save v(s_done) v(s_fail) v(s_miss) v(s_trim3) v(s_trim2) v(s_trim1) v(s_trim0)
.save v(s_h0_3) v(s_h0_2) v(s_h0_1) v(s_h0_0) v(s_l1_3) v(s_l1_2) v(s_l1_1) v(s_l1_0)
.options klu method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 bypass=1

.control
set num_threads=1
tran 0.1n 2720n 0 0.5n

let vdd_level = v(vdd_source)[0]
let half = vdd_level / 2
let lsb = vdd_level / 32
let ok = 1

* ---------------------------------------------------------------------------
* sequence cycles
* ---------------------------------------------------------------------------
* The macro registers the read of cycle k at the rising edge at
* 20 ns + k * 40 ns. The include read_cycles.inc, written by stimulus.py,
* gives the cycle of the last offset step (offset_cycle), of the trimmed
* words (0, 0) and (0, 1) (zero_cycle, one_cycle), and the ripple reads
* from ripple_first to ripple_last, word (0, 0) first and word (1, 0) next.

* ---------------------------------------------------------------------------
* sequence landed: trim done, no trim fail, ripple reads all correct
* ---------------------------------------------------------------------------
let end_at = 20n + (ripple_last + 1) * 40n + 10n
meas tran done_at find v(s_done) at=$&end_at
meas tran fail_at find v(s_fail) at=$&end_at
meas tran miss_at find v(s_miss) at=$&end_at
let edge = 20n + ripple_last * 40n - 1n
let sae_last = -1
meas tran sae_last when v(xm.sae)=$&half rise=1 td=$&edge
if sae_last < edge
  echo "read: no sense instant in the last ripple read"
  let ok = 0
end
if done_at < half
  echo "read: trim did not finish"
  let ok = 0
end
if fail_at > half
  echo "read: trim raised its fail flag"
  let ok = 0
end
if miss_at > half
  echo "read: a ripple read returned a wrong word"
  let ok = 0
end

* trim result of the die: h0, l1 and the code that the ripple reads use
let high_zero = 0
let low_one = 0
let trim_code = 0
foreach bit 0 1 2 3
  meas tran h0_bit find v(s_h0_$bit) at=$&end_at
  meas tran l1_bit find v(s_l1_$bit) at=$&end_at
  meas tran code_bit find v(s_trim$bit) at=$&end_at
  let weight = 2^$bit
  let high_zero = high_zero + weight * (h0_bit gt half)
  let low_one = low_one + weight * (l1_bit gt half)
  let trim_code = trim_code + weight * (code_bit gt half)
end
echo "high_zero = $&high_zero"
echo "low_one = $&low_one"
echo "trim_code = $&trim_code"

* ---------------------------------------------------------------------------
* sense instant of a cycle
* ---------------------------------------------------------------------------
* The first SAE rise after the cycle's edge; a cycle with none within 15 ns
* voids the figures.
let sense_of = vector(ripple_last + 1)
let cycle = offset_cycle
while cycle <= ripple_last
  if (cycle = offset_cycle) | (cycle = zero_cycle) | (cycle = one_cycle) | (cycle >= ripple_first)
    let edge = 20n + cycle * 40n - 1n
    let sense_at = -1
    meas tran sense_at when v(xm.sae)=$&half rise=1 td=$&edge
    if sense_at < edge
      let sense_at = 1
    end
    if sense_at - edge > 15n
      echo "read: no sense instant in cycle $&cycle"
      let ok = 0
    end
    let sense_of[cycle] = sense_at
  end
  let cycle = cycle + 1
end

* ---------------------------------------------------------------------------
* offset of each sense amplifier, then balance at the trimmed code
* ---------------------------------------------------------------------------
* The last bisection step lies within one code (2 mV) of the trip point,
* so the offset is INP - INN at its sense instant. The balance takes the
* trimmed code without ripple.
let offset = vector(4)
let balance = 0
let loss = 0
let residue = 0
let last_at = sense_of[offset_cycle]
let zero_at = sense_of[zero_cycle]
let one_at = sense_of[one_cycle]
foreach group 0 1 2 3
  meas tran in_last find v(xm.xg{$group}.muxout) at=$&last_at
  meas tran ref_last find v(xm.ref) at=$&last_at
  let offset[$group] = in_last - ref_last
  let offset_mv = offset[$group] * 1e3
  echo "offset_group$group = $&offset_mv"
  meas tran in_zero find v(xm.xg{$group}.muxout) at=$&zero_at
  meas tran ref_zero find v(xm.ref) at=$&zero_at
  meas tran in_one find v(xm.xg{$group}.muxout) at=$&one_at
  meas tran ref_one find v(xm.ref) at=$&one_at
  let gap = abs((in_zero - ref_zero) - (ref_one - in_one)) / lsb
  let balance = max(balance, gap)
  let loss = max(loss, (vdd_level - in_zero) / lsb)
  let residue = max(residue, in_one / lsb)
end

* ---------------------------------------------------------------------------
* margin and access under ripple, a 0 then a 1 at each of eight phases
* ---------------------------------------------------------------------------
let rwl_either = v(xm.rwl0) + v(xm.rwl1)
let margin = 10
let access = 0
let three_lsb = 3 * lsb
let one_settle = 0
let sae_delay = 1
let clk_rwl = 0
let clk_dout = 0
let clk_dout_min = 1
let cycle = ripple_first
while cycle <= ripple_last
  let one = (cycle - ripple_first) % 2
  let edge = 20n + cycle * 40n - 1n
  let clk_at = -1
  meas tran clk_at when v(CLK)=$&half rise=1 td=$&edge
  if clk_at < edge
    echo "read: CLK did not rise in cycle $&cycle"
    let ok = 0
    let clk_at = edge
  end
  let sense_at = sense_of[cycle]
  let rwl_at = -1
  meas tran rwl_at when rwl_either=$&half rise=1 td=$&edge
  if rwl_at < edge
    let rwl_at = 1
  end
  if rwl_at - edge > 5n
    echo "read: neither RWL0 nor RWL1 rose in cycle $&cycle"
    let ok = 0
  end
  let sae_delay = min(sae_delay, sense_at - rwl_at)
  let clk_rwl = max(clk_rwl, rwl_at - clk_at)
  foreach group 0 1 2 3
    * a stored 1 within 3 LSB of VSS, the sense timing trade
    if one > 0.5
      let low_at = -1
      meas tran low_at when v(xm.xg{$group}.muxout)=$&three_lsb fall=1 td=$&rwl_at
      if low_at < rwl_at
        echo "read: the stored 1 of group $group stayed above 3 LSB in cycle $&cycle"
        let ok = 0
        let low_at = rwl_at
      end
      let one_settle = max(one_settle, low_at - rwl_at)
    end
    meas tran in_sense find v(xm.xg{$group}.muxout) at=$&sense_at
    meas tran ref_sense find v(xm.ref) at=$&sense_at
    let signed = (1 - 2 * one) * (in_sense - ref_sense) - abs(offset[$group])
    let margin = min(margin, signed)
    echo "$&cycle $group $&one $&signed" >> margins.dat
    let dout_at = -1
    meas tran dout_at when v(DOUT$group)=$&half cross=1 td=$&rwl_at
    if dout_at < rwl_at
      echo "read: DOUT$group did not switch in cycle $&cycle"
      let ok = 0
      let dout_at = rwl_at
    end
    let access = max(access, dout_at - rwl_at)
    let clk_dout = max(clk_dout, dout_at - clk_at)
    let clk_dout_min = min(clk_dout_min, dout_at - clk_at)
  end
  let cycle = cycle + 1
end

let margin_mv = margin * 1e3
let access_ns = access * 1e9
let one_settle_ns = one_settle * 1e9
let sae_delay_ns = sae_delay * 1e9
let clk_rwl_ns = clk_rwl * 1e9
let clk_dout_ns = clk_dout * 1e9
let clk_dout_min_ns = clk_dout_min * 1e9
echo "one_settle_ns = $&one_settle_ns"
echo "sae_delay_ns = $&sae_delay_ns"
echo "zero_loss_lsb = $&loss"
echo "one_residue_lsb = $&residue"
if ok > 0.5
  echo "margin_mv = $&margin_mv"
  echo "access_ns = $&access_ns"
  echo "clk_rwl_ns = $&clk_rwl_ns"
  echo "clk_dout_ns = $&clk_dout_ns"
  echo "clk_dout_min_ns = $&clk_dout_min_ns"
  echo "balance_lsb = $&balance"
else
  echo "read: figures withheld, the run failed"
end
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
