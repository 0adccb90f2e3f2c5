.include babt_bias.spice
.include babt_core.spice
.include babt_mux8.spice
.include babt_outsw.spice
.include babt_lvlshift.spice

* ANALOG PATH
* The loop bench breaks the feedback wire here, so fb is a port of this level and babt_top ties it to the pad.
.subckt babt_path vdd vss ibias ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7
+ oe oe_b pd pd_b t0 t1 t2 t3 t4 t_b0 t_b1 t_b2 t_b3 t_b4 pad fb
xmux ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 bus vdd vss babt_mux8
xbias vdd vss ibias pd pd_b vbn vbp vbpc babt_bias
xcore vdd vss bus fb out vbn vbp vbpc pd t0 t1 t2 t3 t4 t_b0 t_b1 t_b2 t_b3 t_b4 babt_core
xsw out pad oe oe_b vdd vss babt_outsw
.ends

* TEST BUS
.subckt babt_top vdd vss vccd ibias ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7
+ ch_en_n0 ch_en_n1 ch_en_n2 ch_en_n3 ch_en_n4 ch_en_n5 ch_en_n6 ch_en_n7 oe_n pd trim0 trim1 trim2 trim3 trim4 pad

* Each shifter drives q high and q_b low while vccd is absent. Enables therefore arrive active low
* and are taken from q_b, so no channel and no output switch can close before the logic is powered.
xls_ch0 ch_en_n0 vccd vdd vss en_b0 en0 babt_lvlshift
xls_ch1 ch_en_n1 vccd vdd vss en_b1 en1 babt_lvlshift
xls_ch2 ch_en_n2 vccd vdd vss en_b2 en2 babt_lvlshift
xls_ch3 ch_en_n3 vccd vdd vss en_b3 en3 babt_lvlshift
xls_ch4 ch_en_n4 vccd vdd vss en_b4 en4 babt_lvlshift
xls_ch5 ch_en_n5 vccd vdd vss en_b5 en5 babt_lvlshift
xls_ch6 ch_en_n6 vccd vdd vss en_b6 en6 babt_lvlshift
xls_ch7 ch_en_n7 vccd vdd vss en_b7 en7 babt_lvlshift
xls_oe oe_n vccd vdd vss oe_b oe babt_lvlshift
xls_pd pd vccd vdd vss pd_vdd pd_b babt_lvlshift
xls_t0 trim0 vccd vdd vss t0 t_b0 babt_lvlshift
xls_t1 trim1 vccd vdd vss t1 t_b1 babt_lvlshift
xls_t2 trim2 vccd vdd vss t2 t_b2 babt_lvlshift
xls_t3 trim3 vccd vdd vss t3 t_b3 babt_lvlshift
xls_t4 trim4 vccd vdd vss t4 t_b4 babt_lvlshift

* feedback is sensed on the pad side of the output switch, so the switch sits inside the loop
xpath vdd vss ibias ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7
+ oe oe_b pd_vdd pd_b t0 t1 t2 t3 t4 t_b0 t_b1 t_b2 t_b3 t_b4 pad pad babt_path
.ends
