* SEQUENCER
* The deck drives rst_n, en, sel3..sel0, tc4..tc0, trim_load, fw5..fw0 and fuse_valid at vccd levels.
* The clock runs at 50 MHz with its first rising edge at 10 ns.
vclk clk 0 pulse(0 {vccd} 10n 0.2n 0.2n 9.8n 20n)

aseq_in [fuse_valid fw5 fw4 fw3 fw2 fw1 fw0 trim_load tc4 tc3 tc2 tc1 tc0 sel3 sel2 sel1 sel0 en
+ rst_n clk] [q_fuse_valid q_fw5 q_fw4 q_fw3 q_fw2 q_fw1 q_fw0 q_trim_load q_tc4 q_tc3 q_tc2 q_tc1
+ q_tc0 q_sel3 q_sel2 q_sel1 q_sel0 q_en q_rst_n q_clk] seq_in
.model seq_in adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p)

aseq [q_fuse_valid q_fw5 q_fw4 q_fw3 q_fw2 q_fw1 q_fw0 q_trim_load q_tc4 q_tc3 q_tc2 q_tc1 q_tc0
+ q_sel3 q_sel2 q_sel1 q_sel0 q_en q_rst_n q_clk] [q_fuse_error q_trim_override q_trim_valid q_ready
+ q_boost q_tr4 q_tr3 q_tr2 q_tr1 q_tr0 q_oe q_pd q_bank1 q_bank0 q_ch15 q_ch14 q_ch13 q_ch12 q_ch11
+ q_ch10 q_ch9 q_ch8 q_ch7 q_ch6 q_ch5 q_ch4 q_ch3 q_ch2 q_ch1 q_ch0] seq
* d_cosim adds about 1 ns of its own unless delay is given
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/babt_seq.vvp"] delay=0.3n

* the register outputs reach the kit cells with 0.3 ns edges
aseq_out [q_fuse_error q_trim_override q_trim_valid q_ready q_boost q_tr4 q_tr3 q_tr2 q_tr1 q_tr0
+ q_oe q_pd q_bank1 q_bank0 q_ch15 q_ch14 q_ch13 q_ch12 q_ch11 q_ch10 q_ch9 q_ch8 q_ch7 q_ch6 q_ch5
+ q_ch4 q_ch3 q_ch2 q_ch1 q_ch0] [fuse_error trim_override trim_valid ready d_boost d_trim4 d_trim3
+ d_trim2 d_trim1 d_trim0 d_oe d_pd d_bank_en1 d_bank_en0 d_ch_en15 d_ch_en14 d_ch_en13 d_ch_en12
+ d_ch_en11 d_ch_en10 d_ch_en9 d_ch_en8 d_ch_en7 d_ch_en6 d_ch_en5 d_ch_en4 d_ch_en3 d_ch_en2
+ d_ch_en1 d_ch_en0] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=0.3n t_fall=0.3n)
