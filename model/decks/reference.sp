GAMET model: settling of the trimmed reference after a code change
* ---------------------------------------------------------------------------
* reference.sp  reference time constant
* ---------------------------------------------------------------------------
* The reference steps from code 4 to code 12 at 20 ns with the four sense
* amplifiers and the wire on REF.
.include @HEADER@
.include @NETLIST@

VDD VDD 0 {vdd}
VHALF HALF 0 {vdd/2}
VT3 T3 0 PWL(0 0 20n 0 20.2n {vdd})
XREF T3 VDD 0 0 0 REF VDD 0 gamet_reference
XSR0 HALF REF 0 ROUT0 VDD 0 gamet_sense_amp
XSR1 HALF REF 0 ROUT1 VDD 0 gamet_sense_amp
XSR2 HALF REF 0 ROUT2 VDD 0 gamet_sense_amp
XSR3 HALF REF 0 ROUT3 VDD 0 gamet_sense_amp
CREFW REF 0 12f

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 100n 0 0.2n
wrdata @OUT@/reference.dat v(ref)
.endc
.end
