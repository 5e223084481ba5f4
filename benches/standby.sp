GAMET standby: supply current in standby with CLK stopped
* ---------------------------------------------------------------------------
* standby.sp  standby supply current from a transient
* ---------------------------------------------------------------------------

.include $ROOT/macro/gamet_bitline.spice
.include $ROOT/macro/gamet_column.spice
.include $ROOT/macro/gamet_group.spice
.include $ROOT/macro/gamet_macro.spice
.include $ROOT/build/stimulus/standby.inc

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

.save i(VSUPPLY) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)

.control
set num_threads=1
tran 1n 700n 0 5n

* average over the last 240 ns of the stopped clock
meas tran current avg i(VSUPPLY) from=400n to=640n
let idd_ua = -current * 1e6
echo "idd_ua = $&idd_ua"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
