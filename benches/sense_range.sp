GAMET sense range: decision time against every reference code, both data
* ---------------------------------------------------------------------------
* sense_range.sp  sense amplifier decision time over the trim range
* ---------------------------------------------------------------------------
* OUT is preset to the wrong level before each run, so every decision must
* move it through VDD/2. A run whose OUT does not end on the right rail
* counts as wrong and enters the slowest time at the window's full length.
* The kick is the move of a floating stored-0 INP from before SAE to the
* decision.

VDD vdd 0 {vdd}
.csparam supply = {vdd}

* sense enable: 200 ps edge through 100 ohm
VSAE saes 0 PWL(0 0 0.6n 0 0.8n {vdd})
RSAE saes sae 100

* bit line: level source, 1 kohm, switch (opens at 0.35 ns), 30 fF
VLEVEL level 0 {vdd}
RSRC level vsw 1k
SHOLD vsw rbl hold 0 swhold
.model swhold sw vt={vdd/2} vh=0.05 ron=1 roff=1e13
VHOLD hold 0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0)
CRBL rbl 0 30f

* column mux switch, selected
XMUX vdd 0 rbl inp vdd 0 gamet_mux_switch

* reference tap: the string's Thevenin resistance and the MIM capacitor
VREF vref 0 {vdd/2}
RREF vref ref 31k
CREF ref 0 0.17p

* device under test and its load
XSA inp ref sae out vdd 0 gamet_sense_amp
COUT out 0 20f

* wrong-level preset of OUT, released with the bit line
VPRESET preset 0 0
RPRESET preset vpre 1k
SPRESET vpre out hold 0 swhold

.options noinit method=gear
.control
set num_threads=1
let run_end = 6e-9

let vdd_level = supply
let half = vdd_level / 2
let lsb = vdd_level / 32
let high_level = vdd_level - lsb
let low_level = lsb / 2
let slowest = 0
let slowest_mid = 0
let wrong = 0
let kick = 0

* both data at each code, stored 1 (OUT high) first
let data = 1
while data >= 0
  let code = 0
  while code < 16
    let ref_level = vdd_level / 4 + code * lsb
    if data > 0.5
      let bit_level = low_level
      let preset_level = 0
    else
      let bit_level = high_level
      let preset_level = vdd_level
    end
    set bit_text = $&bit_level
    set ref_text = $&ref_level
    set preset_text = $&preset_level
    alter vlevel dc = $bit_text
    alter vref dc = $ref_text
    alter vpreset dc = $preset_text
    tran 5p 6n 0 5p

    * sense instant, bit line before the sense, OUT at the start and end
    meas tran sae_at when v(sae)=$&half rise=1
    meas tran inp_before find v(inp) at=0.55n
    let last = length(time) - 1
    let out_start = v(out)[0]
    let out_end = v(out)[last]
    let time_end = time[last]
    let right = 0
    if data > 0.5
      if out_end > 0.8 * vdd_level
        let right = 1
      end
    else
      if out_end < 0.2 * vdd_level
        let right = 1
      end
    end
    let moved = 0
    if abs(out_end - out_start) > half
      let moved = 1
    end
    if time_end < 0.999 * run_end
      echo code $&code stored $&data: transient stopped early
      let moved = 0
    end
    let decision = time_end - sae_at
    if right * moved > 0.5
      meas tran out_at when v(out)=$&half cross=last
      let decision = out_at - sae_at
      if data < 0.5
        meas tran inp_at find v(inp) at=$&out_at
        let kick = max(kick, abs(inp_at - inp_before))
      end
    else
      let wrong = wrong + 1
    end
    let slowest = max(slowest, decision)
    if code >= 4 and code <= 12
      let slowest_mid = max(slowest_mid, decision)
    end
    let decision_ns = decision * 1e9
    echo code $&code stored $&data decision $&decision_ns ns right $&right

    * keep the sweep state, drop the transient
    set keep_slowest = $&slowest
    set keep_mid = $&slowest_mid
    set keep_wrong = $&wrong
    set keep_kick = $&kick
    destroy
    setplot const
    let slowest = $keep_slowest
    let slowest_mid = $keep_mid
    let wrong = $keep_wrong
    let kick = $keep_kick
    let code = code + 1
  end
  let data = data - 1
end

let slowest_ns = slowest * 1e9
let slowest_mid_ns = slowest_mid * 1e9
let kick_lsb = kick / lsb
echo "slowest_ns = $&slowest_ns"
echo "slowest_mid_ns = $&slowest_mid_ns"
echo "kick_lsb = $&kick_lsb"
echo "wrong = $&wrong"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
