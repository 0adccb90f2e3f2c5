.subckt babt_lvlshift in vccd vdd vss q q_b

* INPUT INVERTER (vccd)
Xinn inb in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinp inb in vccd vccd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH
* The pull-downs see only vccd on their gates, so they are wide and minimum length,
* and the cross-coupled loads are long to lose every fight at vccd 1.62 V, VDD 1.98 V.
Xpdn_a a in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdn_b b inb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xld_a a b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xld_b b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DEFAULT PULL-UP
* Gated by vccd: fully on while vccd is absent, so b (and q) go high, and below
* threshold once vccd is up (VSG at most 0.36 V), so it draws only leakage.
Xweak b vccd vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTERS (VDD)
* q_b and q both come from node b, so they stay complements. Every pfet is 0.35 um
* long because pfet_01v8 at 0.15 um leaks about 0.2 uA/um at ff, 125 C.
* Xoqp is twice as wide as Xobp, in two fingers, because the pd shifter's q carries about
* 740 um of header gate. At 2 um, q rose 13.8 ns after in at ss_cold, over the 10 ns budget.
Xobn q_b b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xobp q_b b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoqn q q_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoqp q q_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends babt_lvlshift
