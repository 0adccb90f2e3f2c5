BABT released pad while vccd is absent: VDD before vccd, then vccd lost while active
.include babt_bench.spice
.include babt_seq.spice

* SUPPLIES
* VDD rises first and vccd follows at 2 us; vccd is lost again at 8 us while the bus is active
vdd vdd 0 pwl(0 0 100n {vdd})
vcc vccd 0 pwl(0 0 2u 0 2.1u {vccd} 8u {vccd} 8.1u 0)
vio vddio 0 {vddio}

* CHANNELS
vch3 src3 0 0.6
vch0 src0 0 0.5
vch1 src1 0 0.5
vch2 src2 0 0.5
vch4 src4 0 0.5
vch5 src5 0 0.5
vch6 src6 0 0.5
vch7 src7 0 0.5

* CONTROL
* the logic's inputs follow vccd; en on channel 3 at trim code 16 is taken at 3.01 us
vrst rst_n 0 pwl(0 0 2.5u 0 2.5002u {vccd} 8u {vccd} 8.1u 0)
ven en 0 pwl(0 0 3u 0 3.0002u {vccd} 8u {vccd} 8.1u 0)
vsel2 sel2 0 0
vsel1 sel1 0 pwl(0 0 2.5u 0 2.5002u {vccd} 8u {vccd} 8.1u 0)
vsel0 sel0 0 pwl(0 0 2.5u 0 2.5002u {vccd} 8u {vccd} 8.1u 0)
vtc4 tc4 0 pwl(0 0 2.5u 0 2.5002u {vccd} 8u {vccd} 8.1u 0)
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
* forces 0.3 V and then 0.75 V through 10 kohm in each window where the pad must be released
vdrv drv 0 pwl(0 0.3 1u 0.3 1.0002u 0.75 2u 0.75 2.0002u 0.5 8.2u 0.5 8.2002u 0.3 9.2u 0.3 9.2002u 0.75)
rdrv drv pad 10k

.control
save v(pad) v(drv) v(vdd) i(vdd) v(xdut.xtop.pd_vdd) v(xdut.xtop.oe) v(xdut.xtop.en3) v(xdut.xtop.en0)
tran 2n 10.2u 0 2n
meas tran early_pd min v(xdut.xtop.pd_vdd) from=0.5u to=1.95u
meas tran early_enable max v(xdut.xtop.en3) from=0.5u to=1.95u
meas tran early_oe max v(xdut.xtop.oe) from=0.5u to=1.95u
meas tran early_idd avg i(vdd) from=1u to=1.95u
meas tran early_low_pad find v(pad) at=0.99u
meas tran early_high_pad find v(pad) at=1.99u
meas tran active_pad find v(pad) at=7.9u
meas tran lost_pd min v(xdut.xtop.pd_vdd) from=8.6u to=10.2u
meas tran lost_enable max v(xdut.xtop.en3) from=8.6u to=10.2u
meas tran lost_oe max v(xdut.xtop.oe) from=8.6u to=10.2u
meas tran lost_low_pad find v(pad) at=9.19u
meas tran lost_high_pad find v(pad) at=10.19u
.endc
.end
