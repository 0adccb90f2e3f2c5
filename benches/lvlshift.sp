BABT level shifter delay, vccd to VDD, into the largest loads of the bus
* SUPPLIES
vdd vdd 0 {vdd}
vcc vccd 0 {vccd}
vsw sw 0 0.75

* DRIVER ON VCCD
vdrv d 0 pulse(0 {vccd} 20n 0.5n 0.5n 100n 200n)
xdrv d 0 0 vccd vccd in sky130_fd_sc_hd__buf_2

xdut in vccd vdd 0 q q_b babt_lvlshift

* LOAD ON Q
* pd_vdd: the headers of the buffer, trim DAC and bias, and the three clamps on pd
xhd1 vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.35 nf=32 ad=80 as=80 pd=352 ps=352
xhd2 vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=40 ad=100 as=100 pd=440 ps=440
xhdt vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhdb vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=2 ad=5 as=5 pd=24 ps=24
xoffib 0 q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffia 0 q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn 0 q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the bias's slow copy of pd hangs on the same net behind its filter
xrdp q pd_slow 0 sky130_fd_pr__res_high_po w=1 l=450
xcdp pd_slow 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* LOAD ON Q_B
* the output switch, drain and source at 0.75 V
xsw sw q_b sw 0 sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=30 as=30 pd=132 ps=132

.control
save v(in) v(q) v(q_b) v(vccd) v(vdd)
tran 20p 220n
let half_in = v(vccd)[0] / 2
let half_out = v(vdd)[0] / 2
meas tran q_rise trig v(in) val=$&half_in rise=1 targ v(q) val=$&half_out rise=1
meas tran q_b_fall trig v(in) val=$&half_in rise=1 targ v(q_b) val=$&half_out fall=1
meas tran q_fall trig v(in) val=$&half_in fall=1 targ v(q) val=$&half_out fall=1
meas tran q_b_rise trig v(in) val=$&half_in fall=1 targ v(q_b) val=$&half_out rise=1
let q_rise_ns = q_rise * 1e9
let q_fall_ns = q_fall * 1e9
let q_b_rise_ns = q_b_rise * 1e9
let q_b_fall_ns = q_b_fall * 1e9
let delay_ns = q_rise_ns
foreach edge q_fall_ns q_b_rise_ns q_b_fall_ns
  if $edge > delay_ns
    let delay_ns = $edge
  end
end
print q_rise_ns q_fall_ns q_b_rise_ns q_b_fall_ns
print delay_ns
.endc
.end
