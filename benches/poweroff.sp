BABT released pad and open switches while a supply is absent
.include babt_bench.spice
.include babt_seq.spice

* SUPPLIES
* VDD rises first and vccd follows at 2 us; vccd is lost at 8 us while the bus is active. At 10.2 us
* vccd returns and VDD falls to 0 V, with every node live and the logic asking for channel 3.
vdd vdd 0 pwl(0 0 100n {vdd} 10.2u {vdd} 10.3u 0)
vcc vccd 0 pwl(0 0 2u 0 2.1u {vccd} 8u {vccd} 8.1u 0 10.2u 0 10.3u {vccd})
vio vddio 0 {vddio}

* CHANNELS
* live at both ends of the input range, channel 3 at the active read's 0.6 V
vch0 src0 0 0.75
vch1 src1 0 0.3
vch2 src2 0 0.75
vch3 src3 0 0.6
vch4 src4 0 0.75
vch5 src5 0 0.3
vch6 src6 0 0.75
vch7 src7 0 0.3
vch8 src8 0 0.3
vch9 src9 0 0.75
vch10 src10 0 0.3
vch11 src11 0 0.75
vch12 src12 0 0.3
vch13 src13 0 0.75
vch14 src14 0 0.3
vch15 src15 0 0.75

* CONTROL
* the logic's inputs follow vccd; en on channel 3 at trim code 16 is taken at 3.01 us and again at 10.61 us
vrst rst_n 0 pwl(0 0 2.5u 0 2.5002u {vccd} 8u {vccd} 8.1u 0 10.4u 0 10.4002u {vccd})
ven en 0 pwl(0 0 3u 0 3.0002u {vccd} 8u {vccd} 8.1u 0 10.6u 0 10.6002u {vccd})
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 pwl(0 0 2.5u 0 2.5002u {vccd} 8u {vccd} 8.1u 0 10.4u 0 10.4002u {vccd})
vsel0 sel0 0 pwl(0 0 2.5u 0 2.5002u {vccd} 8u {vccd} 8.1u 0 10.4u 0 10.4002u {vccd})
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

* PAD DRIVER
* forces 0.3 V and then 0.75 V through 10 kohm in each window where the pad must be released
* The pad's 12 pF charges through the 10 kohm in about 125 ns, so each pad current is taken over
* 1.5 us after its step, when the charging current has fallen under a nanoampere.
vdrv drv 0 pwl(0 0.3 1u 0.3 1.0002u 0.75 2u 0.75 2.0002u 0.5 8.2u 0.5 8.2002u 0.3 9.2u 0.3 9.2002u 0.75
+ 10.2u 0.75 10.2002u 0.3 12.6u 0.3 12.6002u 0.75)
rdrv drv pad 10k

.option klu
.control
save v(pad) v(drv) v(vdd) i(vdd) i(vdrv) v(xdut.xtop.pd_vdd) v(xdut.xtop.oe) v(xdut.xtop.en3) v(xdut.xtop.en0)
save i(vch0) i(vch1) i(vch2) i(vch3) i(vch4) i(vch5) i(vch6) i(vch7)
save i(vch8) i(vch9) i(vch10) i(vch11) i(vch12) i(vch13) i(vch14) i(vch15)
tran 2n 14.6u 0 2n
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

* VDD ABSENT
* each node's current, into the IP, and the pad's at both forced levels
meas tran node0_current avg i(vch0) from=11.6u to=12.5u
meas tran node1_current avg i(vch1) from=11.6u to=12.5u
meas tran node2_current avg i(vch2) from=11.6u to=12.5u
meas tran node3_current avg i(vch3) from=11.6u to=12.5u
meas tran node4_current avg i(vch4) from=11.6u to=12.5u
meas tran node5_current avg i(vch5) from=11.6u to=12.5u
meas tran node6_current avg i(vch6) from=11.6u to=12.5u
meas tran node7_current avg i(vch7) from=11.6u to=12.5u
meas tran node8_current avg i(vch8) from=11.6u to=12.5u
meas tran node9_current avg i(vch9) from=11.6u to=12.5u
meas tran node10_current avg i(vch10) from=11.6u to=12.5u
meas tran node11_current avg i(vch11) from=11.6u to=12.5u
meas tran node12_current avg i(vch12) from=11.6u to=12.5u
meas tran node13_current avg i(vch13) from=11.6u to=12.5u
meas tran node14_current avg i(vch14) from=11.6u to=12.5u
meas tran node15_current avg i(vch15) from=11.6u to=12.5u
meas tran unpowered_low_current avg i(vdrv) from=11.6u to=12.5u
meas tran unpowered_high_current avg i(vdrv) from=14.1u to=14.5u
meas tran unpowered_low_pad find v(pad) at=12.59u
meas tran unpowered_high_pad find v(pad) at=14.59u
let node0_na = -node0_current * 1e9
let node1_na = -node1_current * 1e9
let node2_na = -node2_current * 1e9
let node3_na = -node3_current * 1e9
let node4_na = -node4_current * 1e9
let node5_na = -node5_current * 1e9
let node6_na = -node6_current * 1e9
let node7_na = -node7_current * 1e9
let node8_na = -node8_current * 1e9
let node9_na = -node9_current * 1e9
let node10_na = -node10_current * 1e9
let node11_na = -node11_current * 1e9
let node12_na = -node12_current * 1e9
let node13_na = -node13_current * 1e9
let node14_na = -node14_current * 1e9
let node15_na = -node15_current * 1e9
let pad_low_na = -unpowered_low_current * 1e9
let pad_high_na = -unpowered_high_current * 1e9
print node0_na node1_na node2_na node3_na node4_na node5_na node6_na node7_na node8_na node9_na node10_na node11_na node12_na node13_na node14_na node15_na
print pad_low_na pad_high_na
.endc
.end
