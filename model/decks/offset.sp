GAMET model: sense amplifier offset of eight mismatched amplifiers by bisection
* ---------------------------------------------------------------------------
* offset.sp  sense offset of eight fixed-seed amplifiers
* ---------------------------------------------------------------------------
* Mismatch is switched on after the corner's header with its fixed seed, so
* each amplifier is its own draw. Each has the offset bench's fixture: a
* 30 fF bit line driven through 1 kohm and left floating 0.25 ns before SAE,
* its mux switch, REF through the string's resistance. All eight bisect at
* once, each on its own input step, over 11 transients of 5 ns.
.include @HEADER@
.param MC_MM_SWITCH=1
.include @NETLIST@

VDD VDD 0 {vdd}
VSAE sae_src 0 PWL(0 0 0.6n 0 0.8n {vdd})
VHOLD hold 0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0)
.model hold_switch sw vt={vdd/2} vh=0.05 ron=1 roff=1e13
VMID mid 0 {vdd/2}
@OFFSET_CELLS@

.options noinit method=gear
.control
set num_threads=1
@BISECTION@
.endc
.end
