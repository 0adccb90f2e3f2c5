BABT charge drawn from the selected node at enable, disable and channel changes
.include babt_bench.spice
.include babt_seq.spice

* SUPPLIES
* VDD comes up in the first 0.3 us, so the first enable meets a bus that has been powered down
* since power-on
vdd vdd 0 pwl(0 0 0.3u {vdd})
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
* channel 12 (bank B) at 4 us. En falls at 5 us and rises again at 6 us on channel 10, then falls
* at 7 us and rises 60 ns later, so pd is high for four cycles only. Each event's window is the
* microsecond that follows it. The peak is taken on the running charge from
* the window's start and the net at its end, and the pin is the node's side of its 10 kohm.
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vccd})
ven en 0 pwl(0 0 1u 0 1.0002u {vccd} 5u {vccd} 5.0002u 0 6u 0 6.0002u {vccd} 7u {vccd} 7.0002u 0 7.06u 0
+ 7.0602u {vccd})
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

.option klu
.control
save i(vch3) i(vch5) i(vch10) i(vch12) v(src3) v(src5) v(src10) v(src12)
save v(xdut.ch3) v(xdut.ch5) v(xdut.ch10) v(xdut.ch12)
tran 0.5n 8.06u 0 2n

* RUNNING CHARGE
* charge given by a node, so that a positive figure leaves the node
let given3 = -integ(i(vch3))
let given5 = -integ(i(vch5))
let given10 = -integ(i(vch10))
let given12 = -integ(i(vch12))

* ENABLE FIRST
meas tran enable_first_q0 find given10 at=1u
meas tran enable_first_q1 find given10 at=2u
meas tran enable_first_qmax max given10 from=1u to=2u
meas tran enable_first_qmin min given10 from=1u to=2u
meas tran enable_first_vmax max v(xdut.ch10) from=1u to=2u
meas tran enable_first_vmin min v(xdut.ch10) from=1u to=2u
meas tran enable_first_vsrc find v(src10) at=1u
let enable_first_net_fc = (enable_first_q1 - enable_first_q0) * 1e15
let enable_first_high_fc = (enable_first_qmax - enable_first_q0) * 1e15
let enable_first_low_fc = (enable_first_qmin - enable_first_q0) * 1e15
let enable_first_pin_high_mv = (enable_first_vmax - enable_first_vsrc) * 1e3
let enable_first_pin_low_mv = (enable_first_vmin - enable_first_vsrc) * 1e3
print enable_first_net_fc enable_first_high_fc enable_first_low_fc enable_first_pin_high_mv enable_first_pin_low_mv

* ACROSS NEW
meas tran across_new_q0 find given3 at=2u
meas tran across_new_q1 find given3 at=3u
meas tran across_new_qmax max given3 from=2u to=3u
meas tran across_new_qmin min given3 from=2u to=3u
meas tran across_new_vmax max v(xdut.ch3) from=2u to=3u
meas tran across_new_vmin min v(xdut.ch3) from=2u to=3u
meas tran across_new_vsrc find v(src3) at=2u
let across_new_net_fc = (across_new_q1 - across_new_q0) * 1e15
let across_new_high_fc = (across_new_qmax - across_new_q0) * 1e15
let across_new_low_fc = (across_new_qmin - across_new_q0) * 1e15
let across_new_pin_high_mv = (across_new_vmax - across_new_vsrc) * 1e3
let across_new_pin_low_mv = (across_new_vmin - across_new_vsrc) * 1e3
print across_new_net_fc across_new_high_fc across_new_low_fc across_new_pin_high_mv across_new_pin_low_mv

* ACROSS OLD
meas tran across_old_q0 find given10 at=2u
meas tran across_old_q1 find given10 at=3u
meas tran across_old_qmax max given10 from=2u to=3u
meas tran across_old_qmin min given10 from=2u to=3u
meas tran across_old_vmax max v(xdut.ch10) from=2u to=3u
meas tran across_old_vmin min v(xdut.ch10) from=2u to=3u
meas tran across_old_vsrc find v(src10) at=2u
let across_old_net_fc = (across_old_q1 - across_old_q0) * 1e15
let across_old_high_fc = (across_old_qmax - across_old_q0) * 1e15
let across_old_low_fc = (across_old_qmin - across_old_q0) * 1e15
let across_old_pin_high_mv = (across_old_vmax - across_old_vsrc) * 1e3
let across_old_pin_low_mv = (across_old_vmin - across_old_vsrc) * 1e3
print across_old_net_fc across_old_high_fc across_old_low_fc across_old_pin_high_mv across_old_pin_low_mv

* WITHIN NEW
meas tran within_new_q0 find given5 at=3u
meas tran within_new_q1 find given5 at=4u
meas tran within_new_qmax max given5 from=3u to=4u
meas tran within_new_qmin min given5 from=3u to=4u
meas tran within_new_vmax max v(xdut.ch5) from=3u to=4u
meas tran within_new_vmin min v(xdut.ch5) from=3u to=4u
meas tran within_new_vsrc find v(src5) at=3u
let within_new_net_fc = (within_new_q1 - within_new_q0) * 1e15
let within_new_high_fc = (within_new_qmax - within_new_q0) * 1e15
let within_new_low_fc = (within_new_qmin - within_new_q0) * 1e15
let within_new_pin_high_mv = (within_new_vmax - within_new_vsrc) * 1e3
let within_new_pin_low_mv = (within_new_vmin - within_new_vsrc) * 1e3
print within_new_net_fc within_new_high_fc within_new_low_fc within_new_pin_high_mv within_new_pin_low_mv

* WITHIN OLD
meas tran within_old_q0 find given3 at=3u
meas tran within_old_q1 find given3 at=4u
meas tran within_old_qmax max given3 from=3u to=4u
meas tran within_old_qmin min given3 from=3u to=4u
meas tran within_old_vmax max v(xdut.ch3) from=3u to=4u
meas tran within_old_vmin min v(xdut.ch3) from=3u to=4u
meas tran within_old_vsrc find v(src3) at=3u
let within_old_net_fc = (within_old_q1 - within_old_q0) * 1e15
let within_old_high_fc = (within_old_qmax - within_old_q0) * 1e15
let within_old_low_fc = (within_old_qmin - within_old_q0) * 1e15
let within_old_pin_high_mv = (within_old_vmax - within_old_vsrc) * 1e3
let within_old_pin_low_mv = (within_old_vmin - within_old_vsrc) * 1e3
print within_old_net_fc within_old_high_fc within_old_low_fc within_old_pin_high_mv within_old_pin_low_mv

* ACROSS BACK NEW
meas tran across_back_new_q0 find given12 at=4u
meas tran across_back_new_q1 find given12 at=5u
meas tran across_back_new_qmax max given12 from=4u to=5u
meas tran across_back_new_qmin min given12 from=4u to=5u
meas tran across_back_new_vmax max v(xdut.ch12) from=4u to=5u
meas tran across_back_new_vmin min v(xdut.ch12) from=4u to=5u
meas tran across_back_new_vsrc find v(src12) at=4u
let across_back_new_net_fc = (across_back_new_q1 - across_back_new_q0) * 1e15
let across_back_new_high_fc = (across_back_new_qmax - across_back_new_q0) * 1e15
let across_back_new_low_fc = (across_back_new_qmin - across_back_new_q0) * 1e15
let across_back_new_pin_high_mv = (across_back_new_vmax - across_back_new_vsrc) * 1e3
let across_back_new_pin_low_mv = (across_back_new_vmin - across_back_new_vsrc) * 1e3
print across_back_new_net_fc across_back_new_high_fc across_back_new_low_fc across_back_new_pin_high_mv across_back_new_pin_low_mv

* ACROSS BACK OLD
meas tran across_back_old_q0 find given5 at=4u
meas tran across_back_old_q1 find given5 at=5u
meas tran across_back_old_qmax max given5 from=4u to=5u
meas tran across_back_old_qmin min given5 from=4u to=5u
meas tran across_back_old_vmax max v(xdut.ch5) from=4u to=5u
meas tran across_back_old_vmin min v(xdut.ch5) from=4u to=5u
meas tran across_back_old_vsrc find v(src5) at=4u
let across_back_old_net_fc = (across_back_old_q1 - across_back_old_q0) * 1e15
let across_back_old_high_fc = (across_back_old_qmax - across_back_old_q0) * 1e15
let across_back_old_low_fc = (across_back_old_qmin - across_back_old_q0) * 1e15
let across_back_old_pin_high_mv = (across_back_old_vmax - across_back_old_vsrc) * 1e3
let across_back_old_pin_low_mv = (across_back_old_vmin - across_back_old_vsrc) * 1e3
print across_back_old_net_fc across_back_old_high_fc across_back_old_low_fc across_back_old_pin_high_mv across_back_old_pin_low_mv

* DISABLE
meas tran disable_q0 find given12 at=5u
meas tran disable_q1 find given12 at=6u
meas tran disable_qmax max given12 from=5u to=6u
meas tran disable_qmin min given12 from=5u to=6u
meas tran disable_vmax max v(xdut.ch12) from=5u to=6u
meas tran disable_vmin min v(xdut.ch12) from=5u to=6u
meas tran disable_vsrc find v(src12) at=5u
let disable_net_fc = (disable_q1 - disable_q0) * 1e15
let disable_high_fc = (disable_qmax - disable_q0) * 1e15
let disable_low_fc = (disable_qmin - disable_q0) * 1e15
let disable_pin_high_mv = (disable_vmax - disable_vsrc) * 1e3
let disable_pin_low_mv = (disable_vmin - disable_vsrc) * 1e3
print disable_net_fc disable_high_fc disable_low_fc disable_pin_high_mv disable_pin_low_mv

* ENABLE
meas tran enable_q0 find given10 at=6u
meas tran enable_q1 find given10 at=7u
meas tran enable_qmax max given10 from=6u to=7u
meas tran enable_qmin min given10 from=6u to=7u
meas tran enable_vmax max v(xdut.ch10) from=6u to=7u
meas tran enable_vmin min v(xdut.ch10) from=6u to=7u
meas tran enable_vsrc find v(src10) at=6u
let enable_net_fc = (enable_q1 - enable_q0) * 1e15
let enable_high_fc = (enable_qmax - enable_q0) * 1e15
let enable_low_fc = (enable_qmin - enable_q0) * 1e15
let enable_pin_high_mv = (enable_vmax - enable_vsrc) * 1e3
let enable_pin_low_mv = (enable_vmin - enable_vsrc) * 1e3
print enable_net_fc enable_high_fc enable_low_fc enable_pin_high_mv enable_pin_low_mv

* ENABLE SOON AFTER A DISABLE
meas tran enable_soon_q0 find given10 at=7.06u
meas tran enable_soon_q1 find given10 at=8.06u
meas tran enable_soon_qmax max given10 from=7.06u to=8.06u
meas tran enable_soon_qmin min given10 from=7.06u to=8.06u
meas tran enable_soon_vmax max v(xdut.ch10) from=7.06u to=8.06u
meas tran enable_soon_vmin min v(xdut.ch10) from=7.06u to=8.06u
meas tran enable_soon_vsrc find v(src10) at=7.06u
let enable_soon_net_fc = (enable_soon_q1 - enable_soon_q0) * 1e15
let enable_soon_high_fc = (enable_soon_qmax - enable_soon_q0) * 1e15
let enable_soon_low_fc = (enable_soon_qmin - enable_soon_q0) * 1e15
let enable_soon_pin_high_mv = (enable_soon_vmax - enable_soon_vsrc) * 1e3
let enable_soon_pin_low_mv = (enable_soon_vmin - enable_soon_vsrc) * 1e3
print enable_soon_net_fc enable_soon_high_fc enable_soon_low_fc enable_soon_pin_high_mv enable_soon_pin_low_mv
.endc
.end
