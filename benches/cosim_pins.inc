* ---------------------------------------------------------------------------
* cosim_pins.inc  control top in Icarus driving the macro pins
* ---------------------------------------------------------------------------
* The deck that includes this file defines the d_cosim model cpu_script,
* whose compiled design holds gamet_ctrl and the bench's CPU script.

ACLOCK [CLK DOUT3 DOUT2 DOUT1 DOUT0] [d_clk d_dout3 d_dout2 d_dout1 d_dout0] sense_pins
.model sense_pins adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

ACPU [d_clk d_dout3 d_dout2 d_dout1 d_dout0]
+ [d_we d_re d_a3 d_a2 d_a1 d_a0 d_cs1 d_cs0 d_trim3 d_trim2 d_trim1 d_trim0
+ d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+ d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0
+ d_stby d_ready d_now d_finished] cpu_script

ADRIVE [d_we d_re d_a3 d_a2 d_a1 d_a0 d_cs1 d_cs0 d_trim3 d_trim2 d_trim1 d_trim0
+ d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+ d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0
+ d_stby d_ready d_now d_finished]
+ [s_we s_re s_a3 s_a2 s_a1 s_a0 s_cs1 s_cs0 s_trim3 s_trim2 s_trim1 s_trim0
+ s_din15 s_din14 s_din13 s_din12 s_din11 s_din10 s_din9 s_din8
+ s_din7 s_din6 s_din5 s_din4 s_din3 s_din2 s_din1 s_din0
+ s_stby s_ready s_now s_finished] drive_pins
.model drive_pins dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* pins through 100 ohm
RWE     s_we     WE     100
RRE     s_re     RE     100
RA3     s_a3     A3     100
RA2     s_a2     A2     100
RA1     s_a1     A1     100
RA0     s_a0     A0     100
RCS1    s_cs1    CS1    100
RCS0    s_cs0    CS0    100
RTRIM3  s_trim3  TRIM3  100
RTRIM2  s_trim2  TRIM2  100
RTRIM1  s_trim1  TRIM1  100
RTRIM0  s_trim0  TRIM0  100
RDIN15  s_din15  DIN15  100
RDIN14  s_din14  DIN14  100
RDIN13  s_din13  DIN13  100
RDIN12  s_din12  DIN12  100
RDIN11  s_din11  DIN11  100
RDIN10  s_din10  DIN10  100
RDIN9   s_din9   DIN9   100
RDIN8   s_din8   DIN8   100
RDIN7   s_din7   DIN7   100
RDIN6   s_din6   DIN6   100
RDIN5   s_din5   DIN5   100
RDIN4   s_din4   DIN4   100
RDIN3   s_din3   DIN3   100
RDIN2   s_din2   DIN2   100
RDIN1   s_din1   DIN1   100
RDIN0   s_din0   DIN0   100
RSTBY   s_stby   STBY   100
