GAMET offset bench: sense-amplifier input-referred offset by bisection, one mismatch sample per run
* ---------------------------------------------------------------------------
* offset.sp  (sign-off deck; signoff prepends the models, seed, .temp and
* .param vdd, and supplies gamet_sense_amp and gamet_mux_switch)
*
* INP is fed as in the macro: a 30 fF read bit line, through one
* gamet_mux_switch (SEL at VDD, SEL_B at 0), into INP.  The bit line is driven
* to the test voltage VDD/2 + dv through 1 kohm and a bench switch (an ideal
* sw element: bench, not IP) that opens at 0.35 ns, 0.25 ns before SAE starts
* to rise (50% at 0.7 ns), so the bit line FLOATS at the sense instant as a
* stored 0 does: the amplifier's own kickback on its floating input is part of
* the measured offset.  INN sees REF through the string's Thevenin impedance,
* 16 kohm with 0.4 pF on REF, at VDD/2.
*
* Each bisection step is one 5 ns transient from a fresh operating point
* (SAE low, amplifier in reset), with dv changed by 'alter' on a source, so the
* mismatch sample is the same in every step.  OUT high means INP < INN + offset.
* 12 steps over +-100 mV leave a bracket of 0.049 mV; the figure is its middle,
* offset_mv = (INP - INN) at the trip point, in mV.  OUT is read against VDD/2
* 4.2 ns after SAE rises.  Only a step whose bracket half-width is under 1 mV
* (the 8th on) may end with OUT still resolving: it is then within 0.8 mV of
* the trip point, and a wrong reading moves the figure by less than that (it
* has not happened in 150 samples at the five corners); a step before that
* with OUT between 20% and 80% of VDD, a transient that does not reach its end,
* or a trip point outside the search range prints an error line and no figure.
* ---------------------------------------------------------------------------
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
RREF vref ref 16k
CREF ref 0 0.4p

* device under test, output loaded as in the macro
XSA inp ref sae out vdd 0 gamet_sense_amp
COUT out 0 20f

.options noinit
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
