BABT loop gain, voltage injection in the feedback wire
.include ../analog/babt_top.spice
.include esd_pad.spice

.param vin=0.6
.param cload=12p

* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}
vio vddio 0 {vddio}

* REFERENCE
iref vccd nref 10u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.5 as=2.5 pd=12 ps=12
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.5 as=2.5 pd=12 ps=12

* CHANNELS
vch3 src3 0 {vin}
rsrc3 src3 ch3 10k
vch0 ch0 0 0.5
vch1 ch1 0 0.5
vch2 ch2 0 0.5
vch4 ch4 0 0.5
vch5 ch5 0 0.5
vch6 ch6 0 0.5
vch7 ch7 0 0.5
vch8 ch8 0 0.5
vch9 ch9 0 0.5
vch10 ch10 0 0.5
vch11 ch11 0 0.5
vch12 ch12 0 0.5
vch13 ch13 0 0.5
vch14 ch14 0 0.5
vch15 ch15 0 0.5

* LOGIC STATE
* channel 3 on bank A, active, code 16, through kit cells on vccd and the IP's shifters
vlo lo 0 0
vhi hi 0 {vccd}
xinv_ch3 hi 0 0 vccd vccd ch_en_n3 sky130_fd_sc_hd__inv_2
xinv_on hi 0 0 vccd vccd on_n sky130_fd_sc_hd__inv_2
xinv_off lo 0 0 vccd vccd off_n sky130_fd_sc_hd__inv_2
xbuf_lo lo 0 0 vccd vccd lo_b sky130_fd_sc_hd__buf_2
xbuf_hi hi 0 0 vccd vccd hi_b sky130_fd_sc_hd__buf_2
xls_ch0 off_n vccd vdd 0 en_n0 en0 babt_lvlshift
xls_ch1 off_n vccd vdd 0 en_n1 en1 babt_lvlshift
xls_ch2 off_n vccd vdd 0 en_n2 en2 babt_lvlshift
xls_ch3 ch_en_n3 vccd vdd 0 en_n3 en3 babt_lvlshift
xls_ch4 off_n vccd vdd 0 en_n4 en4 babt_lvlshift
xls_ch5 off_n vccd vdd 0 en_n5 en5 babt_lvlshift
xls_ch6 off_n vccd vdd 0 en_n6 en6 babt_lvlshift
xls_ch7 off_n vccd vdd 0 en_n7 en7 babt_lvlshift
xls_ch8 off_n vccd vdd 0 en_n8 en8 babt_lvlshift
xls_ch9 off_n vccd vdd 0 en_n9 en9 babt_lvlshift
xls_ch10 off_n vccd vdd 0 en_n10 en10 babt_lvlshift
xls_ch11 off_n vccd vdd 0 en_n11 en11 babt_lvlshift
xls_ch12 off_n vccd vdd 0 en_n12 en12 babt_lvlshift
xls_ch13 off_n vccd vdd 0 en_n13 en13 babt_lvlshift
xls_ch14 off_n vccd vdd 0 en_n14 en14 babt_lvlshift
xls_ch15 off_n vccd vdd 0 en_n15 en15 babt_lvlshift
xls_bank_a on_n vccd vdd 0 sel_a_b sel_a babt_lvlshift
xls_bank_b off_n vccd vdd 0 sel_b_b sel_b babt_lvlshift
xls_oe on_n vccd vdd 0 oe_b oe babt_lvlshift
xls_pd lo_b vccd vdd 0 pd pd_b babt_lvlshift
xls_boost lo_b vccd vdd 0 boost boost_b babt_lvlshift
xls_t0 lo_b vccd vdd 0 t0 t_b0 babt_lvlshift
xls_t1 lo_b vccd vdd 0 t1 t_b1 babt_lvlshift
xls_t2 lo_b vccd vdd 0 t2 t_b2 babt_lvlshift
xls_t3 lo_b vccd vdd 0 t3 t_b3 babt_lvlshift
xls_t4 hi_b vccd vdd 0 t4 t_b4 babt_lvlshift

* IP WITH THE FEEDBACK WIRE BROKEN
* fb drives only the pair's gate, so a series source alone measures the loop
xpath vdd 0 ibias ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15 en0 en1 en2
+ en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 sel_a sel_a_b sel_b sel_b_b oe pd pd_b boost boost_b t0
+ t1 t2 t3 t4 t_b0 t_b1 t_b2 t_b3 t_b4 pcore fb babt_path
vinj fb pcore dc 0 ac 1

* PAD
xesd pcore 0 0 0 0 vddio vddio vdd 0 vdd vccd vccd 0 pad babt_esd_pad
cload pad 0 {cload}

.control
save v(fb) v(pcore)
ac dec 40 10k 1g
let loop = -v(pcore)/v(fb)
wrdata loop.dat real(loop) imag(loop)
.endc
.end
