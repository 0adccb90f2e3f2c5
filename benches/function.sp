BABT whole circuit under the sequencer: eight channel reads and two pad releases
.include babt_bench.spice
.include babt_seq.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}
vio vddio 0 {vddio}

* CHANNELS
* spread over 0.3 to 0.75 V and visited so that steps go both up and down
vch0 src0 0 0.3
vch1 src1 0 0.36
vch2 src2 0 0.42
vch3 src3 0 0.48
vch4 src4 0 0.55
vch5 src5 0 0.61
vch6 src6 0 0.68
vch7 src7 0 0.75

* CONTROL
* reset until 100 ns; en at 2 us on channel 0; a new channel every 1 us from 5 us; en low at 13 us
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vccd})
ven en 0 pwl(0 0 2u 0 2.0002u {vccd} 13u {vccd} 13.0002u 0)
vsel2 sel2 0 pwl(0 0 5.0u 0 5.0002u {vccd} 6.0u {vccd} 6.0002u 0 7.0u 0 7.0002u {vccd} 8.0u {vccd} 8.0002u 0 9.0u 0 9.0002u {vccd} 10.0u {vccd} 10.0002u 0 11.0u 0 11.0002u {vccd} 12.0u {vccd} 12.0002u 0)
vsel1 sel1 0 pwl(0 0 5.0u 0 5.0002u {vccd} 6.0u {vccd} 6.0002u 0 7.0u 0 7.0002u {vccd} 9.0u {vccd} 9.0002u 0 10.0u 0 10.0002u {vccd} 11.0u {vccd} 11.0002u 0)
vsel0 sel0 0 pwl(0 0 5.0u 0 5.0002u {vccd} 7.0u {vccd} 7.0002u 0 9.0u 0 9.0002u {vccd} 11.0u {vccd} 11.0002u 0)
* trim code 16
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

* PAD DRIVER
* The tester forces 0.3 V and then 0.75 V through 10 kohm while the pad should be released, after reset and
* after power-down. 10 mV across it is 1 uA of leakage. It parks at 0.5 V while the bus drives the pad.
vdrv drv 0 pwl(0 0.3 1u 0.3 1.0002u 0.75 2u 0.75 2.0002u 0.5 13.1u 0.5 13.1002u 0.3 14.1u 0.3 14.1002u 0.75)
rdrv drv pad 10k

.control
save v(pad) v(drv) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7)
tran 1n 15.1u 0 2n
meas tran release1_pad find v(pad) at=0.99u
meas tran release1_want find v(drv) at=0.99u
meas tran release2_pad find v(pad) at=1.99u
meas tran release2_want find v(drv) at=1.99u
meas tran read1_pad find v(pad) at=5.51u
meas tran read1_want find v(src7) at=5.51u
meas tran read2_pad find v(pad) at=6.51u
meas tran read2_want find v(src1) at=6.51u
meas tran read3_pad find v(pad) at=7.51u
meas tran read3_want find v(src6) at=7.51u
meas tran read4_pad find v(pad) at=8.51u
meas tran read4_want find v(src2) at=8.51u
meas tran read5_pad find v(pad) at=9.51u
meas tran read5_want find v(src5) at=9.51u
meas tran read6_pad find v(pad) at=10.51u
meas tran read6_want find v(src3) at=10.51u
meas tran read7_pad find v(pad) at=11.51u
meas tran read7_want find v(src4) at=11.51u
meas tran read8_pad find v(pad) at=12.51u
meas tran read8_want find v(src0) at=12.51u
meas tran release3_pad find v(pad) at=14.09u
meas tran release3_want find v(drv) at=14.09u
meas tran release4_pad find v(pad) at=15.09u
meas tran release4_want find v(drv) at=15.09u
.endc
.end
