GAMET energy: VDD charge of one read cycle of a checkerboard row
* ---------------------------------------------------------------------------
* energy.sp  read energy per 40 ns cycle
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_column.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/build/stimulus/energy.inc

RSUPPLY vdd_source VDD 1

XM VDD 0 CLK WE RE STBY A3 A2 A1 A0 CS1 CS0
+ DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8
+ DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ TRIM3 TRIM2 TRIM1 TRIM0 DOUT3 DOUT2 DOUT1 DOUT0 gamet_macro

CDOUT3 DOUT3 0 20f
CDOUT2 DOUT2 0 20f
CDOUT1 DOUT1 0 20f
CDOUT0 DOUT0 0 20f
.options klu

.save v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) i(VSUPPLY) v(vdd_source)

.control
set num_threads=1
tran 0.1n 440n 0 0.5n

* third read of word (0, 0), from the precharge ahead of it
* Cycle 7 of the sequence has its rising edge at 300 ns.
let vdd_level = v(vdd_source)[0]
meas tran charge integ i(VSUPPLY) from=280n to=320n
let read_pj = -charge * vdd_level * 1e12
echo "read_pj = $&read_pj"
wrdata dout.dat v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
