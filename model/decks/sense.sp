GAMET model: decision time of the drawn column's sense amplifier against overdrive
* ---------------------------------------------------------------------------
* sense.sp  decision time of the extracted column, SAE 50% to DOUT 50%
* ---------------------------------------------------------------------------
* Each extracted column has every word line low, precharge off and its mux
* switch on. Its bit line is driven through 1 kohm and left floating 0.25 ns
* before SAE rises, and REF sits at mid rail behind the string's resistance
* and the MIM capacitor. SAE rises from 1 ns with the edge of the decoder's
* driver. DOUT starts at the opposite level, so every amplifier switches.
.include @HEADER@
.include @NETLIST@

VDD VDD 0 {vdd}
VSAE sae_src 0 PWL(0 0 1n 0 @SAE_END@ {vdd})
VHOLD hold 0 PWL(0 {vdd} 0.75n {vdd} 0.85n 0)
.model hold_switch sw vt={vdd/2} vh=0.05 ron=1 roff=1e13
VMID mid 0 {vdd/2}
@SENSE_CELLS@

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 6n 0 10p
wrdata @OUT@/sense.dat @SENSE_VECTORS@
.endc
.end
