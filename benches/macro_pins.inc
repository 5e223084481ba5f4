* ---------------------------------------------------------------------------
* macro_pins.inc  macro instance, supply pins and DOUT loads
* ---------------------------------------------------------------------------
* Each periphery supply pin joins VDD through 1 mohm, whose current a bench
* reads as that block's share (.save @rpin_dec[i]). 0 V sources in their
* place made every whole-macro transient several times slower.

RPIN_DEC   VDD VDD_DEC   1m
RPIN_VPP   VDD VDD_VPP   1m
RPIN_WRITE VDD VDD_WRITE 1m
RPIN_REF   VDD VDD_REF   1m

XM VDD VDD_DEC VDD_VPP VDD_WRITE VDD_REF 0 CLK WE RE STBY
+ A3 A2 A1 A0 CS1 CS0
+ DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8
+ DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ TRIM3 TRIM2 TRIM1 TRIM0 DOUT3 DOUT2 DOUT1 DOUT0 gamet_macro

* DOUT pin load
CDOUT3 DOUT3 0 20f
CDOUT2 DOUT2 0 20f
CDOUT1 DOUT1 0 20f
CDOUT0 DOUT0 0 20f
