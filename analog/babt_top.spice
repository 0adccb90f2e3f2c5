.include babt_bias.spice
.include babt_core.spice
.include babt_mux8.spice
.include babt_bank.spice
.include babt_outsw.spice
.include babt_lvlshift.spice

* ANALOG PATH
* The loop bench breaks the feedback wire here, so fb is a port of this level and babt_top ties it to the pad.
.subckt babt_path vdd vss ibias ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14
+ ch15 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 sel_a sel_a_b sel_b sel_b_b
+ oe pd pd_b boost boost_b t0 t1 t2 t3 t4 t_b0 t_b1 t_b2 t_b3 t_b4 pad fb
xmux_a ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 en0 en1 en2 en3 en4 en5 en6 en7 bus_a vss babt_mux8
xmux_b ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15 en8 en9 en10 en11 en12 en13 en14 en15 bus_b vss
+ babt_mux8
* the bus of the bank not selected floats, so its open switches keep VGS at 0 V or below
xbank bus_a bus_b inp sel_a sel_a_b sel_b sel_b_b vss babt_bank
xbias vdd vss ibias pd pd_b boost boost_b vbn vbp vbpc babt_bias
xcore vdd vss inp fb out vbn vbp vbpc pd t0 t1 t2 t3 t4 t_b0 t_b1 t_b2 t_b3 t_b4 babt_core
xsw out pad oe vss babt_outsw
.ends

* TEST BUS
.subckt babt_top vdd vss vccd ibias ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14
+ ch15 ch_en_n0 ch_en_n1 ch_en_n2 ch_en_n3 ch_en_n4 ch_en_n5 ch_en_n6 ch_en_n7 ch_en_n8 ch_en_n9
+ ch_en_n10 ch_en_n11 ch_en_n12 ch_en_n13 ch_en_n14 ch_en_n15 bank_en_n0 bank_en_n1 oe_n pd boost
+ trim0 trim1 trim2 trim3 trim4 pad

* Each shifter drives q high and q_b low while vccd is absent. Enables therefore arrive active low
* and are taken from q_b, so no channel, bank or output switch can close before the logic is powered.
* The q outputs of the channel enable shifters stay unused, and those of the bank enables drive the dummies.
xls_ch0 ch_en_n0 vccd vdd vss en_n0 en0 babt_lvlshift
xls_ch1 ch_en_n1 vccd vdd vss en_n1 en1 babt_lvlshift
xls_ch2 ch_en_n2 vccd vdd vss en_n2 en2 babt_lvlshift
xls_ch3 ch_en_n3 vccd vdd vss en_n3 en3 babt_lvlshift
xls_ch4 ch_en_n4 vccd vdd vss en_n4 en4 babt_lvlshift
xls_ch5 ch_en_n5 vccd vdd vss en_n5 en5 babt_lvlshift
xls_ch6 ch_en_n6 vccd vdd vss en_n6 en6 babt_lvlshift
xls_ch7 ch_en_n7 vccd vdd vss en_n7 en7 babt_lvlshift
xls_ch8 ch_en_n8 vccd vdd vss en_n8 en8 babt_lvlshift
xls_ch9 ch_en_n9 vccd vdd vss en_n9 en9 babt_lvlshift
xls_ch10 ch_en_n10 vccd vdd vss en_n10 en10 babt_lvlshift
xls_ch11 ch_en_n11 vccd vdd vss en_n11 en11 babt_lvlshift
xls_ch12 ch_en_n12 vccd vdd vss en_n12 en12 babt_lvlshift
xls_ch13 ch_en_n13 vccd vdd vss en_n13 en13 babt_lvlshift
xls_ch14 ch_en_n14 vccd vdd vss en_n14 en14 babt_lvlshift
xls_ch15 ch_en_n15 vccd vdd vss en_n15 en15 babt_lvlshift
xls_bank_a bank_en_n0 vccd vdd vss sel_a_b sel_a babt_lvlshift
xls_bank_b bank_en_n1 vccd vdd vss sel_b_b sel_b babt_lvlshift
xls_oe oe_n vccd vdd vss oe_b oe babt_lvlshift
xls_pd pd vccd vdd vss pd_vdd pd_b babt_lvlshift
xls_boost boost vccd vdd vss boost_vdd boost_b babt_lvlshift
xls_t0 trim0 vccd vdd vss t0 t_b0 babt_lvlshift
xls_t1 trim1 vccd vdd vss t1 t_b1 babt_lvlshift
xls_t2 trim2 vccd vdd vss t2 t_b2 babt_lvlshift
xls_t3 trim3 vccd vdd vss t3 t_b3 babt_lvlshift
xls_t4 trim4 vccd vdd vss t4 t_b4 babt_lvlshift

* feedback is sensed on the pad side of the output switch, so the switch sits inside the loop
xpath vdd vss ibias ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15 en0 en1
+ en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 sel_a sel_a_b sel_b sel_b_b oe pd_vdd
+ pd_b boost_vdd boost_b t0 t1 t2 t3 t4 t_b0 t_b1 t_b2 t_b3 t_b4 pad pad babt_path
.ends
