GAMET column: the drawn read column alone, both data under ripple at eight phases
* ---------------------------------------------------------------------------
* column.sp  read margin of the drawn column alone
* ---------------------------------------------------------------------------
* Cycle k has its access edge at 20 ns + k * 40 ns, as in the macro: PRE_B
* rises at the edge and RWL, SAE and the write pulse fall 20 ns later.
* Cycle 0 writes a 0 into row 0, cycle 1 a 1 into row 1, and cycles 2 to 19
* read row 0 and row 1 in turn, the first two without ripple and the other
* 16 under ripple. The first 15 ns hold the
* offset trial, which the control section repeats to find the sense
* amplifier's offset on this die.

.include $ROOT/build/stimulus/column_ripple.inc

* ---------------------------------------------------------------------------
* supply with ripple in series through 1 ohm
* ---------------------------------------------------------------------------
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_rippled VDD 1

* ---------------------------------------------------------------------------
* drawn column
* ---------------------------------------------------------------------------
XCOL WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL RBL PRE_B SEL SEL_B MUXOUT SAE REF DOUT VDD 0 gamet_column

* DOUT pin and the other three mux switches of the group, off, each with
* the transmission gate's sizes and its precharged bit line
CDOUT DOUT 0 20f
XMUX1N RBL1 0 MUXOUT 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX1P RBL1 VDD MUXOUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUX2N RBL2 0 MUXOUT 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX2P RBL2 VDD MUXOUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUX3N RBL3 0 MUXOUT 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUX3P RBL3 VDD MUXOUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CRBL1 RBL1 VDD 30f
CRBL2 RBL2 VDD 30f
CRBL3 RBL3 VDD 30f
CMUX  MUXOUT 0 4f

* ---------------------------------------------------------------------------
* reference tap
* ---------------------------------------------------------------------------
* Code 8 of the string on the rippled rail, through its Thevenin resistance
* at mid tap (string and tap tree) into the MIM capacitor and the tree's own
* junctions.
BREF ref_tap 0 V = v(VDD) / 2
RREF ref_tap REF 36k
CREF REF 0 0.29p

* ---------------------------------------------------------------------------
* word lines, as the decoder drives them
* ---------------------------------------------------------------------------
* RWL of the two rows read comes from an inverter of the decoder's size and
* carries the other 15 columns' cells and the wire. WWL comes from the VPP
* rail at 1.90 V, the lowest VPP that the vpp_floor row allows, through the
* output PMOS's resistance.
VRWLIN0 rwl_in0 0 PWL(0 {vdd} 101.5n {vdd} 101.7n 0 120n 0 120.2n {vdd}
+ 181.5n {vdd} 181.7n 0 200n 0 200.2n {vdd}
+ 261.5n {vdd} 261.7n 0 280n 0 280.2n {vdd}
+ 341.5n {vdd} 341.7n 0 360n 0 360.2n {vdd}
+ 421.5n {vdd} 421.7n 0 440n 0 440.2n {vdd}
+ 501.5n {vdd} 501.7n 0 520n 0 520.2n {vdd}
+ 581.5n {vdd} 581.7n 0 600n 0 600.2n {vdd}
+ 661.5n {vdd} 661.7n 0 680n 0 680.2n {vdd}
+ 741.5n {vdd} 741.7n 0 760n 0 760.2n {vdd})
VRWLIN1 rwl_in1 0 PWL(0 {vdd} 141.5n {vdd} 141.7n 0 160n 0 160.2n {vdd}
+ 221.5n {vdd} 221.7n 0 240n 0 240.2n {vdd}
+ 301.5n {vdd} 301.7n 0 320n 0 320.2n {vdd}
+ 381.5n {vdd} 381.7n 0 400n 0 400.2n {vdd}
+ 461.5n {vdd} 461.7n 0 480n 0 480.2n {vdd}
+ 541.5n {vdd} 541.7n 0 560n 0 560.2n {vdd}
+ 621.5n {vdd} 621.7n 0 640n 0 640.2n {vdd}
+ 701.5n {vdd} 701.7n 0 720n 0 720.2n {vdd}
+ 781.5n {vdd} 781.7n 0 800n 0 800.2n {vdd})
RRWLIN0 rwl_in0 rwl_gate0 100
RRWLIN1 rwl_in1 rwl_gate1 100
XRN0 RWL0 rwl_gate0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRP0 RWL0 rwl_gate0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1 RWL1 rwl_gate1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRP1 RWL1 rwl_gate1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CRWL0 RWL0 0 36f
CRWL1 RWL1 0 36f

VWWL0 wwl_src0 0 PWL(0 0 21n 0 21.2n 1.90 39.8n 1.90 40n 0)
VWWL1 wwl_src1 0 PWL(0 0 61n 0 61.2n 1.90 79.8n 1.90 80n 0)
RWWL0 wwl_src0 WWL0 300
RWWL1 wwl_src1 WWL1 300
CWWL0 WWL0 0 50f
CWWL1 WWL1 0 50f

* unselected rows held low by their drivers
RRWL2  RWL2  0 2k
RRWL3  RWL3  0 2k
RRWL4  RWL4  0 2k
RRWL5  RWL5  0 2k
RRWL6  RWL6  0 2k
RRWL7  RWL7  0 2k
RRWL8  RWL8  0 2k
RRWL9  RWL9  0 2k
RRWL10 RWL10 0 2k
RRWL11 RWL11 0 2k
RRWL12 RWL12 0 2k
RRWL13 RWL13 0 2k
RRWL14 RWL14 0 2k
RRWL15 RWL15 0 2k
RWWL2  WWL2  0 2k
RWWL3  WWL3  0 2k
RWWL4  WWL4  0 2k
RWWL5  WWL5  0 2k
RWWL6  WWL6  0 2k
RWWL7  WWL7  0 2k
RWWL8  WWL8  0 2k
RWWL9  WWL9  0 2k
RWWL10 WWL10 0 2k
RWWL11 WWL11 0 2k
RWWL12 WWL12 0 2k
RWWL13 WWL13 0 2k
RWWL14 WWL14 0 2k
RWWL15 WWL15 0 2k

* ---------------------------------------------------------------------------
* write bit line, precharge and column select
* ---------------------------------------------------------------------------
* WBL returns to 0 V 1 ns after WWL1 is off. PRE_B is high during the
* offset trial and from each access edge for 20 ns.
VWBL wbl_src 0 PWL(0 0 60.5n 0 60.7n {vdd} 81n {vdd} 81.2n 0)
RWBL wbl_src WBL 500
VPRE pre_src 0 PULSE(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
VTRIALWIN trial_window 0 PWL(0 {vdd} 15n {vdd} 15.2n 0)
BPRE pre_mix 0 V = max(v(pre_src), v(trial_window))
RPRE pre_mix PRE_B 500
CPRE PRE_B 0 35f
VSEL sel_src 0 {vdd}
RSEL sel_src SEL 500
RSELB SEL_B 0 500
CSEL SEL 0 30f
CSELB SEL_B 0 30f

* ---------------------------------------------------------------------------
* sense enable, a copy of the decoder's replica and chain
* ---------------------------------------------------------------------------
* The replica word line follows the read rows' input, so SAE tracks the
* long-channel chain at this corner as it does in the macro. The offset
* trial fires the replica alone from 0.5 ns.
VTRIAL trial_in 0 PWL(0 {vdd} 0.5n {vdd} 0.7n 0 14n 0 14.2n {vdd})
BRPIN rp_in 0 V = min(min(v(rwl_in0), v(rwl_in1)), v(trial_in))
RRPIN rp_in rp_gate 100
XRPN RPWL rp_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPP RPWL rp_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CRPWL RPWL 0 25f
XC1N SD1 RPWL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1P SD1 RPWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2N SD2 SD1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2P SD2 SD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3N SD3 SD2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3P SD3 SD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4N SD4 SD3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4P SD4 SD3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
VREAD read_src 0 PULSE(0 {vdd} 20.8n 0.2n 0.2n 19n 40n)
BREAD read_mix 0 V = max(v(read_src), {vdd} - v(trial_in))
RREAD read_mix READ 100
XSEN1 SAEN SD4 N1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSEN2 N1 READ 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSEP1 SAEN SD4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSEP2 SAEN READ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAEN SAE SAEN 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSAEP SAE SAEN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the other three sense amplifiers and the wire
CSAE SAE 0 24f

* ---------------------------------------------------------------------------
* offset trial: RBL forced to REF + dv, left floating 0.35 ns in, as a
* stored 0 floats from the precharge
* ---------------------------------------------------------------------------
VDV dv 0 0
BFORCE force 0 V = v(REF) + v(dv)
SHOLD force RBL hold 0 force_switch
.model force_switch sw vt=0.5 vh=0.05 ron=1k roff=1e13
VHOLD hold 0 PWL(0 1 0.3n 1 0.4n 0)

.save v(MUXOUT) v(REF) v(SAE) v(DOUT) v(RWL0) v(RWL1) v(vdd_source) v(RBL)
.options klu method=gear noinit

.control
set num_threads=1

* ---------------------------------------------------------------------------
* offset of this die by bisection on the trial window
* ---------------------------------------------------------------------------
let lo = -0.2
let hi = 0.2
let k = 0
let ok = 1
while k < 13
  let mid = (lo + hi) / 2
  set mids = $&mid
  alter vdv dc = $mids
  tran 10p 15n 0 10p
  let vo = v(dout)[length(time)-1]
  let vd = v(vdd_source)[length(time)-1]
  set vos = $&vo
  set vds = $&vd
  destroy
  setplot const
  let vo = $vos
  let vd = $vds
  if vo > 0.2 * vd and vo < 0.8 * vd and k < 7
    echo "column: DOUT at $vos V is at no rail in offset step $&k"
    let ok = 0
  end
  if vo > 0.5 * vd
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let offset = (lo + hi) / 2
if lo < -0.1999 or hi > 0.1999
  echo "column: offset trip point outside +-200 mV"
  let ok = 0
end
let offset_mv = offset * 1e3
echo "offset_mv = $&offset_mv"
set offsets = $&offset
set oks = $&ok

* ---------------------------------------------------------------------------
* writes and the reads under ripple
* ---------------------------------------------------------------------------
alter vdv dc = $offsets
tran 0.05n 820n 0 0.1n
let offset = $offsets
let ok = $oks
let switched = 1
let vdd_level = v(vdd_source)[0]
let half = vdd_level / 2
let rwl_either = v(rwl0) + v(rwl1)
let margin = 10
let access = 0
let loss = 0
let residue = 0
let lsb = vdd_level / 32
let cycle = 2
while cycle <= 19
  let one = cycle % 2
  let edge = 20n + cycle * 40n - 1n
  let sense_at = -1
  let rwl_at = -1
  let dout_at = -1
  meas tran sense_at when v(sae)=$&half rise=1 td=$&edge
  meas tran rwl_at when rwl_either=$&half rise=1 td=$&edge
  if sense_at < edge or sense_at - edge > 15n
    echo "column: no sense instant in cycle $&cycle"
    let ok = 0
    let sense_at = edge + 10n
  end
  if rwl_at < edge or rwl_at - edge > 5n
    echo "column: no RWL rise in cycle $&cycle"
    let ok = 0
    let rwl_at = edge + 2n
  end
  meas tran in_sense find v(muxout) at=$&sense_at
  meas tran ref_sense find v(ref) at=$&sense_at
* The two reads without ripple give the stored-0 loss and the stored-1
* residue at the sense instant; the others the margin.
  if cycle = 2
    let loss = (vdd_level - in_sense) / lsb
  end
  if cycle = 3
    let residue = in_sense / lsb
  end
  if cycle > 3
    let signed = (1 - 2 * one) * (in_sense - ref_sense) - abs(offset)
    let margin = min(margin, signed)
  end
* The first read follows the offset trials, whose last decision may leave
* DOUT where this read puts it, so its access is not taken.
  if cycle > 2
    meas tran dout_at when v(dout)=$&half cross=1 td=$&rwl_at
    if dout_at < rwl_at or dout_at - rwl_at > 15n
      echo "column: DOUT did not switch in cycle $&cycle"
      let switched = 0
      let dout_at = rwl_at
    end
  else
    let dout_at = rwl_at
  end
  let access = max(access, dout_at - rwl_at)
  let cycle = cycle + 1
end
let margin_mv = margin * 1e3
let access_ns = access * 1e9
* A misread leaves its signed margin negative, so the margin stands without
* DOUT; the access needs every DOUT edge.
if ok > 0.5
  echo "margin_mv = $&margin_mv"
  echo "zero_loss_lsb = $&loss"
  echo "one_residue_lsb = $&residue"
else
  echo "column: figures withheld, the run failed"
end
if ok > 0.5 and switched > 0.5
  echo "access_ns = $&access_ns"
end
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
