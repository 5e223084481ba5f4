GAMET offset bench: sense-amplifier input-referred offset by bisection, one mismatch sample per run
* ---------------------------------------------------------------------------
* offset.sp  sense amplifier offset by bisection, one die
* ---------------------------------------------------------------------------
* The 30 fF bit line is driven through 1 kohm and then left floating 0.25 ns
* before SAE rises, as a stored 0 floats, so the amplifier's own kick through
* its mux switch is part of the offset. Each step is a 5 ns transient from a
* fresh operating point, which keeps the die's mismatch. A step before the
* eighth whose OUT is at no rail, a cut-short transient or a trip point
* outside +-100 mV prints an error and no figure.

VDD vdd 0 {vdd}

* sense enable from the bench: 200 ps edges through 100 ohm
VSAE saes 0 PWL(0 0 0.6n 0 0.8n {vdd})
RSAE saes sae 100

* bit line: test source, 1 kohm, switch (opens at 0.35 ns), 30 fF
VMID vmid 0 {vdd/2}
VDV vtest vmid 0
RSRC vtest vsw 1k
SHOLD vsw rbl hold 0 swhold
.model swhold sw vt={vdd/2} vh=0.05 ron=1 roff=1e13
VHOLD hold 0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0)
CRBL rbl 0 30f

* column mux switch, selected
XMUX vdd 0 rbl inp vdd 0 gamet_mux_switch

* reference tap: the string's Thevenin resistance and the MIM capacitor on REF
VREF vref 0 {vdd/2}
RREF vref ref 31k
CREF ref 0 0.4p

* device under test, output loaded as in the macro
XSA inp ref sae out vdd 0 gamet_sense_amp
COUT out 0 20f

.options noinit method=gear
.control
set num_threads=1
* bisection state lives in the const plot; each transient's plot is read, then destroyed
let lo = -0.1
let hi = 0.1
let nstep = 12
let k = 0
let bad = 0
while k < nstep
  let mid = (lo + hi)/2
  set mids = $&mid
  alter vdv dc = $mids
  let tl = 0
  let vo = -1
  let vd = 0
  tran 5p 5n
  let tl = time[length(time)-1]
  let vo = v(out)[length(time)-1]
  let vd = v(vdd)[length(time)-1]
  set tls = $&tl
  set vos = $&vo
  set vds = $&vd
  destroy
  setplot const
  let tl = $tls
  let vo = $vos
  let vd = $vds
  if tl < 4.999e-9
    echo error: offset bench: transient of step $&k stopped at $tls s
    let bad = 1
    break
  end
  if vo > 0.2*vd and vo < 0.8*vd and k < 7
    echo error: offset bench: OUT at $vos V is at no rail in step $&k, dv $mids V
    let bad = 1
    break
  end
  if vo > 0.5*vd
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
  echo offset step $&k dv $mids V OUT $vos V
end
if bad = 0
  if lo < -0.0999 or hi > 0.0999
    echo error: offset bench: trip point outside +-100 mV, bracket $&lo to $&hi V
    let bad = 1
  end
end
if bad = 0
  let offset = (lo + hi)/2*1000
  echo offset_mv = $&offset
end
* CPU time of the whole bisection (signoff reads no figure from these lines)
rusage time
rusage elapsed
.endc
.end
