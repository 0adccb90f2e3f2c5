BABT whole circuit under the sequencer: reads on both banks and two pad releases
.include babt_bench.spice
.include babt_seq.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}
vio vddio 0 {vddio}

* CHANNELS
* spread over 0.3 to 0.75 V on each bank, bank B 20 to 40 mV from every bank A node so that a read of
* the wrong bank fails, and visited so that steps go both up and down
vch0 src0 0 0.3
vch1 src1 0 0.36
vch2 src2 0 0.42
vch3 src3 0 0.48
vch4 src4 0 0.55
vch5 src5 0 0.61
vch6 src6 0 0.68
vch7 src7 0 0.75
vch8 src8 0 0.33
vch9 src9 0 0.39
vch10 src10 0 0.45
vch11 src11 0 0.51
vch12 src12 0 0.58
vch13 src13 0 0.64
vch14 src14 0 0.70
vch15 src15 0 0.73

* CONTROL
* Reset until 100 ns, en at 2 us on channel 0, and a new channel every 0.6 us from 3 us: four on bank A,
* eight on bank B, four on bank A again. en falls at 12.6 us.
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vccd})
ven en 0 pwl(0 0 2u 0 2.0002u {vccd} 12.6u {vccd} 12.6002u 0)
vsel3 sel3 0 pwl(0 0 5.4u 0 5.4002u {vccd} 10.2u {vccd} 10.2002u 0)
vsel2 sel2 0 pwl(0 0 3u 0 3.0002u {vccd} 3.6u {vccd} 3.6002u 0 4.2u 0 4.2002u {vccd} 4.8u {vccd} 4.8002u 0 5.4u 0 5.4002u {vccd} 6u {vccd} 6.0002u 0 6.6u 0 6.6002u {vccd} 7.2u {vccd} 7.2002u 0 7.8u 0 7.8002u {vccd} 8.4u {vccd} 8.4002u 0 9u 0 9.0002u {vccd} 9.6u {vccd} 9.6002u 0 10.2u 0 10.2002u {vccd} 10.8u {vccd} 10.8002u 0 11.4u 0 11.4002u {vccd} 12u {vccd} 12.0002u 0)
vsel1 sel1 0 pwl(0 0 3u 0 3.0002u {vccd} 3.6u {vccd} 3.6002u 0 4.2u 0 4.2002u {vccd} 5.4u {vccd} 5.4002u 0 6.6u 0 6.6002u {vccd} 7.2u {vccd} 7.2002u 0 7.8u 0 7.8002u {vccd} 9u {vccd} 9.0002u 0 9.6u 0 9.6002u {vccd} 10.2u {vccd} 10.2002u 0 10.8u 0 10.8002u {vccd} 11.4u {vccd} 11.4002u 0)
vsel0 sel0 0 pwl(0 0 3u 0 3.0002u {vccd} 4.2u {vccd} 4.2002u 0 6u 0 6.0002u {vccd} 7.2u {vccd} 7.2002u 0 9u 0 9.0002u {vccd} 11.4u {vccd} 11.4002u 0)
vtc4 tc4 0 0
vtc3 tc3 0 0
vtc2 tc2 0 0
vtc1 tc1 0 0
vtc0 tc0 0 0
vload trim_load 0 0

* FUSE WORD
* code 17 with its odd-parity bit; the die's fuse controller raises fuse_valid at 5.35 us, after the
* last read on bank A at the reset code and before bank B is entered
vfw5 fw5 0 {vccd}
vfw4 fw4 0 {vccd}
vfw3 fw3 0 0
vfw2 fw2 0 0
vfw1 fw1 0 0
vfw0 fw0 0 {vccd}
vfv fuse_valid 0 pwl(0 0 5.35u 0 5.3502u {vccd})

* IP
xdut vdd vccd vddio src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 src12 src13 src14 src15
+ d_ch_en0 d_ch_en1 d_ch_en2 d_ch_en3 d_ch_en4 d_ch_en5 d_ch_en6 d_ch_en7
+ d_ch_en8 d_ch_en9 d_ch_en10 d_ch_en11 d_ch_en12 d_ch_en13 d_ch_en14 d_ch_en15
+ d_bank_en0 d_bank_en1 d_oe d_pd d_boost d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 pad babt_bench
cload pad 0 12p

* PAD DRIVER
* The tester forces 0.3 V and then 0.75 V through 10 kohm while the pad should be released, after reset and
* after power-down. 10 mV across it is 1 uA of leakage. It parks at 0.5 V while the bus drives the pad.
vdrv drv 0 pwl(0 0.3 1u 0.3 1.0002u 0.75 2u 0.75 2.0002u 0.5 12.7u 0.5 12.7002u 0.3 13.7u 0.3 13.7002u 0.75)
rdrv drv pad 10k

.option klu
.control
save v(pad) v(drv) v(vccd) v(trim_valid) v(d_trim0) v(d_trim1) v(d_trim2) v(d_trim3) v(d_trim4)
save v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7)
save v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
tran 1n 14.7u 0 20n
meas tran release1_pad find v(pad) at=0.99u
meas tran release1_want find v(drv) at=0.99u
meas tran release2_pad find v(pad) at=1.99u
meas tran release2_want find v(drv) at=1.99u
meas tran read1_pad find v(pad) at=3.51u
meas tran read1_want find v(src7) at=3.51u
meas tran read2_pad find v(pad) at=4.11u
meas tran read2_want find v(src1) at=4.11u
meas tran read3_pad find v(pad) at=4.71u
meas tran read3_want find v(src6) at=4.71u
meas tran read4_pad find v(pad) at=5.31u
meas tran read4_want find v(src2) at=5.31u
meas tran read5_pad find v(pad) at=10.71u
meas tran read5_want find v(src5) at=10.71u
meas tran read6_pad find v(pad) at=11.31u
meas tran read6_want find v(src3) at=11.31u
meas tran read7_pad find v(pad) at=11.91u
meas tran read7_want find v(src4) at=11.91u
meas tran read8_pad find v(pad) at=12.51u
meas tran read8_want find v(src0) at=12.51u
meas tran bank_b_read1_pad find v(pad) at=5.91u
meas tran bank_b_read1_want find v(src12) at=5.91u
meas tran bank_b_read2_pad find v(pad) at=6.51u
meas tran bank_b_read2_want find v(src9) at=6.51u
meas tran bank_b_read3_pad find v(pad) at=7.11u
meas tran bank_b_read3_want find v(src15) at=7.11u
meas tran bank_b_read4_pad find v(pad) at=7.71u
meas tran bank_b_read4_want find v(src8) at=7.71u
meas tran bank_b_read5_pad find v(pad) at=8.31u
meas tran bank_b_read5_want find v(src14) at=8.31u
meas tran bank_b_read6_pad find v(pad) at=8.91u
meas tran bank_b_read6_want find v(src10) at=8.91u
meas tran bank_b_read7_pad find v(pad) at=9.51u
meas tran bank_b_read7_want find v(src13) at=9.51u
meas tran bank_b_read8_pad find v(pad) at=10.11u
meas tran bank_b_read8_want find v(src11) at=10.11u
meas tran release3_pad find v(pad) at=13.69u
meas tran release3_want find v(drv) at=13.69u
meas tran release4_pad find v(pad) at=14.69u
meas tran release4_want find v(drv) at=14.69u

* TRIM STATE ON BANK B
let trim_code = (v(d_trim0) + 2 * v(d_trim1) + 4 * v(d_trim2) + 8 * v(d_trim3) + 16 * v(d_trim4)) / v(vccd)
let trim_flag = v(trim_valid) / v(vccd)
meas tran bank_b_code_min min trim_code from=5.91u to=10.11u
meas tran bank_b_code_max max trim_code from=5.91u to=10.11u
meas tran bank_b_trim_valid min trim_flag from=5.91u to=10.11u
.endc
.end
