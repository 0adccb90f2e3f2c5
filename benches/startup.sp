BABT start-up, enable out of a settled power-down to the pad within 1 mV of its final value
.include babt_bench.spice
.include babt_seq.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}
vio vddio 0 {vddio}

* CHANNELS
vch3 src3 0 0.3
vch0 src0 0 0.5
vch1 src1 0 0.5
vch2 src2 0 0.5
vch4 src4 0 0.5
vch5 src5 0 0.5
vch6 src6 0 0.5
vch7 src7 0 0.5
vch8 src8 0 0.5
vch9 src9 0 0.5
vch10 src10 0 0.5
vch11 src11 0 0.5
vch12 src12 0 0.5
vch13 src13 0 0.5
vch14 src14 0 0.5
vch15 src15 0 0.5

* CONTROL
* en rises at 1 us and is taken at 1.01 us, on channel 3 at the bottom of the range,
* where the level shifts must charge before the cascodes leave triode
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vccd})
ven en 0 pwl(0 0 1u 0 1.0002u {vccd})
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 {vccd}
vsel0 sel0 0 {vccd}
* trim code 16 from reset, no fuse word
vtc4 tc4 0 0
vtc3 tc3 0 0
vtc2 tc2 0 0
vtc1 tc1 0 0
vtc0 tc0 0 0
vload trim_load 0 0
vfw5 fw5 0 0
vfw4 fw4 0 0
vfw3 fw3 0 0
vfw2 fw2 0 0
vfw1 fw1 0 0
vfw0 fw0 0 0
vfv fuse_valid 0 0

* IP
xdut vdd vccd vddio src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 src12 src13 src14 src15
+ d_ch_en0 d_ch_en1 d_ch_en2 d_ch_en3 d_ch_en4 d_ch_en5 d_ch_en6 d_ch_en7
+ d_ch_en8 d_ch_en9 d_ch_en10 d_ch_en11 d_ch_en12 d_ch_en13 d_ch_en14 d_ch_en15
+ d_bank_en0 d_bank_en1 d_oe d_pd d_boost d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 pad babt_bench
cload pad 0 12p

.option klu
.control
save v(pad)
tran 2n 8u 0.9u 20n
wrdata startup.dat v(pad)
.endc
.end
