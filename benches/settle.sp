BABT settling after a channel switch, 0.3 to 0.75 V and back
.include babt_bench.spice
.include babt_seq.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}
vio vddio 0 {vddio}

* CHANNELS
vch1 src1 0 0.3
vch6 src6 0 0.75
vch0 src0 0 0.5
vch2 src2 0 0.5
vch3 src3 0 0.5
vch4 src4 0 0.5
vch5 src5 0 0.5
vch7 src7 0 0.5

* CONTROL
* channel 1 from 0.2 us; the sequencer takes channel 6 at 5.01 us and channel 1 again at 7.01 us
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vccd})
ven en 0 pwl(0 0 200n 0 200.2n {vccd})
vsel2 sel2 0 pwl(0 0 5u 0 5.0002u {vccd} 7u {vccd} 7.0002u 0)
vsel1 sel1 0 pwl(0 0 5u 0 5.0002u {vccd} 7u {vccd} 7.0002u 0)
vsel0 sel0 0 pwl(0 {vccd} 5u {vccd} 5.0002u 0 7u 0 7.0002u {vccd})
vtc4 tc4 0 {vccd}
vtc3 tc3 0 0
vtc2 tc2 0 0
vtc1 tc1 0 0
vtc0 tc0 0 0

* IP
xdut vdd vccd vddio src0 src1 src2 src3 src4 src5 src6 src7
+ d_ch_en0 d_ch_en1 d_ch_en2 d_ch_en3 d_ch_en4 d_ch_en5 d_ch_en6 d_ch_en7 d_oe d_pd
+ d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 pad babt_bench
cload pad 0 12p

.control
save v(pad)
tran 1n 9.01u 4.9u 1n
wrdata settle.dat v(pad)
.endc
.end
