BABT sequencer d_cosim demo: reset, channel 3, switch to channel 5, disable

* SUPPLIES
vvdd vdd 0 {vdd}
vvccd vccd 0 {vccd}

* LOGIC INPUTS (vccd levels, clock edges every 20 ns from 10 ns)
vclk clk 0 pulse(0 {vccd} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vccd})
ven en 0 pwl(0 0 200n 0 200.2n {vccd} 6200n {vccd} 6200.2n 0)
vsel2 sel2 0 pwl(0 0 5600n 0 5600.2n {vccd})
vsel1 sel1 0 pwl(0 {vccd} 5600n {vccd} 5600.2n 0)
vsel0 sel0 0 {vccd}
vtc4 tc4 0 {vccd}
vtc3 tc3 0 0
vtc2 tc2 0 {vccd}
vtc1 tc1 0 {vccd}
vtc0 tc0 0 0

* SEQUENCER
aadc [tc4 tc3 tc2 tc1 tc0 sel2 sel1 sel0 en rst_n clk]
+ [d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_sel2 d_sel1 d_sel0 d_en d_rst_n d_clk] seq_in
.model seq_in adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p)

aseq [d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_sel2 d_sel1 d_sel0 d_en d_rst_n d_clk]
+ [d_ready d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 d_oe d_pd d_ch7 d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/babt_seq.vvp"] delay=0.3n

aout [d_ready d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 d_oe d_pd d_ch7 d_ch6 d_ch5 d_ch4 d_ch3 d_ch2 d_ch1 d_ch0]
+ [ready tr4 tr3 tr2 tr1 tr0 oe_raw pd_raw ch7 ch6 ch5 ch4 ch3 ch2 ch1 ch0] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=0.3n t_fall=0.3n)

* KIT BUFFERS AND INVERTERS (vccd)
xbch0 ch0 0 0 vccd vccd bch0 sky130_fd_sc_hd__buf_2
xbch1 ch1 0 0 vccd vccd bch1 sky130_fd_sc_hd__buf_2
xbch2 ch2 0 0 vccd vccd bch2 sky130_fd_sc_hd__buf_2
xbch3 ch3 0 0 vccd vccd bch3 sky130_fd_sc_hd__buf_2
xbch4 ch4 0 0 vccd vccd bch4 sky130_fd_sc_hd__buf_2
xbch5 ch5 0 0 vccd vccd bch5 sky130_fd_sc_hd__buf_2
xbch6 ch6 0 0 vccd vccd bch6 sky130_fd_sc_hd__buf_2
xbch7 ch7 0 0 vccd vccd bch7 sky130_fd_sc_hd__buf_2
xboe oe_raw 0 0 vccd vccd boe sky130_fd_sc_hd__buf_2
xbpd pd_raw 0 0 vccd vccd bpd sky130_fd_sc_hd__buf_2
xbtr0 tr0 0 0 vccd vccd btr0 sky130_fd_sc_hd__buf_2
xbtr1 tr1 0 0 vccd vccd btr1 sky130_fd_sc_hd__buf_2
xbtr2 tr2 0 0 vccd vccd btr2 sky130_fd_sc_hd__buf_2
xbtr3 tr3 0 0 vccd vccd btr3 sky130_fd_sc_hd__buf_2
xbtr4 tr4 0 0 vccd vccd btr4 sky130_fd_sc_hd__buf_2

* Enables enter the shifters inverted, so that q_b is the enable and stays low without vccd
xich0 bch0 0 0 vccd vccd ich0 sky130_fd_sc_hd__inv_1
xich1 bch1 0 0 vccd vccd ich1 sky130_fd_sc_hd__inv_1
xich2 bch2 0 0 vccd vccd ich2 sky130_fd_sc_hd__inv_1
xich3 bch3 0 0 vccd vccd ich3 sky130_fd_sc_hd__inv_1
xich4 bch4 0 0 vccd vccd ich4 sky130_fd_sc_hd__inv_1
xich5 bch5 0 0 vccd vccd ich5 sky130_fd_sc_hd__inv_1
xich6 bch6 0 0 vccd vccd ich6 sky130_fd_sc_hd__inv_1
xich7 bch7 0 0 vccd vccd ich7 sky130_fd_sc_hd__inv_1
xioe boe 0 0 vccd vccd ioe sky130_fd_sc_hd__inv_1

* LEVEL SHIFTERS (VDD)
xlch0 ich0 vccd vdd 0 en_b0 en0 babt_lvlshift
xlch1 ich1 vccd vdd 0 en_b1 en1 babt_lvlshift
xlch2 ich2 vccd vdd 0 en_b2 en2 babt_lvlshift
xlch3 ich3 vccd vdd 0 en_b3 en3 babt_lvlshift
xlch4 ich4 vccd vdd 0 en_b4 en4 babt_lvlshift
xlch5 ich5 vccd vdd 0 en_b5 en5 babt_lvlshift
xlch6 ich6 vccd vdd 0 en_b6 en6 babt_lvlshift
xlch7 ich7 vccd vdd 0 en_b7 en7 babt_lvlshift
xloe ioe vccd vdd 0 oe_b oe babt_lvlshift
xlpd bpd vccd vdd 0 pd pd_b babt_lvlshift
xltr0 btr0 vccd vdd 0 t0 t_b0 babt_lvlshift
xltr1 btr1 vccd vdd 0 t1 t_b1 babt_lvlshift
xltr2 btr2 vccd vdd 0 t2 t_b2 babt_lvlshift
xltr3 btr3 vccd vdd 0 t3 t_b3 babt_lvlshift
xltr4 btr4 vccd vdd 0 t4 t_b4 babt_lvlshift

* LOADS (gate capacitance of the switches and headers)
cen3 en3 0 50f
cen5 en5 0 50f
coe oe 0 50f
cpd pd 0 50f

.control
set num_threads=1
save v(en3) v(en5) v(pd) v(oe) v(ready) v(vdd) v(vccd) v(t0) v(t1) v(t2) v(t3) v(t4)
tran 0.1n 6600n

let vdd_half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let vccd_half = 0.5 * v(vccd)[length(v(vccd)) - 1]

* power-up: channel 3 closes, then pd and oe together
meas tran t_ch3_on when v(en3)=$&vdd_half rise=1 td=150n
meas tran t_pd_fall when v(pd)=$&vdd_half fall=1 td=150n
meas tran t_oe_rise when v(oe)=$&vdd_half rise=1 td=150n
meas tran t_ready_rise when v(ready)=$&vccd_half rise=1 td=150n

* switch: channel 3 opens, channel 5 closes
meas tran t_ch3_off when v(en3)=$&vdd_half fall=1 td=5600n
meas tran t_ch5_on when v(en5)=$&vdd_half rise=1 td=5600n
meas tran t_ready_fall when v(ready)=$&vccd_half fall=1 td=5600n
meas tran t_ready_back when v(ready)=$&vccd_half rise=1 td=5600n
let both_on = (v(en3) + v(en5) - abs(v(en3) - v(en5))) / 2
meas tran both_on_max max both_on from=150n to=6600n

* power-down: pd and oe together, then channel 5 opens
meas tran t_pd_rise when v(pd)=$&vdd_half rise=1 td=6200n
meas tran t_oe_fall when v(oe)=$&vdd_half fall=1 td=6200n
meas tran t_ch5_off when v(en5)=$&vdd_half fall=1 td=6200n

* pd and oe complements while powered
let pd_oe_sum = v(pd) + v(oe)
meas tran pd_oe_sum_min min pd_oe_sum from=300n to=6100n
meas tran pd_oe_sum_max max pd_oe_sum from=300n to=6100n

* trim code read back in the VDD domain
meas tran vt0 find v(t0) at=6500n
meas tran vt1 find v(t1) at=6500n
meas tran vt2 find v(t2) at=6500n
meas tran vt3 find v(t3) at=6500n
meas tran vt4 find v(t4) at=6500n

let bbm_gap_ns = 1e9 * (t_ch5_on - t_ch3_off)
let close_to_power_ns = 1e9 * (t_pd_fall - t_ch3_on)
let pd_oe_skew_on_ns = 1e9 * abs(t_oe_rise - t_pd_fall)
let pd_oe_skew_off_ns = 1e9 * abs(t_oe_fall - t_pd_rise)
let power_to_open_ns = 1e9 * (t_ch5_off - t_pd_rise)
let ready_delay_us = 1e6 * (t_ready_rise - t_pd_fall)
let ready_gap_ns = 1e9 * (t_ready_back - t_ready_fall)
let pd_oe_dev_mv = 1e3 * max(abs(pd_oe_sum_min - 2 * vdd_half), abs(pd_oe_sum_max - 2 * vdd_half))
let trim_read = (vt0 gt vdd_half) + 2 * (vt1 gt vdd_half) + 4 * (vt2 gt vdd_half) + 8 * (vt3 gt vdd_half) + 16 * (vt4 gt vdd_half)

echo "bbm_gap_ns = $&bbm_gap_ns"
echo "both_on_max_v = $&both_on_max"
echo "close_to_power_ns = $&close_to_power_ns"
echo "pd_oe_skew_on_ns = $&pd_oe_skew_on_ns"
echo "pd_oe_skew_off_ns = $&pd_oe_skew_off_ns"
echo "pd_oe_dev_mv = $&pd_oe_dev_mv"
echo "power_to_open_ns = $&power_to_open_ns"
echo "ready_delay_us = $&ready_delay_us"
echo "ready_gap_ns = $&ready_gap_ns"
echo "trim_read = $&trim_read"
.endc
.end
