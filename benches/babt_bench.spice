.include ../analog/babt_top.spice
.include esd_pad.spice

.subckt babt_bench vdd vccd vddio src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11
+ src12 src13 src14 src15 d_ch_en0 d_ch_en1 d_ch_en2 d_ch_en3 d_ch_en4 d_ch_en5 d_ch_en6 d_ch_en7
+ d_ch_en8 d_ch_en9 d_ch_en10 d_ch_en11 d_ch_en12 d_ch_en13 d_ch_en14 d_ch_en15 d_bank_en0
+ d_bank_en1 d_oe d_pd d_boost d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 pad

* REFERENCE
* 10 uA sunk through a kit nfet mirror on vccd, so the sink has a real compliance and stops when the bias powers down
iref vccd nref 10u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.5 as=2.5 pd=12 ps=12
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.5 as=2.5 pd=12 ps=12
* the die's reference line, which the sink empties in power-down
cline ibias 0 10p

* CHANNEL SOURCES
* every internal node is modelled as 10 kohm
rsrc0 src0 ch0 10k
rsrc1 src1 ch1 10k
rsrc2 src2 ch2 10k
rsrc3 src3 ch3 10k
rsrc4 src4 ch4 10k
rsrc5 src5 ch5 10k
rsrc6 src6 ch6 10k
rsrc7 src7 ch7 10k
rsrc8 src8 ch8 10k
rsrc9 src9 ch9 10k
rsrc10 src10 ch10 10k
rsrc11 src11 ch11 10k
rsrc12 src12 ch12 10k
rsrc13 src13 ch13 10k
rsrc14 src14 ch14 10k
rsrc15 src15 ch15 10k

* LOGIC DRIVERS ON VCCD
* the sequencer's outputs leave through kit cells; enables and oe are inverted here because the
* shifters take them active low
xinv_ch0 d_ch_en0 0 0 vccd vccd ch_en_n0 sky130_fd_sc_hd__inv_2
xinv_ch1 d_ch_en1 0 0 vccd vccd ch_en_n1 sky130_fd_sc_hd__inv_2
xinv_ch2 d_ch_en2 0 0 vccd vccd ch_en_n2 sky130_fd_sc_hd__inv_2
xinv_ch3 d_ch_en3 0 0 vccd vccd ch_en_n3 sky130_fd_sc_hd__inv_2
xinv_ch4 d_ch_en4 0 0 vccd vccd ch_en_n4 sky130_fd_sc_hd__inv_2
xinv_ch5 d_ch_en5 0 0 vccd vccd ch_en_n5 sky130_fd_sc_hd__inv_2
xinv_ch6 d_ch_en6 0 0 vccd vccd ch_en_n6 sky130_fd_sc_hd__inv_2
xinv_ch7 d_ch_en7 0 0 vccd vccd ch_en_n7 sky130_fd_sc_hd__inv_2
xinv_ch8 d_ch_en8 0 0 vccd vccd ch_en_n8 sky130_fd_sc_hd__inv_2
xinv_ch9 d_ch_en9 0 0 vccd vccd ch_en_n9 sky130_fd_sc_hd__inv_2
xinv_ch10 d_ch_en10 0 0 vccd vccd ch_en_n10 sky130_fd_sc_hd__inv_2
xinv_ch11 d_ch_en11 0 0 vccd vccd ch_en_n11 sky130_fd_sc_hd__inv_2
xinv_ch12 d_ch_en12 0 0 vccd vccd ch_en_n12 sky130_fd_sc_hd__inv_2
xinv_ch13 d_ch_en13 0 0 vccd vccd ch_en_n13 sky130_fd_sc_hd__inv_2
xinv_ch14 d_ch_en14 0 0 vccd vccd ch_en_n14 sky130_fd_sc_hd__inv_2
xinv_ch15 d_ch_en15 0 0 vccd vccd ch_en_n15 sky130_fd_sc_hd__inv_2
xinv_bank0 d_bank_en0 0 0 vccd vccd bank_en_n0 sky130_fd_sc_hd__inv_2
xinv_bank1 d_bank_en1 0 0 vccd vccd bank_en_n1 sky130_fd_sc_hd__inv_2
xinv_oe d_oe 0 0 vccd vccd oe_n sky130_fd_sc_hd__inv_2
xbuf_pd d_pd 0 0 vccd vccd pd sky130_fd_sc_hd__buf_2
xbuf_boost d_boost 0 0 vccd vccd boost sky130_fd_sc_hd__buf_2
xbuf_t0 d_trim0 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
xbuf_t1 d_trim1 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xbuf_t2 d_trim2 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xbuf_t3 d_trim3 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xbuf_t4 d_trim4 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2

* IP
xtop vdd 0 vccd ibias ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8 ch9 ch10 ch11 ch12 ch13 ch14 ch15 ch_en_n0
+ ch_en_n1 ch_en_n2 ch_en_n3 ch_en_n4 ch_en_n5 ch_en_n6 ch_en_n7 ch_en_n8 ch_en_n9 ch_en_n10
+ ch_en_n11 ch_en_n12 ch_en_n13 ch_en_n14 ch_en_n15 bank_en_n0 bank_en_n1 oe_n pd boost trim0 trim1
+ trim2 trim3 trim4 pcore babt_top

* PAD
* the kit's analog ESD pad, areas mended; the deck puts the tester's load on the bond-pad side
xesd pcore 0 0 0 0 vddio vddio vdd 0 vdd vccd vccd 0 pad babt_esd_pad
.ends
