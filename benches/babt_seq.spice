* SEQUENCER
* The deck drives rst_n, en, sel2..sel0 and tc4..tc0 at vccd levels. The clock runs at 50 MHz with its
* first rising edge at 10 ns.
vclk clk 0 pulse(0 {vccd} 10n 0.2n 0.2n 9.8n 20n)

aseq_in [tc4 tc3 tc2 tc1 tc0 sel2 sel1 sel0 en rst_n clk]
+ [q_tc4 q_tc3 q_tc2 q_tc1 q_tc0 q_sel2 q_sel1 q_sel0 q_en q_rst_n q_clk] seq_in
.model seq_in adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=10p fall_delay=10p)

aseq [q_tc4 q_tc3 q_tc2 q_tc1 q_tc0 q_sel2 q_sel1 q_sel0 q_en q_rst_n q_clk]
+ [q_ready q_tr4 q_tr3 q_tr2 q_tr1 q_tr0 q_oe q_pd q_ch7 q_ch6 q_ch5 q_ch4 q_ch3 q_ch2 q_ch1 q_ch0] seq
* d_cosim adds about 1 ns of its own unless delay is given
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/babt_seq.vvp"] delay=0.3n

* the register outputs reach the kit cells with 0.3 ns edges
aseq_out [q_ready q_tr4 q_tr3 q_tr2 q_tr1 q_tr0 q_oe q_pd q_ch7 q_ch6 q_ch5 q_ch4 q_ch3 q_ch2 q_ch1 q_ch0]
+ [ready d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_oe d_pd d_ch_en7 d_ch_en6 d_ch_en5 d_ch_en4 d_ch_en3 d_ch_en2 d_ch_en1 d_ch_en0] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=0.3n t_fall=0.3n)
