BABT charge drawn from the selected node at enable, disable and channel changes
.include babt_bench.spice
.include babt_seq.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}
vio vddio 0 {vddio}

* CHANNELS
* the nodes visited alternate between 0.3 and 0.75 V, so every bus swings over the whole range
vch0 src0 0 0.5
vch1 src1 0 0.5
vch2 src2 0 0.5
vch3 src3 0 0.75
vch4 src4 0 0.5
vch5 src5 0 0.3
vch6 src6 0 0.5
vch7 src7 0 0.5
vch8 src8 0 0.5
vch9 src9 0 0.5
vch10 src10 0 0.3
vch11 src11 0 0.5
vch12 src12 0 0.75
vch13 src13 0 0.5
vch14 src14 0 0.5
vch15 src15 0 0.5

* CONTROL
* En at 1 us on channel 10 (bank B). Channel 3 (bank A) at 2 us, channel 5 (bank A) at 3 us and
* channel 12 (bank B) at 4 us. En falls at 5 us and rises again at 6 us on channel 10. Each
* event's charge is the source current of its node over the microsecond that follows it.
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vccd})
ven en 0 pwl(0 0 1u 0 1.0002u {vccd} 5u {vccd} 5.0002u 0 6u 0 6.0002u {vccd})
vsel3 sel3 0 pwl(0 {vccd} 2u {vccd} 2.0002u 0 4u 0 4.0002u {vccd})
vsel2 sel2 0 pwl(0 0 3u 0 3.0002u {vccd} 6u {vccd} 6.0002u 0)
vsel1 sel1 0 pwl(0 {vccd} 3u {vccd} 3.0002u 0 6u 0 6.0002u {vccd})
vsel0 sel0 0 pwl(0 0 2u 0 2.0002u {vccd} 4u {vccd} 4.0002u 0)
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

.control
save i(vch3) i(vch5) i(vch10) i(vch12)
tran 0.5n 7u 0 0.5n
meas tran enable_first integ i(vch10) from=1u to=2u
meas tran across_new integ i(vch3) from=2u to=3u
meas tran across_old integ i(vch10) from=2u to=3u
meas tran within_new integ i(vch5) from=3u to=4u
meas tran within_old integ i(vch3) from=3u to=4u
meas tran across_back_new integ i(vch12) from=4u to=5u
meas tran across_back_old integ i(vch5) from=4u to=5u
meas tran disable integ i(vch12) from=5u to=6u
meas tran enable integ i(vch10) from=6u to=7u
let enable_first_fc = -enable_first * 1e15
let across_new_fc = -across_new * 1e15
let across_old_fc = -across_old * 1e15
let within_new_fc = -within_new * 1e15
let within_old_fc = -within_old * 1e15
let across_back_new_fc = -across_back_new * 1e15
let across_back_old_fc = -across_back_old * 1e15
let disable_fc = -disable * 1e15
let enable_fc = -enable * 1e15
print enable_first_fc across_new_fc across_old_fc within_new_fc within_old_fc across_back_new_fc across_back_old_fc disable_fc enable_fc
.endc
.end
